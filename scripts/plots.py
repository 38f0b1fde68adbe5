"""Datasheet plots from the run folders of one sign-off run."""

import argparse
import csv
import os
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import sfdr, sndr  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TRIM_CORNERS = ("ss_hot", "ss_cold")
PLOTS = ("spectrum", "offsets", "settle", "sampler", "layout")
SIZE = (6.0, 3.6)
DPI = 100

MODEL_RECORD = 65536
MODEL_BIN = 37
MID_CODE = 32
OFFSET_PRE_MV = 18.0
OFFSET_CAL_MV = 1.0
SETTLE_NS = 100.0
SETTLE_MV = 1.0
SAMPLER_COUNT = 257
SAMPLER_BIN = 1
LAYOUT_PNG = os.path.join(ROOT, "doc", "int1core_layout.png")


class PlotError(Exception):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed in this Python; run make clean setup") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 0.8})
    return plt


def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    return path


def save(figure, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot().close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} KB)")


# RUN FOLDER READERS
def read_values(run):
    """Rows of spec/values.csv as (row, where, value, unit, netlist) tuples."""
    path = need(os.path.join(run, "spec", "values.csv"))
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}: the header is not row,where,value,unit,netlist")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise PlotError(f"{path}: line {number} is garbled: {','.join(fields)!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise PlotError(f"{path}: line {number} has no number: {','.join(fields)!r}") from None
        rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    return rows


def lowest_sndr_corner(run):
    figures = {where: value for row, where, value, _, _ in read_values(run) if row == "sndr"}
    if not figures:
        raise PlotError(f"{run}: spec/values.csv holds no sndr row")
    unknown = sorted(set(figures) - set(CORNERS))
    if unknown:
        raise PlotError(f"{run}: sndr at an unknown corner {unknown[0]!r}")
    return min(figures, key=figures.get)


def read_trim_table(path):
    """Offset in mV at each code 0 to 63."""
    with open(need(path)) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["code", "offset_mv"]:
        raise PlotError(f"{path}: the header is not 'code offset_mv'")
    if len(lines) != 65:
        raise PlotError(f"{path}: {len(lines) - 1} codes, 64 expected")
    offsets = []
    for code, fields in enumerate(lines[1:]):
        try:
            if len(fields) != 2 or int(fields[0]) != code:
                raise ValueError
            offsets.append(float(fields[1]))
        except ValueError:
            raise PlotError(f"{path}: the line of code {code} is garbled: {' '.join(fields)!r}") from None
    return np.array(offsets)


def read_calibration(path):
    keys = {"final_code": int, "residual_mv": float, "residual_steps": float, "cal_cycles": int}
    values = {}
    with open(need(path)) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in keys:
                raise PlotError(f"{path}: line {number} is garbled: {line.strip()!r}")
            try:
                values[fields[0]] = keys[fields[0]](fields[1])
            except ValueError:
                raise PlotError(f"{path}: line {number} has no number: {line.strip()!r}") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise PlotError(f"{path}: no {missing[0]} line")
    return values


def read_columns(path, count):
    """Numeric columns of a wrdata file, with or without a header line."""
    with open(need(path)) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if lines and lines[0] and not sfdr._is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise PlotError(f"{path}: no data")
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != count or not all(sfdr._is_number(field) for field in fields):
            raise PlotError(f"{path}: data line {number} is garbled: {' '.join(fields)!r}")
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: values that are not finite")
    return table


# PLOTS
def spectrum_plot(bits_path, png, corner):
    try:
        bits = sndr.read_bits(need(bits_path))
        result = sndr.sndr(bits, MODEL_BIN, MODEL_RECORD)
    except sndr.SndrError as error:
        raise PlotError(str(error)) from None
    frequency, level = sndr.spectrum_dbfs(bits)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], level[1:], color="tab:blue",
                  label=f"SNDR {result['sndr_db']:.1f} dB, tone {result['signal_dbfs']:.1f} dBFS")
    axes.axvspan(frequency[1], sndr.BAND, color="tab:green", alpha=0.12, label="16 kHz band")
    axes.set_xlim(frequency[1], sndr.SAMPLE_RATE / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS, Hann window, 65,536 points)")
    axes.set_title(f"Modulator output, -6 dBFS tone, {corner} (model)")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(loc="upper left")
    save(figure, png)


