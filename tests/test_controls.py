import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lysynth import controls, logic
from lysynth.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def synthesised(tmp_path, sources, top):
    """Gate netlist of the kit's cells, flat, as Yosys maps it."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on the PATH")
    if not LIBERTY.is_file():
        pytest.fail(f"no Liberty file {LIBERTY}")
    netlist = tmp_path / f"{top}.v"
    script = (f"read_liberty -lib {LIBERTY}; read_slang {' '.join(str(source) for source in sources)} --top {top}; "
              f"synth -flatten -top {top}; dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY} -dont_use *lpflow*; "
              f"opt_clean; write_verilog -noattr {netlist}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return netlist


def test_every_control_of_the_logic_comes_from_a_flop(tmp_path):
    netlist = synthesised(tmp_path, [logic.RTL / name for name in logic.LOGIC_SOURCES], logic.LOGIC_TOP)
    assert controls.unregistered_in(netlist, tmp_path) == []


def test_decoded_controls_are_found(tmp_path):
    netlist = synthesised(tmp_path, [CASES / "controls_decoded.sv"], "controls_case")
    found = controls.unregistered_in(netlist, tmp_path, top="controls_case")
    assert found == ["cp_enable", "hold", "out_enable", "lock", "irq"]


# hand-written netlists: net 2 is the port, 3 and 4 inner nets

def cell(kind, **pins):
    directions = {pin: ("output" if pin in ("X", "Y", "Q", "Q_N") else "input") for pin in pins}
    return {"type": f"sky130_fd_sc_hd__{kind}", "port_directions": directions,
            "connections": {pin: [bit] for pin, bit in pins.items()}}


def netlist(cells, ports=None):
    ports = ports or {"hold": {"direction": "output", "bits": [2]}, "d": {"direction": "input", "bits": [5]}}
    return json.dumps({"modules": {"top": {"ports": ports, "cells": cells}}})


def test_a_flop_seen_through_buffers_and_inverters_drives_the_port():
    cells = {"flop": cell("dfrtp_1", CLK=6, D=5, RESET_B=7, Q=3), "inv": cell("inv_2", A=3, Y=4),
             "out": cell("clkdlybuf4s15_1", A=4, X=2)}
    assert controls.unregistered(netlist(cells), "top", ("hold",)) == []
    cells["flop"] = cell("dfrbp_1", CLK=6, D=5, RESET_B=7, Q=8, Q_N=3)
    assert controls.unregistered(netlist(cells), "top", ("hold",)) == []


@pytest.mark.parametrize("cells", [
    # a gate of two flops
    {"a": cell("dfrtp_1", CLK=6, D=5, RESET_B=7, Q=3), "b": cell("dfrtp_1", CLK=6, D=5, RESET_B=7, Q=4),
     "and": cell("and2_1", A=3, B=4, X=2)},
    # a buffer from the input port
    {"buf": cell("buf_2", A=5, X=2)},
    # a latch
    {"latch": cell("dlxtp_1", D=5, GATE=6, Q=2)},
    # a loop of buffers
    {"one": cell("buf_1", A=3, X=2), "two": cell("buf_1", A=2, X=3)},
    # nothing
    {},
])
def test_anything_else_is_unregistered(cells):
    assert controls.unregistered(netlist(cells), "top", ("hold",)) == ["hold"]


def test_bus_bits_are_named():
    ports = {"band": {"direction": "output", "bits": [2, 3]}}
    cells = {"flop": cell("dfxtp_1", CLK=6, D=5, Q=2)}
    assert controls.unregistered(netlist(cells, ports), "top", ("band",)) == ["band[1]"]


@pytest.mark.parametrize("text", [
    "{",
    json.dumps({"modules": {}}),
    json.dumps({"modules": {"top": {"ports": {}}}}),
    netlist({"bad": {"type": "sky130_fd_sc_hd__buf_1"}}),
    netlist({"one": cell("buf_1", A=5, X=2), "two": cell("buf_1", A=5, X=2)}),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(SimulationError):
        controls.unregistered(text, "top", ("hold",))


def test_a_missing_or_input_port_fails():
    with pytest.raises(SimulationError):
        controls.unregistered(netlist({}), "top", ("cp_enable",))
    with pytest.raises(SimulationError):
        controls.unregistered(netlist({}), "top", ("d",))


def test_an_unreadable_netlist_file_fails(tmp_path):
    (tmp_path / "broken.v").write_text("module lysynth_logic (a; endmodule\n")
    with pytest.raises(SimulationError):
        controls.unregistered_in(tmp_path / "broken.v", tmp_path)
    with pytest.raises(SimulationError):
        controls.unregistered_in(tmp_path / "missing.v", tmp_path)
