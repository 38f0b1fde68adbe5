import pytest

from scripts.datasheet_table import TableError, lines, margin, read_values, tag

SNDR = {"name": "sndr", "figure": "model.sndr_db", "min": 78, "unit": "dB"}
OFFSET = {"name": "offset_pre", "figure": "offset.offset_mv", "min": -18, "max": 18, "unit": "mV",
          "samples": 40, "corners": ["tt", "ss_cold"]}
POWER = {"name": "power", "figure": "modulator.power_mw", "max": 1.0, "unit": "mW", "corners": ["tt"]}


def write_csv(path, records):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in records))
    return path


def test_margin_takes_the_worst_side_in_either_order():
    assert margin(OFFSET, [-2.0, 3.0]) == pytest.approx(15.0)
    assert margin(OFFSET, [3.0, -2.0]) == pytest.approx(15.0)
    assert margin(OFFSET, [-17.5, 1.0]) == pytest.approx(0.5)
    assert margin(SNDR, [80.5, 79.0]) == pytest.approx(1.0)
    assert margin(POWER, [0.73]) == pytest.approx(0.27)
    assert margin(POWER, [1.2]) == pytest.approx(-0.2)


def test_table_lines_with_samples_and_single_runs(tmp_path):
    path = write_csv(tmp_path / "values.csv", [
        "sndr,tt,80.1,dB,model", "sndr,ss_hot,79.2,dB,model",
        "offset_pre,tt sample 1,1.5,mV,layout", "offset_pre,tt sample 2,-0.5,mV,layout",
        "power,tt,0.7279,mW,layout"])
    table = read_values(path)
    text = "\n".join(lines([SNDR, OFFSET, POWER], table, "S1"))
    assert "| sndr (dB) | tt | | 80.1 | | ≥ 78 | 2.1 | model | S1 |" in text
    assert "| sndr (dB) | ss_cold | | | | ≥ 78 | not measured | model | |" in text
    assert "| offset_pre (mV) | tt | -0.5 | | 1.5 | -18 to 18 at tt, ss_cold | 16.5 | extracted | S1 |" in text
    assert "| power (mW) | tt | | 0.7279 | | ≤ 1 at tt | 0.2721 | extracted | S1 |" in text


def test_tags():
    assert tag(SNDR) == "model"
    assert tag({"name": "offset_cal", "figure": "trim.residual_mv"}) == "extracted + model"
    assert tag({"name": "pm_ota1", "figure": "loop1.pm_dm_deg"}) == "schematic"
    assert tag({"name": "flow_setup", "figure": "flow.setup_slack_ns"}) == "routed layout"


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")
    with pytest.raises(TableError):
        read_values(write_csv(tmp_path / "bad.csv", ["sndr,tt,high,dB,model"]))
    (tmp_path / "noheader.csv").write_text("sndr,tt,80\n")
    with pytest.raises(TableError):
        read_values(tmp_path / "noheader.csv")


def test_logic_rows_name_what_they_run():
    row = {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns", "corners": ["tt"]}
    text = "\n".join(lines([row], {("flow_setup", "tt"): [71.7]}, "run A"))
    assert "| flow_setup (ns) | ss 100 C 1.60 V and ff -40 C 1.95 V Liberty | | 71.7 |" in text
