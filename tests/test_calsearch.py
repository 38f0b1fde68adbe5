import numpy as np
import pytest

from measure import calsearch
from measure.calsearch import LogicFailure, SearchError, parse_output, run_case, run_search, write_params

STEP = 0.7e-3


def linear(zero_code):
    return STEP * (np.arange(64) - zero_code)


def test_parse_known_output():
    text = "final_code 20\ncycles 24800\nfinal_code 21\ncycles 24800\nunknowns 0\nend\n"
    assert parse_output(text, 2) == [{"final_code": 20, "cycles": 24800}, {"final_code": 21, "cycles": 24800}]


@pytest.mark.parametrize("text", [
    "final_code 20\ncycles 24800\nunknowns 0\n",
    "final_code 20\nunknowns 0\nend\n",
    "final_code twenty\ncycles 24800\nunknowns 0\nend\n",
    "final_code 64\ncycles 24800\nunknowns 0\nend\n",
    "final_code 20\ncycles 24800\nend\n",
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(SearchError):
        parse_output(text, 1)


def test_logic_faults_are_told_apart():
    with pytest.raises(LogicFailure):
        parse_output("error: no cal_done within 26000 cycles\n", 1)
    with pytest.raises(LogicFailure):
        parse_output("final_code 20\ncycles 24800\nunknowns 3\nend\n", 1)


# The decision level is 0.38 mV, so a linear table ends on the last code at or below it.
@pytest.mark.parametrize("zero_code, final_code", [(20.4, 20), (41.7, 42)])
def test_search_ends_below_threshold(tmp_path, zero_code, final_code):
    params = tmp_path / "params.txt"
    write_params(params, linear(zero_code))
    assert run_search(str(params), str(tmp_path / "run")) == {"final_code": final_code, "cycles": 24800}


def test_interrupted_and_repeated_search(tmp_path):
    params = tmp_path / "params.txt"
    write_params(params, linear(20.4), {"int1_init": 0.48})
    results = run_case(str(params), str(tmp_path / "run"), lead=0, interrupt=100, searches=2)
    assert results == [{"final_code": 20, "cycles": 24800}] * 2


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(SearchError):
        run_search(str(tmp_path / "none.txt"), str(tmp_path / "run"))
    params = tmp_path / "params.txt"
    write_params(params, linear(20.4))
    with pytest.raises(SearchError):
        run_case(str(params), str(tmp_path / "other"), model=str(tmp_path / "nomodel.sv"))


def test_garbled_params_fail(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("offset 3 volts\n")
    with pytest.raises(SearchError):
        run_search(str(params), str(tmp_path / "run"))
    with pytest.raises(SearchError):
        write_params(params, linear(20.4)[:63])
