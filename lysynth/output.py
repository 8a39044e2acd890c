import numpy as np

from .measure import MeasureError, count_errors, crossings, waveforms
from .spice import SimulationError, deck, divider_ic, figure, folder, values_in, vdd
from .vco import LOWEST_HZ, TARGET_HZ, WINDOW, Session, bank_nodeset, lock_point

CYCLES = 64
START = 8e-9
# the output path's tank ran 0.1 to 0.3 % below the lock point at the three corners
LOCK_SHORTFALL = 0.98
TOP_CODE = 31
RUNT_FRACTION = 0.4
TOGGLE_SEED = 7
TOGGLES = 12
TOGGLE_SPACING = (4.5e-9, 7.5e-9)
ENABLE_LATENCY_CYCLES = 3


# edge and level checks

def clock_errors(vco_edges, out_edges, start=START, cycles=CYCLES):
    """Output periods from start that do not hold exactly two VCO periods; missing periods count as errors."""
    out_edges = np.asarray(out_edges, dtype=float)
    edges = out_edges[out_edges >= start][:cycles + 1]
    missing = cycles - max(edges.size - 1, 0)
    if edges.size < 2:
        return missing
    wrong, _ = count_errors(vco_edges, edges, np.full(edges.size - 1, 2))
    return missing + wrong


def vco_frequency(vco_edges, start=START):
    """Mean frequency over the whole cycles from start to the last edge."""
    edges = np.asarray(vco_edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} VCO edges after {start:g} s, the VCO did not run")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_edges(out_edges, start=START, cycles=CYCLES):
    out_edges = np.asarray(out_edges, dtype=float)
    return out_edges[out_edges >= start][:cycles + 1]


def swing(time, signal, edges):
    """Least high level minus highest low level over the periods between consecutive edges."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("swing needs a time and a signal of the same length")
    if len(edges) < 2:
        return 0.0
    highs, lows = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = signal[(time >= first) & (time < last)]
        if inside.size == 0:
            raise MeasureError(f"no samples between edges at {first:g} and {last:g} s")
        highs.append(inside.max())
        lows.append(inside.min())
    return float(min(highs) - max(lows))


def duty(rising, falling):
    """Mean high time over mean period, from rising edges and the falling edge after each."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising edges, at least 2 needed for a duty cycle")
    highs = []
    for first, last in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < last)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling edges in the period from {first:g} s")
        highs.append(fall[0] - first)
    return float(np.mean(highs) / np.mean(np.diff(rising)))


def pulses(time, signal, supply):
    """Every whole high and low pulse as (start, width, extreme, is_high).

    A high pulse leaves 10 % of supply and returns below it, a low pulse leaves 90 % and
    returns above it. Width is taken at half supply, and is zero for a pulse that never
    crosses it. Pulses cut by the ends of the record are dropped.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("pulses need a time and a signal of the same length")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds NaN or infinite samples")
    found = []
    for is_high, level in ((True, 0.1 * supply), (False, 0.9 * supply)):
        outside = signal > level if is_high else signal < level
        change = np.nonzero(np.diff(outside.astype(int)))[0]
        starts = change[outside[change + 1]]
        ends = change[~outside[change + 1]]
        for begin in starts:
            after = ends[ends > begin]
            if after.size == 0:
                continue
            end = after[0]
            span = slice(begin + 1, end + 1)
            piece_time, piece = time[span], signal[span]
            beyond = piece > 0.5 * supply if is_high else piece < 0.5 * supply
            width = 0.0
            if beyond.any():
                width = crossing_span(time, signal, 0.5 * supply, begin, end, is_high)
            extreme = piece.max() if is_high else piece.min()
            found.append((piece_time[0], width, float(extreme), is_high))
    found.sort()
    return found


def crossing_span(time, signal, level, begin, end, is_high):
    span = slice(begin, end + 2)
    edges = ("rising", "falling") if is_high else ("falling", "rising")
    enter = crossings(time[span], signal[span], level, edges[0])
    leave = crossings(time[span], signal[span], level, edges[1])
    return float(leave[-1] - enter[0])


def runts(time, signal, supply, period, fraction=RUNT_FRACTION, start=START):
    """Pulses from start narrower than fraction of period, or that fail to reach 10 % of either rail."""
    count = 0
    for begin, width, extreme, is_high in pulses(time, signal, supply):
        if begin < start:
            continue
        reached = extreme > 0.9 * supply if is_high else extreme < 0.1 * supply
        if width < fraction * period or not reached:
            count += 1
    return count


def enable_misses(out_edges, enable_rising, enable_falling, stop, period, latency=ENABLE_LATENCY_CYCLES):
    """Enable intervals, after a latency of whole periods, in which the clock ran when off or stopped when on.

    An on interval must show one rising edge per period, an off interval none.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    changes = sorted([(t, True) for t in enable_rising] + [(t, False) for t in enable_falling])
    if not changes:
        raise MeasureError("enable never changed")
    misses = 0
    for (when, on), following in zip(changes, changes[1:] + [(stop, None)]):
        begin, end = when + latency * period, following[0]
        if end - begin < 2 * period:
            raise MeasureError(f"enable interval from {when:g} s is too short to judge")
        inside = np.count_nonzero((out_edges >= begin) & (out_edges < end))
        expected = (end - begin) / period
        if on and abs(inside - expected) > 1:
            misses += 1
        if not on and inside:
            misses += 1
    return misses


