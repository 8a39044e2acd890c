import argparse

import numpy as np

from . import measure, swing
from .measure import MeasureError, average_power, count_errors, crossings, waveforms
from .spice import SimulationError, deck, divider_ic, figure, folder, run, subfolder, vdd
from .vco import STEP as STEP_TANK, bank_nodeset, bits

STEP = 7.4e-12
SETTLE = 20e-9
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


def body(frequency, amplitude, stop, schedule):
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
.endc
"""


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
    if not (np.isfinite(start) and np.isfinite(period) and start > 0 and period > 0):
        raise MeasureError(f"no word schedule from a first edge at {start!r} s and a period of {period!r} s")
    predicted = start + period * np.concatenate(([0.0], np.cumsum(WORDS)))
    changes = [(edge + offset, word) for edge, offset, word in zip(predicted, change_offsets(len(WORDS), lag), WORDS)]
    return [(0.0, LEAD)] + changes, predicted


def first_edge(frequency, amplitude):
    """The first rising edge of div after settling, with the lead word held."""
    stop = SETTLE + 40 / frequency
    text = deck("divider start", body(frequency, amplitude, stop, [(0.0, LEAD)]), parents=["mmd", "cmlbias", "bias", "pfd"], cells=["buf_2"])
    run("divider_start", text)
    time, vectors = waveforms(folder() / "waves.txt", 10)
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


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lysynth divider")
    parser.add_argument("--frequency", type=float, default=2.7e9, help="input frequency in Hz")
    parser.add_argument("--amplitude", type=float, default=0.4, help="single-ended input amplitude in V")
    parser.add_argument("--lag", type=float, help="every word change this many seconds after its div edge, for the window sweep")
    options = parser.parse_args(argv)
    period = 1 / options.frequency
    supply = vdd()

    # word schedule from the first settled edge
    start = first_edge(options.frequency, options.amplitude)
    schedule, predicted = word_schedule(start, period, options.lag)
    stop = predicted[-1] + 3e-9

    text = deck("divider", body(options.frequency, options.amplitude, stop, schedule), parents=["mmd", "cmlbias", "bias", "pfd"], cells=["buf_2"])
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
    figure("word_lag_min_ns", float(np.min(lags)) * 1e9)
    figure("word_lag_max_ns", float(np.max(lags)) * 1e9)
    for ratio in range(16, 32):
        figure(f"count_{ratio}", float(np.mean(counted[(asked == ratio) & ~alternating])))
    figure("count_alternating_mean", float(np.mean(counted[alternating])))
    if options.lag is None and (np.min(lags) < WINDOW[0] or np.max(lags) > WINDOW[1]):
        raise SimulationError(f"word changed {np.min(lags) * 1e9:.2f} to {np.max(lags) * 1e9:.2f} ns after div, outside the window")
    return 0
