#!/usr/bin/env python3
"""Held-output error over 64 input levels through the settling model, against the function bench (make linearity)."""

import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import ADC_HOLD, PERIOD
from walltrack import AmplifierParameters, output_waveform

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
LEVELS = np.linspace(-0.5, 0.5, 64)
FULL_SCALE = 1.0

# the ADC takes its sample as the settling bench times the end of hold
SAMPLE = PERIOD / 2 + ADC_HOLD - 50e-12


def held(model, previous, level):
    """The model's output at the ADC's sampling instant for one input level."""
    p = AmplifierParameters(**model["parameters"])
    initial = (model["cadc"] * previous + (1 - p.feedback_factor) * model["cs"] * level) / p.CL
    step = p.feedback_factor * (level - initial)
    return initial + float(output_waveform(p, step, np.array([SAMPLE - model["switch"]]))[0])


def worst_error(model):
    """Worst |held - input| in percent of full scale, each level reached from the opposite full-scale sample."""
    errors = [held(model, -0.5 if level >= 0 else 0.5, level) - level for level in LEVELS]
    worst = int(np.argmax(np.abs(errors)))
    return 100 * errors[worst] / FULL_SCALE, LEVELS[worst]


def function_figures(values):
    if not values.is_file():
        return {}
    with values.open() as handle:
        return {row["where"]: float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "function"}


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/linearity")
    transistors = function_figures(out / "spec" / "values.csv")
    lines = ["| corner | trim code | model, 64 levels (%FS) | at level (V) | transistors, function bench (%FS) |",
             "|---|---|---|---|---|"]
    missing = []
    for corner in CORNERS:
        record = out / "spec" / "prediction" / corner / "model.json"
        if not record.is_file():
            missing.append(f"{corner}: no model record ({record})")
            continue
        model = json.loads(record.read_text())
        error, level = worst_error(model)
        function = f"{transistors[corner]:.3f}" if corner in transistors else "not run"
        lines.append(f"| {corner} | {model['code']} | {error:+.3f} | {level:+.3f} | {function} |")
    table = "\n".join(lines)
    (out / "linearity.md").write_text(table + "\n")
    print(table)
    if missing:
        print("\n".join(missing), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
