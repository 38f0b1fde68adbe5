import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.margin import MarginError, phase_margin, read_loop
from measure.noise import NoiseError, noise_bandwidth, read_density, white_density
from measure.swing import SwingError, half_gain_swing, read_sweep
from measure.offset import offset as measure_offset
from measure.trim import MIDDLE as MIDDLE_CODE, measure as measure_trim
from measure.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]
KELVIN = 273.15
GAIN_FLOOR = 1.0
FLICKER_TOP = 16e3
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|simulation\(s\) aborted|timestep too small|"
                        r"no such (command|vector)|undefined parameter|unable to open|too (few|many) parameters",
                        re.IGNORECASE)


class BlockError(Exception):
    pass


# DECKS AND RUNS
def environment():
    """Paths that signoff hands a command bench, all of which must be set.

    SPICE_USERINIT_DIR holds signoff's start-up file, which sets one thread and
    the kit's compatibility mode. A .spiceinit in the run folder would take its
    place, so none is written there.
    """
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "PDK_ROOT",
             "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def write_deck(folder, name, template, replacements=(), control=()):
    """Write a deck from a project deck: the title, then the corner's header and
    netlist, then the deck's own lines with the given replacements, and extra
    control lines ahead of its last .endc."""
    env = environment()
    text = (ROOT / template).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", env["PDK_ROOT"])
    for old, new in replacements:
        if old not in body:
            raise BlockError(f"{template}: no line '{old}' to replace")
        body = body.replace(old, new)
    if control:
        end = body.rfind(".endc")
        if end < 0:
            raise BlockError(f"{template}: no .endc")
        body = body[:end] + "\n".join(control) + "\n" + body[end:]
    if "\n.control" not in "\n" + body:
        raise BlockError(f"{template}: no .control block")
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{body}")
    return deck


def run_ngspice(deck, echo=None):
    """Run one deck in its folder with run.log beside it; returns the log text and seconds.

    Lines that match echo are passed on to stdout as they come.
    """
    log_path = deck.parent / "run.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if echo and echo.match(line):
                print(line.rstrip(), flush=True)
        code = process.wait()
    seconds = time.monotonic() - start
    text = log_path.read_text()
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if code != 0 or bad:
        detail = bad[0] if bad else f"exit status {code}"
        raise BlockError(f"{deck}: ngspice failed ({detail}); log {log_path}")
    return text, seconds


# MEASUREMENTS
def gain_table(path, points=41):
    """DC gain against differential output from a swing sweep, and the gain at zero output.

    The table runs over the swept output range. Past the rails the measured gain
    can fall to noise around zero, so it is floored at GAIN_FLOOR.
    """
    try:
        sweep, vid, vod = read_sweep(path)
        swing, a0, _, _ = half_gain_swing(sweep, vid, vod)
    except SwingError as error:
        raise BlockError(f"{path}: {error}") from None
    gain = np.gradient(vod, sweep) / np.gradient(vid, sweep)
    if np.any(np.diff(vod) <= 0):
        raise BlockError(f"{path}: the output does not rise through the sweep")
    levels = np.linspace(vod[0], vod[-1], points)
    table = np.interp(levels, vod, np.maximum(gain, GAIN_FLOOR))
    return levels, table, a0, swing


def flicker_fit(path, white):
    """K of the density K/f above the white floor, least squares over the band to FLICKER_TOP."""
    try:
        frequency, density = read_density(path)
    except NoiseError as error:
        raise BlockError(str(error)) from None
    inside = frequency <= FLICKER_TOP
    if np.count_nonzero(inside) < 5:
        raise BlockError(f"{path}: fewer than 5 points up to {FLICKER_TOP:.0f} Hz")
    excess = density[inside] ** 2 - white ** 2
    reciprocal = 1 / frequency[inside]
    return max(0.0, float(np.sum(excess * reciprocal) / np.sum(reciprocal ** 2)))


def step_response(path):
    """Slew rate, time constant and p2 time of the last full p2 step of int1step.dat.

    The slew rate is the steepest slope after the first 2 ns of p2, which skips the
    charge-sharing kick of the switches. The time constant comes from the error's
    fall from 30% to 3% of the step.
    """
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 100:
        raise BlockError(f"{path}: expected 3 columns of a transient")
    time_, out1, p2 = data[:, 0], data[:, 1], data[:, 2]
    half = 0.5 * p2.max()
    high = p2 > half
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    whole = [rise for rise in rises if np.any(falls > rise)]
    if not whole:
        raise BlockError(f"{path}: no whole p2 phase")
    start = whole[-1]
    end = falls[falls > start][0]
    phase = slice(start, end)
    t, v = time_[phase], out1[phase]
    settle = t[-1] - t[0]
    step = v[-1] - v[0]
    if abs(step) < 0.3:
        raise BlockError(f"{path}: int1 steps by {step:.3f} V in the last p2, a full step is 0.6 V")

    late = t >= t[0] + 2e-9
    slew = float(np.max(np.abs(np.gradient(v[late], t[late]))))
    error = np.abs(v - v[-1]) / abs(step)
    above = np.nonzero(error > 0.3)[0]
    still = np.nonzero(error > 0.03)[0]
    if above.size == 0 or still.size == 0 or still[-1] + 1 >= len(t):
        raise BlockError(f"{path}: the error never falls through 30% and 3% of the step")
    tau = (t[still[-1] + 1] - t[above[-1] + 1]) / np.log(10)
    if not tau > 0:
        raise BlockError(f"{path}: time constant {tau:.3g} s")
    return slew, float(tau), float(settle), float(step)


