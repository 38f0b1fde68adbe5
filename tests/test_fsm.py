import numpy as np
import pytest

from measure import fsm
from measure.calsearch import SearchError
from measure.fsm import STEP, THRESHOLD, Case, end_cases, judge, linear_table, mean_step, parse_reset, read_table, threshold_cases


def write_table(path, offsets_mv, header="code offset_mv"):
    lines = [header] + [f"{code} {value}" for code, value in enumerate(offsets_mv)]
    path.write_text("\n".join(lines) + "\n")


def test_read_known_table(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, 0.7 * (np.arange(64) - 31.5))
    offsets = read_table(path)
    assert offsets[0] == pytest.approx(-22.05e-3)
    assert mean_step(offsets) == pytest.approx(0.7e-3)


@pytest.mark.parametrize("rows, header", [(63, "code offset_mv"), (64, "code offset"), (64, "")])
def test_garbled_table_fails(tmp_path, rows, header):
    path = tmp_path / "table.txt"
    write_table(path, np.zeros(rows), header)
    with pytest.raises(SearchError):
        read_table(path)
    with pytest.raises(SearchError):
        read_table(tmp_path / "missing.txt")


def test_residual_in_steps():
    case = Case("linear", linear_table(20.4))
    row = judge(case, [{"final_code": 20, "cycles": 24800}])
    assert row["residual_mv"] == pytest.approx(-0.28)
    assert row["residual_steps"] == pytest.approx(0.4)
    assert row["reasons"] == []
    row = judge(case, [{"final_code": 22, "cycles": 24800}])
    assert row["residual_steps"] == pytest.approx(1.6)
    assert row["reasons"]


def test_worst_search_in_either_order():
    case = Case("linear", linear_table(20.4), searches=2)
    good, bad = {"final_code": 20, "cycles": 24800}, {"final_code": 19, "cycles": 24800}
    for results in ([good, bad], [bad, good]):
        row = judge(case, results)
        assert row["residual_steps"] == pytest.approx(1.4)
        assert row["reasons"]


def test_end_code_and_cycles():
    case = Case("below", linear_table(-1.5), expected_code=0, judge_residual=False)
    assert judge(case, [{"final_code": 0, "cycles": 24800}])["reasons"] == []
    assert judge(case, [{"final_code": 1, "cycles": 24800}])["reasons"]
    assert judge(case, [{"final_code": 0, "cycles": 25001}])["reasons"]
    assert judge(case, [{"final_code": 0, "cycles": 24800}])["residual_steps"] is None


def test_threshold_cases_straddle_each_decision():
    cases = {case.name: case for case in threshold_cases()}
    above = cases["threshold_bit3_code40_above"]
    below = cases["threshold_bit3_code40_below"]
    assert above.offsets[40] == pytest.approx(THRESHOLD + STEP / 2)
    assert below.offsets[40] == pytest.approx(THRESHOLD - STEP / 2)
    assert (above.expected_code, below.expected_code) == (39, 40)
    assert len(cases) == 22


def test_end_cases_lie_outside():
    measured = linear_table(31.5)
    cases = {case.name: case for case in end_cases(measured)}
    assert cases["end_below_range_measured"].offsets[0] == pytest.approx(1.5 * STEP)
    assert cases["end_above_range_measured"].offsets[63] == pytest.approx(-1.5 * STEP)
    assert cases["end_zero_at_63"].offsets[63] == 0


def test_reset_counts():
    assert parse_reset("samples 10\nreset_wrong 0\nreset_unknowns 3\nend\n")["reset_unknowns"] == 3
    for text in ("samples 10\nreset_wrong 0\nend\n", "samples 10\nreset_wrong 0\nreset_unknowns x\nend\n",
                 "samples 0\nreset_wrong 0\nreset_unknowns 0\nend\n",
                 "samples 10\nreset_wrong 0\nreset_unknowns 0\n"):
        with pytest.raises(SearchError):
            parse_reset(text)


def test_all_measured_tables_read():
    assert len(fsm.measured_cases()) == 80
