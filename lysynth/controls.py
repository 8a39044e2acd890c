"""Ports of the logic that leave for the analog blocks or the system, traced to the flops that drive them."""

import json
import os
import re
import subprocess
from pathlib import Path

from .spice import SimulationError

# every output that an analog block or the system's interrupt and status logic takes
CONTROLS = ("pd", "cp_enable", "hold", "band", "out_enable", "p", "lock", "irq")

KIT = "sky130_fd_sc_hd__"
FLOP = re.compile(rf"{KIT}(s?e?df\w+)_\d+$")
# single-input cells cannot glitch, so a flop seen through them still drives the port cleanly
PASS = re.compile(rf"{KIT}(buf|clkbuf|bufbuf|inv|clkinv|clkinvlp|bufinv|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\ds)_\d+$")


def netlist_json(netlist, liberty, top, workdir):
    """The gate netlist (structural Verilog of the kit's cells) as Yosys JSON, so that aliases share one net."""
    out = Path(workdir) / "controls.json"
    script = f"read_liberty -lib {liberty}; read_verilog {netlist}; hierarchy -top {top}; write_json {out}"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, check=False)
    if done.returncode != 0 or not out.exists():
        raise SimulationError(f"yosys could not read {netlist}: {(done.stderr or done.stdout)[-2000:]}")
    return out.read_text()


def unregistered(text, top, ports=CONTROLS):
    """Bits of the given output ports that are not driven by a flop through single-input cells alone."""
    try:
        module = json.loads(text)["modules"][top]
        port_bits = {name: module["ports"][name] for name in module["ports"]}
        cells = module["cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SimulationError(f"no netlist of {top} in the JSON: {error}") from None

    drivers = {}
    for name, cell in cells.items():
        try:
            directions, connections, kind = cell["port_directions"], cell["connections"], cell["type"]
        except (KeyError, TypeError):
            raise SimulationError(f"cell {name} has no type, directions or connections") from None
        for pin, bits in connections.items():
            if directions.get(pin) == "output":
                for bit in bits:
                    if bit in drivers:
                        raise SimulationError(f"net {bit} has two drivers, {drivers[bit][0]} and {name}")
                    drivers[bit] = (name, kind, pin)

    found = []
    for port in ports:
        if port not in port_bits:
            raise SimulationError(f"{top} has no port {port}")
        if port_bits[port].get("direction") != "output":
            raise SimulationError(f"port {port} of {top} is not an output")
        bits = port_bits[port]["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}[{index}]"
            if not registered(bit, drivers, cells):
                found.append(label)
    return found


def registered(bit, drivers, cells):
    seen = set()
    while bit in drivers and bit not in seen:
        seen.add(bit)
        name, kind, pin = drivers[bit]
        if FLOP.match(kind):
            return pin in ("Q", "Q_N")
        inputs = [pin for pin, direction in cells[name]["port_directions"].items() if direction == "input"]
        if not PASS.match(kind) or inputs != ["A"]:
            return False
        bit = cells[name]["connections"]["A"][0]
    return False


def unregistered_in(netlist, workdir, top="lysynth_logic"):
    """Control bits of a gate netlist file that are not driven by a flop."""
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    return unregistered(netlist_json(netlist, liberty, top, workdir), top)
