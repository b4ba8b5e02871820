#!/usr/bin/env python3
"""Icarus run of the sequencer's self-checking testbench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "sequencer_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
KIT_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]


def stop(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)

    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        stop("iverilog and vvp must both be on the PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [kit / name for name in KIT_MODELS]
    for path in [TESTBENCH, RTL, *models]:
        if not path.is_file():
            stop(f"{path} is missing")

    # Icarus 12 and older leave the delayed nets of the kit's timing checks
    # undriven, and Icarus 13 crashes if the testbench drives them as well.
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    found = re.search(r"Icarus Verilog version (\d+)\.", version)
    if not found:
        stop(f"no Icarus version in: {version.splitlines()[:1]}")
    defines = ["-DDRIVE_DELAYED_NETS"] if int(found.group(1)) < 13 else []

    image = folder / "sequencer_tb.vvp"
    image.unlink(missing_ok=True)
    compile_command = [iverilog, "-g2012", *defines, "-s", "sequencer_tb", "-o", str(image),
                       str(TESTBENCH), str(RTL), *map(str, models)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "compile.log").write_text(" ".join(compile_command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        stop(f"iverilog failed with exit code {compiled.returncode}")

    ran = subprocess.run([vvp, "-n", str(image), f"+vcd={folder / 'sequencer_tb.vcd'}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)

    # the total is printed only when the run ended on it and it counts every
    # failure line
    lines = [line for line in ran.stdout.splitlines() if line.startswith(("FAIL ", "case ", "failures"))]
    totals = [line for line in lines if re.fullmatch(r"failures = \d+", line)]
    failures = [line for line in lines if line.startswith("FAIL ")]
    if ran.returncode != 0 or len(totals) != 1 or lines[-1] != totals[0] \
            or int(totals[0].split()[-1]) != len(failures):
        print("\n".join(line for line in lines if line not in totals))
        print(ran.stderr, file=sys.stderr)
        stop(f"vvp exited with code {ran.returncode} and no consistent failures line")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
