import pytest

from lysynth import spice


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


def test_divider_state_holds_the_instance_but_not_the_word(monkeypatch):
    monkeypatch.setattr(spice, "divider_state", lambda: {"xmmd.clk3": 0.0, "xmmd.x3_q1p": 1.71, "xmmd.x1_pb": 1.8,
                                                        "xmmd.x4.m4": 0.2, "xmmd.x4_m3": 0.3})
    assert spice.divider_ic("xdiv3") == ".ic v(xdiv3.clk3)=0 v(xdiv3.x3_q1p)=1.71 v(xdiv3.x4_m3)=0.3"