# BLOCKS
def ota1(folder):
    """Gain curve, white and flicker noise and the p2 loop's noise bandwidth, from the loop1 deck."""
    echo = 'echo "noise_uv = $&noise_uv"'
    deck = write_deck(folder, "ota1.sp", "benches/loop1.sp",
                      replacements=[(echo, f"{echo}\nsetplot previous\nwrdata model_flicker.dat inoise_spectrum")])
    _, seconds = run_ngspice(deck)
    levels, table, a0, swing = gain_table(folder / "loop1_swing_p2.dat")
    try:
        white = white_density(*read_density(folder / "loop1_noise_p2.dat"), 1e6, 10e6)
        bandwidth = noise_bandwidth(*read_loop(folder / "loop1_dm_p2.dat"))
    except (NoiseError, MarginError) as error:
        raise BlockError(f"{folder}: {error}") from None
    flicker = flicker_fit(folder / "model_flicker.dat", white)
    return {"gain": (levels, table), "a0": a0, "swing": swing, "white": white, "nbw": bandwidth,
            "flicker": flicker, "seconds": seconds}


def swing_sweep(output):
    """loop1's swing sweep as control lines that write to output.

    The OTA2 deck has the same holds, servo nodes and offset source as loop1, so
    it takes loop1's staircase of long transient steps in place of a dc sweep,
    which solved every point from the start by gmin stepping (122,000 iterations
    at ss_cold against 1,800).
    """
    text = (ROOT / "benches/loop1.sp").read_text()
    start = text.find("* HOLDS AS SHORTS")
    end = text.rfind(".endc")
    if start < 0 or end < start or "loop1_swing_p2.dat" not in text[start:end]:
        raise BlockError("benches/loop1.sp: no swing sweep section ahead of .endc")
    return text[start:end].replace("loop1_swing_p2.dat", output).splitlines()


def ota2(folder):
    """Gain curve and the p2 loop's crossover, from the loop2 deck with an offset in its servo."""
    servo = "Esp2 spop2 0 vol='v(vcmi) - (v(outp2) - v(outn2))/2'"
    servo_n = "Esn2 snop2 0 vol='v(vcmi) + (v(outp2) - v(outn2))/2'"
    deck = write_deck(folder, "ota2.sp", "benches/loop2.sp",
                      replacements=[("Rlo losrc lo 100", "Rlo losrc lo 100\nVoffset offset 0 dc 0 pwl(0 0 1 0)"),
                                    (servo, servo[:-1] + " + v(offset)/2'"),
                                    (servo_n, servo_n[:-1] + " - v(offset)/2'")],
                      control=["alter vdp2 acmag = 0", "option reltol=1e-5 vntol=1e-9",
                               *swing_sweep("model_ota2_swing.dat")])
    _, seconds = run_ngspice(deck)
    levels, table, a0, swing = gain_table(folder / "model_ota2_swing.dat")
    try:
        _, crossover = phase_margin(*read_loop(folder / "loop2_dm_p2.dat"))
    except MarginError as error:
        raise BlockError(f"{folder}: {error}") from None
    return {"gain": (levels, table), "a0": a0, "swing": swing, "tau": 1 / (2 * np.pi * crossover),
            "seconds": seconds}


def int1_step(folder):
    """OTA1's slew rate and time constant in int1 itself, and the p2 time."""
    deck = write_deck(folder, "int1step.sp", "benches/model_int1step.sp")
    _, seconds = run_ngspice(deck)
    slew, tau, settle, step = step_response(folder / "int1step.dat")
    return {"slew": slew, "tau": tau, "settle": settle, "step": step, "seconds": seconds}


