import argparse
import re
from pathlib import Path

import numpy as np

from . import measure, swing
from .measure import MeasureError, average_power, count_errors, crossings, waveforms
from .spice import SimulationError, cpu_seconds, deck, divider_ic, figure, folder, run, setting, subfolder, vdd
from .vco import STEP as STEP_TANK, bank_nodeset, bits, device_stress, instances, leaves, library, mosfets, only_instance

STEP = 7.4e-12
COUNT_FREQUENCY = 2.7e9
# the coupled CML-to-CMOS shifter starts off centre from the operating point, and on one drawing
# cell 3 stood still for 25 to 30 ns at the slow corner while it centred (200 kohm and 0.22 pF)
SETTLE = 60e-9
# every ratio once, then the loop's spread-mode toggle; the low ratios (p3 low) come in Gray order,
# each followed by its complement, so every high ratio is reached across all four word bits and
# every low one across three, and the start holds the complement of the first
GRAY = (0, 1, 3, 2, 6, 7, 5, 4)
SWEEP = [word for code in GRAY for word in (16 + code, 31 - code)]
ALTERNATING = [23, 25] * 4
WORDS = SWEEP + ALTERNATING
LEAD = 31
# word changes at the p pins, early and late in the allowed 0.5 to 2 ns after div rises; the
# changes follow the edges that the word schedule predicts, and on the extracted divider div came
# up to 0.34 ns ahead of them (slow corner) and up to 0.1 ns behind them (mismatch samples 3 and
# 5 at tt), where changes asked 0.47 and 1.5 ns after the predictions reached the pins 0.46 and
# 2.03 ns after div
EARLY = 0.55e-9
LATE = 1.4e-9
WINDOW = (0.5e-9, 2.0e-9)


def chain_delay(stages):
    """Delay from an input edge to each edge of the last stage, walking back through the stages.

    stages lists the rising edges of each stage in order, from the input clock to div. Each
    stage is taken to change on the latest rising edge of the stage before it.
    """
    if len(stages) < 2:
        raise MeasureError("a chain needs at least two stages")
    stages = [np.asarray(edges, dtype=float) for edges in stages]
    for edges in stages:
        if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
            raise MeasureError("every stage needs a flat list of finite edge times")
        if np.any(np.diff(edges) <= 0):
            raise MeasureError("stage edges are not in increasing order")
    delays = []
    for last in stages[-1]:
        time = last
        for edges in reversed(stages[:-1]):
            index = np.searchsorted(edges, time, side="left") - 1
            if index < 0:
                break
            time = edges[index]
        else:
            delays.append(last - time)
    if not delays:
        raise MeasureError("no edge of the last stage is preceded by edges of every stage")
    return np.array(delays)


def edge_distances(edges, div_edges):
    """Distance from each div edge to the nearest input edge of one polarity."""
    edges = np.asarray(edges, dtype=float)
    index = np.clip(np.searchsorted(edges, div_edges), 1, edges.size - 1)
    return np.minimum(np.abs(div_edges - edges[index - 1]), np.abs(edges[index] - div_edges))


def cycle_counts(rising, falling, div_edges, asked):
    """Input cycles in each divider cycle, each cycle counted on the clock polarity that stays
    farther from both of its div edges, and the number of cycles that differ from asked.

    The divider's delay to div moves with the word by tens of picoseconds from cycle to cycle, so
    over a whole run some div edge comes within a few picoseconds of an input edge of either
    polarity, while within one cycle one polarity stays clear of both ends.
    """
    _, on_rising = count_errors(rising, div_edges, asked)
    _, on_falling = count_errors(falling, div_edges, asked)
    div_edges = np.asarray(div_edges, dtype=float)
    margins = []
    for edges in (rising, falling):
        distances = edge_distances(edges, div_edges)
        margins.append(np.minimum(distances[:-1], distances[1:]))
    counted = np.where(margins[1] > margins[0], on_falling, on_rising)
    return int(np.count_nonzero(counted != np.asarray(asked))), counted


