#!/usr/bin/env python3
"""Icarus run of the trim search's self-checking testbench, on the RTL or on the synthesised netlist."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.icarus import kit_models, major_version, require, run, stop, tools

TESTBENCH = ROOT / "benches" / "trim_search_tb.sv"
RTL = ROOT / "rtl" / "trim_search.sv"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--periods", type=int, default=4, help="CHECK_PERIODS of the testbench and the RTL")
    parser.add_argument("--netlist", type=Path, help="synthesised netlist to simulate with the kit's cell models")
    options = parser.parse_args()
    options.out = options.out.resolve()
    options.out.mkdir(parents=True, exist_ok=True)

    iverilog, _ = tools()
    sources = [TESTBENCH]
    defines = []
    if options.netlist:
        sources += [options.netlist.resolve(), *kit_models()]
        defines = ["-DNETLIST"]
    else:
        sources.append(RTL)
    require(sources)

    # Icarus 12 and older leave the delayed nets of the kit's timing checks
    # undriven, so the flops of the netlist would never leave X.
    if options.netlist and major_version(iverilog) < 13:
        stop("the netlist run needs Icarus 13 or later")

    lines, failures = run("trim_search_tb", sources, options.out,
                          [*defines, "-P", f"trim_search_tb.CHECK_PERIODS={options.periods}"])
    print("\n".join(lines))
    if failures:
        stop(f"{failures} failures")


if __name__ == "__main__":
    main()
