#!/usr/bin/env python3
"""Types out the datasheet's table of every row at every corner from a signoff run's spec/values.csv."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "track_hold.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]


def rows_and_benches():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = limits.get("spec", []) + config.get("spec", [])
    benches = {bench["name"]: bench for bench in limits.get("bench", []) + config.get("bench", [])}
    return rows, benches


def simulates_ota(bench):
    if "command" in bench:
        cells = bench.get("cell", [])
        return "ota" in (cells if isinstance(cells, list) else [cells])
    deck = (ROOT / bench["deck"]).read_text()
    return any(re.match(r"x\S+\s.*\sota\s*$", line.strip().lower()) for line in deck.splitlines())


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    return f"≤ {row['max']:g}{unit}"


def worst(row, values):
    """The value furthest on the wrong side: least for a floor, greatest for a ceiling, either for a window."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return min(values) if "min" in row else max(values)


def cell(row, values, samples):
    if not values:
        return ""
    if row.get("samples"):
        return f"{min(values):.4g} to {max(values):.4g} ({len(samples)} samples)"
    return f"{worst(row, values):.4g}"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: datasheet_table.py RUN/spec/values.csv")
    values, samples = {}, {}
    with open(sys.argv[1]) as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(where, []).append(float(record["value"]))
            sample = re.search(r"sample (\d+)", record["where"])
            if sample:
                samples.setdefault(record["row"], set()).add(sample.group(1))
    rows, benches = rows_and_benches()
    print("| row | limit | " + " | ".join(CORNERS) + " | netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows:
        bench = benches.get(row["figure"].split(".")[0])
        if bench and "no_corners" in bench:
            netlist = "no SPICE"
        elif bench and simulates_ota(bench):
            netlist = "OTA extracted"
        else:
            netlist = "schematic"
        found = values.get(row["name"], {})
        cells = [cell(row, found.get(corner, []), samples.get(row["name"], set())) for corner in CORNERS]
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {netlist} |")


if __name__ == "__main__":
    main()
