#!/usr/bin/env python3
"""Wake-up from power-down release at three release phases, sampling a full-scale input that alternates."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import (ADC_HOLD, FIRST_RISE, BenchError, bias_nets, clock_rise, corner, fail, macro_deck,
                           recorded_code, run_ngspice)
from walltrack.measure import MeasureError, crossings, read_wrdata, value_at

LEVEL = 0.5
# The clk_low run goes on until the samples stop moving and gives the
# settled samples; the other phases end earlier and are held to them.
LAST_EDGE = 26
SHORT_LAST_EDGE = 14
SETTLED_FROM = LAST_EDGE - 3
# A release within some 0.3 ns before a rising edge can lose that edge, and
# one just after an edge waits a whole period for the next, so both count
# from about one period later than the release in clk low.
RELEASES = {
    "clk_low": (FIRST_RISE - 6e-9, LAST_EDGE),
    "before_edge": (FIRST_RISE - 0.15e-9, SHORT_LAST_EDGE),
    "after_edge": (FIRST_RISE + 0.3e-9, SHORT_LAST_EDGE),
}
BAND = 0.0005
STILL = BAND / 10


def level(edge):
    """Differential input held in the hold phase that ends at rising edge `edge`."""
    return LEVEL if edge % 2 else -LEVEL


def simulate(where, code, label, release, last_edge):
    stop = clock_rise(last_edge) + 1e-9
    nets = [net for net in bias_nets() if net != "vcmo"]
    probes = " ".join(f"v(xdut.xcore.{net})" for net in ["vcmo", *nets])
    analysis = [f"tran 20p {stop:.4e} 0 50p",
                f"wrdata wakeup_{label}.txt v(adcp)-v(adcn) v(ready) v(xdut.prech) v(outp)+v(outn) {probes}"]
    # one level more than the holds timed, so that the last of them also
    # holds an input step
    levels = [level(edge) for edge in range(1, last_edge + 2)]
    deck = macro_deck(where, code, [], analysis, stop, pd_release=release, levels=levels, in_hold=True)
    run_ngspice(deck, where.folder / f"wakeup_{label}.sp")
    time, (difference, ready, prech, _, vcmo, *lines) = read_wrdata(where.folder / f"wakeup_{label}.txt",
                                                                     5 + len(nets))
    samples = {edge: value_at(time, difference, clock_rise(edge) + ADC_HOLD - 50e-12)
               for edge in range(1, last_edge + 1) if clock_rise(edge) > release}
    return time, samples, ready, prech, vcmo, dict(zip(nets, lines))


def settled_samples(samples):
    """The settled sample of each sign, once consecutive samples of that sign agree within STILL."""
    settled = {}
    for sign in (1, -1):
        late = [samples[edge] for edge in range(SETTLED_FROM, LAST_EDGE + 1) if level(edge) * sign > 0]
        settled[sign] = sum(late) / len(late)
        if abs(settled[sign]) < LEVEL / 2 or settled[sign] * sign < 0:
            raise BenchError(f"the settled output {settled[sign]:+.4f} V is far from the input {sign * LEVEL:+.1f} V")
        if max(late) - min(late) > STILL * abs(settled[sign]):
            raise BenchError(f"the samples of {sign * LEVEL:+.1f} V still move by {(max(late) - min(late)) * 1e6:.1f} uV "
                             f"from edge {SETTLED_FROM} on")
    return settled


def report(where, label, release, run, settled):
    time, samples, ready, prech, vcmo, lines = run
    out = []

    # The OTA's bias lines at the end of the last hold phase under precharge
    # (edge 4 of the schedule), against the end of a late hold of the same
    # input. vcmo is printed apart, since the CMFB's refresh kicks it.
    last_edge = max(samples)
    falls = [when for when in crossings(time, prech, where.vdd / 2, rising=False) if when > release]
    if not falls:
        raise BenchError(f"{label}: prech never falls")
    last = max(edge for edge in samples if clock_rise(edge) < falls[0])
    late_edge = last_edge - (last_edge - last) % 2
    early, late = clock_rise(last) - 1e-9, clock_rise(late_edge) - 1e-9
    moved = {net: abs(value_at(time, line, early) - value_at(time, line, late)) * 1e3 for net, line in lines.items()}
    worst = max(moved, key=moved.get)
    vcmo_moved = abs(value_at(time, vcmo, early) - value_at(time, vcmo, late)) * 1e3
    out.append(f"# {label}: when precharge ends at edge {last}, the OTA's bias lines are within {moved[worst]:.3f} mV "
               f"of their level at edge {late_edge} ({worst} the furthest), vcmo within {vcmo_moved:.3f} mV")
    out.append(f"bias_lines_mv = {moved[worst]:.3f}")

    error = {edge: abs(value - settled[1 if level(edge) > 0 else -1]) / abs(settled[1 if level(edge) > 0 else -1])
             for edge, value in samples.items()}
    good = [edge for edge in samples if all(error[later] <= BAND for later in samples if later >= edge)]
    if not good:
        raise BenchError(f"{label}: the sample at edge {last_edge} is still {error[last_edge]:.3%} off")
    first_good = min(good)

    rises = crossings(time, ready, where.vdd / 2, rising=True)
    if not rises:
        raise BenchError(f"{label}: ready never rises")
    ready_edge = max(edge for edge in samples if clock_rise(edge) <= rises[0])
    ready_error = max(error[edge] for edge in samples if edge >= ready_edge) * 100

    shown = ", ".join(f"{edge}: {error[edge] * 100:.3f}" for edge in samples if ready_edge - 2 <= edge <= first_good + 1)
    out.append(f"# {label}: release {release * 1e9:.2f} ns, ready with the sample ending at edge {ready_edge}, "
               f"all samples within from edge {first_good}; error by edge (%) {shown}")
    out.append(f"wakeup_ns = {(clock_rise(first_good) - release) * 1e9:.2f}")
    out.append(f"# release to ready's sample: {(clock_rise(ready_edge) - release) * 1e9:.2f} ns")
    out.append(f"ready_error_pct = {ready_error:.4f}")
    return out


def main():
    where = corner()
    code = recorded_code(where.name)
    # two ngspice runs at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {label: pool.submit(simulate, where, code, label, release, last_edge)
                for label, (release, last_edge) in RELEASES.items()}
        runs = {label: run.result() for label, run in runs.items()}
    settled = settled_samples(runs["clk_low"][1])
    print(f"# settled samples {settled[1] * 1e3:+.3f} and {settled[-1] * 1e3:+.3f} mV, "
          f"from edges {SETTLED_FROM} to {LAST_EDGE} of the clk_low run")
    for label, (release, _) in RELEASES.items():
        print("\n".join(report(where, label, release, runs[label], settled)))
    print(f"# trim code {code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