# decks

def toggle_times(seed=TOGGLE_SEED, count=TOGGLES, spacing=TOGGLE_SPACING, start=START):
    generator = np.random.default_rng(seed)
    return start + np.cumsum(generator.uniform(*spacing, size=count))


def enable_points(times, stop):
    """PWL points of the enable source: high throughout, or toggled at each of times after a 100 ps edge."""
    supply = vdd()
    level = supply
    points = [0.0, level]
    for when in times if times is not None else ():
        points += [when, level]
        level = supply - level
        points += [when + 100e-12, level]
    return points + [max(stop, points[-2] + 1e-9), level]


def body():
    """The output path on the VCO, with its band bits, vctrl and enable set by sources that a session alters."""
    half = vdd() / 2
    ties = "\n".join(f"vb{bit} bitsource{bit} 0 0\nrb{bit} bitsource{bit} b{bit} 10" for bit in range(5))
    return f"""
.options method=trap
vdd vdd 0 {{vdd}}
vbuffer vdd vddbuffer 0
vpath vdd vddpath 0
xtie 0 0 vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1
{ties}
vset vsetsource 0 0.85
rset vsetsource vctrl 1k

xbias tielo nbias pbias vhold vdd 0 bias
xcbias tielo pbias cbias vdd 0 cmlbias
xvco vctrl b0 b1 b2 b3 b4 nbias 0 outp outn vdd 0 vco
xcoil outp outn ct vdd 0 coil
xdivider outp outn tielo tielo tielo tiehi div cbias vdd 0 mmd
{divider_ic("xdivider")}
cdiv div 0 5f
xcml outp outn bufp bufn cbias vddbuffer 0 cmlbuf
xtspc bufp bufn half vddpath 0 tspc2
xout half enable clk_out vddpath 0 outbuf
cload clk_out 0 200f
venable enablesource 0 pwl(0 {vdd()} 1 {vdd()})
renable enablesource enablein 100
xenable enablein 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

{bank_nodeset("xvco")}.ic v(outp)={half + 0.1:.4g} v(outn)={half - 0.1:.4g}
"""


class PathSession(Session):
    """The output path in one ngspice session, run once for each band, vctrl and enable pattern."""

    def __init__(self):
        text = deck("output path", body(), parents=["mmd", "cmlbias"], cells=("conb_1", "buf_2"))
        super().__init__("output", text, folder())
        self.command("save v(outp) v(outn) v(clk_out) v(enable) i(vbuffer) i(vpath)")

    def run(self, name, band, vctrl, stop, end, toggles=None):
        """Mean currents from START to end, and time, tank, clk_out and enable of one run to stop."""
        data = self.where / f"{name}.txt"
        data.unlink(missing_ok=True)
        levels = [vdd() if band >> bit & 1 else 0.0 for bit in range(5)]
        points = " ".join(f"{value:.6g}" for value in enable_points(toggles, stop))
        printed = self.command("\n".join([
            *(f"alter vb{bit} dc = {level:g}" for bit, level in enumerate(levels)),
            f"alter vset dc = {vctrl:.6g}",
            f"alter @venable[pwl] = [ {points} ]",
            f"tran 4p {stop:.6g} 0 8p",
            f"meas tran buffer_current avg i(vbuffer) from={START:g} to={end:.6g}",
            f"meas tran path_current avg i(vpath) from={START:g} to={end:.6g}",
            "let tank = v(outp) - v(outn)",
            f"wrdata {data} tank v(clk_out) v(enable)",
            "destroy all"]))
        values = values_in(printed)
        missing = [key for key in ("buffer_current", "path_current") if key not in values]
        if missing:
            raise SimulationError(f"{name}: no value for {', '.join(missing)} (see {self.where / 'output.log'})")
        return (values, *read_run(data))


