#!/usr/bin/env python3
"""Hold settling of the whole macro, with the trim-code search of each corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import (ADC_HOLD, BenchError, clock_fall, clock_rise, corner, fail, macro_deck,
                           measured, recorded_code, run_ngspice)
from walltrack.measure import MeasureError, crossings, read_wrdata, settling_time

# Histories start once precharge has ended at edge 4. Entry k is the
# differential input held in the hold phase that ends at edge FIRST_EDGE + k.
FIRST_EDGE = 5
HISTORY = [0.0, 0.5, 0.0, -0.5, 0.5, -0.5]
BAND = 0.0005 * 0.5
TARGET_NS = {"tt": 6.5}
OTHER_TARGET_NS = 8.0
S3_ON = 0.75
LIMIT_NS = 9.0
REPEAT_NS = 0.05
NORMAL = "reltol=1e-4 vntol=1e-6 abstol=1e-12"
TIGHT = "reltol=1e-5 vntol=1e-7 abstol=1e-13"


def levels():
    """Input levels for every track phase, zero before the histories."""
    before = [0.0] * (FIRST_EDGE - 1)
    return before + HISTORY


def histories():
    """(name, edge) for each transition that the bench times."""
    out = []
    for k in range(1, len(HISTORY)):
        name = f"{HISTORY[k - 1]:+.1f}_to_{HISTORY[k]:+.1f}".replace(".", "p")
        out.append((name, FIRST_EDGE + k))
    return out


def simulate(where, code, tight=False):
    """Times each history at one code and returns {name: ns} and the tail current."""
    stop = clock_rise(FIRST_EDGE + len(HISTORY) - 1) + 1e-9
    analysis = [
        f"tran 10p {stop:.4e} 0 10p",
        "let tail = i(vdd)",
        "wrdata settle.txt v(adcp)-v(adcn) v(xdut.xsampler.xs3p.gate)-v(outp)",
        f"meas tran supply_avg avg i(vdd) from={clock_rise(FIRST_EDGE):.4e} to={stop - 1e-9:.4e}",
    ]
    name = f"settle_code{code}{'_tight' if tight else ''}"
    deck = macro_deck(where, code, [], analysis, stop, levels=levels(), options=TIGHT if tight else NORMAL, core=True)
    # At ss_cold the tight tolerances defeat the gmin and source steps in
    # power-down. At t = 0 pd holds the bias and the OTA off and run low
    # forces every clockgen output, and the sequencer is left out, so no
    # state can be left undecided and the transient fallback is taken for
    # the tight repeat.
    text = run_ngspice(deck, where.folder / f"{name}.sp", transient_op=tight)
    waveform = where.folder / "settle.txt"
    renamed = where.folder / f"{name}.txt"
    waveform.replace(renamed)
    time, (difference, boost) = read_wrdata(renamed, 2)

    # clk falling to the S3 gate one S3_ON share of vdd above the output
    start = clock_fall(FIRST_EDGE + 1)
    rises = [edge for edge in crossings(time, boost, S3_ON * where.vdd, rising=True) if edge > start]
    if not rises:
        raise BenchError("the S3 gate never rises in hold")
    print(f"# clock to S3: {(rises[0] - start) * 1e9:.3f} ns")

    times = {}
    for label, edge in histories():
        start = clock_fall(edge)
        end = clock_rise(edge) + ADC_HOLD - 50e-12
        times[label] = settling_time(time, difference, start, end, BAND) * 1e9
    return times, -measured(text, "supply_avg")


def report(code, times, current, prefix=""):
    for label, value in times.items():
        print(f"# {prefix}history {label}: {value:.3f} ns")
    print(f"# {prefix}supply during the histories: {current * 1e3:.3f} mA")


class Codes(dict):
    """Settling runs by trim code, each simulated once."""

    def __init__(self, where):
        super().__init__()
        self.where = where

    def worst(self, code):
        if code not in self:
            self[code] = simulate(self.where, code)
            print(f"# code {code}: worst {max(self[code][0].values()):.3f} ns")
        return max(self[code][0].values())


def target(where):
    return TARGET_NS.get(where.name, OTHER_TARGET_NS)


def search(codes):
    """Lowest code within the target, by bisection; the fastest code if none is."""
    low, high = 0, 7
    if codes.worst(high) > target(codes.where):
        return high
    while low < high:
        middle = (low + high) // 2
        if codes.worst(middle) <= target(codes.where):
            high = middle
        else:
            low = middle + 1
    codes.worst(low)
    return low


def confirm(codes, recorded):
    """The recorded code is the one that the search would pick, checked on its neighbour.

    This holds where settling falls as the code rises, which the full search
    (TRIM_SEARCH=1, `make trim`) assumes too.
    """
    if codes.worst(recorded) > target(codes.where):
        return search(codes) if recorded < 7 else recorded
    if recorded > 0 and codes.worst(recorded - 1) <= target(codes.where):
        return search(codes)
    return recorded


def main():
    where = corner()
    codes = Codes(where)
    if os.environ.get("TRIM_SEARCH") == "1":
        code = search(codes)
        print(f"trim_code = {code}")
        return
    recorded = recorded_code(where.name)
    if where.seed:
        code = recorded
        times, current = simulate(where, code)
    else:
        code = confirm(codes, recorded)
        if code != recorded:
            raise BenchError(f"the search picks code {code} at {where.name}, but code {recorded} is recorded")
        times, current = codes[code]
        tight, _ = simulate(where, code, tight=True)
        moved = abs(max(tight.values()) - max(times.values()))
        print(f"# tight repeat: {max(tight.values()):.3f} ns")
        if moved >= REPEAT_NS:
            raise BenchError(f"settle_ns moves by {moved:.3f} ns with tolerances ten times tighter")

    report(code, times, current)
    print(f"# trim code {code}")
    print(f"settle_ns = {max(times.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