def trim(folder, sweep=True):
    """The offset table from the trim deck, in volts, by code.

    The trim bench runs at the slow corners with gmin falling by 100 a step. At
    ff_cold that left three to four codes of the dc sweep, which the deck used
    before its transient sweep, to source stepping, which the post script
    refuses. With gmin falling by 10 a step every code was solved there, and
    the transient sweep was checked at ff_cold that way, so the model's copy of
    the deck steps by 10 at every corner.

    Without the sweep only the drift transient runs. Its offset is the table's
    value at code 32 exactly, which is all that a run held at code 32 reads.
    """
    if sweep:
        deck = write_deck(folder, "trim.sp", "benches/trim.sp",
                          replacements=[("option noopiter gminfactor=100", "option noopiter gminfactor=10")])
    else:
        text = (ROOT / "benches/trim.sp").read_text()
        start = text.find("* DC POINT AT EVERY CODE")
        end = text.find(".endc", start)
        if start < 0 or end < 0:
            raise BlockError("benches/trim.sp: no code sweep section ahead of .endc")
        deck = write_deck(folder, "trim.sp", "benches/trim.sp", replacements=[(text[start:end], "")])
    _, seconds = run_ngspice(deck)
    try:
        if not sweep:
            drift = measure_offset(str(folder / "offset.dat"))
            return {"offset": {MIDDLE_CODE: drift}, "offset_mv": drift * 1e3, "seconds": seconds}
        figures = measure_trim(str(folder))
    except (WaveError, ValueError, OSError) as error:
        raise BlockError(f"{folder}: {error}") from None
    rows = np.loadtxt(folder / "trim_table.txt", skiprows=1)
    return {"offset": dict(enumerate(rows[:, 1] * 1e-3)), "offset_mv": figures["offset_mv"], "seconds": seconds}


def simulate(folder, lanes=2, sweep=True):
    """Every block simulation at the run's corner, each in a folder of its own.

    With two lanes, OTA1's deck (the longest, for its swing sweep) runs beside
    the other three, which run one after another: two single-threaded ngspice
    runs at a time. With one lane all four run in turn. Without the sweep the
    trim deck gives the offset at code 32 alone.
    """
    folder = Path(folder)
    if lanes == 1:
        return {"ota1": ota1(folder / "ota1"), "ota2": ota2(folder / "ota2"),
                "step": int1_step(folder / "int1step"), "trim": trim(folder / "trim", sweep)}
    with ThreadPoolExecutor(max_workers=1) as pool:
        first = pool.submit(ota1, folder / "ota1")
        rest = {"ota2": ota2(folder / "ota2"), "step": int1_step(folder / "int1step"),
                "trim": trim(folder / "trim", sweep)}
        return {"ota1": first.result(), **rest}


# PARAMETERS
def parameters(blocks, temperature_c, seed=1):
    """Lines of the model's parameter file."""
    ota1_, ota2_, step, trim_ = blocks["ota1"], blocks["ota2"], blocks["step"], blocks["trim"]
    lines = ["vref 0.6", f"seed {seed}", f"temperature_k {temperature_c + KELVIN:.2f}",
             f"settle_time {step['settle']:.6e}",
             f"ota1_tau {step['tau']:.6e}", f"ota1_slew {step['slew']:.6e}",
             f"ota2_tau {ota2_['tau']:.6e}",
             "# noise estimates from .noise, since ngspice has no periodic noise analysis",
             f"ota1_white {ota1_['white']:.6e}", f"ota1_nbw {ota1_['nbw']:.6e}",
             f"ota1_flicker {ota1_['flicker']:.6e}"]
    for name, block in (("ota1_gain", ota1_), ("ota2_gain", ota2_)):
        lines += [f"{name} {level:.6f} {gain:.6e}" for level, gain in zip(*block["gain"])]
    lines += [f"offset {code} {value:.6e}" for code, value in sorted(trim_["offset"].items())]
    return "\n".join(lines) + "\n"


def figures(blocks):
    """Block figures as printed lines."""
    ota1_, ota2_, step, trim_ = blocks["ota1"], blocks["ota2"], blocks["step"], blocks["trim"]
    corner = ota1_["flicker"] / ota1_["white"] ** 2 if ota1_["white"] > 0 else 0.0
    values = [
        ("ota1_a0_db", 20 * np.log10(ota1_["a0"])), ("ota1_swing_v", ota1_["swing"]),
        ("ota2_a0_db", 20 * np.log10(ota2_["a0"])), ("ota2_swing_v", ota2_["swing"]),
        ("ota1_slew_v_per_us", step["slew"] * 1e-6), ("ota1_tau_ns", step["tau"] * 1e9),
        ("ota2_tau_ns", ota2_["tau"] * 1e9), ("settle_time_ns", step["settle"] * 1e9),
        ("white_nv", ota1_["white"] * 1e9), ("nbw_mhz", ota1_["nbw"] * 1e-6),
        ("flicker_corner_hz", corner), ("offset_mv", trim_["offset_mv"]),
        ("ota1_seconds", ota1_["seconds"]), ("ota2_seconds", ota2_["seconds"]),
        ("int1step_seconds", step["seconds"]), ("trim_seconds", trim_["seconds"]),
    ]
    return "\n".join(f"{name} = {value:.4g}" for name, value in values)


def main():
    try:
        blocks = simulate(environment()["SIGNOFF_DIR"])
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print(figures(blocks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
