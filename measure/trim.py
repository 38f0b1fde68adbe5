"""Command of the trim bench: int1's offset at code 32 and its 64-code trim transfer from one ngspice run.

The deck benches/trim.sp takes the drift offset at code 32 as the offset bench
does, then a DC point at every code on the same instances. The offset at code
c is the drift offset plus the DC offset at c less the DC offset at 32.
"""

import os
import re
import subprocess
import sys

import numpy as np

from measure.offset import offset
from measure.waves import WaveError

TEMPLATE = "benches/trim.sp"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STANDARD_CELLS = ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"]
CODES = 64
MIDDLE = 32
PRESET = 0.15       # int1 output at the DC points, set by the bench hold
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
LOG_ERRORS = re.compile(r"error|aborted|too small|singular|source stepping failed", re.IGNORECASE)


def standard_cells(library, names):
    """The .subckt blocks of the named cells, taken from the kit's library file."""
    blocks, current = {}, None
    for line in library.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            current = [line]
        elif current is not None:
            current.append(line)
            if words[:1] == [".ends"]:
                blocks[current[0].split()[1]] = "\n".join(current)
                current = None
    missing = [name for name in names if name not in blocks]
    if missing:
        raise WaveError(f"the cell library has no {', '.join(missing)}")
    return "\n\n".join(blocks[name] for name in names) + "\n"


def write_deck(folder, root, header, netlist, pdk_root):
    with open(os.path.join(root, TEMPLATE)) as handle:
        deck = handle.read()
    with open(os.path.join(pdk_root, CELL_LIBRARY)) as handle:
        cells = standard_cells(handle.read(), STANDARD_CELLS)
    with open(os.path.join(folder, "standard_cells.spice"), "w") as handle:
        handle.write(cells)
    for token, value in [("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist),
                         ("$STANDARD_CELLS", os.path.join(folder, "standard_cells.spice")),
                         ("$ROOT", root), ("$PDK_ROOT", pdk_root)]:
        deck = deck.replace(token, value)
    with open(os.path.join(folder, "trim.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)


def simulate(folder):
    for name in ("offset.dat", "trim.dat"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(folder, "trim.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(folder, "trim.log")) as handle:
        problems = [line.strip() for line in handle if LOG_ERRORS.search(line)]
    if result.returncode != 0 or problems:
        first = problems[0] if problems else f"exit status {result.returncode}"
        raise WaveError(f"ngspice failed: {first}; see {os.path.join(folder, 'trim.log')}")


def read_points(path):
    """DC offset, output and output common mode at each code from the deck's trim.dat."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if len(rows) != CODES or any(len(row) != 8 for row in rows):
        raise WaveError(f"{path}: {len(rows)} rows, {CODES} rows of 8 columns expected")
    try:
        data = np.array([[float(value) for value in row[1::2]] for row in rows])
    except ValueError:
        raise WaveError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if not np.allclose(data[:, 0], np.arange(CODES), atol=1e-6):
        raise WaveError(f"{path}: the codes do not run 0 to {CODES - 1}")
    return data[:, 1], data[:, 2], data[:, 3]


def check_points(out1, outcm, vcm=0.8):
    """Every DC point must hold int1 at the preset level, or its loop did not close."""
    bad = np.nonzero((np.abs(out1 - PRESET) > 0.1) | (np.abs(outcm - vcm) > 0.2))[0]
    if bad.size:
        code = int(bad[0])
        raise WaveError(f"the DC point at code {code} has int1 at {out1[code]:.3f} V, "
                        f"common mode {outcm[code]:.3f} V")


def transfer(drift, dc_offsets):
    """Offset at every code, in volts: the drift offset moved by the DC shift from code 32."""
    dc_offsets = np.asarray(dc_offsets, dtype=float)
    if dc_offsets.shape != (CODES,):
        raise ValueError(f"{dc_offsets.size} DC offsets, {CODES} expected")
    return drift + dc_offsets - dc_offsets[MIDDLE]


def figures(table):
    """Figures of one sample's 64-code table, in millivolts.

    Steps are signed along the trim's overall direction, so a non-monotonic step
    is negative whichever way the code moves the offset.
    """
    table = np.asarray(table, dtype=float) * 1e3
    direction = 1.0 if table[-1] >= table[0] else -1.0
    steps = np.diff(table) * direction
    shift = table - table[MIDDLE]
    mean = abs(table[-1] - table[0]) / (CODES - 1)
    return {
        "offset_mv": table[MIDDLE],
        "range_low_mv": shift.min(),
        "range_high_mv": shift.max(),
        "range_margin_mv": min(table.max(), -table.min()),
        "step_mean_mv": mean,
        "step_worst_mv": steps.min(),
        "step_max_mv": steps.max(),
        "step_mid_mv": steps[MIDDLE - 1],
        "mid_error_steps": steps[MIDDLE - 1] / mean - 1,
        "worst_code": float(np.argmin(steps)),
    }


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write("code offset_mv\n")
        for code, value in enumerate(table):
            handle.write(f"{code} {value * 1e3:.5f}\n")


def measure(folder):
    drift = offset(os.path.join(folder, "offset.dat"))
    dc_offsets, out1, outcm = read_points(os.path.join(folder, "trim.dat"))
    check_points(out1, outcm)
    table = transfer(drift, dc_offsets)
    write_table(os.path.join(folder, "trim_table.txt"), table)
    return figures(table)


def report(values):
    lines = [f"{name} = {value:.4f}" for name, value in values.items() if name != "worst_code"]
    low, high = values["range_low_mv"], values["range_high_mv"]
    if values["range_margin_mv"] < 0:
        lines.append(f"offset {values['offset_mv']:+.3f} mV lies outside the trim range, "
                     f"which moves it by {low:+.3f} to {high:+.3f} mV")
    if values["step_worst_mv"] < 0:
        lines.append(f"the step from code {int(values['worst_code'])} is non-monotonic")
    return "\n".join(lines)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk_root = os.environ.get("PDK_ROOT")
    if not (folder and header and netlist and pdk_root):
        print("trim: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set",
              file=sys.stderr)
        return 2
    try:
        write_deck(folder, os.getcwd(), header, netlist, pdk_root)
        simulate(folder)
        values = measure(folder)
    except (WaveError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(report(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
