"""Logic bench: the whole logic top in Icarus under cocotb, with the loop model as its plant."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import logic
from .spice import ROOT, SimulationError, figure

MODEL_PLANT = ROOT / "model" / "typical.json"
TEST_PLANT = ROOT / "tests" / "cases" / "plant_typical.json"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
COCOTB = ROOT / "tests" / "cocotb"
RESET_BENCH = COCOTB / "reset_bench.sv"
CASE_MODULE = "logic_cases"

TARGET_HZ = 2.4e9
OUTPUT_RANGE = (1194.6e6, 1200.0e6)
OUTPUT_MARGIN = 0.6e6
MEAN_CYCLES = 64
REFERENCE_HZ = {"00": 100e6, "01": 90e6, "10": 100e6}
SEARCH_RATIO = {"00": 23 + 2 * logic.RAMP_MIDDLE / 2**logic.WORD_BITS,
                "01": 26 + 2 * logic.FRACTION / 2**logic.WORD_BITS, "10": 24.0}
COUNT_CYCLES = 256
WINDOW_CYCLES = 64
COLD_START_S = 40e-6
PROBATION_CYCLES = 2048

POWER_DOWN, BIAS_WAIT, SEARCH, ACQUIRE, LOCKED, UNLOCKED, CAL_FAIL = range(7)
CONTROL, STATUS, FRACTION, SPREAD_TOP, SPREAD_BOTTOM, SPREAD_STEP, BAND = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
STATUS_LOCK = 1 << 0
STATUS_CAL_FAIL = 1 << 2
STATUS_LOCK_LOST = 1 << 8
STATUS_WRITE_REFUSED = 1 << 9
IRQ_ALL = 0xF0

SIGNALS = ("time", "lock", "out_enable", "state", "band", "hold", "cp_enable", "pd", "irq", "output_hz", "vctrl")


class ResultError(ValueError):
    pass


# plant

def plant_path():
    """The committed typical plant, which make model-typical writes from the blocks bench at tt."""
    if not MODEL_PLANT.is_file():
        raise SimulationError(f"no plant file {MODEL_PLANT.relative_to(ROOT)}; make model-typical writes it")
    return MODEL_PLANT


def load_plant(path):
    from model.plant import Plant
    return Plant.load(path)


def railed(plant, band, hz):
    """Copy whose band sits at one frequency whatever the control voltage."""
    copy = plant.copy()
    copy.vco["frequency"][band] = np.full(copy.vco["frequency"][band].shape, float(hz))
    return copy


def scaled_bank(plant, factor):
    """Copy with every band's frequency scaled, as the MIM capacitance's corners move the bank."""
    copy = plant.copy()
    copy.vco["frequency"] = copy.vco["frequency"] * factor
    return copy


def dead_pump(plant, mode, offset_hz):
    """Copy with no pump current, shifted so that the band the search keeps sits offset_hz off the target."""
    band = plant.band_near(search_target(mode))
    shifted = plant.shifted_bands(TARGET_HZ + offset_hz - plant.frequency(band, plant.vhold))
    return shifted.scaled_pump(0.0)


def search_target(mode):
    """VCO frequency that the search aims at: 256 div edges in 256 reference cycles at the parked word."""
    return REFERENCE_HZ[mode] * SEARCH_RATIO[mode]


class Analog:
    """The loop model as the logic's plant, stepped at each div edge, with times in seconds of simulation."""

    def __init__(self, plant, phase):
        self.plant = plant
        self.phase = phase
        self.loop = None
        self.origin = 0.0
        self.controls = None

    @property
    def running(self):
        return self.loop is not None

    def start(self, reference_edge, reference_hz, band, hold, pump):
        """Start the oscillator with its first div edge phase seconds after a ref edge; return that time."""
        from model.loop import Loop, State

        volts = self.plant.vhold
        self.loop = Loop(self.plant, reference_hz, band, State(self.phase, volts, volts, volts))
        self.origin = reference_edge + self.phase
        self.controls = None
        self.apply(band, hold, pump)
        return self.origin

    def stop(self):
        self.loop = None

    def apply(self, band, hold, pump):
        controls = (int(band), bool(hold), bool(pump))
        if controls == self.controls:
            return
        if self.controls is None or controls[0] != self.controls[0]:
            self.loop.set_band(controls[0])
        if self.controls is None or controls[2] != self.controls[2]:
            self.loop.pump(controls[2])
        if self.controls is None or controls[1] != self.controls[1]:
            self.loop.hold(controls[1])
        self.controls = controls

    def step(self, ratio):
        """Time of the next div edge after a divider cycle of the given ratio."""
        self.loop.step(ratio)
        return self.origin + self.loop.time

    def set_reference(self, hz):
        if self.loop is not None:
            self.loop.set_reference(hz)

    def replace(self, change):
        self.plant = change(self.plant)
        if self.loop is not None:
            self.loop.plant = self.plant

    @property
    def output_hz(self):
        return self.loop.last_frequency / 2 if self.loop is not None and self.loop.last_frequency else math.nan

    @property
    def vctrl(self):
        return self.loop.vctrl if self.loop is not None else math.nan


