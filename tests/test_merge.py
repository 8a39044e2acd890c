import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge", Path(__file__).resolve().parent.parent / "layout" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)

NETLIST = """* extracted
.subckt cell a b g vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.3 ps=2 w=2 l=1
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2 l=1
X2 a b s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=1
X3 vdd a vss sky130_fd_pr__res_high_po_0p35 l=1
X4 vdd a vss sky130_fd_pr__res_high_po_0p35 l=1
X5 vdd n1 vss sky130_fd_pr__res_high_po_0p35 l=1
X6 n1 a vss sky130_fd_pr__res_high_po_0p35 l=1
X7 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 a vss 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_in_either_orientation_become_one():
    lines = devices(merge.merge(NETLIST))
    first = next(line for line in lines if line[0] == "X0")
    assert "m=2" in first and "ad=0.45" in first and "as=0.45" in first and "w=2" in first
    assert not any(line[0] == "X1" for line in lines)
    assert any(line[0] == "X2" and not any(field.startswith("m=") for field in line) for line in lines)


def test_resistor_bars_stay_apart():
    names = [line[0] for line in devices(merge.merge(NETLIST))]
    assert all(name in names for name in ("X3", "X4", "X5", "X6"))


def test_capacitors_and_wiring_stay_as_drawn():
    text = merge.merge(NETLIST)
    names = [line[0] for line in devices(text)]
    assert "X7" in names and "X8" in names and "C0 a vss 1.5e-15" in text


def test_a_netlist_without_a_subcircuit_fails():
    with pytest.raises(ValueError):
        merge.merge("X0 a g s vss sky130_fd_pr__nfet_01v8 w=2 l=1\n")
