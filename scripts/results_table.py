"""Markdown table of every row's figures at every corner from a sign-off run.

Reads spec/values.csv of a run folder and the rows of signoff/cavsd2.toml and
its locked limits. Rows with mismatch samples show the range of their samples.
Usage: python3 scripts/results_table.py [RUN_FOLDER]   (default build/signoff/cavsd2)
"""

import csv
import os
import sys
import tomllib

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# benches whose decks instantiate int1 simulate the core extracted from layout
EXTRACTED = {"modulator", "offset", "isolation", "settle", "settle_macro", "sampler", "trim"}

# where a figure comes from, by row where the bench alone does not tell
ROW_TAGS = {
    "offset_cal": "extracted + model",
    "cal_steps": "extracted + model",
    "cal_cycles": "extracted + model",
    "model_agree": "extracted vs model",
    "fsm_bench": "model",
    "fsm_reset": "RTL and netlist",
}
BENCH_TAGS = {"model": "model", "fsm": "model", "flow": "routed layout"}


def tag(row):
    if row["name"] in ROW_TAGS:
        return ROW_TAGS[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench in BENCH_TAGS:
        return BENCH_TAGS[bench]
    return "extracted" if bench in EXTRACTED else "schematic"


def rows_of(config="signoff/cavsd2.toml"):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    with open(own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    return locked.get("spec", []) + own.get("spec", [])


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    else:
        text = f"≤ {high:g}"
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    return text


def figures(path):
    table = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                continue
            table.setdefault((record["row"], corner), []).append(value)
    return table


def number(value):
    """Four significant digits; whole numbers (counts, cycles) in full."""
    if value == int(value) and abs(value) < 1e7:
        return str(int(value))
    return f"{value:.4g}"


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def main(argv):
    folder = argv[0] if argv else "build/signoff/cavsd2"
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        print(f"results_table: {path}: no such file", file=sys.stderr)
        return 1
    table = figures(path)
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Tag |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows_of():
        name = row["name"]
        values = [table.get((name, corner), []) for corner in CORNERS]
        if not any(values):
            status = "not measured"
        else:
            status = tag(row)
        unit = f" ({row['unit']})" if row.get("unit") else ""
        samples = f", {row['samples']} samples" if row.get("samples") else ""
        print(f"| {name}{unit}{samples} | {limit(row)} | "
              + " | ".join(cell(v) for v in values) + f" | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
