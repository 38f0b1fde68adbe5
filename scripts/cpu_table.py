"""Markdown table of the runs, seconds a run and CPU minutes of each bench in a sign-off run.

A run's time is the span from its deck (run.sp) or, for a command bench, its
header (header.spice) being written to the last write of its logs (run.log,
post.log, command.log), so it is the wall time of one single-threaded run under
the load of the others. A command bench that runs more than one process at a
time prints its children's CPU time as cpu_seconds in command.log, and that is
taken in place of the span. Fault reruns are counted apart.
Usage: python3 scripts/cpu_table.py [RUN_FOLDER]   (default build/signoff/cavsd2)
"""

import collections
import glob
import os
import re
import sys


STARTS = ("run.sp", "header.spice")
LOGS = ("run.log", "post.log", "command.log")


CPU_LINE = re.compile(r"^cpu_seconds = ([0-9.eE+-]+)$", re.MULTILINE)


def run_seconds(folder):
    command_log = os.path.join(folder, "command.log")
    if os.path.exists(command_log):
        with open(command_log) as log:
            found = CPU_LINE.findall(log.read())
        if found:
            return float(found[-1])
    starts = [os.path.getmtime(path) for name in STARTS if os.path.exists(path := os.path.join(folder, name))]
    ends = [os.path.getmtime(path) for name in LOGS if os.path.exists(path := os.path.join(folder, name))]
    if not starts or not ends:
        return None
    return max(ends) - min(starts)


def runs_of(root):
    """{bench: [(seconds, run name)]} for the spec runs, and the same for the fault reruns."""
    found = {"spec": collections.defaultdict(list), "faults": collections.defaultdict(list)}
    decks = [path for name in STARTS for path in glob.glob(os.path.join(root, "**", name), recursive=True)]
    for folder in sorted({os.path.dirname(deck) for deck in decks}):
        parts = os.path.relpath(folder, root).split(os.sep)
        kind = "faults" if parts[0] == "faults" else "spec"
        if kind == "spec" and len(parts) != 3:
            continue
        seconds = run_seconds(folder)
        if seconds is None:
            continue
        bench = parts[-2]
        name = f"{parts[1]} {parts[-1]}" if kind == "faults" else parts[-1]
        found[kind][bench].append((seconds, name))
    return found


def table(found):
    lines = ["| Bench | Runs | Seconds a run | Slowest run | CPU minutes |", "|---|---|---|---|---|"]
    total = 0.0
    for kind in ("spec", "faults"):
        benches = sorted(found[kind].items(), key=lambda item: -sum(s for s, _ in item[1]))
        for bench, items in benches:
            seconds = [s for s, _ in items]
            slowest = max(items)
            total += sum(seconds)
            label = bench if kind == "spec" else f"{bench} (fault reruns)"
            lines.append(f"| {label} | {len(items)} | {min(seconds):.0f} to {max(seconds):.0f} "
                         f"| {slowest[1]} | {sum(seconds) / 60:.1f} |")
    lines.append(f"| total | | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff/cavsd2"
    found = runs_of(root)
    if not found["spec"]:
        print(f"cpu_table: no runs under {root}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
