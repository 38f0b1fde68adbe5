import pytest

from measure.flow import ReportError, count_drc, figures, main, read_timing

TIMING = """setup_slack_ns slow 71.70
hold_slack_ns slow 0.85
antenna_violations slow 0
setup_slack_ns fast {fast_setup}
hold_slack_ns fast {fast_hold}
antenna_violations fast 0
"""

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_known_reports(tmp_path):
    timing = read_timing(write(tmp_path, "t.txt", TIMING.format(fast_setup=120.5, fast_hold=0.31)))
    drc = count_drc(write(tmp_path, "d.rpt", DRC))
    assert drc == 2
    assert figures(timing, drc) == {"violations": 2, "setup_slack_ns": 71.70, "hold_slack_ns": 0.31}
    assert count_drc(write(tmp_path, "e.rpt", "")) == 0


def test_worst_in_either_order(tmp_path):
    first = read_timing(write(tmp_path, "a.txt", TIMING.format(fast_setup=50.0, fast_hold=0.9)))
    assert figures(first, 0)["setup_slack_ns"] == 50.0
    assert figures(first, 0)["hold_slack_ns"] == 0.85
    second = read_timing(write(tmp_path, "b.txt", TIMING.format(fast_setup=80.0, fast_hold=-0.2)))
    assert figures(second, 0)["setup_slack_ns"] == 71.70
    assert figures(second, 0)["hold_slack_ns"] == -0.2


@pytest.mark.parametrize("text", [
    TIMING.format(fast_setup=1, fast_hold=1).replace("antenna_violations fast 0\n", ""),
    TIMING.format(fast_setup="INF", fast_hold=1).replace("INF", "none"),
    TIMING.format(fast_setup=1, fast_hold=1) + "note something\n",
    TIMING.format(fast_setup=1, fast_hold=1) + "hold_slack_ns fast 2\n",
])
def test_garbled_timing_fails(tmp_path, text):
    with pytest.raises(ReportError):
        read_timing(write(tmp_path, "t.txt", text))


def test_garbled_or_missing_drc_fails(tmp_path):
    with pytest.raises(ReportError):
        count_drc(write(tmp_path, "d.rpt", DRC + "unexpected text\n"))
    with pytest.raises(ReportError):
        count_drc(str(tmp_path / "missing.rpt"))
    assert main(["flow", str(tmp_path / "missing.txt"), write(tmp_path, "d.rpt", "")]) == 1
