import pytest

from layout import merge


NETLIST = """* test
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.3
X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a b 1.5e-15
.ends cell
"""


def test_parallel_fingers_become_one_device():
    lines, fingers, devices = merge.merge(NETLIST.splitlines(keepends=True))
    assert (fingers, devices) == (3, 2)
    merged = [line for line in lines if line.startswith("XM")]
    assert merged[0].split()[1:5] == ["a", "g", "b", "vss"]
    assert "w=4 " in merged[0] and "nf=2 " in merged[0]
    # the swapped finger's drain junction is added to the a side
    assert "ad=1 " in merged[0] and "as=0.5 " in merged[0]
    assert "pd=6 " in merged[0] and "ps=4" in merged[0]
    assert "l=0.3" in merged[1] and "nf=1" in merged[1]


def test_other_lines_pass_unchanged():
    lines, _, _ = merge.merge(NETLIST.splitlines(keepends=True))
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n" in lines
    assert "C0 a b 1.5e-15\n" in lines
    assert lines[-1] == ".ends cell\n"


def test_suffixed_numbers():
    assert merge.number("1.5k") == pytest.approx(1500)
    assert merge.number("2u") == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        merge.number("x1")


def test_unknown_parameter_is_refused():
    bad = "X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 as=1 pd=1 ps=1 sa=0\n"
    with pytest.raises(ValueError):
        merge.merge([bad])
