from pathlib import Path

import pytest

from lysynth import spice
from lysynth.spice import SimulationError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def included(text):
    return [line.split('"')[1] for line in text.splitlines() if line.startswith(".include")]


def test_drawn_parent_is_not_included_again(run_folder, monkeypatch):
    netlist = run_folder / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT mmd inp inn\n.ends\n.subckt bias a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    paths = included(spice.deck("t", "r1 a 0 1", parents=["mmd"]))
    assert paths == [str(run_folder / "header.spice"), str(netlist)]


def test_parent_missing_from_the_netlist_comes_from_cells(run_folder, monkeypatch):
    netlist = run_folder / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n* .subckt mmd is only named in this comment\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    paths = included(spice.deck("t", "r1 a 0 1", parents=["mmd"]))
    assert paths[-1] == str(spice.ROOT / "cells" / "mmd.spice")


def test_missing_netlist_fails(run_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run_folder / "absent.spice"))
    with pytest.raises(spice.SimulationError):
        spice.deck("t", "r1 a 0 1", parents=["mmd"])


def test_divider_state_from_print_all():
    log = "\n".join([f"xmmd.n{index} = {index / 10:.6e}" for index in range(25)] +
                     ["m.xmmd.x0.msky130_fd_pr__pfet_01v8#body = 1.8", "xmmd.x3#branch = 2e-05", "vdd = 1.8"])
    state = spice.state_in(log)
    assert len(state) == 25 and state["xmmd.n7"] == pytest.approx(0.7)
    with pytest.raises(spice.SimulationError):
        spice.state_in("xmmd.out3 = 0.1\nxmmd.out3b = 1.7\n")


def test_divider_state_holds_the_latches_of_the_instance(monkeypatch):
    monkeypatch.setattr(spice, "divider_state", lambda: {
        "xmmd.clk3": 0.0, "xmmd.x3_q1p": 1.71, "xmmd.x1_pb": 1.8, "xmmd.x4.m4": 0.2, "xmmd.x4_m3": -0.24,
        "xmmd.x3.ob": 0.01, "xmmd.out4b": 1.8, "xmmd.mod3p": 0.4, "xmmd.x12_tb": 0.9, "xmmd.x2_s1": 0.48,
        "xmmd.x4_mo": 1.7, "xmmd.x3_o": 0.0})
    assert spice.divider_ic("xdiv3") == (".ic v(xdiv3.x3_q1p)=1.71 v(xdiv3.x3.ob)=0.01 v(xdiv3.out4b)=1.8 "
                                         "v(xdiv3.mod3p)=0.4 v(xdiv3.x4_mo)=1.7 v(xdiv3.x3_o)=0")


# mismatch samples

def test_sample_header_turns_mismatch_on_with_the_seed():
    text = (CASES / "corner_header.spice").read_text()
    assert spice.sample_header(text, 3) == (CASES / "corner_header_sample.spice").read_text()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".param MC_MM_SWITCH=0\n", ""),
    lambda text: text.replace("seed=1 ", ""),
    lambda text: text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
])
def test_header_without_a_switch_or_seed_fails(edit):
    with pytest.raises(SimulationError):
        spice.sample_header(edit((CASES / "corner_header.spice").read_text()), 3)