def spectrum_plots(run, out):
    folder = os.path.join(run, "spec", "model")
    lowest = lowest_sndr_corner(run)
    spectrum_plot(os.path.join(folder, "tt", "model_bits.txt"), os.path.join(out, "spectrum_tt.png"), "tt")
    spectrum_plot(os.path.join(folder, lowest, "model_bits.txt"), os.path.join(out, "spectrum_lowest.png"),
                  f"{lowest}, lowest SNDR")


def offset_plot(run, out, samples):
    before = {}
    after = {}
    for corner in TRIM_CORNERS:
        before[corner] = []
        after[corner] = []
        for sample in range(1, samples + 1):
            folder = os.path.join(run, "spec", "trim", f"{corner}_sample_{sample}")
            if not os.path.isdir(folder):
                raise PlotError(f"{folder}: no such folder ({samples} samples expected)")
            before[corner].append(read_trim_table(os.path.join(folder, "trim_table.txt"))[MID_CODE])
            after[corner].append(read_calibration(os.path.join(folder, "calibration.txt"))["residual_mv"])

    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    numbers = np.arange(1, samples + 1)
    markers = {"ss_hot": ("o", "tab:red"), "ss_cold": ("s", "tab:blue")}
    for axes, values, limit, title in ((left, before, OFFSET_PRE_MV, "before, code 32"),
                                       (right, after, OFFSET_CAL_MV, "after calibration")):
        for corner in TRIM_CORNERS:
            marker, color = markers[corner]
            axes.plot(numbers, values[corner], marker, color=color, markersize=3, fillstyle="none", label=corner)
        for bound in (-limit, limit):
            axes.axhline(bound, color="black", linestyle="--", linewidth=0.8)
        axes.set_ylim(-1.25 * limit, 1.25 * limit)
        axes.set_xlabel("Mismatch sample")
        axes.set_ylabel("Input offset (mV)")
        axes.set_title(f"{title}, limit ±{limit:g} mV")
        axes.grid(True, alpha=0.3)
        axes.legend(loc="lower right")
    figure.suptitle(f"Offset of {samples} samples, ss_hot and ss_cold (extracted core, search on the model)",
                    fontsize=9)
    save(figure, os.path.join(out, "offsets.png"))


def settle_traces(path):
    """Time from the step (ns), out1 (V) and its error against the last sample (mV)."""
    table = read_columns(path, 4)
    time, out1, p2_time, p2 = table.T
    if not np.allclose(time, p2_time, rtol=0, atol=1e-15):
        raise PlotError(f"{path}: the two time columns differ")
    if np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time does not increase")

    # p2 is rail to rail, so half its high level is vdd/2
    half = p2.max() / 2
    rising = np.flatnonzero((p2[:-1] < half) & (p2[1:] >= half))
    if rising.size == 0:
        raise PlotError(f"{path}: p2 never rises through vdd/2, so the step has no start")
    k = rising[-1]
    start = time[k] + (half - p2[k]) * (time[k + 1] - time[k]) / (p2[k + 1] - p2[k])
    if time[-1] - start < 2 * SETTLE_NS * 1e-9:
        raise PlotError(f"{path}: the record ends {1e9 * (time[-1] - start):.0f} ns after the step")
    return (time - start) * 1e9, out1, (out1 - out1[-1]) * 1e3


def settle_plot(run, out):
    folder = os.path.join(run, "spec", "settle")
    corners = [corner for corner in CORNERS if os.path.isdir(os.path.join(folder, corner))]
    if not corners:
        raise PlotError(f"{folder}: no corner folder")
    traces = {corner: settle_traces(os.path.join(folder, corner, "settle.dat")) for corner in corners}

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    for corner, (time, out1, error) in traces.items():
        top.plot(time, out1, label=corner)
        bottom.plot(time, error, label=corner)
        at = np.interp(SETTLE_NS, time, error)
        bottom.plot([SETTLE_NS], [at], "o", markersize=3, color=bottom.lines[-1].get_color())
    bottom.axvline(SETTLE_NS, color="black", linewidth=0.8)
    bottom.fill_between([SETTLE_NS, 4 * SETTLE_NS], -SETTLE_MV, SETTLE_MV, color="tab:green", alpha=0.15,
                        label=f"±{SETTLE_MV:g} mV from {SETTLE_NS:g} ns")
    bottom.set_ylim(-4 * SETTLE_MV, 4 * SETTLE_MV)
    bottom.set_xlim(-10, 4 * SETTLE_NS)
    top.set_ylabel("out1 (V)")
    bottom.set_ylabel("out1 - final (mV)")
    bottom.set_xlabel("Time from the rise of p2 (ns)")
    top.set_title(f"int1 after a full DAC step, {', '.join(corners)} (extracted core)")
    top.grid(True, alpha=0.3)
    bottom.grid(True, alpha=0.3)
    bottom.legend(loc="upper right", fontsize=7)
    save(figure, os.path.join(out, "settle.png"))