def read_run(path):
    time, (tank, clock, enable) = waveforms(path, 3)
    return time, tank, clock, enable


def analyse_clock(time, tank, clock, supply, end=None):
    """Errors, swing and VCO frequency of the CYCLES output periods from START, the VCO's up to end."""
    vco_edges = crossings(time, tank, 0.0, "rising")
    rising = crossings(time, clock, supply / 2, "rising")
    falling = crossings(time, clock, supply / 2, "falling")
    edges = window_edges(rising)
    result = {
        "errors": clock_errors(vco_edges, rising),
        "swing": swing(time, clock, edges),
        "vco_ghz": vco_frequency(vco_edges if end is None else vco_edges[vco_edges <= end]) / 1e9,
    }
    if edges.size == CYCLES + 1:
        result["mhz"] = CYCLES / (edges[-1] - edges[0]) / 1e6
        result["duty"] = duty(edges, falling)
    return result


def analyse_enable(time, clock, enable, supply, first_change, stop):
    rising = crossings(time, clock, supply / 2, "rising")
    running = rising[(rising >= START) & (rising < first_change)]
    if running.size < 4:
        raise MeasureError("the clock did not run before the first enable change")
    period = float(np.median(np.diff(running)))
    glitches = runts(time, clock, supply, period)
    misses = enable_misses(rising, crossings(time, enable, supply / 2, "rising"),
                           crossings(time, enable, supply / 2, "falling"), stop, period)
    return glitches, misses


def clock_run(path, name, band, vctrl, end, toggles=None):
    """Clock figures of a run over the output cycles before end, and with toggles, enable toggled at
    each of them after end, the enable figures too."""
    stop = end if toggles is None else toggles[-1] + TOGGLE_SPACING[1]
    values, time, tank, clock, enable = path.run(name, band, vctrl, stop, end, toggles)
    result = analyse_clock(time, tank, clock, vdd(), end)
    result["buffer_ma"] = values["buffer_current"] * 1e3
    result["path_ma"] = values["path_current"] * 1e3
    if toggles is not None:
        result["glitches"], result["misses"] = analyse_enable(time, clock, enable, vdd(), toggles[0], stop)
    return result


def stop_after(lowest_vco_hz, start=START, cycles=CYCLES):
    """End of a run that holds cycles output periods after start, and one to spare, at the lowest VCO frequency given."""
    return start + (cycles + 2) * 2 / lowest_vco_hz


def main(argv):
    band, vctrl, gain, _ = lock_point()
    lowest, highest = WINDOW if gain > 0 else WINDOW[::-1]

    # band 0 at the fast end of the window runs no slower than the lock point, and a run that ends
    # too soon counts its missing periods as errors; the enable test follows the lock run's cycles
    locked = stop_after(LOCK_SHORTFALL * TARGET_HZ)
    with PathSession() as path:
        runs = {
            "lock": clock_run(path, "lock", band, vctrl, locked, toggle_times(start=locked)),
            "high": clock_run(path, "high", 0, highest, locked),
            "low": clock_run(path, "low", TOP_CODE, lowest, stop_after(LOWEST_HZ)),
        }
    glitches, misses = runs["lock"]["glitches"], runs["lock"]["misses"]

    lock = runs["lock"]
    figure("clock_errors", sum(result["errors"] for result in runs.values()))
    figure("swing_pct", 100 * min(result["swing"] for result in runs.values()) / vdd())
    if "mhz" not in lock:
        raise MeasureError("the lock-point run gave fewer than 64 output cycles")
    figure("clk_out_mhz", lock["mhz"])
    figure("duty_pct", 100 * lock["duty"])
    figure("output_ma", lock["buffer_ma"] + lock["path_ma"])
    figure("cmlbuf_ma", lock["buffer_ma"])
    figure("enable_glitches", glitches)
    figure("enable_misses", misses)
    for name, result in runs.items():
        figure(f"vco_{name}_ghz", result["vco_ghz"])
        figure(f"clock_errors_{name}", result["errors"])
    return 0
