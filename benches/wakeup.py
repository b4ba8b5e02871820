#!/usr/bin/env python3
"""Wake-up from power-down release, released in clk low, in clk high and near a rising edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import (ADC_HOLD, FIRST_RISE, BenchError, clock_rise, corner, fail, macro_deck,
                           recorded_code, run_ngspice)
from walltrack.measure import MeasureError, crossings, read_wrdata, value_at

LEVEL = 0.4
LAST_EDGE = 12
RELEASES = {"clk_low": FIRST_RISE - 6e-9, "clk_high": FIRST_RISE + 5e-9, "near_edge": FIRST_RISE - 0.1e-9}
BAND = 0.0005


def wake(where, code, label, release):
    stop = clock_rise(LAST_EDGE) + 1e-9
    analysis = [f"tran 20p {stop:.4e} 0 50p", f"wrdata wakeup_{label}.txt v(adcp)-v(adcn) v(ready)"]
    deck = macro_deck(where, code, [], analysis, stop, pd_release=release, levels=[LEVEL])
    run_ngspice(deck, where.folder / f"wakeup_{label}.sp")
    time, (difference, ready) = read_wrdata(where.folder / f"wakeup_{label}.txt", 2)

    samples = {edge: value_at(time, difference, clock_rise(edge) + ADC_HOLD - 50e-12)
               for edge in range(1, LAST_EDGE + 1) if clock_rise(edge) > release}
    settled = (samples[LAST_EDGE] + samples[LAST_EDGE - 1]) / 2
    if abs(settled) < LEVEL / 2:
        raise BenchError(f"{label}: the settled output {settled:.4f} V is far from the input {LEVEL} V")
    inside = {edge: abs(value - settled) <= BAND * abs(settled) for edge, value in samples.items()}
    first_good = min(edge for edge in samples if all(inside[later] for later in samples if later >= edge))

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
