"""Merge the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of a multi-finger MOSFET as its own device. Fingers
with the same model, length, gate and body and the same pair of diffusion nets
are one transistor: they become one instance with the summed width, the finger
count as nf and the summed junction areas and perimeters, so ngspice evaluates
one model where it evaluated dozens. The kit scales mismatch with the width, so
one draw for the whole device has the spread of its fingers' average. MIM
capacitors and wiring capacitors pass through unchanged.

Usage: python3 layout/merge.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

SIZES = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6}


def number(text):
    """A SPICE number with an optional k, m or u suffix, as Magic writes them."""
    match = re.fullmatch(r"([-+0-9.eE]+)([kmu]?)", text)
    if match is None:
        raise ValueError(f"{text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(fields):
    """(name, nets, model, sizes) of a MOSFET line, or None for any other line."""
    model = next((f for f in fields if f.startswith("sky130_fd_pr__") and "fet" in f), None)
    if model is None:
        return None
    index = fields.index(model)
    nets = fields[1:index]
    if len(nets) != 4:
        raise ValueError(f"{fields[0]}: {len(nets)} terminals, 4 expected")
    sizes = {}
    for field in fields[index + 1:]:
        key, _, value = field.partition("=")
        if key not in SIZES:
            raise ValueError(f"{fields[0]}: unexpected parameter {field}")
        sizes[key] = number(value)
    if set(sizes) != set(SIZES):
        raise ValueError(f"{fields[0]}: sizes {sorted(sizes)}, {list(SIZES)} expected")
    return fields[0], nets, model, sizes


def merge(lines):
    """Lines of the merged netlist, and the device counts before and after."""
    groups = {}
    order = []
    body = []
    for line in lines:
        fields = line.split()
        device = parse_device(fields) if fields and fields[0][0] in "Xx" else None
        if device is None:
            body.append(line)
            continue
        name, (drain, gate, source, bulk), model, sizes = device
        # drain and source are interchangeable, so the key takes them in order
        first, second = sorted((drain, source))
        swapped = first != drain
        key = (model, sizes["l"], first, gate, second, bulk)
        if key not in groups:
            groups[key] = {"w": 0.0, "nf": 0, "a1": 0.0, "a2": 0.0, "p1": 0.0, "p2": 0.0}
            order.append(key)
            body.append(key)
        group = groups[key]
        group["w"] += sizes["w"]
        group["nf"] += 1
        area_d, area_s = (sizes["as"], sizes["ad"]) if swapped else (sizes["ad"], sizes["as"])
        perim_d, perim_s = (sizes["ps"], sizes["pd"]) if swapped else (sizes["pd"], sizes["ps"])
        group["a1"] += area_d
        group["a2"] += area_s
        group["p1"] += perim_d
        group["p2"] += perim_s

    out = []
    for item in body:
        if isinstance(item, tuple):
            model, length, first, gate, second, bulk = item
            group = groups[item]
            out.append(
                f"XM{order.index(item)} {first} {gate} {second} {bulk} {model} "
                f"w={group['w']:.6g} l={length:.6g} nf={group['nf']} "
                f"ad={group['a1']:.6g} as={group['a2']:.6g} pd={group['p1']:.6g} ps={group['p2']:.6g}\n")
        else:
            out.append(item)
    fingers = sum(group["nf"] for group in groups.values())
    return out, fingers, len(groups)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = argv
    with open(source) as handle:
        lines = handle.readlines()
    if not any(re.match(r"\.subckt\s", line, re.I) for line in lines):
        print(f"merge: {source} holds no subcircuit", file=sys.stderr)
        return 1
    try:
        merged, fingers, devices = merge(lines)
    except ValueError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* merged from {source} by layout/merge.py: {fingers} fingers into {devices} devices\n")
        handle.writelines(merged)
    print(f"merge: {fingers} fingers into {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