def word_delays(div_edges, change_times):
    """For each word change, the time since the latest rising edge of div."""
    div_edges = np.asarray(div_edges, dtype=float)
    change_times = np.asarray(change_times, dtype=float)
    if div_edges.size == 0 or change_times.size == 0:
        raise MeasureError("no div edges or no word changes")
    index = np.searchsorted(div_edges, change_times, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a word change comes before the first div edge")
    return change_times - div_edges[index]


def ratio_misses(asked, counted, alternating):
    """Ratios from 16 to 31 with any miscounted cycle, plus one if the alternating stretch miscounted."""
    asked = np.asarray(asked)
    counted = np.asarray(counted)
    alternating = np.asarray(alternating, dtype=bool)
    if not (asked.shape == counted.shape == alternating.shape) or asked.size == 0:
        raise MeasureError("asked, counted and alternating must be equal, non-empty lists")
    wrong = asked != counted
    misses = {int(ratio) for ratio in asked[wrong & ~alternating]}
    missing = set(range(16, 32)) - {int(ratio) for ratio in asked[~alternating]}
    if missing:
        raise MeasureError(f"ratios {sorted(missing)} were never asked for")
    return len(misses) + int(np.any(wrong & alternating))


def bits_source(name, times, levels, supply):
    points = " ".join(f"{time:.6e} {level * supply:g}" for time, level in zip(times, levels))
    return f"v{name} {name}_drive 0 pwl({points})\nr{name} {name}_drive {name}_in 100\n"


def body(frequency, amplitude, stop, schedule, extra=""):
    supply = vdd()
    sources = ""
    for bit in range(4):
        times, levels = [0.0], [(schedule[0][1] - 16) >> bit & 1]
        for time, word in schedule[1:]:
            level = (word - 16) >> bit & 1
            if level != levels[-1]:
                times += [time - 30e-12, time + 30e-12]
                levels += [levels[-1], level]
        sources += bits_source(f"p{bit}", times, levels, supply)
        sources += f"xb{bit} p{bit}_in 0 0 vdd vdd p{bit} sky130_fd_sc_hd__buf_2\n"
    return f"""
vdd vdd 0 {{vdd}}
vmeter vdd vdd_mmd 0

* bias
xbias 0 nbias pbias vhold vdd 0 bias
xcbias 0 pbias cbias vdd 0 cmlbias

* tank-like clock through the source resistance
vclkp clkp_src 0 sin({{vdd/2}} {amplitude} {frequency} 0 0 0)
vclkn clkn_src 0 sin({{vdd/2}} {-amplitude} {frequency} 0 0 0)
rclkp clkp_src inp 300
rclkn clkn_src inn 300

* divider word through kit buffers
{sources}
* divider, pfd as its load
xmmd inp inn p0 p1 p2 p3 div cbias vdd_mmd 0 mmd
{divider_ic("xmmd")}
vref ref_drive 0 pulse(0 {{vdd}} 5n 80p 80p 4.9n 10n)
rref ref_drive ref 100
xpfd ref div vdd up upb dn dnb vdd 0 pfd

.options method=trap
.tran {STEP} {stop} 0 {STEP}
.control
run
wrdata waves.txt v(inp)-v(inn) v(div) v(xmmd.out1p)-v(xmmd.out1n) v(xmmd.clk3) v(xmmd.out3) v(p0) v(p1) v(p2) v(p3) i(vmeter)
wrdata swing.txt {' '.join(f"v(xmmd.{net})" for pair in swing.PAIRS.values() for net in pair)}
{hand_back_control()}
{extra}
.endc
"""


# modulus hand-back
# each cell's clock, its modulus input and its own output; cell 4's modulus input is tied to vdd.
# A cell's mod latch takes its modulus anded with the cell's output, so a modulus edge races only
# the rising clock edges at which that output is high
HAND_BACK = {
    "cell1": ("v(xmmd.clk1p)-v(xmmd.clk1n)", "v(xmmd.mod2p)-v(xmmd.mod2n)", "v(xmmd.out1p)-v(xmmd.out1n)"),
    "cell2": ("v(xmmd.clk2p)-v(xmmd.clk2n)", "v(xmmd.mod3p)-v(xmmd.mod3n)", "v(xmmd.out2p)-v(xmmd.out2n)"),
    "cell3": ("v(xmmd.clk3)", "v(xmmd.mod4)", "v(xmmd.out3)"),
}
HAND_BACK_ROLES = ("clock", "mod", "out")
DIFFERENTIAL = ("cell1", "cell2")


def hand_back_names():
    return [f"{cell}_{role}" for cell in HAND_BACK for role in HAND_BACK_ROLES]


def hand_back_control(path="handback.txt"):
    vectors = [vector for group in HAND_BACK.values() for vector in group]
    lines = [f"let {name} = {vector}" for name, vector in zip(hand_back_names(), vectors)]
    return "\n".join([*lines, "set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(hand_back_names())}",
                      "unset wr_singlescale", "unset wr_vecnames"])


def capture_edges(time, clock, output, clock_level, output_level):
    """Rising clock edges at which the cell's output is high, read at the falling clock edge before each."""
    rising = crossings(time, clock, clock_level)
    falling = crossings(time, clock, clock_level, "falling")
    if rising.size < 2 or falling.size < 1:
        raise MeasureError("the clock has too few edges to find the capture edges")
    index = np.searchsorted(falling, rising) - 1
    known = index >= 0
    high = np.interp(falling[index[known]], time, output) > output_level
    return rising[known][high]


def modulus_margins(captures, edges, start, stop):
    """Time from each modulus edge between start and stop to the nearer capture edge, before or after it."""
    captures = _rising(captures, "capture edges")
    edges = np.sort(np.asarray(edges, dtype=float))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise MeasureError(f"no modulus edge from {start:.4g} to {stop:.4g} s")
    index = np.searchsorted(captures, edges)
    if index[0] == 0 or index[-1] == captures.size:
        raise MeasureError("a modulus edge has no capture edge on one side")
    return np.minimum(edges - captures[index - 1], captures[index] - edges)


def hand_back_margins(path, supply, start, stop):
    """Least margin of each cell's modulus edges against its capture edges, in seconds."""
    time, vectors = measure.table(path, hand_back_names())
    margins = {}
    for cell in HAND_BACK:
        level = 0.0 if cell in DIFFERENTIAL else supply / 2
        clock, modulus, output = (vectors[f"{cell}_{role}"] for role in HAND_BACK_ROLES)
        captures = capture_edges(time, clock, output, level, level)
        edges = np.concatenate([crossings(time, modulus, level, edge) for edge in ("rising", "falling")])
        margins[cell] = float(np.min(modulus_margins(captures, edges, start, stop)))
    return margins


# device stress

def divider_devices(text, cells):
    """Every 1.8 V MOSFET of the deck's divider, with ngspice's names for its nets."""
    top = instances(text)
    name = only_instance(top, "mmd")
    return mosfets(leaves(cells, "mmd", name, top[name][0]))


def stress_nets(devices):
    return sorted({net for _, _, terminals in devices for net in terminals.values()} - {"0"})


def stress_control(nets, path="stress.txt"):
    """Control lines that write every net of the stress check, one named column each."""
    names = [f"net{index}" for index in range(len(nets))]
    lines = [f"let {name} = v({net})" for name, net in zip(names, nets)]
    return "\n".join([*lines, "set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(names)}"])


def window_stress(path, devices, nets, start, stop):
    """Largest voltage across a terminal pair of any device between start and stop: (volts, device, pair)."""
    names = [f"net{index}" for index in range(len(nets))]
    time, vectors = measure.table(path, names)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{path}: fewer than two samples from {start:.4g} to {stop:.4g} s")
    return device_stress(devices, {net: vectors[name][inside] for net, name in zip(nets, names)})


def change_offsets(count, lag=None):
    """Delay of each word change after its div edge: early, late, late, early and so on, so that the
    low and the high ratios of the sweep, and both words of the alternating stretch, see both; or
    one lag for every change, as the window sweep asks."""
    if lag is not None:
        return [lag] * count
    return [EARLY if (index + index // 2) % 2 == 0 else LATE for index in range(count)]


def word_schedule(start, period, lag=None):
    """(time, word) from the lead word at zero through every word of WORDS, each changed at its
    offset after the div edge that starts its cycle, with those predicted edges."""
    return sequence_schedule(WORDS, start, period, change_offsets(len(WORDS), lag))


def first_edge(frequency, amplitude, where=None):
    """The first rising edge of div after settling, with the lead word held."""
    where = where or folder()
    stop = SETTLE + 40 / frequency
    text = deck("divider start", body(frequency, amplitude, stop, [(0.0, LEAD)]), parents=["mmd", "cmlbias", "bias", "pfd"], cells=["buf_2"])
    run("divider_start", text, where=where)
    time, vectors = waveforms(where / "waves.txt", 10)
    edges = crossings(time, vectors[1], vdd() / 2)
    edges = edges[edges > SETTLE]
    if edges.size == 0:
        raise SimulationError("div never rose in the start run")
    return edges[0]


# delay on the fully loaded tank, for the loop model
DIVIDER_WORD = (0, 0, 0, 1)
DELAY_STOP = 33e-9
DELAY_FROM = 12e-9
DELAY_VECTORS = ("tank", "first", "clock3", "third", "div")


def delay_body(band, vctrl, stop):
    word = " ".join(f"p{bit}" for bit in range(4))
    ties = "\n".join(f"rp{bit} {'tiehi' if level else 'tielo'} p{bit} 10" for bit, level in enumerate(DIVIDER_WORD))
    return f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
xcbias 0 pbias cbias vdd 0 cmlbias
xtie 0 0 vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1
{ties}
vcontrol control 0 {vctrl:g}
rcontrol control vctrl 100
xvco vctrl {' '.join(bits(band))} nbias 0 outp outn vdd 0 vco
xcoil outp outn ct vdd 0 coil
{bank_nodeset("xvco")}xmmd outp outn {word} div cbias vdd 0 mmd
{divider_ic("xmmd")}
xpfd tielo div tielo up upb dn dnb vdd 0 pfd
xcml outp outn bufp bufn cbias vdd 0 cmlbuf
xtspc bufp bufn half vdd 0 tspc2
xout half tiehi clk_out vdd 0 outbuf
cload clk_out 0 200f
ikick outn outp pulse(0 10m 20p 50p 50p 150p 1)
.options method=trap
.control
save v(outp) v(outn) v(div) v(xmmd.out1p) v(xmmd.out1n) v(xmmd.clk3) v(xmmd.out3)
tran {STEP_TANK:g} {stop:g} 0 {STEP_TANK:g}
let tank = v(outp) - v(outn)
let first = v(xmmd.out1p) - v(xmmd.out1n)
let clock3 = v(xmmd.clk3)
let third = v(xmmd.out3)
let div = v(div)
set wr_singlescale
set wr_vecnames
wrdata delay.txt {' '.join(DELAY_VECTORS)}
.endc
"""


def divider_delay(band, vctrl, where=None):
    """Median delay from a rising tank crossing to the div edge it causes, with every load of the loop's fit on the tank."""
    where = subfolder("delay", where)
    (where / "delay.txt").unlink(missing_ok=True)
    run("delay", deck("blocks divider delay", delay_body(band, vctrl, DELAY_STOP), parents=["mmd", "cmlbias"], cells=["conb_1"]),
        (), where)
    time, vectors = measure.table(where / "delay.txt", DELAY_VECTORS)
    level = vdd() / 2
    div = measure.crossings(time, vectors["div"], level)
    stages = [measure.crossings(time, vectors["tank"], 0.0), measure.crossings(time, vectors["first"], 0.0),
              measure.crossings(time, vectors["clock3"], level), measure.crossings(time, vectors["third"], level),
              div[div >= DELAY_FROM]]
    delays = chain_delay(stages)
    if delays.size < 2:
        raise measure.MeasureError(f"{delays.size} div edges after {DELAY_FROM:g} s, at least 2 needed")
    return float(np.median(delays))


# word-dependent delay at the lock point
FIT_FREQUENCY = 2.4e9
FIT_AMPLITUDE = 0.4
FIT_SEED = 1
FIT_BLOCK = 4
FIT_KINDS = ((26, 28), (23, 25), tuple(range(16, 32)))
SETTLING_CYCLES = 4
FIT_CYCLES = 36
CHECK_CYCLES = 20
CIFB_START = 8
# the swallows of the two CML cells (p0, p1) set the duty that the coupled shifters centre on
FIT_BITS = (0, 1)
DECAYS = np.round(np.arange(0.0, 0.955, 0.01), 2)
HISTORY_TAIL = 0.05
START_FLOOR = 1e-3
STRAIGHT_HISTORY = 4
FIT_CHANGE = 1.0e-9
FIT_TAIL = 3e-9
WORD_LEVEL = 0.5


def fit_words(seed, count):
    """Words in blocks of four, from the fractional mode's 26 and 28, the spread mode's 23 and 25
    and every ratio in turn."""
    generator = np.random.default_rng(seed)
    words = []
    for block in range(-(-count // FIT_BLOCK)):
        words += [int(word) for word in generator.choice(FIT_KINDS[block % len(FIT_KINDS)], FIT_BLOCK)]
    return words[:count]


def cifb_words(count):
    """The modulator's own ratios after its start, the first half in fractional mode and the rest in spread mode."""
    from model.modulator import FRACTIONAL, SPREAD, Ratios

    words = []
    for mode, length in ((FRACTIONAL, count // 2), (SPREAD, count - count // 2)):
        ratios = Ratios(mode)
        ratios.take(CIFB_START)
        words += ratios.take(length)
    return words


def sequence_schedule(words, start, period, change=FIT_CHANGE):
    """(time, word) from the lead word at zero, each word changed after the div edge that starts its
    cycle by change, one time for all or a list of one a word, with those predicted edges."""
    if not (np.isfinite(start) and np.isfinite(period) and start > 0 and period > 0):
        raise MeasureError(f"no word schedule from a first edge at {start!r} s and a period of {period!r} s")
    predicted = start + period * np.concatenate(([0.0], np.cumsum(words)))
    offsets = change if isinstance(change, list) else [change] * len(words)
    return [(0.0, LEAD)] + [(edge + offset, word) for edge, offset, word in zip(predicted, offsets, words)], predicted


def _ratios(words):
    words = np.asarray(words, dtype=float)
    if words.ndim != 1 or words.size == 0 or not np.all(np.isfinite(words)):
        raise MeasureError("words must be a flat, non-empty list of numbers")
    if np.any(words != np.round(words)) or np.any((words < 16) | (words > 31)):
        raise MeasureError("every word must be a whole ratio from 16 to 31")
    return words.astype(int)


def _rising(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} must be a flat list of at least two finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} are not in increasing order")
    return edges


def count_delays(input_edges, div_edges, words, chain):
    """Delay of each div edge after the input edge that ends its cycle.

    div_edges starts with the edge that opens the first cycle, so it holds one edge more than
    words, and chain holds the delay of every div edge as the walk back through the divider's
    stages gives it. The first div edge is placed by its chain delay, and the input edge that ends
    each cycle is found from there by counting input edges by the words. A delay that differs from
    its chain delay by half an input period or more is a miscount, or words other than those given.
    """
    input_edges = _rising(input_edges, "input edges")
    div_edges = _rising(div_edges, "div edges")
    words = _ratios(words)
    chain = np.asarray(chain, dtype=float)
    if div_edges.size != words.size + 1 or chain.shape != div_edges.shape:
        raise MeasureError(f"{div_edges.size} div edges and {chain.size} chain delays for {words.size} words, "
                           "one more of each expected")
    if not np.all(np.isfinite(chain)):
        raise MeasureError("chain delays hold NaN or infinite values")
    period = float(np.median(np.diff(input_edges)))
    first = int(np.argmin(np.abs(input_edges - (div_edges[0] - chain[0]))))
    if abs(div_edges[0] - chain[0] - input_edges[first]) > period / 2:
        raise MeasureError("the first div edge has no input edge at its chain delay")
    ends = first + np.cumsum(words)
    if ends[-1] >= input_edges.size:
        raise MeasureError(f"the input edges end {ends[-1] - input_edges.size + 1} edges before the last cycle")
    delays = div_edges[1:] - input_edges[ends]
    strays = np.flatnonzero(np.abs(delays - chain[1:]) >= period / 2)
    if strays.size:
        raise MeasureError(f"{strays.size} div edges, the first in cycle {strays[0]}, lie a whole input period or "
                           "more from their count")
    return delays


def word_bits(words, bits=FIT_BITS):
    """The p pins that each word sets (N = 16 + 8 p3 + 4 p2 + 2 p1 + p0), one column a pin."""
    words = _ratios(words)
    return np.column_stack([(words - 16) >> bit & 1 for bit in bits]).astype(float)


def history_length(decay):
    """Cycles of a geometric history until its terms fall to HISTORY_TAIL of the first."""
    return 1 if decay <= 0 else int(np.ceil(np.log(HISTORY_TAIL) / np.log(decay)))


class WordFit:
    """Delay of a div edge as intercept + sum over k and b of gains[b] decay^k (p_b[n - k] - reference[b]),
    over the pins p_b of the words of its own cycle and of the history - 1 cycles before it."""

    def __init__(self, gains, decay, reference, intercept, start=0.0):
        self.gains = np.asarray(gains, dtype=float)
        self.decay = float(decay)
        self.reference = np.asarray(reference, dtype=float)
        self.intercept = float(intercept)
        self.start = float(start)

    @property
    def history(self):
        return history_length(self.decay)

    @property
    def coefficients(self):
        """Seconds a pin for each cycle back (rows, own cycle first) and each pin (columns)."""
        return np.outer(self.decay ** np.arange(self.history), self.gains)

    def terms(self, words, lead=LEAD):
        """The history sums of every cycle, one column a pin, the cycles before the first holding the lead word."""
        padded = word_bits([lead] * (self.history - 1) + list(words)) - self.reference
        count = len(words)
        return sum(self.decay ** k * padded[self.history - 1 - k: self.history - 1 - k + count]
                   for k in range(self.history))

    def predict(self, words, lead=LEAD):
        """Delay of the div edge that ends each cycle, with the start from the operating point left out."""
        return self.intercept + self.terms(words, lead) @ self.gains

    def run_delays(self, words, lead=LEAD):
        """As predict, with the decay from the operating point that a run starts from."""
        return self.predict(words, lead) + self.start * self.decay ** np.arange(len(words))

    def plant_entry(self):
        return {"bits": list(FIT_BITS), "reference": self.reference.tolist(), "coefficients": self.coefficients.tolist()}


def fit_decay(delays, words, decay, first, last, lead=LEAD):
    """Least-squares fit of the delays of cycles first to last - 1 at one decay, and its residuals.

    A run starts from the divider's operating point, where the coupled shifters hold no duty, and
    they leave it with the same decay, so its start enters as one more term.
    """
    delays = np.asarray(delays, dtype=float)
    words = list(_ratios(words))
    if delays.shape != (len(words),) or not np.all(np.isfinite(delays)):
        raise MeasureError(f"{delays.size} delays for {len(words)} words, or delays that are not finite")
    rows = np.arange(first, min(last, len(words)))
    if first < 1 or rows.size < 4 * (len(FIT_BITS) + 2):
        raise MeasureError(f"cycles {first} to {last - 1} are too few to fit, or start before the first")
    reference = word_bits([words[row] for row in rows]).mean(axis=0)
    trial = WordFit(np.zeros(len(FIT_BITS)), decay, reference, 0.0)
    columns = [np.ones(rows.size), *trial.terms(words, lead)[rows].T]
    if decay ** first > START_FLOOR:
        columns.append(decay ** rows)
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the words do not move every pin of the fit")
    solution = np.linalg.lstsq(matrix, delays[rows], rcond=None)[0]
    start = solution[-1] if matrix.shape[1] > len(FIT_BITS) + 1 else 0.0
    fit = WordFit(solution[1: len(FIT_BITS) + 1], decay, reference, solution[0], start)
    return fit, delays[rows] - matrix @ solution


def fit_word_delay(delays, words, first, last, lead=LEAD):
    """The decay of DECAYS with the least rms residual, its fit and its residuals."""
    best = None
    for decay in DECAYS:
        fit, residuals = fit_decay(delays, words, decay, first, last, lead)
        spread = float(np.sqrt(np.mean(residuals ** 2)))
        if best is None or spread < best[0]:
            best = spread, fit, residuals
    return best[1], best[2]


def straight_fit(delays, words, history, first, last):
    """rms residual (s) of a straight fit on the word values of the last history cycles, for comparison."""
    delays = np.asarray(delays, dtype=float)
    words = _ratios(words).astype(float)
    rows = np.arange(max(first, history - 1), min(last, words.size))
    matrix = np.column_stack([np.ones(rows.size)] + [words[rows - k] for k in range(history)])
    solution = np.linalg.lstsq(matrix, delays[rows], rcond=None)[0]
    return float(np.sqrt(np.mean((delays[rows] - matrix @ solution) ** 2)))


def word_delay_run(check=True, where=None):
    """Word-dependent delay of the divider from a clean sine at FIT_FREQUENCY: the fit, its
    residuals and, with check, its errors on the modulator's own words, which it was not fitted on."""
    where = subfolder("word_delay", where)
    supply = vdd()
    period = 1 / FIT_FREQUENCY
    fitted = fit_words(FIT_SEED, SETTLING_CYCLES + FIT_CYCLES)
    words = fitted + (cifb_words(CHECK_CYCLES) if check else [])

    start = first_edge(FIT_FREQUENCY, FIT_AMPLITUDE, where)
    schedule, predicted = sequence_schedule(words, start, period)
    (where / "waves.txt").unlink(missing_ok=True)
    text = deck("divider word delay", body(FIT_FREQUENCY, FIT_AMPLITUDE, predicted[-1] + FIT_TAIL, schedule),
                parents=["mmd", "cmlbias", "bias", "pfd"], cells=["buf_2"])
    run("word_delay", text, where=where)
    time, vectors = waveforms(where / "waves.txt", 10)
    clock, div, first, third_clock, third, *bits, _ = vectors

    clock_edges = crossings(time, clock, 0.0)
    div_edges = crossings(time, div, supply / 2)
    div_edges = div_edges[div_edges > start - period / 2][: len(words) + 1]
    if div_edges.size < len(words) + 1:
        raise SimulationError(f"div rose {div_edges.size} times, {len(words) + 1} expected")

    # the word at the pins, and when it changed
    held = 16 + measure.word_at(time, bits, div_edges[:-1] + FIT_CHANGE + 1e-9, WORD_LEVEL * supply)
    if np.any(held != np.asarray(words)):
        raise SimulationError(f"the pins held other words than asked in {np.count_nonzero(held != words)} cycles")
    changes = np.sort(np.concatenate([crossings(time, bit, supply / 2, edge) for bit in bits for edge in ("rising", "falling")]))
    lags = word_delays(div_edges, changes[changes > start])
    if np.min(lags) < WINDOW[0] or np.max(lags) > WINDOW[1]:
        raise SimulationError(f"word changed {np.min(lags) * 1e9:.2f} to {np.max(lags) * 1e9:.2f} ns after div, outside the window")

    # delays by count, held against the chain through the stages
    stages = [clock_edges, crossings(time, first, 0.0), crossings(time, third_clock, supply / 2),
              crossings(time, third, supply / 2), div_edges]
    chain = chain_delay(stages)
    if chain.size != div_edges.size:
        raise MeasureError(f"{chain.size} of {div_edges.size} div edges follow every stage")
    delays = count_delays(clock_edges, div_edges, words, chain)
    np.savetxt(where / "word_delays.txt", np.column_stack([words, delays, chain[1:]]), fmt=["%d", "%.6e", "%.6e"])

    fit, residuals = fit_word_delay(delays, words, SETTLING_CYCLES, len(fitted))
    errors = delays[len(fitted):] - fit.run_delays(words)[len(fitted):] if check else None
    straight = straight_fit(delays, words, STRAIGHT_HISTORY, SETTLING_CYCLES, len(fitted))
    return fit, residuals, straight, delays[SETTLING_CYCLES:len(fitted)], errors


def mismatch_sample():
    """Whether the corner's header switches the kit's mismatch on, as a sample of the corner does."""
    text = Path(setting("header")).read_text()
    switches = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*([01])\s*$", text, re.M)
    if len(switches) != 1:
        raise SimulationError(f"the corner's header sets MC_MM_SWITCH {len(switches)} times, once expected")
    return switches[0] == "1"


def print_word_delay(fit, residuals, straight, fitted, errors=None):
    figure("word_delay_history", fit.history)
    figure("word_delay_decay", fit.decay)
    for bit, gain, reference in zip(FIT_BITS, fit.gains, fit.reference):
        figure(f"word_delay_p{bit}_ps", gain * 1e12)
        figure(f"word_delay_p{bit}_mean", reference)
    figure("word_delay_start_ps", fit.start * 1e12)
    figure("word_delay_mean_ps", float(np.mean(fitted)) * 1e12)
    figure("word_delay_spread_ps", float(np.std(fitted)) * 1e12)
    figure("word_delay_fit_rms_ps", float(np.sqrt(np.mean(residuals ** 2))) * 1e12)
    figure("word_delay_straight_rms_ps", straight * 1e12)
    if errors is not None:
        figure("word_delay_check_rms_ps", float(np.sqrt(np.mean(errors ** 2))) * 1e12)
        figure("word_delay_check_worst_ps", float(np.max(np.abs(errors))) * 1e12)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lysynth divider")
    parser.add_argument("--frequency", type=float, default=COUNT_FREQUENCY, help="input frequency in Hz")
    parser.add_argument("--amplitude", type=float, default=0.4, help="single-ended input amplitude in V")
    parser.add_argument("--lag", type=float, help="every word change this many seconds after its div edge, for the window sweep")
    parser.add_argument("--no-word-delay", action="store_true", help="leave out the word-dependent delay fit")
    options = parser.parse_args(argv)
    started = cpu_seconds()
    period = 1 / options.frequency
    supply = vdd()

    # word schedule from the first settled edge
    start = first_edge(options.frequency, options.amplitude)
    schedule, predicted = word_schedule(start, period, options.lag)
    stop = predicted[-1] + 3e-9

    plain = body(options.frequency, options.amplitude, stop, schedule)
    devices = divider_devices(plain, library())
    watched = stress_nets(devices)
    text = deck("divider", body(options.frequency, options.amplitude, stop, schedule, stress_control(watched)),
                parents=["mmd", "cmlbias", "bias", "pfd"], cells=["buf_2"])
    run("divider", text)
    time, vectors = waveforms(folder() / "waves.txt", 10)
    clock, div, first, third_clock, third, *bits, current = vectors

    # counts
    clock_edges = crossings(time, clock, 0.0)
    div_edges = crossings(time, div, supply / 2)
    div_edges = div_edges[div_edges > start - period / 2]
    cycles = min(len(WORDS), div_edges.size - 1)
    if cycles < len(WORDS):
        figure("ratio_errors", 17)
        raise SimulationError(f"div rose {div_edges.size} times, {len(WORDS) + 1} expected")
    asked = np.array(WORDS)
    errors, counted = cycle_counts(clock_edges, crossings(time, clock, 0.0, "falling"), div_edges[: cycles + 1], asked)
    alternating = np.arange(len(WORDS)) >= len(WORDS) - len(ALTERNATING)

    # word timing at the p pins
    changes = np.sort(np.concatenate([crossings(time, bit, supply / 2, edge) for bit in bits for edge in ("rising", "falling")]))
    changes = changes[changes > start]
    lags = word_delays(div_edges, changes)

    # delay and supply
    stages = [clock_edges, crossings(time, first, 0.0), crossings(time, third_clock, supply / 2),
              crossings(time, third, supply / 2), div_edges]
    delay = chain_delay(stages)
    power = average_power(time, current, supply, div_edges[0], div_edges[cycles])

    # cml swing against what a pair needs to switch its whole tail
    swing_time, nets = waveforms(folder() / "swing.txt", 2 * len(swing.PAIRS))
    settled = swing_time >= div_edges[0]
    swings = {name: swing.swing(swing_time[settled], nets[2 * index][settled], nets[2 * index + 1][settled])
              for index, name in enumerate(swing.PAIRS)}
    least = min(swings.values())
    steering = swing.steering_run(least)

    figure("ratio_errors", ratio_misses(asked, counted, alternating))
    figure("cycle_errors", errors)
    figure("output_delay_ps", float(np.mean(delay)) * 1e12)
    figure("divider_ma", power / supply * 1e3)
    figure("divider_mw", power * 1e3)
    for name, value in swings.items():
        figure(f"swing_{name}_mv", value * 1e3)
    figure("steering_mv", steering * 1e3)
    figure("swing_margin_mv", (least - steering) * 1e3)
    volts, device, pair = window_stress(folder() / "stress.txt", devices, watched, div_edges[0], div_edges[cycles])
    terminals = next(found for name, _, found in devices if name == device)
    across = " and ".join(terminals[terminal] for terminal in pair.split("-"))
    print(f"largest divider device stress {volts:.3f} V, {pair} of {device} ({across})", flush=True)
    figure("divider_device_stress_v", volts)
    margins = hand_back_margins(folder() / "handback.txt", supply, div_edges[0], div_edges[cycles])
    for cell, margin in margins.items():
        figure(f"mod_margin_{cell}_ps", margin * 1e12)
    figure("mod_margin_ps", min(margins.values()) * 1e12)
    figure("word_lag_min_ns", float(np.min(lags)) * 1e9)
    figure("word_lag_max_ns", float(np.max(lags)) * 1e9)
    for ratio in range(16, 32):
        figure(f"count_{ratio}", float(np.mean(counted[(asked == ratio) & ~alternating])))
    figure("count_alternating_mean", float(np.mean(counted[alternating])))
    if options.lag is None and (np.min(lags) < WINDOW[0] or np.max(lags) > WINDOW[1]):
        raise SimulationError(f"word changed {np.min(lags) * 1e9:.2f} to {np.max(lags) * 1e9:.2f} ns after div, outside the window")

    # word-dependent delay at the lock point, a figure of the corner's own devices
    if options.no_word_delay:
        print("word delay: not fitted, as asked", flush=True)
    elif mismatch_sample():
        print("word delay: not fitted in a mismatch sample", flush=True)
    elif options.lag is not None or options.frequency != COUNT_FREQUENCY:
        print("word delay: not fitted in a lag or frequency sweep, whose fit would be the corner's own", flush=True)
    else:
        before = cpu_seconds()
        print_word_delay(*word_delay_run())
        figure("word_delay_cpu_seconds", cpu_seconds() - before)
    figure("cpu_seconds", cpu_seconds() - started)
    return 0
