import numpy as np
import pytest

from measure.stress import StressError, devices, main, read_named, worst_stress

CELL = """.subckt cell a b c vdd vss
xm1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pull-down
xm2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc1 a c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cell
.subckt other x y
xm9 x y y y sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def write(tmp_path, columns):
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    record = tmp_path / "record.dat"
    with open(record, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table)
    return cell, record


def columns(peak_ab=1.0, peak_cvdd=0.5):
    time = np.linspace(0, 1e-6, 101)
    pulse = np.where(np.abs(time - 0.5e-6) < 1e-9, 1.0, 0.0)
    return {
        "time": time, "a": 1.8 * np.ones_like(time), "b": 1.8 - peak_ab * pulse - 0.0,
        "c": 1.8 - peak_cvdd * np.ones_like(time), "vdd": 1.8 * np.ones_like(time),
        "vss": np.zeros_like(time),
    }


def test_devices_of_one_subckt(tmp_path):
    cell, _ = write(tmp_path, columns())
    parts = devices(cell, "cell")
    assert [name for name, _ in parts] == ["xm1", "xm2", "xc1"]
    assert parts[0][1] == ["a", "b", "c", "vss"]
    with pytest.raises(StressError):
        devices(cell, "missing")


def test_known_worst_pair(tmp_path):
    # xm1 has b as gate, c as source: the pulse takes b to 2.3 V against c at 1.3 V
    cell, record = write(tmp_path, columns(peak_ab=-0.5))
    peak, instance, pair = worst_stress(read_named(record), devices(cell, "cell"))
    assert peak == pytest.approx(1.0)
    assert (instance, pair) == ("xm1", ("b", "c"))


def test_body_junction_is_counted_apart(tmp_path):
    # a sits 1.8 V over the grounded body of xm1, more than any rated pair here
    cell, record = write(tmp_path, columns(peak_ab=0.0, peak_cvdd=0.5))
    parts = devices(cell, "cell")
    peak, instance, pair = worst_stress(read_named(record), parts)
    assert peak == pytest.approx(0.5)
    junction, instance, pair = worst_stress(read_named(record), parts, junctions=True)
    assert junction == pytest.approx(1.8)
    assert (instance, pair) == ("xm1", ("a", "vss"))


def test_worst_found_in_either_order(tmp_path):
    # the gate-drain pair of xm1 against its gate-source pair, each larger in turn
    cell, record = write(tmp_path, columns(peak_ab=1.5, peak_cvdd=0.2))
    peak, instance, pair = worst_stress(read_named(record), devices(cell, "cell"))
    assert peak == pytest.approx(1.5)
    assert (instance, pair) == ("xm1", ("b", "a"))
    cell, record = write(tmp_path, columns(peak_ab=0.0, peak_cvdd=-1.7))
    peak, instance, pair = worst_stress(read_named(record), devices(cell, "cell"))
    assert peak == pytest.approx(1.7)
    assert (instance, pair) == ("xm1", ("b", "c"))


def test_missing_node_and_garbled_record_fail(tmp_path, capsys):
    cols = columns()
    del cols["c"]
    cell, record = write(tmp_path, cols)
    with pytest.raises(StressError):
        worst_stress(read_named(record), devices(cell, "cell"))
    lines = record.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    record.write_text("\n".join(lines))
    with pytest.raises(StressError):
        read_named(record)
    args = [str(record), "--cell", str(cell), "--subckt", "cell", "--name", "stress_v"]
    assert main(args) == 1
    assert main([str(tmp_path / "nowhere.dat")] + args[1:]) == 1


def test_main_prints_the_figure(tmp_path, capsys):
    cell, record = write(tmp_path, columns(peak_ab=-0.5))
    assert main([str(record), "--cell", str(cell), "--subckt", "cell", "--name", "stress_v"]) == 0
    assert "stress_v = 1.0000" in capsys.readouterr().out