def sampler_plot(run, out):
    path = need(os.path.join(run, "spec", "sampler", "tt", "sampler_samples.txt"))
    try:
        samples = sfdr.read_samples(path)
        if len(samples) != SAMPLER_COUNT:
            raise sfdr.SampleError(f"{path}: {len(samples)} samples, {SAMPLER_COUNT} expected")
        sfdr_db, amplitude, worst = sfdr.sfdr(samples, SAMPLER_BIN)
    except sfdr.SampleError as error:
        raise PlotError(str(error)) from None

    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power / power[SAMPLER_BIN])
    level = np.maximum(level, -200.0)
    frequency = np.arange(len(power)) * sndr.SAMPLE_RATE / len(samples) / 1e3

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency[1:], -200, level[1:], color="tab:blue")
    axes.plot(frequency[worst], level[worst], "v", color="tab:red",
              label=f"worst spur, bin {worst}: SFDR {sfdr_db:.1f} dB")
    axes.axhline(-sfdr_db, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_ylim(-200, 10)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(f"Sampled input switch, {1e3 * amplitude:.1f} mV tone, {SAMPLER_COUNT} samples, "
                   "tt (extracted core)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    save(figure, os.path.join(out, "sampler.png"))


def layout_copy(out):
    if not os.path.isfile(LAYOUT_PNG):
        raise PlotError(f"{LAYOUT_PNG}: no layout picture; make layout-png draws it")
    os.makedirs(out, exist_ok=True)
    target = os.path.join(out, os.path.basename(LAYOUT_PNG))
    shutil.copyfile(LAYOUT_PNG, target)
    print(f"wrote {target} ({os.path.getsize(target) // 1024} KB)")


# COMMAND LINE
def datasheet(run, out, only=None, samples=40):
    if not os.path.isdir(run):
        raise PlotError(f"{run}: no such run folder")
    makers = {
        "spectrum": lambda: spectrum_plots(run, out),
        "offsets": lambda: offset_plot(run, out, samples),
        "settle": lambda: settle_plot(run, out),
        "sampler": lambda: sampler_plot(run, out),
        "layout": lambda: layout_copy(out),
    }
    failures = []
    for name in ([only] if only else PLOTS):
        try:
            makers[name]()
        except PlotError as error:
            failures.append(f"{name}: {error}")
    return failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if argv[:1] == ["spectrum"]:
            parser = argparse.ArgumentParser(prog="plots.py spectrum",
                                             description="Output spectrum of one model run folder.")
            parser.add_argument("folder", help="run folder that holds model_bits.txt")
            parser.add_argument("png", help="output PNG")
            parser.add_argument("--corner", help="corner for the title (default: the folder's name)")
            args = parser.parse_args(argv[1:])
            corner = args.corner or os.path.basename(os.path.normpath(args.folder))
            spectrum_plot(os.path.join(args.folder, "model_bits.txt"), args.png, corner)
            return 0

        parser = argparse.ArgumentParser(description=__doc__)
        parser.add_argument("run", nargs="?", default="build/signoff/cavsd2", help="out folder of a sign-off run")
        parser.add_argument("out", nargs="?", default="doc/plots", help="folder for the PNGs")
        parser.add_argument("--only", choices=PLOTS, help="make one plot")
        parser.add_argument("--samples", type=int, default=40, help="mismatch samples of the trim bench")
        args = parser.parse_args(argv)
        failures = datasheet(args.run, args.out, args.only, args.samples)
    except PlotError as error:
        failures = [str(error)]
    for failure in failures:
        print(f"plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
