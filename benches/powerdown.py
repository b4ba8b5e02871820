#!/usr/bin/env python3
"""Supply current in power-down, clock running and stopped, and the sequencer's own share."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import (FIRST_RISE, PERIOD, BenchError, corner, fail, macro_deck, measured,
                           recorded_code, run_ngspice)

# The run starts from an operating point in power-down; the clock starts at
# FIRST_RISE, and its first periods are left out of the average.
SETTLE = 3 * PERIOD
WINDOW = 4 * PERIOD


def powered_down(where, code, label, clock_running):
    stop = SETTLE + WINDOW
    analysis = [f"tran 50p {stop:.4e} 0 50p",
                f"meas tran supply_avg avg i(vdd) from={SETTLE:.4e} to={stop:.4e}"]
    deck = macro_deck(where, code, [], analysis, stop, pd_release=2 * stop, clock_running=clock_running)
    text = run_ngspice(deck, where.folder / f"powerdown_{label}.sp")
    return -measured(text, "supply_avg")


def sequencer_alone(where):
    stop = SETTLE + WINDOW
    lines = [
        f"* sequencer alone in power-down at {where.name}",
        f".include {where.header}",
        f".include {where.netlist}",
        f".param supply={where.vdd}",
        "Vdd vdd 0 {supply}",
        f"Vclk clk_source 0 pulse(0 {{supply}} {FIRST_RISE:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
        "Rclk clk_source clk 50",
        "Vpd pd_source 0 {supply}",
        "Rpd pd_source pd 50",
        "Xsequencer clk pd run prech ready vdd 0 sequencer",
        "Crun run 0 5f",
        "Cprech prech 0 20f",
        "Cready ready 0 20f",
        ".option itl1=2000 rshunt=1e12",
        ".control",
        "set num_threads=1",
        f"tran 50p {stop:.4e} 0 50p",
        f"meas tran supply_avg avg i(vdd) from={SETTLE:.4e} to={stop:.4e}",
        ".endc",
        ".end",
    ]
    text = run_ngspice("\n".join(lines) + "\n", where.folder / "powerdown_sequencer.sp")
    return -measured(text, "supply_avg")


def main():
    where = corner()
    code = recorded_code(where.name)
    running = powered_down(where, code, "clock_running", True)
    stopped = powered_down(where, code, "clock_stopped", False)
    print(f"# trim code {code}")
    print(f"supply_ua = {running * 1e6:.4f}")
    print(f"# clock stopped: {stopped * 1e6:.4f} uA")
    print(f"# sequencer alone: {sequencer_alone(where) * 1e6:.4f} uA")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
