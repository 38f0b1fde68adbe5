"""Electrical characteristics of the datasheet from a sign-off run.

One line a row and corner: the lowest, typical and highest figure (lowest and
highest over mismatch samples, typical for a single run), the specification's
limit, the worst margin to it (negative where the limit is missed) and where
the figure comes from. Reads spec/values.csv of a run folder and the rows of
signoff/cavsd2.toml with its locked limits.
Usage: python3 scripts/datasheet_table.py RUN_NAME [RUN_FOLDER]   (default build/signoff/cavsd2)
"""

import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts.results_table import CORNERS, limit, number, rows_of, tag  # noqa: E402

class TableError(Exception):
    pass


def read_values(path):
    """{(row, corner): [values]} from a values.csv; a line that is not a number fails."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no header with row, where and value")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {number}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number}: value is not finite")
            corner = record["where"].split()[0]
            table.setdefault((record["row"], corner), []).append(value)
    return table


def margin(row, values):
    """Worst distance of the values inside the row's limits, in the row's unit."""
    distances = []
    for value in values:
        if row.get("min") is not None:
            distances.append(value - row["min"])
        if row.get("max") is not None:
            distances.append(row["max"] - value)
    return min(distances)


# benches that simulate no corner of the kit's: the corner column says what they run
CORNER_LABELS = {"fsm": "logic, one corner", "flow": "ss 100 C 1.60 V and ff -40 C 1.95 V Liberty"}


def markdown(cells):
    return "|" + "|".join(f" {cell} " if cell else " " for cell in cells) + "|"


def lines(rows, table, run):
    out = ["| Parameter | Corner | Min | Typ | Max | Limit | Margin | Source | Run |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        corners = row.get("corners") or CORNERS
        unit = f" ({row['unit']})" if row.get("unit") else ""
        name = row["name"] + unit + (", stretch" if row.get("stretch") else "")
        label = CORNER_LABELS.get(row["figure"].split(".")[0])
        for corner in corners:
            values = table.get((row["name"], corner))
            shown = label or corner
            if not values:
                out.append(markdown([name, shown, "", "", "", limit(row), "not measured", tag(row), ""]))
                continue
            if len(values) == 1:
                low, typical, high = "", number(values[0]), ""
            else:
                low, typical, high = number(min(values)), "", number(max(values))
            cells = [name, shown, low, typical, high, limit(row), number(margin(row, values)), tag(row), run]
            out.append(markdown(cells))
    return out


def main(argv):
    if not argv:
        print("usage: python3 scripts/datasheet_table.py RUN_NAME [RUN_FOLDER]", file=sys.stderr)
        return 2
    run = argv[0]
    folder = argv[1] if len(argv) > 1 else "build/signoff/cavsd2"
    try:
        table = read_values(os.path.join(folder, "spec", "values.csv"))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(rows_of(), table, run)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
