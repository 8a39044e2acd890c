import math
from pathlib import Path

import numpy as np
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


# sessions in pipe mode

RC_DECK = """* rc
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_session_runs_step_after_step(tmp_path):
    with spice.Session("rc", RC_DECK, tmp_path) as session:
        first = session.command("tran 1p 2n\nmeas tran level find v(out) at=1n")
        session.command("alter r1 2k")
        second = session.command("tran 1p 2n\nmeas tran level find v(out) at=1n")
    assert spice.values_in(first)["level"] == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert spice.values_in(second)["level"] == pytest.approx(1 - np.exp(-0.5), rel=0.01)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert "alter r1 2k" in (tmp_path / "rc.log").read_text()


@pytest.mark.parametrize("lines", ["bogus", "tran 1 0", "wrdata x.txt v(nowhere)"])
def test_session_step_with_an_error_fails(tmp_path, lines):
    with pytest.raises(SimulationError):
        with spice.Session("rc", RC_DECK, tmp_path) as session:
            session.command(lines)


def test_session_that_stops_fails(tmp_path):
    with pytest.raises(SimulationError):
        with spice.Session("rc", RC_DECK, tmp_path) as session:
            session.command("quit")


def test_session_on_a_garbled_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        with spice.Session("rc", RC_DECK.replace("c1 out 0 1p", "xc1 out 0 nothing"), tmp_path):
            pass


PIPED_DECK = """* piped rc
vstep a 0 pwl(0 0 1 0)
r1 a b 1k
c1 b 0 1p
.end
"""


def test_session_stops_alters_and_resumes(tmp_path):
    with spice.Session("rc", PIPED_DECK, tmp_path) as session:
        first = session.values("\n".join(["stop when time > 50n", "tran 0.1n 200n 0 0.1n",
                                          "let stopped = time[length(time) - 1]", "print stopped"]), ("stopped",))
        later = session.values("\n".join(["alter @vstep[pwl] = [ 0 0 100n 0 100.01n 1 ]", "delete all", "resume",
                                          "meas tran before find v(b) at=99n", "meas tran after find v(b) at=102n"]),
                               ("before", "after"))
    assert 50e-9 <= first["stopped"] < 50.2e-9
    assert later["before"] == pytest.approx(0, abs=1e-9)
    assert later["after"] == pytest.approx(1 - math.exp(-1.995), abs=2e-3)


def test_session_fails_without_a_value(tmp_path):
    with pytest.raises(SimulationError, match="no value for points"):
        with spice.Session("rc", PIPED_DECK, tmp_path) as session:
            session.values("tran 0.1n 20n\nlet points = length(time)", ("points",))
