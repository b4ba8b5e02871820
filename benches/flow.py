#!/usr/bin/env python3
"""Place and route of the sequencer with the stock ORFS flow, and its timing and routing figures."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
THREADS = 2


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        fail("FLOW_HOME does not point at an OpenROAD-flow-scripts flow folder")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    return Path(home)


def run_flow(home, work):
    # a report left by an earlier run must never be read as this one's
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print("".join(log.read_text(errors="replace").splitlines(True)[-40:]), file=sys.stderr)
        fail(f"the flow stopped with status {result.returncode} (log in {log})")


def metric(path, key):
    if not path.is_file():
        fail(f"no metrics file {path}")
    try:
        value = json.loads(path.read_text())[key]
    except (json.JSONDecodeError, KeyError):
        fail(f"{key} not found in {path}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


def route_violations(reports, logs):
    # The router writes its report even when it is clean (then empty). Each
    # violation opens with a "violation type:" line.
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"no detailed-routing DRC report {report}")
    counted = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    recorded = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if counted != recorded:
        fail(f"{report} lists {counted} violations, the router's metrics {recorded}")
    return counted


def main():
    home = flow_home()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    run_flow(home, work)

    design = Path("ihp-sg13g2") / "sequencer" / "base"
    logs = work / "logs" / design
    reports = work / "reports" / design
    results = work / "results" / design
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {results / name}")

    # worst over both corners of the final session, from the parasitics of the routed design
    final = logs / "6_report.json"
    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")
    violations = route_violations(reports, logs)
    area = metric(final, "finish__design__instance__area__stdcell")
    die = metric(final, "finish__design__die__area")

    print(f"# cells {area:.1f} um2 without fillers, die {die:.1f} um2; reports in {reports}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
