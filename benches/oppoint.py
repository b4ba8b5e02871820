#!/usr/bin/env python3
"""Operating point of the OTA in hold at every trim code, on the loop bench's own circuit.

The loop bench's AC runs take minutes a corner with the OTA drawn, so the
operating-point rows, which run again for every mismatch sample, have this
bench: the circuit lines of benches/loop.sp as they stand, and only the
operating point at each code.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import ROOT, BenchError, corner, fail, measured, run_ngspice

LOOP = ROOT / "benches" / "loop.sp"
CODES = range(8)


def circuit():
    """The loop bench's lines from after its title up to its control block."""
    lines = LOOP.read_text().splitlines()
    if ".control" not in lines:
        raise BenchError(f"{LOOP} has no control block")
    return lines[1:lines.index(".control")]


def main():
    where = corner()
    control = [".control", "set num_threads=1"]
    for code in CODES:
        control += [*[f"alter vtrim{bit} dc = {where.vdd * ((code >> bit) & 1)}" for bit in range(3)],
                    "op",
                    f"let cm_error = 1000 * (0.5 * (v(outp) + v(outn)) - v(vcmo))",
                    f"echo \"cm_error_{code} = $&cm_error\""]
    deck = [f"* oppoint at {where.name}: the loop bench's circuit, operating point at every trim code",
            f".include {where.header}",
            f".include {where.netlist}",
            *circuit(),
            *control,
            ".endc",
            ".end",
            ""]
    text = run_ngspice("\n".join(deck), where.folder / "oppoint.sp")
    for code in CODES:
        print(f"# code {code}")
        print(f"op_cm_error_mv = {measured(text, f'cm_error_{code}'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
