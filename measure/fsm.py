import glob
import os
import subprocess
import sys

import numpy as np

from measure import calsearch
from measure.calsearch import LogicFailure, SearchError

ROOT = calsearch.ROOT
TABLES = os.path.join(ROOT, "tests", "cases", "trim_tables")
RESET_BENCH = os.path.join(ROOT, "benches", "cal_reset_tb.sv")
CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd")
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"

CODES = 64
CYCLE_LIMIT = 25000
THRESHOLD = 0.38e-3     # V, the FSM's decision level
STEP = 0.7e-3           # V a code, synthetic tables
RAILED = 0.48           # V, int1 at 0.8 of full scale
RESET_SEED = 1


class Case:
    def __init__(self, name, offsets, extra=None, lead=4, interrupt=None, searches=1, vin=0.0,
                 expected_code=None, judge_residual=True, netlist=False):
        self.name = name
        self.offsets = np.asarray(offsets, dtype=float)
        self.extra = extra or {}
        self.lead = lead
        self.interrupt = interrupt
        self.searches = searches
        self.vin = vin
        self.expected_code = expected_code
        self.judge_residual = judge_residual
        self.netlist = netlist


# TABLES
def read_table(path):
    """Offsets in volts at codes 0 to 63 from a trim_table.txt (header, then code and mV)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != ["code", "offset_mv"]:
        raise SearchError(f"{path}: header 'code offset_mv' missing")
    rows = lines[1:]
    if len(rows) != CODES or any(len(row) != 2 for row in rows):
        raise SearchError(f"{path}: {len(rows)} rows, {CODES} rows of 2 columns expected")
    try:
        codes = [int(row[0]) for row in rows]
        offsets = np.array([float(row[1]) for row in rows]) * 1e-3
    except ValueError:
        raise SearchError(f"{path}: a value is not a number") from None
    if codes != list(range(CODES)) or not np.all(np.isfinite(offsets)):
        raise SearchError(f"{path}: codes must run 0 to {CODES - 1} with finite offsets")
    return offsets


def linear_table(zero_code, step=STEP):
    return step * (np.arange(CODES) - zero_code)


def mean_step(offsets):
    return (offsets[-1] - offsets[0]) / (CODES - 1)


# CASES
def threshold_cases():
    """Linear tables that put each decision half a step above and below the threshold.

    The trial code T of a decision is made to read THRESHOLD +- STEP/2. Half a step
    above, the search must end on T - 1, and half a step below on T itself.
    """
    cases = []
    seen = set()
    for prefix in (0, 32):
        for bit in range(5, -1, -1):
            trial = prefix | (1 << bit)
            if trial in seen:
                continue
            seen.add(trial)
            for sign, label, expected in ((1, "above", trial - 1), (-1, "below", trial)):
                zero = trial - (THRESHOLD + sign * STEP / 2) / STEP
                cases.append(Case(f"threshold_bit{bit}_code{trial}_{label}", linear_table(zero),
                                  expected_code=expected))
    return cases


def end_cases(measured):
    """Zero offset at each end code, and one and a half steps beyond each end.

    Beyond the ends no code reaches one step, so those cases are judged by the end code alone.
    """
    step = mean_step(measured)
    below = measured - measured[0] + 1.5 * step
    above = measured - measured[-1] - 1.5 * step
    return [
        Case("end_zero_at_0", linear_table(0), expected_code=0),
        Case("end_zero_at_63", linear_table(63), expected_code=63),
        Case("end_below_range_linear", linear_table(-1.5), expected_code=0, judge_residual=False),
        Case("end_above_range_linear", linear_table(64.5), expected_code=63, judge_residual=False),
        Case("end_below_range_measured", below, expected_code=0, judge_residual=False),
        Case("end_above_range_measured", above, expected_code=63, judge_residual=False),
    ]


def state_cases(measured):
    """Railed int1, the window case of the calibration notes, power-up, a live input and restarts."""
    window = 0.8e-3 + linear_table(32)
    return [
        Case("railed_int1_high", measured, extra={"int1_init": RAILED}, lead=0),
        Case("railed_int1_low", measured, extra={"int1_init": -RAILED}, lead=0),
        Case("window_int1_high", window, extra={"int1_init": RAILED}, lead=0, expected_code=31),
        Case("window_int1_zero", window, lead=0, expected_code=31),
        Case("window_int1_low", window, extra={"int1_init": -RAILED}, lead=0, expected_code=31),
        Case("power_up", measured, lead=0),
        Case("live_input", measured, vin=0.3),
        Case("start_during_search", measured, interrupt=3000),
        Case("start_on_last_cycle", measured, interrupt=CALIBRATION_CYCLES - 1),
        Case("start_after_done", measured, searches=2),
        Case("gate_netlist", measured, netlist=True),
    ]


CALIBRATION_CYCLES = 128 + 6 * (16 + 4096)


def measured_cases():
    paths = sorted(glob.glob(os.path.join(TABLES, "*_sample_*.txt")),
                   key=lambda path: (os.path.basename(path).split("_sample_")[0],
                                     int(path.rsplit("_", 1)[1].split(".")[0])))
    if len(paths) != 80:
        raise SearchError(f"{TABLES}: {len(paths)} trim tables, 80 expected")
    return [Case(os.path.basename(path)[:-4], read_table(path)) for path in paths]


def all_cases():
    measured = measured_cases()
    reference = measured[0].offsets
    return measured + end_cases(reference) + threshold_cases() + state_cases(reference)


# JUDGEMENT
def judge(case, results):
    """Verdict of one case from the final code and cycles of each of its searches."""
    step = mean_step(case.offsets)
    worst = 0.0
    reasons = []
    for result in results:
        code = result["final_code"]
        cycles = result["cycles"]
        steps = abs(case.offsets[code]) / abs(step)
        if case.judge_residual:
            worst = max(worst, steps)
            if steps > 1.0:
                reasons.append(f"residual {steps:.3f} steps at code {code}")
        if case.expected_code is not None and code != case.expected_code:
            reasons.append(f"code {code}, {case.expected_code} expected")
        if not 0 < cycles <= CYCLE_LIMIT:
            reasons.append(f"{cycles} cycles")
    return {
        "final_code": results[-1]["final_code"],
        "residual_mv": case.offsets[results[-1]["final_code"]] * 1e3,
        "residual_steps": worst if case.judge_residual else None,
        "cycles": max(result["cycles"] for result in results),
        "reasons": reasons,
    }


# GATE NETLIST
def synthesise(folder):
    """The FSM mapped by Yosys to sky130_fd_sc_hd at the typical corner."""
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELLS, "lib", TYPICAL_LIB)
    if not os.path.isfile(lib):
        raise SearchError(f"missing Liberty {lib}")
    netlist = os.path.join(folder, "cavsd2_cal_netlist.v")
    script = (f"read_slang {calsearch.RTL}; synth -top cavsd2_cal; "
              f"dfflibmap -liberty {lib} -dont_use *lpflow*; abc -liberty {lib} -dont_use *lpflow*; "
              f"opt_clean; stat -liberty {lib}; write_verilog -noattr {netlist}")
    result = subprocess.run(["yosys", "-q", "-l", os.path.join(folder, "yosys.log"), "-p", script],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(netlist):
        raise SearchError(f"yosys failed ({result.returncode}): {result.stderr.strip()[-500:]}")
    return netlist


def cell_models():
    verilog = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELLS, "verilog")
    models = [os.path.join(verilog, "primitives.v"), os.path.join(verilog, "sky130_fd_sc_hd.v")]
    for path in models:
        if not os.path.isfile(path):
            raise SearchError(f"missing cell models {path}")
    return models


GATE_OPTIONS = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


def parse_reset(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("samples", "reset_wrong", "reset_unknowns"):
            try:
                values[words[0]] = int(words[1])
            except ValueError:
                raise SearchError(f"unparsed line: {line.strip()}") from None
    if "end" not in text.split() or len(values) != 3:
        raise SearchError("the reset testbench did not print its counts")
    if values["samples"] <= 0:
        raise SearchError("the reset testbench sampled no outputs")
    return values


def reset_test(folder, sources, options=()):
    """Unknown output bits and wrong reset values after each reset of the reset testbench."""
    os.makedirs(folder, exist_ok=True)
    executable = os.path.join(folder, "cal_reset_tb.vvp")
    command = ["iverilog", "-g2012", *options, "-o", executable, RESET_BENCH, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SearchError(f"iverilog failed ({result.returncode}): {result.stderr.strip()[-500:]}")
    result = subprocess.run(["vvp", "-n", executable, f"+seed={RESET_SEED}"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise SearchError(f"vvp failed ({result.returncode}): {result.stderr.strip()[-500:]}")
    return parse_reset(result.stdout)


# REPORT
def run_cases(cases, folder, netlist):
    rows = []
    for case in cases:
        params = os.path.join(folder, "params", case.name + ".txt")
        calsearch.write_params(params, case.offsets, case.extra)
        if case.netlist:
            build = {"rtl": [netlist, *cell_models()], "options": GATE_OPTIONS}
            work = os.path.join(folder, "gate")
        else:
            build = {}
            work = os.path.join(folder, "rtl")
        try:
            results = calsearch.run_case(params, work, lead=case.lead, interrupt=case.interrupt,
                                         searches=case.searches, vin=case.vin, **build)
            row = judge(case, results)
        except LogicFailure as failure:
            row = {"final_code": None, "residual_mv": None, "residual_steps": None, "cycles": None,
                   "reasons": [str(failure)]}
        row["name"] = case.name
        rows.append(row)
    return rows


def format_row(row):
    def show(value, pattern):
        return "-" if value is None else format(value, pattern)
    verdict = "ok" if not row["reasons"] else "MISSED " + "; ".join(row["reasons"])
    return (f"{row['name']:<34} {show(row['final_code'], 'd'):>5} {show(row['residual_mv'], '+.4f'):>9} "
            f"{show(row['residual_steps'], '.3f'):>7} {show(row['cycles'], 'd'):>6}  {verdict}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("usage: python3 -m measure.fsm FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    try:
        cases = all_cases()
        netlist = synthesise(folder)
        rows = run_cases(cases, folder, netlist)
        rtl_reset = reset_test(os.path.join(folder, "reset_rtl"), [calsearch.RTL])
        gate_reset = reset_test(os.path.join(folder, "reset_gate"), [netlist, *cell_models()], GATE_OPTIONS)
    except SearchError as error:
        print(f"fsm bench: {error}", file=sys.stderr)
        return 1

    header = f"{'case':<34} {'code':>5} {'res_mv':>9} {'steps':>7} {'cycles':>6}  result"
    lines = [header] + [format_row(row) for row in rows]
    for label, counts in (("rtl", rtl_reset), ("gate", gate_reset)):
        lines.append(f"reset_{label}: {counts['samples']} samples, {counts['reset_unknowns']} unknown bits, "
                     f"{counts['reset_wrong']} wrong reset values")
    with open(os.path.join(folder, "fsm_cases.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))

    missed = [row["name"] for row in rows if row["reasons"]]
    missed += [f"reset_{label}" for label, counts in (("rtl", rtl_reset), ("gate", gate_reset))
               if counts["reset_wrong"]]
    judged = [row["residual_steps"] for row in rows if row["residual_steps"] is not None]
    finished = [row["cycles"] for row in rows if row["cycles"] is not None]
    for name in missed:
        print(f"missed: {name}")
    print(f"cases = {len(rows) + 2}")
    print(f"failures = {len(missed)}")
    if judged:
        print(f"worst_residual_steps = {max(judged):.4f}")
    if finished:
        print(f"cycles = {max(finished)}")
    print(f"reset_unknowns = {rtl_reset['reset_unknowns'] + gate_reset['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
