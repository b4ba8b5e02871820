#!/usr/bin/env python3
"""Average supply current of the whole macro sampling full-scale steps at 40 MS/s."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import BenchError, clock_rise, corner, fail, macro_deck, measured, recorded_code, run_ngspice

READY_EDGE = 6
SAMPLES = 8


def main():
    where = corner()
    code = recorded_code(where.name)
    levels = [0.0] * (READY_EDGE - 1) + [0.5 * (-1) ** k for k in range(SAMPLES)]
    start, stop = clock_rise(READY_EDGE), clock_rise(READY_EDGE + SAMPLES - 1)
    analysis = [f"tran 20p {stop + 1e-9:.4e} 0 50p",
                f"meas tran supply_avg avg i(vdd) from={start:.4e} to={stop:.4e}"]
    text = run_ngspice(macro_deck(where, code, [], analysis, stop, levels=levels), where.folder / "supply.sp")
    print(f"# trim code {code}")
    print(f"supply_ma = {-measured(text, 'supply_avg') * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
