import argparse
import os
import re
import resource
import shlex
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.loop import State, agreement
from model.loop import simulate as run_model
from model.plant import LockBand

from . import logic, measure
from . import pump as pump_bench
from .divider import chain_delay, cycle_counts
from .spice import ROOT, Session, SimulationError, deck, divider_ic, figure, folder, label, run, setting, subfolder, vdd
from .vco import TARGET_HZ, WINDOW, bits, lock_point

BEHAVIOURAL = ROOT / "behavioural"
RESUME = Path(__file__).resolve().parent / "resume.v"
SETTLING_CYCLES = 450
WHOLE_CYCLES = 450
IN_LOCK_CYCLES = 10
# whole 8-cycle means after the step, 5 of them: in the model at typical they hold 94 % of the step
# response's squared 8-cycle means over 80 cycles, and a half-gain loop reads 33.0 % against 34.3 %
# over 56 cycles, a loop whose pump gives 83 % of its current 10.9 % against 11.0 %
STEP_CYCLES = 40
MEAN_CYCLES = 8
PERIOD = 10e-9
PHASE_STEP = 1e-9
MAX_STEP = 8e-12
# no waveform faster than the pump's edges in the settling run: 80 ps against 40 ps moved its final
# phase error by under 0.2 ps and lock_us by at most one reference cycle
SETTLING_MAX_STEP = 80e-12
PUMP_OFF = 40e-9
TANK_SETTLE = 150e-9
START_SEARCH = 25e-9
PREDICTED_FROM = 4
PREDICTED_AHEAD = 3
RESUME_LEAD = 1e-9
ENABLE_LEAD = 5e-9
RESET_RELEASE = 1e-9
REFERENCE_DELAY = 0.15e-9
REFERENCE_EDGE = 100e-12
STATE_AFTER = 8e-9
WORD_SAMPLE = 5e-9
QUANTIZATION_HORIZON = 4096
MATCHED_WORDS = 10
NUMBER_SEARCH = 100

# resumed logic: lysynth/resume.v waits 10 ps after reset and then takes a fast clock every 4 ps
WIND_DELAY = 10e-12
WIND_CLOCK = 4e-12
WIND_CLEARANCE = 0.5e-9

# Divider cycles after reset at which the settling runs start the logic. A wind must end before the
# divider model's first div edge, 10.6 ns or more into the run, so the starts lie in the first two
# thirds of the triangle's 3,173-cycle period: falling near its top, falling ahead of its bottom at
# cycle 1591, and rising. No run may hold a turn of the triangle, whose ramp reverses the loop's
# tracking error by about 85 ps. The transistor run resumes from the first, whose wind is the shortest.
SETTLING_STARTS = (300, 1050, 2000)
TURN_CLEARANCE = 20
RESUMED_FROM = 0

# words of a resumed transistor run are matched from 40 ns on, after the divider's own start-up edges
WORDS_FROM = 40e-9

# oscillator fit: a control-voltage staircase on the loaded tank, whose first plateau is read at the
# same point of the tank's start as the transistor run's first reference edge
FIT_SPAN = 0.1
FIT_FIRST = 150e-9
FIT_PLATEAU = 60e-9
FIT_MEASURE = 30e-9
FIT_TABLE = 9

# the kit buffer and the bridge between the divider model and the pfd
DRIVER_DELAY = 0.1e-9

VECTORS = ("ref", "div", "vctrl", "tank", "p0", "p1", "p2", "p3", "analog", "digital", "pumpout", "zero")
SETTLING_VECTORS = ("ref", "div", "vctrl", "pumpout", "zero", "analog")
FIT_VECTORS = ("tank", "source", "div", "first", "clock3", "third")
PLOT = ROOT / "doc" / "lock_transient.png"


