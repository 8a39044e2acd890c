"""Deck assembly and ngspice runs for the benches, inside a signoff run folder."""

import os
import re
import resource
import subprocess
import threading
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


def subfolder(name, where=None):
    """A run's own folder under the bench's, or the folder given."""
    path = Path(where) if where else folder() / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def cpu_seconds():
    """CPU seconds of this process and of every ngspice run that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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


def defined(path):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the netlist {path}: {error}") from error
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def deck(title, body, parents=(), cells=()):
    """A whole deck: models and cells from signoff, parent cells from cells/ unless signoff gave them, kit cells, then the body.

    A drawn parent comes from signoff as its extracted netlist, and its schematic must not follow it.
    """
    netlist = setting("netlist")
    given = defined(netlist)
    lines = [f"* {title}", f'.include "{setting("header")}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "cells" / (parent + ".spice")}"' for parent in parents if parent.lower() not in given]
    if cells:
        lines.append(stdcells(*cells))
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


_STATE = re.compile(r"^\s*(xmmd\.\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
_states = {}
_states_lock = threading.Lock()


def divider_state():
    """Node voltages inside the divider at its operating point, solved once a run folder on the divider alone.

    Its clock inputs are coupled through capacitors, so its operating point is the same in every deck.
    Newton's method, gmin and source stepping all fail on some mismatch samples, and ngspice's
    default transient operating point (10 us in 100 ns steps) then takes minutes, so 200 ns in 1 ns
    steps is asked for instead, which covers the slowest bias time constant (40 ns) five times and
    leaves every latch resolved.
    """
    key = (setting("dir"), setting("netlist"))
    with _states_lock:
        if key not in _states:
            supply = vdd()
            guesses = {"out1p": supply, "out1n": supply - 0.5, "out2p": supply, "out2n": supply - 0.5, "clk3": 0.0,
                       "clk3b": supply, "out3": 0.0, "out3b": supply, "out4b": supply, "mod3p": 0.0,
                       "mod3n": supply, "mod4": 0.0, "mod4n": supply}
            body = f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
xcbias 0 pbias cbias vdd 0 cmlbias
vinp inp 0 {supply / 2:.4g}
vinn inn 0 {supply / 2:.4g}
xmmd inp inn 0 0 0 vdd div cbias vdd 0 mmd
cdiv div 0 5f
.nodeset {' '.join(f"v(xmmd.{net})={value:.4g}" for net, value in guesses.items())}
.control
optran 0 0 0 1n 200n 0
op
print all
.endc
"""
            where = folder() / "divider_op"
            where.mkdir(parents=True, exist_ok=True)
            run("divider_op", deck("divider operating point", body, parents=["mmd", "cmlbias", "bias"]), where=where)
            _states[key] = state_in((where / "divider_op.log").read_text())
        return _states[key]


def state_in(log, least=20):
    """Node voltages under xmmd. that an operating point's print all gave, device internals left out."""
    found = {name.lower(): float(value) for name, value in _STATE.findall(log) if "#" not in name}
    if len(found) < least:
        raise SimulationError(f"divider_op: only {len(found)} divider nodes printed, at least {least} expected")
    return found


# the latches' storage nodes and the cells' outputs, under a flat (x3_q1p) or a hierarchical (x3.q1p) name
_LATCH_NODES = re.compile(r"^(?:x\d+[._])?(out\w*|mod\w*|q\w+|o|ob|mo)$")


def divider_ic(instance):
    """The divider's resolved latches as initial conditions for an instance of it.

    With the clock input balanced at time zero every latch has a metastable point, and from
    there gmin and source stepping took minutes or failed, even with this state as a .nodeset.
    Holding the latches at a resolved state lets the operating point converge, and the clock
    takes over from the first edge. Only storage nodes and cell outputs are held: the series and
    shifter nodes come out of the 200 ns transient short of their dc values (a stack node at
    -0.24 V at the fast corner), and holding them there took 10 s of gmin stepping at every
    operating point at the fast corner.
    """
    values = [f"v({instance}.{name[len('xmmd.'):]})={value:.6g}" for name, value in divider_state().items()
              if _LATCH_NODES.search(name[len("xmmd."):])]
    return ".ic " + " ".join(values)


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


class Session:
    """ngspice on one deck in pipe mode, taking the bench's commands a step at a time.

    The deck is read once, so that a run costs its operating point and transient alone, and a
    search can pick its next point from the last one. The log keeps everything ngspice printed,
    and a step whose output holds an error fails.
    """

    def __init__(self, name, text, where):
        self.name = name
        self.where = Path(where)
        self.steps = 0
        # ngspice runs two threads unless told otherwise, and every run here must keep to one core
        (self.where / ".spiceinit").write_text("set num_threads=1\n")
        path = self.where / f"{name}.sp"
        path.write_text(text)
        self.log = (self.where / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=self.where, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            self.command("")
        except BaseException:
            self.close()
            raise

    def command(self, lines):
        """Send lines and wait for ngspice to finish them; returns what it printed."""
        self.steps += 1
        mark = f"end of step {self.steps}"
        try:
            self.process.stdin.write(f"{lines}\necho {mark}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SimulationError(f"{self.name}: ngspice has stopped ({error})") from error
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            printed.append(line)
        else:
            raise SimulationError(f"{self.name}: ngspice stopped before step {self.steps} ended "
                                  f"(see {self.where / (self.name + '.log')})")
        self.log.flush()
        bad = [line.strip() for line in printed if _ERROR.search(line)]
        if bad:
            raise SimulationError(f"{self.name}: {bad[0]} (see {self.where / (self.name + '.log')})")
        return "".join(printed)

    def values(self, lines, measures=()):
        """ngspice's values for the lines sent. Every name in measures must come back as a number."""
        found = values_in(self.command(lines))
        missing = [measure for measure in measures if measure.lower() not in found]
        if missing:
            raise SimulationError(f"{self.name}: no value for {', '.join(missing)} (see {self.where / (self.name + '.log')})")
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        return code

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.process.kill()
        code = self.close()
        if kind is None and code != 0:
            raise SimulationError(f"{self.name}: ngspice exit code {code} (see {self.where / (self.name + '.log')})")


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


def sample_header(text, seed):
    """The corner's header with the kit's mismatch switched on and the given seed, as signoff writes a sample."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.M)
    option = re.compile(r"^(\.options?\b[^\n]*?\bseed\s*=\s*)\d+", re.M | re.I)
    if len(switch.findall(text)) != 1 or len(option.findall(text)) != 1:
        raise SimulationError("the corner's header has no single MC_MM_SWITCH=0 parameter and seed option to turn into a sample")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = option.sub(lambda match: f"{match[1]}{seed}", text)
    title, _, rest = text.partition("\n")
    return f"{title} sample {seed}\n{rest}" if title.startswith("*") else text


def label(volts):
    """A voltage as it appears in a figure's name, 0.85 as 0v85."""
    return f"{volts:.2f}".replace(".", "v")


def figure(name, value):
    """Print a figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)
