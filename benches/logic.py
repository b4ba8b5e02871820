#!/usr/bin/env python3
"""Icarus run of the sequencer's self-checking testbench."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.icarus import kit_models, major_version, require, run, tools

TESTBENCH = ROOT / "benches" / "sequencer_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    iverilog, _ = tools()
    models = kit_models()
    require([TESTBENCH, RTL, *models])

    # Icarus 12 and older leave the delayed nets of the kit's timing checks
    # undriven, and Icarus 13 crashes if the testbench drives them as well.
    defines = ["-DDRIVE_DELAYED_NETS"] if major_version(iverilog) < 13 else []
    lines, _ = run("sequencer_tb", [TESTBENCH, RTL, *models], folder, defines)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
