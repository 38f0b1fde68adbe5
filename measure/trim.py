"""Post script of the trim bench: int1's offset at code 32, its 64-code trim transfer and the calibration on it.

The deck benches/trim.sp takes the drift offset at code 32 as the offset bench
does, then a DC point at every code on the same instances. The offset at code
c is the drift offset plus the DC offset at c less the DC offset at 32. The
calibration FSM then runs on the model with that table as its offset, and the
residual is the table's value at the code where the search ends.
"""

import os
import sys

import numpy as np

from measure.calsearch import SearchError, run_search, write_params
from measure.offset import offset
from measure.waves import WaveError

CODES = 64
MIDDLE = 32
PRESET = 0.15       # int1 output at the DC points, set by the bench hold
SOURCE_STEPPING = "Starting source stepping"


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


def check_log(path):
    """No operating point of the run may come from source stepping.

    In a trial sweep, points that ngspice reached by source stepping lay up to
    1.8 mV away in offset from the same points reached by gmin stepping.
    ngspice tries source stepping before its last fallback, the transient
    operating point, so this also stops that one. A missing or empty log fails,
    since then the check cannot be made.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise WaveError(f"{path}: no ngspice log, so the operating points cannot be checked") from None
    if not text.strip():
        raise WaveError(f"{path}: the ngspice log is empty")
    if SOURCE_STEPPING in text:
        raise WaveError(f"{path}: an operating point fell back to source stepping")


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


def calibrate(table, folder):
    """Final code, residual and cycles of the calibration FSM on the model with this table."""
    params = os.path.join(folder, "calibration_params.txt")
    write_params(params, table)
    result = run_search(params, os.path.join(folder, "calibration"))
    table_mv = np.asarray(table, dtype=float) * 1e3
    residual = table_mv[result["final_code"]]
    step = abs(table_mv[-1] - table_mv[0]) / (CODES - 1)
    return {
        "final_code": result["final_code"],
        "residual_mv": residual,
        "residual_steps": abs(residual) / step,
        "cal_cycles": result["cycles"],
    }


def write_calibration(path, values):
    with open(path, "w") as handle:
        handle.write(f"final_code {values['final_code']}\n")
        handle.write(f"residual_mv {values['residual_mv']:.5f}\n")
        handle.write(f"residual_steps {values['residual_steps']:.5f}\n")
        handle.write(f"cal_cycles {values['cal_cycles']}\n")


def measure(folder):
    check_log(os.path.join(folder, "run.log"))
    drift = offset(os.path.join(folder, "offset.dat"))
    dc_offsets, out1, outcm = read_points(os.path.join(folder, "trim.dat"))
    check_points(out1, outcm)
    table = transfer(drift, dc_offsets)
    write_table(os.path.join(folder, "trim_table.txt"), table)
    values = figures(table)
    calibration = calibrate(table, folder)
    write_calibration(os.path.join(folder, "calibration.txt"), calibration)
    return values | calibration


COUNTS = ("worst_code", "final_code", "cal_cycles")


def report(values):
    lines = [f"{name} = {value:.4f}" for name, value in values.items() if name not in COUNTS]
    lines += [f"{name} = {values[name]}" for name in ("final_code", "cal_cycles") if name in values]
    low, high = values["range_low_mv"], values["range_high_mv"]
    if values["range_margin_mv"] < 0:
        lines.append(f"offset {values['offset_mv']:+.3f} mV lies outside the trim range, "
                     f"which moves it by {low:+.3f} to {high:+.3f} mV")
    if values["step_worst_mv"] < 0:
        lines.append(f"the step from code {int(values['worst_code'])} is non-monotonic")
    return "\n".join(lines)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        values = measure(folder)
    except (WaveError, SearchError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(report(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
