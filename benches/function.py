#!/usr/bin/env python3
"""Whole macro from power-down release: held outputs against the sampled inputs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import (ADC_HOLD, BenchError, clock_rise, corner, fail, macro_deck, recorded_code,
                           run_ngspice)
from walltrack.measure import MeasureError, crossings, read_wrdata, value_at

READY_EDGE = 6
LEVELS = [-0.5 + k / 7 for k in range(8)]
FULL_SCALE = 1.0


def main():
    where = corner()
    code = recorded_code(where.name)
    levels = [0.0] * (READY_EDGE - 1) + LEVELS
    last_edge = READY_EDGE + len(LEVELS) - 1
    stop = clock_rise(last_edge) + 1e-9
    analysis = [f"tran 20p {stop:.4e} 0 50p", "wrdata function.txt v(adcp)-v(adcn) v(ready)"]
    deck = macro_deck(where, code, [], analysis, stop, levels=levels)
    run_ngspice(deck, where.folder / "function.sp")
    time, (difference, ready) = read_wrdata(where.folder / "function.txt", 2)

    rises = crossings(time, ready, where.vdd / 2, rising=True)
    if not rises:
        raise BenchError("ready never rises")
    ready_edge = max(edge for edge in range(1, last_edge + 1) if clock_rise(edge) <= rises[0])
    print(f"# ready with the sample ending at edge {ready_edge}")
    if ready_edge > READY_EDGE:
        raise BenchError(f"ready rises after edge {ready_edge}, later than edge {READY_EDGE}")

    worst = 0.0
    for edge in range(ready_edge, last_edge + 1):
        held = value_at(time, difference, clock_rise(edge) + ADC_HOLD - 50e-12)
        sampled = levels[edge - 1]
        error = abs(held - sampled) / FULL_SCALE * 100
        print(f"# edge {edge}: input {sampled:+.4f} V, held {held:+.5f} V, error {error:.3f} %FS")
        worst = max(worst, error)
    print(f"# trim code {code}")
    print(f"error_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