# results

class Run:
    """One case's record: per-cycle trace at the ref edges, register accesses and marked times."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ResultError("result is not an object")
        for key in ("case", "trace", "accesses", "marks", "info"):
            if key not in data:
                raise ResultError(f"result has no {key!r}")
        self.case = data["case"]
        trace = data["trace"]
        if not isinstance(trace, dict):
            raise ResultError("trace is not an object")
        lengths = set()
        self.trace = {}
        for name in SIGNALS:
            if name not in trace:
                raise ResultError(f"trace has no {name!r}")
            values = np.asarray(trace[name], dtype=float)
            if values.ndim != 1:
                raise ResultError(f"trace {name!r} is not a list of numbers")
            lengths.add(values.size)
            self.trace[name] = values
        if len(lengths) != 1 or 0 in lengths:
            raise ResultError(f"trace columns differ in length or are empty: {sorted(lengths)}")
        self.time = self.trace["time"]
        if np.any(~np.isfinite(self.time)) or np.any(np.diff(self.time) <= 0):
            raise ResultError("trace times are not finite and rising")
        for name in SIGNALS[1:9]:
            if np.any(~np.isfinite(self.trace[name])):
                raise ResultError(f"trace {name!r} holds unknown values")
        self.accesses = list(data["accesses"])
        for access in self.accesses:
            if not {"time", "write", "address", "data", "error"} <= set(access):
                raise ResultError(f"register access {access} lacks a field")
        self.marks = dict(data["marks"])
        self.info = dict(data["info"])
        self.error = data.get("error")

    def mark(self, name):
        if name not in self.marks:
            raise ResultError(f"no mark {name!r}")
        return float(self.marks[name])

    def index(self, moment):
        """First cycle at or after a time."""
        return int(np.searchsorted(self.time, moment, side="left"))

    def first(self, name, value=1, after=0.0):
        """Index of the first cycle at or after a time where a signal holds a value, or None."""
        start = self.index(after)
        hits = np.nonzero(self.trace[name][start:] == value)[0]
        return int(start + hits[0]) if hits.size else None

    def final(self, name):
        return self.trace[name][-1]

    def reads(self, address, after=0.0):
        return [access for access in self.accesses
                if not access["write"] and access["address"] == address and access["time"] >= after]

    def writes(self, address, after=0.0):
        return [access for access in self.accesses
                if access["write"] and access["address"] == address and access["time"] >= after]


def load_result(path):
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"no result {path.name}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultError(f"result {path.name} is not JSON: {error}") from error
    return Run(data)


# checks

def output_means(run):
    """Mean output frequency of the model over the last MEAN_CYCLES cycles in which it ran, NaN while it is off."""
    output = run.trace["output_hz"]
    running = np.isfinite(output)
    sums = np.concatenate(([0.0], np.cumsum(np.where(running, output, 0.0))))
    counts = np.concatenate(([0], np.cumsum(running)))
    ends = np.arange(1, output.size + 1)
    starts = np.maximum(ends - MEAN_CYCLES, 0)
    with np.errstate(invalid="ignore", divide="ignore"):
        means = (sums[ends] - sums[starts]) / (counts[ends] - counts[starts])
    means[~running] = math.nan
    return means


def output_gated(run, exclude=None):
    """Cycles with the output enabled while the model's mean output is outside the range.

    exclude is a (first, last) pair of cycles left out, the detection time of an abrupt event.
    """
    means = output_means(run)
    enabled = run.trace["out_enable"] == 1
    if exclude is not None:
        enabled[exclude[0]:exclude[1] + 1] = False
    low, high = OUTPUT_RANGE[0] - OUTPUT_MARGIN, OUTPUT_RANGE[1] + OUTPUT_MARGIN
    inside = (means >= low) & (means <= high)
    bad = np.nonzero(enabled & ~inside)[0]
    if not bad.size:
        return []
    distance = np.where(np.isnan(means[bad]), np.inf, np.abs(means[bad] - 0.5 * (low + high)))
    worst = means[bad[np.argmax(distance)]]
    return [f"output enabled in {bad.size} cycles with the model's {MEAN_CYCLES}-cycle mean output outside "
            f"{low / 1e6:.1f} to {high / 1e6:.1f} MHz, first at {run.time[bad[0]] * 1e6:.2f} us, "
            f"worst {worst / 1e6:.3f} MHz"]


def excursion(run):
    """Enabled cycles whose own output, unaveraged, lies outside the range."""
    output = run.trace["output_hz"]
    low, high = OUTPUT_RANGE[0] - OUTPUT_MARGIN, OUTPUT_RANGE[1] + OUTPUT_MARGIN
    with np.errstate(invalid="ignore"):
        inside = (output >= low) & (output <= high)
    return int(np.count_nonzero((run.trace["out_enable"] == 1) & ~inside))


def locked_in(run, limit=COLD_START_S):
    start = run.mark("start")
    k = run.first("lock", after=start)
    if k is None:
        return ["lock never asserted"]
    took = run.time[k] - start
    if took > limit:
        return [f"lock took {took * 1e6:.1f} us, over {limit * 1e6:.0f} us"]
    return []


def band_residual(run):
    """The kept band must lie within half a band step and one count of the search target at vhold."""
    bands = np.asarray(run.info["band_hz"], dtype=float)
    target = float(run.info["search_target_hz"])
    band = int(run.final("band"))
    here = bands[band]
    steps = [abs(bands[other] - here) for other in (band - 1, band + 1) if 0 <= other < bands.size]
    allowed = 0.5 * max(steps) + target / COUNT_CYCLES
    if abs(here - target) > allowed:
        return [f"band {band} sits {(here - target) / 1e6:+.2f} MHz from the search target, "
                f"over {allowed / 1e6:.2f} MHz"]
    return []


def status_bits(run, bits, present=True, after=0.0, first=False):
    reads = run.reads(STATUS, after)
    if not reads:
        return [f"no STATUS read after {after * 1e6:.2f} us"]
    value = reads[0 if first else -1]["data"]
    if present and value & bits != bits:
        return [f"STATUS {value:#x} lacks bits {bits:#x}"]
    if not present and value & bits:
        return [f"STATUS {value:#x} holds bits {value & bits:#x}"]
    return []


def answered(run, address, data, error):
    for access in run.writes(address):
        if access["data"] == data:
            if bool(access["error"]) != error:
                return [f"write of {data:#x} to {address:#04x} answered pslverr {int(access['error'])}"]
            return []
    return [f"no write of {data:#x} to {address:#04x}"]


def never(run, name, after=0.0):
    k = run.first(name, after=after)
    return [] if k is None else [f"{name} asserted at {run.time[k] * 1e6:.2f} us"]


def dropped(run, limit_cycles):
    """Lock falls within limit_cycles of the event, with the output disabled and the sticky bit set."""
    event = run.mark("event")
    k = run.index(event)
    if k >= run.time.size or run.trace["lock"][max(k - 1, 0)] != 1:
        return ["not locked when the event came"]
    drop = run.first("lock", 0, after=event)
    if drop is None:
        return ["lock never dropped after the event"]
    problems = []
    if drop - k > limit_cycles:
        problems.append(f"lock dropped {drop - k} cycles after the event, over {limit_cycles}")
    if run.trace["out_enable"][drop] != 0:
        problems.append("output still enabled when lock dropped")
    if run.trace["irq"][drop:].max() != 1:
        problems.append("no interrupt after the loss")
    return problems + status_bits(run, STATUS_LOCK_LOST, after=run.time[drop], first=True)


def ends_in_cal_fail(run, limit):
    start = run.mark("start")
    k = run.first("state", CAL_FAIL, after=start)
    if k is None:
        return ["cal_fail never set"]
    problems = []
    if run.time[k] - start > limit:
        problems.append(f"cal_fail came {(run.time[k] - start) * 1e6:.1f} us after start, over {limit * 1e6:.0f} us")
    return problems + status_bits(run, STATUS_CAL_FAIL, after=run.time[k])


def check_lock(run):
    problems = locked_in(run) + output_gated(run) + band_residual(run)
    if run.final("out_enable") != 1 or run.final("state") != LOCKED:
        problems.append("not locked with the output enabled at the end")
    problems += status_bits(run, STATUS_CAL_FAIL | STATUS_LOCK_LOST, present=False, after=run.mark("start"))
    return problems


def check_spread(run):
    problems = check_lock(run)
    locked = run.first("lock", after=run.mark("start"))
    if locked is not None:
        output = run.trace["output_hz"][locked:]
        span = np.convolve(output, np.ones(MEAN_CYCLES) / MEAN_CYCLES, mode="valid")
        low, high = float(span.min()), float(span.max())
        # the whole triangle runs within the range
        if high - low < 0.9 * (OUTPUT_RANGE[1] - OUTPUT_RANGE[0]):
            problems.append(f"output spans {low / 1e6:.3f} to {high / 1e6:.3f} MHz, less than 90 % of the spread")
    return problems


def check_unreachable(run):
    problems = ends_in_cal_fail(run, COLD_START_S) + never(run, "lock") + never(run, "out_enable")
    if int(run.final("band")) not in (0, 31):
        problems.append(f"search ended at band {int(run.final('band'))}, not at an end of the bank")
    return problems


def check_dead_pump(run):
    return never(run, "lock") + never(run, "out_enable") + ends_in_cal_fail(run, 2.5 * COLD_START_S)


def check_slip(run):
    return dropped(run, 10 * WINDOW_CYCLES)


def check_mode_write(run):
    start = run.mark("start")
    problems = locked_in(run) + output_gated(run)
    problems += answered(run, CONTROL, run.info["fractional_control"], True)
    problems += answered(run, FRACTION, run.info["fraction_word"], True)
    problems += answered(run, CONTROL, run.info["integer_control"], False)
    problems += answered(run, CONTROL, run.info["spread_control"], False)
    locked = run.first("lock", after=start)
    if locked is not None and run.trace["lock"][locked:].min() != 1:
        problems.append("lock dropped after a mode write")
    refused = run.writes(CONTROL)
    refused = [access for access in refused if access["error"]]
    if refused:
        problems += status_bits(run, STATUS_WRITE_REFUSED, after=refused[0]["time"])
        if run.trace["irq"][run.index(refused[0]["time"]):].max() != 1:
            problems.append("no interrupt after the refused write")
    controls = run.reads(CONTROL, after=start)
    if not controls or (controls[-1]["data"] >> 1) & 3 != 0:
        problems.append("mode is not spread at the end")
    return problems


def check_reference_change(run):
    problems = locked_in(run) + output_gated(run) + dropped(run, 10 * WINDOW_CYCLES)
    problems += answered(run, CONTROL, run.info["refused_control"], True)
    event = run.mark("event")
    drop = run.first("lock", 0, after=event)
    if drop is not None:
        problems += never(run, "out_enable", after=run.time[drop])
    if run.first("state", CAL_FAIL, after=event) is None:
        problems.append("no cal_fail after the reference changed")
    return problems


def check_recovery(run):
    event = run.mark("event")
    drop = run.first("lock", 0, after=event)
    problems = output_gated(run, exclude=(run.index(event), drop if drop is not None else run.time.size))
    problems += dropped(run, 10 * WINDOW_CYCLES)
    if drop is not None:
        again = run.first("lock", after=run.time[drop])
        if again is None:
            problems.append("lock not regained")
        elif run.time[again] - run.time[drop] > COLD_START_S:
            problems.append(f"lock regained {(run.time[again] - run.time[drop]) * 1e6:.1f} us after the loss")
    before = [access for access in run.reads(BAND) if access["time"] <= event]
    after = [access for access in run.reads(BAND) if access["time"] > event]
    if not before or not after:
        problems.append("BAND not read before and after")
    elif abs((before[-1]["data"] & 31) - (after[-1]["data"] & 31)) > 1:
        problems.append(f"band moved from {before[-1]['data'] & 31} to {after[-1]['data'] & 31}")
    cleared = run.marks.get("cleared")
    if cleared is None:
        problems.append("sticky bit not cleared")
    else:
        problems += status_bits(run, STATUS_LOCK_LOST, present=False, after=float(cleared))
    if run.final("out_enable") != 1:
        problems.append("output not enabled at the end")
    return problems


def check_single_slip(run):
    problems = dropped(run, 2 * WINDOW_CYCLES)
    event = run.mark("event")
    before = [access for access in run.reads(BAND) if access["time"] <= event]
    after = [access for access in run.reads(BAND) if access["time"] > event]
    if not before or not after:
        return problems + ["BAND not read before and after the slip"]
    change = ((after[0]["data"] >> 20) - (before[-1]["data"] >> 20)) % 1024
    change = change - 1024 if change >= 512 else change
    if change != run.info["slip"]:
        problems.append(f"stored difference moved by {change:+d}, not {run.info['slip']:+d}")
    return problems


def check_registers(run):
    problems = []
    expected = run.info["reset_values"]
    for address, value in expected.items():
        reads = run.reads(int(address))
        if not reads:
            problems.append(f"register {int(address):#04x} not read")
        elif reads[0]["data"] != value:
            problems.append(f"register {int(address):#04x} reads {reads[0]['data']:#x} after reset, not {value:#x}")
    for address, data, error in run.info["writes"]:
        problems += answered(run, address, data, error)
    for address, value in run.info["read_back"]:
        reads = run.reads(address, after=run.mark("written"))
        if not reads or reads[0]["data"] != value:
            problems.append(f"register {address:#04x} does not read back {value:#x}")
    if run.trace["irq"].max() != 1:
        problems.append("no interrupt after the refused writes")
    if run.final("irq") != 0:
        problems.append("interrupt still asserted after the sticky bits were cleared")
    return problems


@dataclass(frozen=True)
class Case:
    name: str
    mode: str
    check: object
    about: str


CASES = (
    Case("lock_integer", "10", check_lock, "calibration and lock in integer mode"),
    Case("lock_fractional", "01", check_lock, "calibration and lock in fractional mode at 90 MHz"),
    Case("lock_spread", "00", check_spread, "calibration and lock in spread mode, one whole triangle"),
    Case("cal_unreachable", "10", check_unreachable, "every band 500 MHz fast, so no band reaches the target"),
    Case("dead_pump", "10", check_dead_pump, "pump current zero and the kept band 5 MHz fast"),
    Case("railed_0p3", "10", check_slip, "VCO railed 0.3 % fast after lock"),
    Case("railed_0p5", "10", check_slip, "VCO railed 0.5 % slow after lock"),
    Case("slip_427k", "10", check_slip, "VCO railed so that div slips 427 kHz against ref"),
    Case("mode_write_locked", "00", check_mode_write, "mode and word writes while locked in spread mode"),
    Case("reference_change", "00", check_reference_change, "reference 100 to 90 MHz while locked in spread mode"),
    Case("reference_change_fractional", "01", check_reference_change,
         "reference 90 to 100 MHz while locked in fractional mode, bank 5 % fast so that 2667 MHz is in reach"),
    Case("loss_recovery", "10", check_recovery, "VCO 5 % fast for 1 us after probation, then a new search"),
    Case("slip_late", "10", check_single_slip, "one swallowed div edge"),
    Case("slip_early", "10", check_single_slip, "one extra div edge"),
    Case("registers", "10", check_registers, "reset values, write rules while powered down, sticky bits"),
)


def judge(case, path):
    """Problems of one case from its result file, a missing or garbled result among them, and a note."""
    try:
        run = load_result(path)
        if run.case != case.name:
            raise ResultError(f"result names case {run.case!r}")
        problems = [f"case raised: {run.error}"] if run.error else []
        problems += case.check(run)
        note = f"{run.time.size} cycles, {excursion(run)} enabled cycles with the output itself outside the range"
        return problems, note
    except (ResultError, KeyError, IndexError, TypeError, ValueError) as error:
        return [f"result unusable: {error}"], "no usable result"


def read_misses(path=MISSES):
    """Listed misses as {case: reason}; every line is 'case: reason' or a comment."""
    misses = {}
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no list of misses {path}")
    names = {case.name for case in CASES}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, colon, reason = text.partition(":")
        name, reason = name.strip(), reason.strip()
        if not colon or not reason or name not in names:
            raise SimulationError(f"{path.name} line {number} is not 'case: reason' for a known case: {line!r}")
        misses[name] = reason
    return misses


# runs

def sources():
    paths = [logic.RTL / name for name in logic.LOGIC_SOURCES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"missing RTL source {', '.join(missing)}")
    return [str(path) for path in paths]


def tool(name):
    found = shutil.which(name)
    if not found:
        raise SimulationError(f"{name} is not installed")
    return found


def compile_top(where, top, extra=()):
    where = Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    binary = where / f"{top}.vvp"
    binary.unlink(missing_ok=True)
    done = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(binary), *sources(), *map(str, extra)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.is_file():
        raise SimulationError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return binary


def reset_unknowns(where, bench=RESET_BENCH, cycles=2000):
    """Output ports that are unknown at any check after reset, from the Icarus reset bench."""
    binary = compile_top(where, "reset_bench", [bench])
    done = subprocess.run([tool("vvp"), "-n", str(binary), f"+cycles={cycles}"], capture_output=True, text=True,
                          cwd=where)
    (where / "reset.log").write_text(done.stdout + done.stderr)
    return parse_reset_log(done.stdout, done.returncode)


def parse_reset_log(text, returncode=0):
    if returncode != 0:
        raise SimulationError(f"reset bench exited with {returncode}")
    counts = [line.split("=")[1] for line in text.splitlines() if line.startswith("reset_unknown_outputs =")]
    checks = [line.split("=")[1] for line in text.splitlines() if line.startswith("checks =")]
    if len(counts) != 1 or len(checks) != 1:
        raise SimulationError("reset bench printed no single result")
    try:
        count, checks = int(counts[0]), int(checks[0])
    except ValueError as error:
        raise SimulationError(f"reset bench result unreadable: {error}") from error
    if checks < 100:
        raise SimulationError(f"reset bench made only {checks} checks")
    names = [line.split()[1] for line in text.splitlines() if line.startswith("unknown ")]
    if len(names) != count:
        raise SimulationError("reset bench count and listed ports disagree")
    return count, names


def run_cases(where, plant, names):
    """Run the cocotb cases in one Icarus simulation; results land in where/results."""
    import cocotb
    from find_libpython import find_libpython

    binary = compile_top(where / "build", logic.LOGIC_TOP)
    results = where / "results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    library = find_libpython()
    if not library:
        raise SimulationError("no libpython for cocotb")
    environment = dict(os.environ)
    environment.update({
        "MODULE": CASE_MODULE,
        "TOPLEVEL": logic.LOGIC_TOP,
        "TOPLEVEL_LANG": "verilog",
        "TESTCASE": ",".join(f"case_{name}" for name in names),
        "COCOTB_RESULTS_FILE": str(where / "results.xml"),
        "COCOTB_REDUCED_LOG_FMT": "1",
        "RANDOM_SEED": "1",
        "LIBPYTHON_LOC": library,
        "PYGPI_PYTHON_BIN": sys.executable,
        "VIRTUAL_ENV": sys.prefix,
        "PYTHONPATH": os.pathsep.join([str(COCOTB), str(ROOT)]),
        "LOGIC_BENCH_RESULTS": str(results),
        "LOGIC_BENCH_PLANT": str(plant),
    })
    libraries = Path(cocotb.__file__).parent / "libs"
    with open(where / "cocotb.log", "w") as log:
        done = subprocess.run([tool("vvp"), "-M", str(libraries), "-m", "libcocotbvpi_icarus", str(binary)],
                              cwd=where, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SimulationError(f"vvp under cocotb exited with {done.returncode}; see {where / 'cocotb.log'}")
    if not (where / "results.xml").is_file():
        raise SimulationError("cocotb wrote no results; the simulation did not run")
    return results


def run_folder(given=None):
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic-bench"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lysynth logic")
    parser.add_argument("--out", help="run folder when SIGNOFF_DIR is not set (tests)")
    parser.add_argument("--case", action="append", help="run only these cases")
    options = parser.parse_args(argv)

    started = time.monotonic()
    where = run_folder(options.out).resolve()
    where.mkdir(parents=True, exist_ok=True)
    plant = plant_path()
    print(f"plant: {plant.relative_to(ROOT)}", flush=True)
    load_plant(plant)
    misses = read_misses()

    cases = [case for case in CASES if not options.case or case.name in options.case]
    if not cases:
        raise SimulationError(f"no case among {options.case}")

    count, names = reset_unknowns(where / "reset")
    print(f"reset test: {count} unknown outputs{': ' + ', '.join(names) if names else ''}", flush=True)

    results = run_cases(where / "cocotb", plant, [case.name for case in cases])
    if not any((results / f"{case.name}.json").is_file() for case in cases):
        raise SimulationError(f"no case left a result; see {where / 'cocotb' / 'cocotb.log'}")
    failures = 0
    for case in cases:
        problems, note = judge(case, results / f"{case.name}.json")
        if not problems:
            verdict = "listed miss now passes" if case.name in misses else "pass"
        elif case.name in misses:
            verdict = f"listed miss ({misses[case.name]})"
        else:
            verdict = "FAIL"
            failures += 1
        print(f"case {case.name}: {verdict} ({note})", flush=True)
        for problem in problems:
            print(f"    {problem}", flush=True)

    print(f"cpu time {time.process_time() + children_cpu():.1f} s, wall {time.monotonic() - started:.1f} s", flush=True)
    figure("failures", failures)
    figure("cases", len(cases))
    figure("reset_unknown_outputs", count)
    return 0


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system
