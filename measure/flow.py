import sys

CORNERS = ("slow", "fast")
DRC_PREFIXES = ("violation type:", "srcs:", "bbox", "congestion information:", "comment:")


class ReportError(RuntimeError):
    pass


def read_timing(path):
    """Setup and hold slack (ns) and antenna violations at each corner from the report sessions."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    values = {}
    for words in lines:
        if len(words) != 3 or words[0] not in ("setup_slack_ns", "hold_slack_ns", "antenna_violations") \
                or words[1] not in CORNERS or (words[0], words[1]) in values:
            raise ReportError(f"{path}: unparsed line '{' '.join(words)}'")
        try:
            value = int(words[2]) if words[0] == "antenna_violations" else float(words[2])
        except ValueError:
            raise ReportError(f"{path}: unparsed line '{' '.join(words)}'") from None
        values[(words[0], words[1])] = value
    if len(values) != 6:
        raise ReportError(f"{path}: {len(values)} of 6 figures found")
    return values


def count_drc(path):
    """Violations in the detailed router's DRC report; an empty report is clean."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    for line in lines:
        if not line.startswith(DRC_PREFIXES):
            raise ReportError(f"{path}: unparsed line '{line}'")
    return sum(line.startswith("violation type:") for line in lines)


def figures(timing, drc):
    return {
        "violations": drc + max(timing[("antenna_violations", corner)] for corner in CORNERS),
        "setup_slack_ns": min(timing[("setup_slack_ns", corner)] for corner in CORNERS),
        "hold_slack_ns": min(timing[("hold_slack_ns", corner)] for corner in CORNERS),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.flow TIMING_REPORT DRC_REPORT", file=sys.stderr)
        return 2
    try:
        timing = read_timing(argv[1])
        drc = count_drc(argv[2])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"{corner}: setup {timing[('setup_slack_ns', corner)]:.4f} ns, hold {timing[('hold_slack_ns', corner)]:.4f} ns, "
              f"{timing[('antenna_violations', corner)]} antenna violations")
    print(f"routing DRC: {drc} violations")
    for name, value in figures(timing, drc).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
