import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "cavsd2_cal.sv")
MODEL = os.path.join(ROOT, "model", "cavsd2_model.sv")
BENCH = os.path.join(ROOT, "benches", "cal_tb.sv")
EXECUTABLE = "cal_tb.vvp"


class SearchError(RuntimeError):
    pass


class LogicFailure(SearchError):
    """The run completed but the FSM misbehaved (no cal_done, cal dropped, an unknown output)."""


def compile_bench(folder, model=MODEL, rtl=RTL, options=()):
    """Compile the FSM, the model and the testbench into folder, unless that was done already."""
    executable = os.path.join(folder, EXECUTABLE)
    if os.path.exists(executable):
        return executable
    sources = [rtl] if isinstance(rtl, str) else list(rtl)
    for source in sources + [model, BENCH]:
        if not os.path.isfile(source):
            raise SearchError(f"missing source {source}")
    os.makedirs(folder, exist_ok=True)
    partial = executable + ".part"
    command = ["iverilog", "-g2012", *options, "-o", partial, *sources, model, BENCH]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(partial):
        raise SearchError(f"iverilog failed ({result.returncode}): {result.stderr.strip()}")
    os.replace(partial, executable)
    return executable


def parse_output(text, searches):
    """Final code and cycles of every search from the testbench's printout."""
    results = []
    unknowns = None
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "error:":
            raise LogicFailure(line.strip())
        if words[0].lower().startswith(("error", "fatal")):
            raise SearchError(line.strip())
        if words[0] in ("final_code", "cycles", "unknowns"):
            if len(words) != 2:
                raise SearchError(f"unparsed line: {line.strip()}")
            try:
                value = int(words[1])
            except ValueError:
                raise SearchError(f"unparsed line: {line.strip()}") from None
            if words[0] == "final_code":
                results.append({"final_code": value})
            elif words[0] == "cycles":
                if not results or "cycles" in results[-1]:
                    raise SearchError("cycles printed without its final code")
                results[-1]["cycles"] = value
            else:
                unknowns = value
        elif words == ["end"]:
            ended = True
    if not ended:
        raise SearchError("the testbench did not reach its end")
    if len(results) != searches or any("cycles" not in result for result in results):
        raise SearchError(f"{len(results)} results printed, {searches} expected")
    if unknowns is None:
        raise SearchError("the testbench printed no count of unknown outputs")
    if unknowns:
        raise LogicFailure(f"an output was X or Z in {unknowns} cycles")
    for result in results:
        if not 0 <= result["final_code"] <= 63:
            raise SearchError(f"final code {result['final_code']} outside 0 to 63")
    return results


def run_case(params_path, folder, lead=4, interrupt=None, searches=1, vin=0.0, model=MODEL, **build):
    """Run the testbench once and return the final code and cycles of each search.

    lead is the number of cycles between reset and start (0 starts at the first edge),
    interrupt the cycle of the search at which start is raised again.
    """
    if not os.path.isfile(params_path):
        raise SearchError(f"missing parameter file {params_path}")
    executable = compile_bench(folder, model, **build)
    command = ["vvp", "-n", executable, f"+params={os.path.abspath(params_path)}",
               f"+lead={lead}", f"+searches={searches}", f"+vin={vin}"]
    if interrupt is not None:
        command.append(f"+interrupt={interrupt}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise SearchError(f"vvp failed ({result.returncode}): {(result.stdout + result.stderr).strip()[-500:]}")
    return parse_output(result.stdout, searches)


def run_search(params_path, folder):
    """Final trim code and cycles from start to cal_done of one calibration of the model."""
    return run_case(params_path, folder)[0]


def write_params(path, offsets_volts, extra=None):
    """A +params file with one offset line a code and any further keys."""
    if len(offsets_volts) != 64:
        raise SearchError(f"{len(offsets_volts)} offsets, 64 expected")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        for key, value in (extra or {}).items():
            handle.write(f"{key} {value}\n")
        for code, offset in enumerate(offsets_volts):
            handle.write(f"offset {code} {float(offset):.6e}\n")
