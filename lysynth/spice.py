"""Deck assembly and ngspice runs for the benches, inside a signoff run folder."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line|"
                    r"Unable to open input file|Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if not value:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set; run the bench through signoff")
    return value


def folder():
    path = Path(setting("dir"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def vdd():
    return float(setting("vdd"))


def stdcells(*names):
    """The kit's standard-cell subcircuits, copied from its netlist at run time."""
    text = STDCELLS.read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt sky130_fd_sc_hd__{name} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SimulationError(f"no standard cell sky130_fd_sc_hd__{name} in {STDCELLS}")
        found.append(match[0])
    return "\n".join(found)


def deck(title, body, parents=(), cells=()):
    """A whole deck: models and leaf cells from signoff, parent cells from cells/, kit cells, then the body."""
    lines = [f"* {title}", f'.include "{setting("header")}"', f'.include "{setting("netlist")}"']
    lines += [f'.include "{ROOT / "cells" / (parent + ".spice")}"' for parent in parents]
    if cells:
        lines.append(stdcells(*cells))
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def run(name, text, measures=(), where=None):
    """Run a deck in batch mode. Every name in measures must come back as a number, else the run fails."""
    where = Path(where) if where else folder()

    # ngspice runs two threads unless told otherwise, and every run here must keep to one core
    (where / ".spiceinit").write_text("set num_threads=1\n")
    deck_path = where / f"{name}.sp"
    deck_path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=where, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: {reason} (see {where / (name + '.log')})")
    values = values_in(log)
    missing = [measure for measure in measures if measure.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)} (see {where / (name + '.log')})")
    return values


def values_in(log):
    """The last number printed under each name; measures that failed print none."""
    values = {}
    for line in log.splitlines():
        if "failed" in line.lower():
            continue
        match = _VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def read_wrdata(path, columns):
    """Columns of a wrdata file: ngspice writes a time column before every vector."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def figure(name, value):
    """Print a figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)
