#!/usr/bin/env python3
"""Icarus run of the trim search's self-checking testbench, on the RTL or on the synthesised netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "trim_search_tb.sv"
RTL = ROOT / "rtl" / "trim_search.sv"
KIT_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]


def stop(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--periods", type=int, default=4, help="CHECK_PERIODS of the testbench and the RTL")
    parser.add_argument("--netlist", type=Path, help="synthesised netlist to simulate with the kit's cell models")
    options = parser.parse_args()
    options.out = options.out.resolve()
    options.out.mkdir(parents=True, exist_ok=True)

    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        stop("iverilog and vvp must both be on the PATH")
    sources = [TESTBENCH]
    defines = []
    if options.netlist:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
        sources += [options.netlist.resolve(), *(kit / name for name in KIT_MODELS)]
        defines = ["-DNETLIST"]
    else:
        sources.append(RTL)
    for path in sources:
        if not path.is_file():
            stop(f"{path} is missing")

    # Icarus 12 and older leave the delayed nets of the kit's timing checks
    # undriven, so the flops of the netlist would never leave X.
    if options.netlist:
        version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
        found = re.search(r"Icarus Verilog version (\d+)\.", version)
        if not found or int(found.group(1)) < 13:
            stop(f"the netlist run needs Icarus 13 or later, found: {version.splitlines()[:1]}")

    image = options.out / "trim_search_tb.vvp"
    image.unlink(missing_ok=True)
    compile_command = [iverilog, "-g2012", *defines, "-P", f"trim_search_tb.CHECK_PERIODS={options.periods}",
                       "-s", "trim_search_tb", "-o", str(image), *map(str, sources)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (options.out / "compile.log").write_text(" ".join(compile_command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        stop(f"iverilog failed with exit code {compiled.returncode}")

    ran = subprocess.run([vvp, "-n", str(image), f"+vcd={options.out / 'trim_search_tb.vcd'}"],
                         capture_output=True, text=True, cwd=options.out)
    (options.out / "run.log").write_text(ran.stdout + ran.stderr)

    # the total must close the run and count every failure line
    lines = [line for line in ran.stdout.splitlines() if line.startswith(("FAIL ", "case ", "failures"))]
    totals = [line for line in lines if re.fullmatch(r"failures = \d+", line)]
    failures = [line for line in lines if line.startswith("FAIL ")]
    print("\n".join(lines))
    if ran.returncode != 0 or len(totals) != 1 or lines[-1] != totals[0] \
            or int(totals[0].split()[-1]) != len(failures):
        print(ran.stderr, file=sys.stderr)
        stop(f"vvp exited with code {ran.returncode} and no consistent failures line")
    if failures:
        stop(f"{len(failures)} failures")


if __name__ == "__main__":
    main()
