import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import modulator
from measure.sinc2 import decimate
from model.blocks import BlockError, ROOT, environment, figures, parameters, run_ngspice, simulate, write_deck

TONE_SOURCES = ["model/cavsd2_model.sv", "model/tone_tb.sv", "rtl/cavsd2_cal.sv"]
DC_SOURCES = ["model/cavsd2_model.sv", "model/dc_tb.sv"]
RECORD = 65536
TONE_BIN = 37
TONE_AMPLITUDE = 0.3      # V differential, -6 dBFS
SETTLE_CYCLES = 512       # after cal_done, ahead of the record
DC_HALF = 0.15            # V a side, the modulator deck's half-scale input
DC_COUNTED = 256
CLOCK_START = 3e-6        # first clock edge of the modulator deck
PERIOD = 244.140625e-9
PROGRESS = re.compile(r"^progress:")


class BenchError(Exception):
    pass


# MODEL BUILD AND RUN
def build(folder, top, sources):
    """Verilator binary of the model and one testbench; returns its path and the build seconds.

    Verilator at -O0 built and ran the 90,000-cycle tone in less time than Icarus
    ran it (Real-number model, section Simulator), so both benches use it.
    """
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    work = Path(folder) / f"obj_{top}"
    command = ["verilator", "--binary", "--timing", "-j", "1", "-CFLAGS", "-O0", "-Wno-WIDTHTRUNC",
               "-Wno-WIDTHEXPAND", "--top-module", top, "--Mdir", str(work), "-o", top,
               *[str(ROOT / source) for source in sources]]
    start = time.monotonic()
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (Path(folder) / f"build_{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"verilator failed on {top}: {done.stderr.strip()[-2000:]}")
    return work / top, seconds


def run_model(executable, folder, plusargs, finished):
    """Run a model binary in folder; its output must end with the line finished."""
    start = time.monotonic()
    done = subprocess.run([str(executable), *plusargs], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (Path(folder) / f"{Path(executable).name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or finished not in done.stdout:
        raise BenchError(f"{Path(executable).name} failed (exit {done.returncode}): "
                         f"{(done.stdout + done.stderr).strip()[-1000:]}")
    return done.stdout, seconds


def read_bits(path, count):
    try:
        bits = np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if bits.shape != (count,) or not np.all(np.abs(bits) == 1):
        raise BenchError(f"{path}: {bits.size} values, {count} of +1 or -1 expected")
    return bits


def model_parameters(folder, env, lanes=2, sweep=True):
    """Block simulations and the parameter file made from them."""
    blocks = simulate(folder, lanes, sweep)
    (Path(folder) / "model_params.txt").write_text(parameters(blocks, float(env["SIGNOFF_TEMP"])))
    print(figures(blocks), flush=True)
    return blocks


# BENCHES
def model_bench():
    start = time.monotonic()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    model_parameters(folder, env)

    executable, build_seconds = build(folder, "cavsd2_tone_tb", TONE_SOURCES)
    output, run_seconds = run_model(executable, folder,
                                    ["+params=model_params.txt", "+bits=model_bits.txt", f"+record={RECORD}",
                                     f"+bin={TONE_BIN}", f"+settle={SETTLE_CYCLES}",
                                     f"+amplitude={TONE_AMPLITUDE}"], "tone_tb: done")
    for name in ("final_code", "cal_cycles"):
        found = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if not found:
            raise BenchError(f"the tone run printed no {name}")
        print(f"{name} = {found[1]}")
    read_bits(folder / "model_bits.txt", RECORD)

    done = subprocess.run([sys.executable, "-m", "measure.sndr", str(folder / "model_bits.txt"),
                           "--record", str(RECORD), "--bin", str(TONE_BIN)], cwd=ROOT, capture_output=True,
                          text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0 or not re.search(r"^sndr_db = \S+", done.stdout, re.MULTILINE):
        raise BenchError(f"measure.sndr failed (exit {done.returncode}): {done.stderr.strip()[-1000:]}")
    print(f"verilator_seconds = {build_seconds:.3g}")
    print(f"tone_seconds = {run_seconds:.3g}")
    print(f"model_bench_seconds = {time.monotonic() - start:.4g}")


def modulator_bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])

    # PRIORITY
    # The four transients are the longest runs of a sign-off and start behind
    # most others (scripts/signoff.sh), so they go ahead of the shorter runs
    # wherever the bench may raise its priority, as root in CI.
    try:
        os.nice(-5)
    except PermissionError:
        print("note: the modulator bench runs at its parent's priority", flush=True)

    # TRANSISTORS
    # A run with --at vinhalf=V converts another input, for records outside CI.
    half = float(os.environ.get("SIGNOFF_VINHALF", DC_HALF))
    deck = write_deck(folder, "modulator.sp", "benches/modulator.sp",
                      replacements=[(f".param vinhalf={DC_HALF}", f".param vinhalf={half}")])
    # The block simulations run one after another beside the transient, each in
    # a folder of its own: two single-threaded ngspice runs at a time. The model
    # runs held at code 32, so the trim deck skips its code sweep.
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(model_parameters, folder, env, 1, False)
        _, seconds = run_ngspice(deck, echo=PROGRESS)
        print(f"transient_seconds = {seconds:.4g}", flush=True)
        code, result = modulator.report(str(folder))
        if code != 0:
            raise BenchError("the transistor record could not be measured")
        blocks.result()

    # MODEL ON THE SAME INPUT
    skip = int(np.ceil((result["startup_us"] * 1e-6 - CLOCK_START) / PERIOD))
    executable, _ = build(folder, "cavsd2_dc_tb", DC_SOURCES)
    run_model(executable, folder, ["+params=model_params.txt", "+bits=model_dc_bits.txt", f"+vin={2 * half}",
                                   "+trim=32", f"+skip={max(skip, 0)}", f"+counted={DC_COUNTED}"],
              "dc_tb: done")
    value = decimate(read_bits(folder / "model_dc_bits.txt", DC_COUNTED))
    print(f"model_dc_value = {value:.6g}")
    print(f"model_gap_pct = {abs(value - result['dc_value']) * 100:.4g}")


def main(argv):
    benches = {"model": model_bench, "modulator": modulator_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: python3 -m model.bench model|modulator", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (BenchError, BlockError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    # CPU time of the simulators and model builds that the bench ran, for the CPU table.
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
