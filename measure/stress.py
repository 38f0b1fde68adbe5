"""Largest voltage across the rated terminal pairs of every device of a subcircuit, over a record.

The rated pairs of a MOSFET are gate-source, gate-drain and drain-source, and of a
capacitor its two plates. Junctions to the body are counted apart: a bootstrapped
NMOS has its gate at vin + vdd over a grounded body by design, and the channel,
not the oxide, then holds the difference.
"""

import argparse
import os
import sys

import numpy as np


class StressError(Exception):
    pass


def read_named(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise StressError(f"{path}: fewer than two rows under the header")
    names = lines[0]
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise StressError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise StressError(f"{path}: rows are not {len(names)} columns wide")
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def devices(path, subckt):
    """(instance, terminals) of every MOSFET and MIM capacitor in one subcircuit of a SPICE file."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such file")
    found = []
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == subckt:
                inside = True
            elif keyword == ".ends" and inside:
                break
            elif inside and keyword.startswith("x"):
                model = next((f for f in fields[1:] if f.startswith("sky130_fd_pr__")), None)
                if model is None:
                    continue
                nodes = fields[1:fields.index(model)]
                expected = 2 if "cap_mim" in model else 4
                if len(nodes) != expected:
                    raise StressError(f"{path}: {fields[0]} has {len(nodes)} terminals, {expected} expected")
                found.append((fields[0], nodes))
    if not inside:
        raise StressError(f"{path}: no subcircuit {subckt}")
    if not found:
        raise StressError(f"{path}: subcircuit {subckt} holds no device")
    return found


def pairs(nodes):
    """Rated terminal pairs and body junctions of a device's nodes (d g s b, or the two plates)."""
    if len(nodes) == 2:
        return [tuple(nodes)], []
    drain, gate, source, body = nodes
    return [(gate, source), (gate, drain), (drain, source)], [(drain, body), (source, body)]


def worst_stress(record, parts, junctions=False):
    """(voltage, instance, terminal pair) of the largest rated-pair voltage over the record,
    or of the largest body-junction voltage with junctions set."""
    worst = (-1.0, None, None)
    for instance, nodes in parts:
        for first, second in pairs(nodes)[1 if junctions else 0]:
            for node in (first, second):
                if node not in record:
                    raise StressError(f"the record has no node {node} of {instance}")
            if first == second:
                continue
            peak = float(np.max(np.abs(record[first] - record[second])))
            if peak > worst[0]:
                worst = (peak, instance, (first, second))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="wrdata files, relative to $SIGNOFF_DIR unless absolute")
    parser.add_argument("--cell", required=True, help="SPICE file of the subcircuit")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--name", required=True, help="figure name to print")
    args = parser.parse_args(argv)
    try:
        parts = devices(args.cell, args.subckt)
        results, junctions = [], []
        for path in args.records:
            if not os.path.isabs(path):
                path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
            record = read_named(path)
            results.append(worst_stress(record, parts) + (os.path.basename(path),))
            junctions.append(worst_stress(record, parts, junctions=True) + (os.path.basename(path),))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    peak, instance, pair, record = max(results, key=lambda result: result[0])
    print(f"info: worst rated-pair voltage {peak:.4f} V on {instance} between {pair[0]} and {pair[1]} in {record}")
    junction, instance, pair, record = max(junctions, key=lambda result: result[0])
    print(f"info: worst body junction {junction:.4f} V on {instance} between {pair[0]} and {pair[1]} in {record}")
    print(f"{args.name} = {peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