def options(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lysynth loop")
    parser.add_argument("--whole", action="store_true",
                        help="the whole transistor loop from the preset, in place of the two-run form")
    parser.add_argument("--cycles", type=int, help="reference cycles of the settling or whole run")
    parser.add_argument("--filter", help="a netlist of subcircuit loopfilter_trial to use in place of loopfilter")
    extra = shlex.split(os.environ.get("LYSYNTH_LOOP", ""))
    chosen = parser.parse_args(extra + list(argv))
    if chosen.cycles is None:
        chosen.cycles = WHOLE_CYCLES if chosen.whole else SETTLING_CYCLES
    least = int(measure.SETTLED_AFTER / PERIOD) + 2 * measure.SETTLED_CYCLES
    if chosen.cycles < least:
        parser.error(f"at least {least} cycles are needed to show a settled end")
    return chosen


# oscillator fit

@dataclass
class Oscillator:
    """The loaded tank at one band: steady frequencies against vctrl, the load on vctrl and the divider's delay."""

    band: int
    volts: np.ndarray
    hertz: np.ndarray
    load: float
    delay: float

    def curve(self):
        return np.polyfit(self.volts, self.hertz, 2)

    def lock_volts(self, target=TARGET_HZ):
        return curve_root(self.curve(), target, self.volts)

    def gain(self, volts):
        return float(np.polyval(np.polyder(self.curve()), volts))

    def table(self):
        """Control voltages and frequencies for the phase model, on the fitted curve over the measured span."""
        volts = np.linspace(np.min(self.volts), np.max(self.volts), FIT_TABLE)
        return volts, np.polyval(self.curve(), volts)


def curve_root(curve, target, volts):
    """The control voltage at which a quadratic frequency curve meets target, nearest the measured points."""
    volts = np.asarray(volts, dtype=float)
    shifted = np.array(curve, dtype=float)
    shifted[-1] -= target
    roots = np.roots(shifted) if abs(shifted[0]) > 0 else np.roots(shifted[1:])
    real = np.real(roots[np.abs(np.imag(roots)) < 1e-9])
    reach = np.max(volts) - np.min(volts)
    inside = real[(real >= np.min(volts) - reach) & (real <= np.max(volts) + reach)]
    if inside.size == 0:
        raise measure.MeasureError(f"the fitted curve does not reach {target / 1e6:.1f} MHz near "
                                   f"{np.min(volts):.3f} to {np.max(volts):.3f} V")
    return float(inside[np.argmin(np.abs(inside - np.mean(volts)))])


def step_capacitance(time, current, step, stop, volts, quiet):
    """Charge that a control-voltage source delivers from step to stop, less its mean current over quiet
    seconds before the step, per volt.

    current is the source's own branch current (positive from its plus node through the source),
    so a rising step draws a negative current.
    """
    if volts == 0:
        raise measure.MeasureError("a step of 0 V has no capacitance")
    leakage = measure.average_power(time, current, 1.0, step - quiet, step)
    charge = measure.average_power(time, current, 1.0, step, stop) * (stop - step)
    return -(charge - leakage * (stop - step)) / volts


def staircase(centre):
    """Plateau levels, the start of each plateau and the end of the run."""
    levels = [centre, centre - FIT_SPAN, centre + FIT_SPAN]
    starts = [0.0, FIT_FIRST, FIT_FIRST + FIT_PLATEAU]
    return levels, starts, FIT_FIRST + 2 * FIT_PLATEAU


def fit_deck(band, centre):
    levels, starts, stop = staircase(centre)
    points = [f"0 {levels[0]:.6g}"]
    for level, start in zip(levels[1:], starts[1:]):
        points.append(f"{start:.6g} {points[-1].split()[1]}")
        points.append(f"{start + REFERENCE_EDGE:.6g} {level:.6g}")
    half = vdd() / 2
    return f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
xcbias 0 pbias cbias vdd 0 cmlbias
vsource control 0 pwl({' '.join(points)})
rsource control vctrl 100
xvco vctrl {' '.join(bits(band))} nbias 0 outp outn vdd 0 vco
xcoil outp outn ct vdd 0 coil
xmmd outp outn 0 0 0 vdd div cbias vdd 0 mmd
{divider_ic("xmmd")}
xpfd 0 div 0 up upb dn dnb vdd 0 pfd
xcml outp outn bufp bufn cbias vdd 0 cmlbuf
xtspc bufp bufn half vdd 0 tspc2
xout half vdd clk_out vdd 0 outbuf
cload clk_out 0 200f
.ic v(vctrl)={levels[0]:.6g} v(outp)={half + 0.1:.4g} v(outn)={half - 0.1:.4g}
.options method=trap
.control
save v(outp) v(outn) i(vsource) v(div) v(xmmd.out1p) v(xmmd.out1n) v(xmmd.clk3) v(xmmd.out3)
tran 20p {stop:.6g} 0 {MAX_STEP:g}
let tank = v(outp) - v(outn)
let source = i(vsource)
let div = v(div)
let first = v(xmmd.out1p) - v(xmmd.out1n)
let clock3 = v(xmmd.clk3)
let third = v(xmmd.out3)
set wr_singlescale
set wr_vecnames
wrdata fit.txt {' '.join(FIT_VECTORS)}
.endc
"""


def fit_oscillator():
    """The lock band from the VCO's own search, then its steady frequencies, load and delay from the staircase."""
    band, guess, _, _ = lock_point()
    levels, starts, stop = staircase(guess)
    run("loop_fit", deck("lysynth loop, oscillator fit", fit_deck(band, guess), parents=["mmd", "cmlbias"]))
    return read_fit(folder() / "fit.txt", band, levels, starts, stop)


def read_fit(path, band, levels, starts, stop):
    time, vectors = measure.table(path, FIT_VECTORS)
    edges = measure.crossings(time, vectors["tank"], 0.0)
    ends = [*starts[1:], stop]
    hertz = [measure.window_frequency(edges, end - FIT_MEASURE, end) for end in ends]
    loads = [step_capacitance(time, vectors["source"], start, end, level - previous, FIT_MEASURE)
             for start, end, level, previous in zip(starts[1:], ends[1:], levels[1:], levels[:-1])]
    level = vdd() / 2
    stages = [edges, measure.crossings(time, vectors["first"], 0.0), measure.crossings(time, vectors["clock3"], level),
              measure.crossings(time, vectors["third"], level), measure.crossings(time, vectors["div"], level)]
    delays = chain_delay(stages)
    order = np.argsort(levels)
    return Oscillator(band, np.array(levels)[order], np.array(hertz)[order], float(np.mean(loads)),
                      float(np.median(delays)))


# decks

def ties(band, supply):
    lines = [f"xtie 0 0 {supply} {supply} tiehi tielo sky130_fd_sc_hd__conb_1"]
    for bit in range(5 if band is not None else 0):
        lines.append(f"rb{bit} {'tiehi' if band >> bit & 1 else 'tielo'} b{bit} 10")
    lines += ["rpd tielo pd 10", "rhold tielo hold 10"]
    return "\n".join(lines)


def reference_points(edges, high="{vdd}"):
    """Corners of the reference waveform: low, then a rising edge at each time in edges with a 5 ns high phase."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - REFERENCE_EDGE / 2:.9g} 0", f"{edge + REFERENCE_EDGE / 2:.9g} {high}",
                   f"{edge + PERIOD / 2 - REFERENCE_EDGE / 2:.9g} {high}",
                   f"{edge + PERIOD / 2 + REFERENCE_EDGE / 2:.9g} 0"]
    return " ".join(points)


def enable_points(enable_time, high="{vdd}"):
    return f"0 0 {enable_time:.9g} 0 {enable_time + REFERENCE_EDGE:.9g} {high}"


def reference(edges):
    """The reference source: held low, then a rising edge at each time in edges."""
    if edges is None or len(edges) == 0:
        return "vrefsource refsource 0 0"
    return f"vrefsource refsource 0 pwl({reference_points(edges)})"


# a piped run starts with both sources low and sets their corners when it stops
HELD = "pwl(0 0 1 0)"


def drivers(reference_edges, enable_time, alterable=False):
    if alterable:
        source, enable = f"vrefsource refsource 0 {HELD}", f"venablesource enablesource 0 {HELD}"
    else:
        source = reference(reference_edges)
        enable = ("venablesource enablesource 0 0" if enable_time is None
                  else f"venablesource enablesource 0 pwl({enable_points(enable_time)})")
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vdig vdig 0 {vdd}",
        source,
        "rref refsource refin 50",
        "* a bare gate on refin stalls the step control at the source corners (timestep too small)",
        "crefin refin 0 5f",
        "xrefbuf refin 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2",
        f"vreset resetsource 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + REFERENCE_EDGE:g} {{vdd}})",
        "rreset resetsource rst_n 1k",
        enable,
        "renable enablesource enablein 1k",
        "cenablein enablein 0 5f",
        "xenablebuf enablein 0 0 vdig vdig enable sky130_fd_sc_hd__buf_2",
    ])


def pump_and_filter(filter_name, kvco, pump_enable="enable"):
    # a falling VCO gain takes the pump with up and down crossed
    pump_inputs = "dn dnb up upb" if kvco < 0 else "up upb dn dnb"
    return "\n".join([
        "xbias pd nbias pbias vhold vdd 0 bias",
        "xpfd ref div enable up upb dn dnb vdd 0 pfd",
        f"xpump {pump_inputs} {pump_enable} hold vhold nbias pbias pumpout vdd 0 chargepump",
        f"xfilter pumpout vctrl vdd 0 {filter_name}",
    ])


def filter_choice(filter_path):
    if filter_path:
        return "loopfilter_trial", f'.include "{Path(filter_path).resolve()}"'
    return "loopfilter", ""


def preset(state):
    lines = [f"v({node})={value:.6g}" for node, value in state.items()]
    return ".ic " + " ".join(lines)


def transistor_body(oscillator, state, logic_model, reference_edges, enable_time, filter_path, resumed=False):
    """Every block on transistors. A resumed run is piped, and its pump is enabled from the start.

    The pump's reference current stops while it is disabled, and its mirrors then take 100 to 300 ns
    to come back (doc/failures/loop-model-agreement.md). A run resumed in lock therefore gates only
    the pfd with the enable.
    """
    filter_name, include = filter_choice(filter_path)
    half = vdd() / 2
    return "\n".join([
        ".options method=trap",
        include,
        drivers(reference_edges, enable_time, resumed),
        ties(oscillator.band, "vdig"),
        "",
        pump_and_filter(filter_name, oscillator.gain(state["vctrl"]), "vdig" if resumed else "enable"),
        # quiet follows the pfd's enable, so that the tank starts with its tail filter bypassed and the
        # filter is engaged when the loop closes, as the band search leaves it
        "xvco vctrl b0 b1 b2 b3 b4 nbias enable outp outn vdd 0 vco",
        "xcoil outp outn ct vdd 0 coil",
        "xcbias pd pbias cbias vdd 0 cmlbias",
        "xmmd outp outn p0 p1 p2 p3 div cbias vdd 0 mmd",
        divider_ic("xmmd"),
        "xcml outp outn bufp bufn cbias vdd 0 cmlbuf",
        "xtspc bufp bufn half vdd 0 tspc2",
        "xout half enable clk_out vdd 0 outbuf",
        "cload clk_out 0 200f",
        "",
        logic.instance(logic_model, "div", "rst_n", ["p0", "p1", "p2", "p3"], mode="00", digital_supply="vdig",
                       folder=folder()),
        preset(state) + f" v(outp)={half + 0.1:.4g} v(outn)={half - 0.1:.4g}",
    ])


def settling_body(oscillator, state, digital_model, reference_edges, enable_time, filter_path):
    filter_name, include = filter_choice(filter_path)
    volts, hertz = oscillator.table()
    half = vdd() / 2
    word_delay = max(oscillator.delay - DRIVER_DELAY, 20e-12)
    return "\n".join([
        ".options method=trap",
        include,
        drivers(reference_edges, enable_time),
        ties(None, "vdig"),
        "",
        pump_and_filter(filter_name, oscillator.gain(state["vctrl"])),
        "",
        "* oscillator and dividers as one phase model fitted at this corner",
        f"cvaractor vctrl 0 {oscillator.load:.6g}",
        "aoscillator vctrl doscillator oscillator_phase",
        f".model oscillator_phase d_osc cntl_array=[{' '.join(f'{v:.6g}' for v in volts)}] "
        f"freq_array=[{' '.join(f'{f:.9g}' for f in hertz)}] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-12 fall_delay=1e-12",
        f".model divider_in adc_bridge in_low={half:g} in_high={half:g} rise_delay=1p fall_delay=1p",
        ".model divider_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        ".model divider_low d_pulldown",
        f'.model divider_model d_cosim simulation="ivlng" sim_args=["{digital_model}"] delay={word_delay:.6g}',
        "adivider_in [div rst_n] [ddivclock dreset] divider_in",
        "amode1 dmode1 divider_low",
        "amode0 dmode0 divider_low",
        "adivider [doscillator ddivclock dreset dmode1 dmode0] [ddiv] divider_model",
        "adivider_out [ddiv] [divdrive] divider_out",
        "xdivbuf divdrive 0 0 vdig vdig div sky130_fd_sc_hd__buf_2",
        "cdiv div 0 5f",
        preset(state),
    ])


def compile_digital(where, start):
    """Icarus model of the divider model and the logic resumed start cycles after reset, for d_cosim;
    returns its name in where."""
    model = logic.compile(where, top="loop_digital_resumed", parameters={"CYCLES": start},
                          extra=[BEHAVIOURAL / "digital.v", BEHAVIOURAL / "mmd.v", RESUME])
    return model.name


def wind_end(cycles):
    """When resumed logic that takes cycles fast clocks after reset hands its clock to div."""
    return RESET_RELEASE + REFERENCE_EDGE / 2 + WIND_DELAY + (cycles + 0.5) * WIND_CLOCK


def triangle_turns(last):
    """Divider cycles up to last at which the spread triangle's mean ratio turns."""
    _, means = logic.divider_sequence("00", last + 2)
    slope = np.sign(np.diff(means))
    moving = np.nonzero(slope)[0]
    return [int(moving[k + 1]) for k in range(moving.size - 1) if slope[moving[k]] != slope[moving[k + 1]]]


def check_turns(starts, cycles, clearance=TURN_CLEARANCE):
    """Fails when a settling run from any start, or the clearance after it, would hold a turn of the triangle."""
    turns = triangle_turns(max(starts) + cycles + clearance)
    for start in starts:
        inside = [turn for turn in turns if start <= turn <= start + cycles + clearance]
        if inside:
            raise measure.MeasureError(f"the settling run from cycle {start} holds a turn of the triangle at cycle "
                                       f"{inside[0]}")


def start_hertz(start):
    """Oscillator frequency for the mean ratio that the modulator's integrators hold start cycles after reset."""
    _, means = logic.divider_sequence("00", start + 1)
    return means[start] / PERIOD


def control(name, stop, saved, lets, vectors, step):
    return f"""
.control
save {' '.join(saved)}
tran 20p {stop:.9g} 0 {step:g}
{lets}
let points = length(time)
print points
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(vectors)}
.endc
"""


TRANSISTOR_SAVED = ("v(ref)", "v(div)", "v(vctrl)", "v(outp)", "v(outn)", "v(p0)", "v(p1)", "v(p2)", "v(p3)",
                    "i(vdd)", "i(vdig)", "v(pumpout)", "v(xfilter.zero)")
START_VECTORS = ("v(div)", "v(p0)", "v(p1)", "v(p2)", "v(p3)")

TRANSISTOR_LETS = """let ref = v(ref)
let div = v(div)
let vctrl = v(vctrl)
let tank = v(outp) - v(outn)
let p0 = v(p0)
let p1 = v(p1)
let p2 = v(p2)
let p3 = v(p3)
let analog = -i(vdd)
let digital = -i(vdig)
let pumpout = v(pumpout)
let zero = v(xfilter.zero)"""

SETTLING_LETS = """let ref = v(ref)
let div = v(div)
let vctrl = v(vctrl)
let pumpout = v(pumpout)
let zero = v(xfilter.zero)
let analog = -i(vdd)"""


def timed_run(name, text, measures=(), where=None):
    """ngspice's values for a deck and the CPU seconds that it took.

    The CPU seconds are those of every child that ended meanwhile, so runs side by side must each
    be timed in a process of their own.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = run(name, text, measures=measures, where=where)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def simulate(name, text, stop, transistors, where=None):
    """A run that writes its waveforms to name.txt; returns its accepted points and CPU seconds."""
    if transistors:
        saved = TRANSISTOR_SAVED
        text += control(name, stop, saved, TRANSISTOR_LETS, VECTORS, MAX_STEP)
        full = deck(f"lysynth loop, {name}", text, parents=["mmd", "cmlbias"], cells=("buf_2", "conb_1"))
    else:
        saved = ["v(ref)", "v(div)", "v(vctrl)", "v(pumpout)", "v(xfilter.zero)", "i(vdd)"]
        text += control(name, stop, saved, SETTLING_LETS, SETTLING_VECTORS, SETTLING_MAX_STEP)
        full = deck(f"lysynth loop, {name}", text, cells=("buf_2", "conb_1"))
    values, cpu = timed_run(name, full, measures=("points",), where=where)
    return values["points"], cpu


def first_div_edge(name, text_for_stop, after, transistors=True, where=None):
    """The first rising edge of div after a given time, from a run with the reference held low and the pump off,
    with the run's div and word waveforms."""
    stop = after + START_SEARCH
    names = ["v(div)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"] if transistors else ["v(div)"]
    step = MAX_STEP if transistors else SETTLING_MAX_STEP
    text = text_for_stop + f"\n.control\nsave {' '.join(names)}\ntran 20p {stop:.9g} 0 {step:g}\n" \
                           f"set wr_singlescale\nset wr_vecnames\nwrdata start.txt {' '.join(names)}\n.endc\n"
    full = deck(f"lysynth loop, {name}", text, parents=["mmd", "cmlbias"] if transistors else [], cells=("buf_2", "conb_1"))
    _, cpu = timed_run(name, full, where=where)
    time, vectors = measure.table(Path(where or folder()) / "start.txt", names)
    edges = measure.crossings(time, vectors["v(div)"], vdd() / 2)
    later = edges[edges > after]
    if later.size == 0:
        raise SimulationError(f"{name}: div never rose after {after:g} s")
    bits = [vectors[f"v(p{bit})"] for bit in range(4)] if transistors else []
    return float(later[0]), cpu, (time, edges, bits)


def edge_number(time, edges, bits, edge, since, guess):
    """Number of a div edge after the logic's reset (0 for the first).

    The words given after each div edge from since up to it are matched against the bit-true
    sequence, and of the places where they match, the one nearest guess is taken. Near u = 0.5 the
    sequence is almost periodic, so it can match at several places one period apart, which differ
    little in quantization phase.
    """
    edges = np.asarray(edges, dtype=float)
    chosen = edges[(edges > since) & (edges <= edge + PERIOD / 4)]
    if chosen.size < MATCHED_WORDS or abs(chosen[-1] - edge) > PERIOD / 4:
        raise measure.MeasureError(f"{chosen.size} div edges up to {edge:g} s, at least {MATCHED_WORDS} needed")
    given = 16 + measure.word_at(time, bits, chosen + WORD_SAMPLE, vdd() / 2)
    span = guess + NUMBER_SEARCH
    ratios, _ = logic.divider_sequence("00", span + chosen.size)
    found = np.array([start + chosen.size - 1 for start in range(span)
                      if np.array_equal(ratios[start:start + chosen.size], given)])
    if found.size == 0:
        raise measure.MeasureError(f"the words after {chosen.size} div edges match the bit-true sequence nowhere")
    distance = np.abs(found - guess)
    if np.count_nonzero(distance == distance.min()) > 1:
        raise measure.MeasureError(f"the words match the bit-true sequence equally near {guess} at two places")
    return int(found[np.argmin(distance)])


def quantization_phase(cycles=QUANTIZATION_HORIZON):
    """Lead or lag of each div edge after reset against an ideal fractional divider, zero on average.

    Entry i is the (i + 1)-th rising edge of div in spread mode, which starts divider cycle i.
    """
    ratios, means = logic.divider_sequence("00", max(cycles, QUANTIZATION_HORIZON))
    period = PERIOD / np.mean(means)
    phase = period * np.concatenate(([0.0], np.cumsum(ratios - means)[:-1]))
    return phase - np.mean(phase)


# figures

def paired_cycles(time, vectors, level, since):
    """Ref edges from since on, paired with div edges as the PFD pairs them."""
    ref_edges = measure.crossings(time, vectors["ref"], level)
    ref_edges = ref_edges[ref_edges > since]
    div_edges = measure.crossings(time, vectors["div"], level)
    cycle_times, errors = measure.phase_errors(ref_edges, div_edges)
    return cycle_times, errors, div_edges


def divider_counts(time, vectors, div_edges, first, level):
    """Count check from first on: cycles whose count of tank cycles differs from 16 + p, and the ratios asked."""
    counted = div_edges[(div_edges >= first - PERIOD / 2) & (div_edges <= time[-1] - PERIOD)]
    words = measure.word_at(time, [vectors[f"p{bit}"] for bit in range(4)], counted[:-1] + WORD_SAMPLE, level)
    errors, _ = cycle_counts(measure.crossings(time, vectors["tank"], 0.0, "rising"),
                             measure.crossings(time, vectors["tank"], 0.0, "falling"), counted, 16 + words)
    return errors, 16 + words


def lock_figures(cycle_times, errors, div_edges, start=0):
    """Lock and hold of a run whose first div edge after the reset is the logic's cycle start.

    lock_us is judged on the 32-cycle means of the phase error. The phase error less the modulator's
    quantization phase is the corrected error, and its mean over the last 32 cycles is the final
    value (corrected_phase_ps). hold_us runs from lock to the first cycle whose corrected error
    leaves the final value by more than the lock tolerance, hold_to_end_us to the last cycle.
    settled is False when the corrected error's last two 100-cycle means disagree.
    """
    locked, held, final = measure.lock(cycle_times, errors)
    numbers = start + edge_numbers(div_edges, cycle_times + errors)
    corrected = errors - quantization_phase(numbers[-1] + 1)[numbers]
    corrected_final = float(np.mean(corrected[-measure.WINDOW:]))
    earlier, later, drift = measure.settled_end(cycle_times, corrected)
    return {"lock_us": locked * 1e6, "hold_us": measure.hold(cycle_times, corrected, locked, corrected_final) * 1e6,
            "hold_margin_ps": measure.hold_margin(cycle_times, corrected, locked, corrected_final) * 1e12,
            "hold_to_end_us": held * 1e6, "static_phase_ps": final * 1e12, "corrected_phase_ps": corrected_final * 1e12,
            "initial_phase_ps": errors[0] * 1e12, "end_earlier_ps": earlier * 1e12, "end_later_ps": later * 1e12,
            "end_drift_ps": drift * 1e12, "settled": abs(drift) <= measure.SETTLED_BOUND}


def unsettled_reason(result, run):
    return (f"the means of the {run} run's last two {measure.SETTLED_CYCLES}-cycle windows "
            f"({result['end_earlier_ps']:.1f} and {result['end_later_ps']:.1f} ps) differ by "
            f"{result['end_drift_ps']:+.1f} ps, more than {measure.SETTLED_BOUND * 1e12:.0f} ps, so its end is not settled")


def print_settling(result, run):
    """A settling run's end, and its lock and hold when the end is settled."""
    for name in ("end_earlier_ps", "end_later_ps", "end_drift_ps"):
        figure(f"{run}_{name}", result[name])
    if not result["settled"]:
        print(f"{run}_lock_us and {run}_hold_us withheld, because {unsettled_reason(result, run)}", flush=True)
        return
    figure(f"{run}_lock_us", result["lock_us"])
    figure(f"{run}_hold_us", result["hold_us"])
    figure(f"{run}_hold_margin_ps", result["hold_margin_ps"])


def worst(results):
    """The latest lock and the shortest hold of the runs, in us."""
    return max(result["lock_us"] for result in results), min(result["hold_us"] for result in results)


def print_worst(results, runs):
    """lock_us and hold_us, the worst of the settling runs, when every run's end is settled."""
    unsettled = [unsettled_reason(result, run) for result, run in zip(results, runs) if not result["settled"]]
    if unsettled:
        print(f"lock_us and hold_us withheld, because {'; '.join(unsettled)}", flush=True)
        return
    locked, held = worst(results)
    figure("lock_us", locked)
    figure("hold_us", held)


def print_lock(result, run):
    """Lock and hold of a run that starts the logic at reset, when its end is settled.

    They are printed as lock_from_reset_us and hold_to_end_us, the earlier definitions, because the
    rows lock and hold take the settling runs from running modulator states and end hold at the
    first cycle that leaves the final value.
    """
    for name in ("end_earlier_ps", "end_later_ps", "end_drift_ps"):
        figure(f"{run}_{name}", result[name])
    if not result["settled"]:
        print(f"lock_from_reset_us and hold_to_end_us withheld, because {unsettled_reason(result, run)}", flush=True)
        return
    figure("lock_from_reset_us", result["lock_us"])
    figure("hold_to_end_us", result["hold_to_end_us"])


def edge_numbers(div_edges, paired):
    """Position of each paired div edge among the div edges after the reset: 0 for the first."""
    after_reset = div_edges[div_edges > RESET_RELEASE]
    return np.searchsorted(after_reset, np.asarray(paired) - PERIOD / 4)


def settled(where, level, since, start=0):
    """Lock figures and the final state of a settling run whose logic was wound start cycles after reset.

    Every div edge after the wind clocks the logic once, so the first is edge start of the bit-true
    sequence. The divider model follows the sequence exactly, so its quantization phase is taken off
    the errors at those numbers. resume_cycles is the number of the first edge after the run.
    """
    time, vectors = measure.table(Path(where) / "settling.txt", SETTLING_VECTORS)
    cycle_times, errors, div_edges = paired_cycles(time, vectors, level, since)

    # a div edge during the wind does not clock the logic, and div still high as the wind ends clocks it once more
    wound = div_edges[(div_edges > RESET_RELEASE) & (div_edges <= wind_end(start) + WIND_CLEARANCE)]
    if wound.size:
        raise measure.MeasureError(f"div rose at {wound[0]:.4g} s, within {WIND_CLEARANCE:g} s of the logic's wind "
                                   f"of {start} cycles ending at {wind_end(start):.4g} s")

    result = lock_figures(cycle_times, errors, div_edges, start)
    result["state"] = {name: float(vectors[vector][-1]) for name, vector in
                       (("vctrl", "vctrl"), ("pumpout", "pumpout"), ("xfilter.zero", "zero"))}
    result["vctrl_final"] = float(np.mean(vectors["vctrl"][time >= cycle_times[-measure.WINDOW]]))
    result["divider_cycles"] = int(np.count_nonzero(div_edges > RESET_RELEASE))
    result["resume_cycles"] = start + result["divider_cycles"]
    result["first_reference"] = float(cycle_times[0])
    return result


def whole(where, level, since):
    """Lock figures, power and count of a whole transistor run."""
    time, vectors = measure.table(Path(where) / "whole.txt", VECTORS)
    cycle_times, errors, div_edges = paired_cycles(time, vectors, level, since)
    result = lock_figures(cycle_times, errors, div_edges)
    result["power_mw"] = measure.average_power(time, vectors["analog"], vdd(), cycle_times[0], cycle_times[-1]) * 1e3
    result["count_errors"] = divider_counts(time, vectors, div_edges, cycle_times[0], level)[0]
    result["vctrl_final"] = float(np.mean(vectors["vctrl"][time >= cycle_times[-measure.WINDOW]]))
    result.update(time=time, vectors=vectors, cycle_times=cycle_times, errors=errors)
    return result


def resumed(where, level, since, target, gain, first_number, plant=None):
    """Figures of a transistor run started in lock, with its phase step after IN_LOCK_CYCLES cycles.

    The div edge of the first paired cycle is edge first_number (0 for the first) after the reset of
    the logic, counting the resumed cycles. Phase errors are taken less the modulator's quantization
    phase for those edges, and the words that the divider was given must be the bit-true sequence
    there (word_errors counts those that are not). The run is in lock when every 8-cycle mean of
    the corrected error over its first IN_LOCK_CYCLES cycles lies within the lock tolerance of
    target. The correction is right when the mean of vctrl over the 8 cycles after the step has
    moved from its mean over the 8 cycles before, in the direction that cancels the step for the
    sign of gain. With a plant, the model is compared with the step (model_error).
    """
    time, vectors = measure.table(Path(where) / "transistor.txt", VECTORS)
    cycle_times, errors, div_edges = paired_cycles(time, vectors, level, since)
    if cycle_times.size < IN_LOCK_CYCLES + MEAN_CYCLES + 1:
        raise measure.MeasureError(f"{cycle_times.size} paired cycles, at least "
                                   f"{IN_LOCK_CYCLES + MEAN_CYCLES + 1} needed")
    numbers = first_number + np.arange(cycle_times.size)
    phase = quantization_phase(numbers[-1] + 1)
    corrected = errors - phase[numbers]
    _, means = measure.running_mean(cycle_times[:IN_LOCK_CYCLES], corrected[:IN_LOCK_CYCLES], MEAN_CYCLES)
    in_lock_error = float(np.max(np.abs(means - target)))

    count_errors, asked = divider_counts(time, vectors, div_edges, cycle_times[0], level)
    ratios, _ = logic.divider_sequence("00", numbers[-1] + 1)
    compared = min(asked.size, numbers.size)
    word_errors = int(np.count_nonzero(asked[:compared] != ratios[numbers[:compared]]))

    def mean_vctrl(first, last):
        inside = (time >= cycle_times[first]) & (time < cycle_times[last])
        return float(np.mean(vectors["vctrl"][inside]))

    step = IN_LOCK_CYCLES
    change = mean_vctrl(step, step + MEAN_CYCLES) - mean_vctrl(step - MEAN_CYCLES, step)
    kick = corrected[step] - target
    right = np.sign(change) == np.sign(kick) * np.sign(gain) and change != 0
    compared_model = {} if plant is None else model_error(plant, time, vectors, cycle_times, errors, numbers)
    return compared_model | {
        "in_lock_error_ps": in_lock_error * 1e12,
        "word_errors": word_errors,
        "step_ps": kick * 1e12,
        "vctrl_change_mv": change * 1e3,
        "right_sign": int(right),
        "count_errors": count_errors,
        "power_mw": measure.average_power(time, vectors["analog"], vdd(), cycle_times[0], cycle_times[-1]) * 1e3,
        "cycles": int(cycle_times.size),
        "first_div_edge": float(cycle_times[0] + errors[0]),
    }


# the model on the transistors' phase step

def model_blocks():
    """The pump as the plant takes it, the PFD's pulse and the filter at this corner, from the pump
    bench's own model runs."""
    pump = pump_bench.pump_currents()
    return {"pump": pump_bench.plant_pump(pump, pump_bench.charge_gains()), "vhold": pump["vhold"],
            "pulse": pump_bench.pulse_timing(), "filter": pump_bench.filter_values()}


def lock_band_plant(oscillator, parts):
    """A plant for the model from the oscillator fit and the pump, pulse and filter of the blocks' own runs.

    The pump's up and down currents come scaled to its charge gain into the filter, because in the loop
    the in node moves during each pulse and part of each pulse's charge stays on the pump's switch
    nodes (doc/failures/loop-model-agreement.md).
    """
    volts, hertz = oscillator.table()
    frequency = np.full((32, volts.size), np.nan)
    frequency[oscillator.band] = hertz
    return LockBand(
        corner=setting("corner"), vdd=vdd(), temp=float(setting("temp")),
        filter=dict(parts["filter"]), pump={key: np.asarray(value, dtype=float) for key, value in parts["pump"].items()},
        pulse=dict(parts["pulse"]), mismatch={},
        vco={"vctrl": volts, "frequency": frequency, "load": np.full(volts.size, oscillator.load)},
        vhold=parts["vhold"], window=WINDOW, divider_delay=oscillator.delay, noise={}, lock_band=oscillator.band)


def model_error(plant, time, vectors, cycle_times, errors, numbers, step=IN_LOCK_CYCLES):
    """model_error_pct, and the frequency offset that the model took on.

    The model starts at the div edge of the last cycle before the step, from the transistors' phase
    error and filter nodes there, and runs the same divider words with the same 1 ns step. Its
    frequency offset is set so that, started the same way 8 cycles earlier, it spans those 8
    cycles in the transistors' time. Both error sequences are taken less the modulator's
    quantization phase and less the transistors' mean over the 8 cycles before the step.
    """
    if step < MEAN_CYCLES + 1 or cycle_times.size < step + MEAN_CYCLES:
        raise measure.MeasureError(f"{cycle_times.size} cycles with the step at {step} leave no 8 cycles either side")
    div_edges = cycle_times + errors
    ratios, _ = logic.divider_sequence("00", numbers[-1] + 1)

    def state_at(cycle, offset):
        nodes = [float(np.interp(div_edges[cycle], time, vectors[name])) for name in ("pumpout", "zero", "vctrl")]
        return State(float(errors[cycle]), *nodes, offset)

    start = step - 1
    earlier = start - MEAN_CYCLES
    words = ratios[numbers[earlier]:numbers[start]]
    _, _, hertz = run_model(plant, 1 / PERIOD, plant.lock_band, words, state_at(earlier, 0.0))
    modelled_span = float(np.sum(words / hertz))
    offset = np.sum(words) * (1 / (div_edges[start] - div_edges[earlier]) - 1 / modelled_span)

    phase = quantization_phase(numbers[-1] + 1)
    words = ratios[numbers[start]:numbers[-1]]
    model_errors, _, _ = run_model(plant, 1 / PERIOD, plant.lock_band, words, state_at(start, offset),
                                   phase_step=PHASE_STEP)
    after = numbers[step:]
    transistors = errors[step:] - phase[after]
    reference = float(np.mean((errors - phase[numbers])[step - MEAN_CYCLES:step]))
    modelled = model_errors[:after.size] - phase[after]
    return {"model_error_pct": agreement(modelled - reference, transistors - reference),
            "model_offset_mhz": float(offset) / 1e6}


# runs

def settling_run(oscillator, cycles, filter_path, start, where):
    """Phase model of the oscillator and dividers, transistor pfd, pump, filter and bias, from the preset with a 1 ns step.

    The logic resumes start cycles after reset, and the filter is preset to the lock voltage of the
    mean ratio that its modulator then asks for, so that the run starts near its own mean frequency.
    """
    digital_model = compile_digital(where, start)
    vctrl = oscillator.lock_volts(start_hertz(start))
    state = {"vctrl": vctrl, "pumpout": vctrl, "xfilter.zero": vctrl}
    probe = settling_body(oscillator, state, digital_model, None, None, filter_path)
    edge, start_cpu, _ = first_div_edge("settling_start", probe, PUMP_OFF, transistors=False, where=where)

    first = edge - PHASE_STEP - REFERENCE_DELAY
    edges = first + PERIOD * np.arange(cycles + 1)
    body = settling_body(oscillator, state, digital_model, edges, first - ENABLE_LEAD, filter_path)
    points, cpu = simulate("settling", body, edges[-1] + STATE_AFTER, transistors=False, where=where)
    result = settled(where, vdd() / 2, first - PERIOD / 2, start)

    # the reference path is the same in the transistor run, which aligns with its measured delay
    result["reference_delay"] = result["first_reference"] - first
    result.update(points=points, cpu=cpu + start_cpu, start=start, preset_vctrl=vctrl)
    return result


def settling_runs(oscillator, cycles, filter_path):
    """The settling runs from every start in SETTLING_STARTS, side by side, each in its own folder and process."""
    check_turns(SETTLING_STARTS, cycles)
    with ProcessPoolExecutor(max_workers=len(SETTLING_STARTS)) as pool:
        pending = [pool.submit(settling_run, oscillator, cycles, filter_path, start, subfolder(name))
                   for name, start in zip(settling_names(), SETTLING_STARTS)]
        return [job.result() for job in pending]


def settling_names():
    return [f"settling{index}" for index in range(1, len(SETTLING_STARTS) + 1)]


def transistor_run(oscillator, settling, filter_path, plant):
    """Every block on transistors, resumed from the settling run's state, in lock, then a 1 ns phase step.

    One ngspice process runs it in pipe mode. It stops when the tank has settled with the pfd
    disabled and the reference low, the div edges so far give the aligned edge, and the reference
    and enable sources take their corners before it resumes.
    """
    where = folder()
    resumed_cycles = settling["resume_cycles"]
    model = logic.compile(where, top="lysynth_divctl_resumed", extra=[RESUME],
                          parameters={"CYCLES": resumed_cycles})
    state = settling["state"]
    body = transistor_body(oscillator, state, model, None, None, filter_path, resumed=True)
    full = deck("lysynth loop, transistor", body, parents=["mmd", "cmlbias"], cells=("buf_2", "conb_1"))
    target = settling["corrected_phase_ps"] * 1e-12
    longest = TANK_SETTLE + (IN_LOCK_CYCLES + STEP_CYCLES + 4) * PERIOD
    high = f"{vdd():.6g}"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with Session("transistor", full, where) as session:
        session.command("\n".join([
            f"save {' '.join(TRANSISTOR_SAVED)}", f"stop when time > {TANK_SETTLE:.9g}",
            f"tran 20p {longest:.9g} 0 {MAX_STEP:g}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata start.txt {' '.join(START_VECTORS)}"]))
        time, vectors = measure.table(where / "start.txt", START_VECTORS)
        bits = [vectors[f"v(p{bit})"] for bit in range(4)]
        placed = alignment(time, vectors["v(div)"], bits, resumed_cycles, target, settling["reference_delay"])

        # ref leads div by the settling run's corrected static phase plus the quantization phase of the
        # aligned edge, and by 1 ns more from the step on
        edges = placed["first"] + PERIOD * np.arange(IN_LOCK_CYCLES + STEP_CYCLES + 1)
        edges[IN_LOCK_CYCLES:] -= PHASE_STEP
        values = session.values("\n".join([
            f"alter @vrefsource[pwl] = [ {reference_points(edges, high)} ]",
            f"alter @venablesource[pwl] = [ {enable_points(placed['first'] - ENABLE_LEAD, high)} ]",
            "delete all", f"stop when time > {edges[-1] + 2e-9:.9g}", "resume",
            TRANSISTOR_LETS, "let points = length(time)", "print points",
            f"wrdata transistor.txt {' '.join(VECTORS)}"]), measures=("points",))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    result = resumed(where, vdd() / 2, placed["first"] - PERIOD / 2, target, oscillator.gain(state["vctrl"]),
                     placed["number"], plant)
    result.update(points=values["points"], cpu=(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
                  edge_prediction=result["first_div_edge"] - placed["edge"])
    return result


def alignment(time, div, bits, resumed_cycles, target, delay):
    """The first reference edge of a run stopped at the end of time, with the div edge that it is aligned
    with, predicted, and that edge's number.

    The last div edge whose word can be read is numbered from the words before it. Later edges are
    predicted from the bit-true words and the tank period over the last PREDICTED_FROM cycles, and
    the aligned edge is the first whose reference edge leaves ENABLE_LEAD and RESUME_LEAD after the stop.
    """
    now = float(time[-1])
    edges = measure.crossings(time, div, vdd() / 2)
    readable = np.nonzero((edges > WORDS_FROM) & (edges + WORD_SAMPLE <= now))[0]
    if readable.size == 0:
        raise measure.MeasureError(f"no div edge with a word to read between {WORDS_FROM:g} and {now:g} s")
    last = readable[-1]
    counted = np.count_nonzero((edges > wind_end(resumed_cycles)) & (edges <= edges[last]))
    number = edge_number(time, edges, bits, edges[last], WORDS_FROM, resumed_cycles + counted - 1)

    latest = edges.size - 1
    number += latest - last
    if latest < PREDICTED_FROM or edges[latest - PREDICTED_FROM] <= WORDS_FROM:
        raise measure.MeasureError(f"fewer than {PREDICTED_FROM} div cycles after {WORDS_FROM:g} s to give the tank period")
    ratios, _ = logic.divider_sequence("00", number + PREDICTED_AHEAD + 1)
    period = (edges[latest] - edges[latest - PREDICTED_FROM]) / np.sum(ratios[number - PREDICTED_FROM:number])
    phase = quantization_phase(number + PREDICTED_AHEAD + 1)
    edge = float(edges[latest])
    for ahead in range(1, PREDICTED_AHEAD + 1):
        edge += ratios[number + ahead - 1] * period
        first = edge - target - phase[number + ahead] - delay
        if first - ENABLE_LEAD >= now + RESUME_LEAD:
            return {"first": first, "edge": edge, "number": number + ahead, "period": period}
    raise measure.MeasureError(f"no div edge within {PREDICTED_AHEAD} cycles of {now:g} s leaves room for the enable")


def whole_run(oscillator, cycles, filter_path):
    """Every block on transistors from the preset with a 1 ns phase step, for the make target."""
    where = folder()
    model = logic.compile(where)
    vctrl = oscillator.lock_volts()
    state = {"vctrl": vctrl, "pumpout": vctrl, "xfilter.zero": vctrl}
    probe = transistor_body(oscillator, state, model, None, None, filter_path)
    edge, start_cpu, _ = first_div_edge("whole_start", probe, PUMP_OFF)
    first = edge - PHASE_STEP - REFERENCE_DELAY
    edges = first + PERIOD * np.arange(cycles + 1)
    body = transistor_body(oscillator, state, model, edges, first - ENABLE_LEAD, filter_path)
    points, cpu = simulate("whole", body, edges[-1] + 2e-9, transistors=True)
    result = whole(where, vdd() / 2, first - PERIOD / 2)
    result.update(points=points, cpu=cpu + start_cpu)
    return result


def print_fit(oscillator):
    vctrl = oscillator.lock_volts()
    figure("fit_band", oscillator.band)
    figure("fit_lock_vctrl", vctrl)
    figure("fit_gain_mhz_per_v", oscillator.gain(vctrl) / 1e6)
    figure("fit_load_pf", oscillator.load * 1e12)
    figure("fit_delay_ps", oscillator.delay * 1e12)
    for name, volts, hertz in zip(("low", "middle", "high"), oscillator.volts, oscillator.hertz):
        figure(f"fit_vctrl_{name}", volts)
        figure(f"fit_mhz_{name}", hertz / 1e6)


def main(argv):
    chosen = options(argv)
    oscillator = fit_oscillator()
    print_fit(oscillator)

    if chosen.whole:
        print(f"whole transistor loop: {chosen.cycles} reference cycles from the preset, logic from reset", flush=True)
        result = whole_run(oscillator, chosen.cycles, chosen.filter)
        print_lock(result, "whole")
        for name in ("power_mw", "count_errors", "vctrl_final", "static_phase_ps",
                     "initial_phase_ps"):
            figure(name, result[name])
        figure("accepted_points", result["points"])
        figure("cpu_seconds", result["cpu"])
        return 0

    # the specification's two-run form, because a whole transistor run passes 30 CPU minutes
    print(f"two-run form: lock and hold are the worst of {len(SETTLING_STARTS)} settling runs from running "
          "modulator states (oscillator and dividers as their phase model, pfd, pump, filter and bias on "
          "transistors); count_errors, right_sign and power_mw from the transistor run started in lock", flush=True)
    names = settling_names()
    results = settling_runs(oscillator, chosen.cycles, chosen.filter)
    for name, result in zip(names, results):
        figure(f"{name}_start_cycles", result["start"])
        figure(f"{name}_preset_vctrl", result["preset_vctrl"])
        print_settling(result, name)
        for quantity in ("static_phase_ps", "corrected_phase_ps", "initial_phase_ps", "vctrl_final", "divider_cycles"):
            figure(f"{name}_{quantity}", result[quantity])
        figure(f"{name}_accepted_points", result["points"])
        figure(f"{name}_cpu_seconds", result["cpu"])
    print_worst(results, names)
    figure("settling_cpu_seconds", sum(result["cpu"] for result in results))

    settling = results[RESUMED_FROM]
    print(f"transistor run resumed from {names[RESUMED_FROM]}, {settling['resume_cycles']} cycles after reset", flush=True)
    figure("reference_delay_ps", settling["reference_delay"] * 1e12)

    parts = model_blocks()
    for volts, ratio in zip(parts["pump"]["charge_vctrl"], parts["pump"]["charge_ratio"]):
        figure(f"model_charge_ratio_at_{label(volts)}", ratio)
    plant = lock_band_plant(oscillator, parts)
    resumed_result = transistor_run(oscillator, settling, chosen.filter, plant)
    figure("in_lock_error_ps", resumed_result["in_lock_error_ps"])
    figure("word_errors", resumed_result["word_errors"])
    figure("count_errors", resumed_result["count_errors"])
    for name in ("step_ps", "vctrl_change_mv", "cycles"):
        figure(name, resumed_result[name])
    figure("edge_prediction_ps", resumed_result["edge_prediction"] * 1e12)
    figure("accepted_points", resumed_result["points"])
    figure("cpu_seconds", resumed_result["cpu"])
    if resumed_result["in_lock_error_ps"] > measure.LOCK_TOLERANCE * 1e12 or resumed_result["word_errors"]:
        # a run that does not start in lock cannot show the correction or the locked loop's power
        print("transistor run did not start in lock: right_sign and power_mw withheld", flush=True)
        return 0
    figure("right_sign", resumed_result["right_sign"])
    figure("power_mw", resumed_result["power_mw"])
    figure("model_offset_mhz", resumed_result["model_offset_mhz"])
    figure("model_error_pct", resumed_result["model_error_pct"])
    return 0


# lock plot

def plot(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lysynth plot")
    parser.add_argument("--from", dest="source", required=True,
                        help="a finished whole-loop run folder to plot (make lock-whole writes build/lock-whole/spec/loop/tt)")
    parser.add_argument("--output", default=str(PLOT))
    chosen = parser.parse_args(argv)
    source = Path(chosen.source)
    header = source / "header.spice"
    supply = re.search(r"^\.param vdd=(\S+)", header.read_text() if header.is_file() else "", re.M)
    if not supply:
        raise SimulationError(f"no supply voltage in {header}")
    os.environ["SIGNOFF_VDD"] = supply[1]
    result = whole(source, vdd() / 2, reference_start(source))

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    stamps, means = measure.running_mean(result["cycle_times"], result["errors"])
    canvas, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(result["time"] * 1e6, result["vectors"]["vctrl"], linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    lower.plot(stamps * 1e6, means * 1e12, linewidth=0.8)
    lower.axvline(result["lock_us"], color="grey", linestyle=":")
    lower.set_ylabel("32-cycle mean\nphase error (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    canvas.tight_layout()
    Path(chosen.output).parent.mkdir(parents=True, exist_ok=True)
    canvas.savefig(chosen.output)
    print(f"wrote {chosen.output} (lock {result['lock_us']:.3f} us)")
    return 0


def reference_start(source):
    """Half a period before the first reference edge of a finished run, read from its deck."""
    text = (Path(source) / "whole.sp").read_text() if (Path(source) / "whole.sp").is_file() else ""
    match = re.search(r"^vrefsource refsource 0 pwl\(0 0 (\S+) 0", text, re.M)
    if not match:
        raise SimulationError(f"no reference source in {Path(source) / 'whole.sp'}")
    return float(match[1]) + REFERENCE_EDGE / 2 - PERIOD / 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
