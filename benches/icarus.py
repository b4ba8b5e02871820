"""Icarus compile and run of a self-checking testbench that ends with `failures = N`."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]


def stop(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def tools():
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        stop("iverilog and vvp must both be on the PATH")
    return iverilog, vvp


def kit_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [kit / name for name in KIT_MODELS]


def require(paths):
    for path in paths:
        if not path.is_file():
            stop(f"{path} is missing")


def major_version(iverilog):
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    found = re.search(r"Icarus Verilog version (\d+)\.", version)
    if not found:
        stop(f"no Icarus version in: {version.splitlines()[:1]}")
    return int(found.group(1))


def run(top, sources, folder, options=()):
    """Compile and run the testbench in folder; its case, FAIL and total lines."""
    iverilog, vvp = tools()
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compile_command = [iverilog, "-g2012", *options, "-s", top, "-o", str(image), *map(str, sources)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "compile.log").write_text(" ".join(compile_command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        stop(f"iverilog failed with exit code {compiled.returncode}")

    ran = subprocess.run([vvp, "-n", str(image), f"+vcd={folder / (top + '.vcd')}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)

    # the total must close the run and count every failure line
    lines = [line for line in ran.stdout.splitlines() if line.startswith(("FAIL ", "case ", "failures"))]
    totals = [line for line in lines if re.fullmatch(r"failures = \d+", line)]
    failures = [line for line in lines if line.startswith("FAIL ")]
    if ran.returncode != 0 or len(totals) != 1 or lines[-1] != totals[0] \
            or int(totals[0].split()[-1]) != len(failures):
        print("\n".join(line for line in lines if line not in totals))
        print(ran.stderr, file=sys.stderr)
        stop(f"vvp exited with code {ran.returncode} and no consistent failures line")
    return lines, len(failures)
