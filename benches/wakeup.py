#!/usr/bin/env python3
"""Wake-up from power-down release, released in clk low, in clk high and near a rising edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import (ADC_HOLD, FIRST_RISE, BenchError, bias_nets, clock_rise, corner, fail, macro_deck,
                           recorded_code, run_ngspice)
from walltrack.measure import MeasureError, crossings, read_wrdata, value_at

LEVEL = 0.4
LAST_EDGE = 12
RELEASES = {"clk_low": FIRST_RISE - 6e-9, "clk_high": FIRST_RISE + 5e-9, "near_edge": FIRST_RISE - 0.1e-9}
BAND = 0.0005


def wake(where, code, label, release):
    stop = clock_rise(LAST_EDGE) + 1e-9
    nets = [net for net in bias_nets() if net != "vcmo"]
    probes = " ".join(f"v(xdut.xcore.{net})" for net in ["vcmo", *nets])
    analysis = [f"tran 20p {stop:.4e} 0 50p",
                f"wrdata wakeup_{label}.txt v(adcp)-v(adcn) v(ready) v(xdut.prech) {probes}"]
    deck = macro_deck(where, code, [], analysis, stop, pd_release=release, levels=[LEVEL])
    run_ngspice(deck, where.folder / f"wakeup_{label}.sp")
    time, (difference, ready, prech, vcmo, *lines) = read_wrdata(where.folder / f"wakeup_{label}.txt", 4 + len(nets))

    # The OTA's bias lines at the end of the last hold phase under precharge
    # (edge 4 of the schedule), against the same point of the last period.
    # vcmo is printed apart, since the CMFB's refresh kicks it.
    falls = [when for when in crossings(time, prech, where.vdd / 2, rising=False) if when > release]
    if not falls:
        raise BenchError(f"{label}: prech never falls")
    last = max(edge for edge in range(1, LAST_EDGE + 1) if clock_rise(edge) < falls[0])
    early, late = clock_rise(last) - 1e-9, clock_rise(LAST_EDGE) - 1e-9
    moved = {net: abs(value_at(time, line, early) - value_at(time, line, late)) * 1e3 for net, line in zip(nets, lines)}
    worst = max(moved, key=moved.get)
    vcmo_moved = abs(value_at(time, vcmo, early) - value_at(time, vcmo, late)) * 1e3
    print(f"# {label}: when precharge ends at edge {last}, the OTA's bias lines are within {moved[worst]:.3f} mV "
          f"of their level at edge {LAST_EDGE} ({worst} the furthest), vcmo within {vcmo_moved:.3f} mV")
    print(f"bias_lines_mv = {moved[worst]:.3f}")

    samples = {edge: value_at(time, difference, clock_rise(edge) + ADC_HOLD - 50e-12)
               for edge in range(1, LAST_EDGE + 1) if clock_rise(edge) > release}
    settled = (samples[LAST_EDGE] + samples[LAST_EDGE - 1]) / 2
    if abs(settled) < LEVEL / 2:
        raise BenchError(f"{label}: the settled output {settled:.4f} V is far from the input {LEVEL} V")
    inside = {edge: abs(value - settled) <= BAND * abs(settled) for edge, value in samples.items()}
    good = [edge for edge in samples if all(inside[later] for later in samples if later >= edge)]
    if not good:
        raise BenchError(f"{label}: the samples still move by more than {BAND:.2%} at edge {LAST_EDGE}")
    first_good = min(good)

    rises = crossings(time, ready, where.vdd / 2, rising=True)
    if not rises:
        raise BenchError(f"{label}: ready never rises")
    ready_edge = max(edge for edge in samples if clock_rise(edge) <= rises[0])
    error = max(abs(samples[edge] - settled) / abs(settled) * 100 for edge in samples if edge >= ready_edge)

    print(f"# {label}: release {release * 1e9:.2f} ns, ready with the sample ending at edge {ready_edge}, "
          f"all samples within from edge {first_good}")
    print(f"wakeup_ns = {(clock_rise(first_good) - release) * 1e9:.2f}")
    print(f"# release to ready's sample: {(clock_rise(ready_edge) - release) * 1e9:.2f} ns")
    print(f"ready_error_pct = {error:.4f}")


def main():
    where = corner()
    code = recorded_code(where.name)
    for label, release in RELEASES.items():
        wake(where, code, label, release)
    print(f"# trim code {code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
