"""Bank and tuning bench of the VCO, with the divider and the CML buffer on the tank.

lock_point(target_hz=2.4e9) -> (band, vctrl_volts, gain_hz_per_volt, frequencies)
    At the current corner, inside a signoff run folder, finds the band whose frequency at vhold
    is nearest target_hz, the control voltage that gives target_hz in that band, and the gain
    there. frequencies maps each control voltage run in that band to its frequency in Hz.
    Raises SimulationError when no band reaches the target inside the window.
"""

import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import measure
from .spice import ROOT, Session, SimulationError, deck, divider_ic, figure, label, run, setting, subfolder, values_in, vdd

BANDS = 32
WINDOW = (0.45, 1.25)
VHOLD = 0.85
GAIN_POINT = 0.95
SLOPE_SPAN = 0.2
COLD, HOT = -40.0, 125.0
SPREAD_LOW_HZ = 2389.2e6
TARGET_HZ = 2400e6

SETTLE = 2.5e-9
CYCLES = 8
LOWEST_HZ = 2.0e9
STOP = SETTLE + (CYCLES + 1.5) / LOWEST_HZ
STEP = 8e-12
LEAST_SWING = 0.1

# first guesses of the lock search, which only place its next run: at the three corners the band
# step at vhold came within 25 % of these and the gain at 2400 MHz within 10 %
BAND_STEP_HZ = 15e6
GAIN_HZ_PER_V = 160e6


def tank_frequency(time, differential, start=SETTLE, cycles=CYCLES, least_swing=LEAST_SWING):
    """Mean frequency over exactly cycles periods of rising zero crossings after start.

    The differential tank voltage must swing at least least_swing peak to peak after start,
    so a waveform that has died away or never started raises MeasureError.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.size < 2 or time.shape != differential.shape:
        raise measure.MeasureError("no tank waveform")
    late = differential[time >= start]
    if late.size < 2:
        raise measure.MeasureError(f"no samples after {start:g} s")
    swing = float(np.max(late) - np.min(late))
    if not np.isfinite(swing) or swing < least_swing:
        raise measure.MeasureError(f"tank swing {swing:.3g} V after {start:g} s, at least {least_swing:g} V needed")
    edges = measure.crossings(time, differential, 0.0, "rising")
    return measure.frequency(edges, cycles, start)


def run_length(lowest_hz):
    """End of a run whose reading holds CYCLES periods after SETTLE at lowest_hz, and half a period to spare; at most STOP."""
    return min(STOP, SETTLE + (CYCLES + 1.5) / lowest_hz)


def tank_reading(time, vectors):
    """Frequency, peak differential swing and mean supply current after the settling time, from the
    tank's differential voltage and its supply current."""
    tank, current = vectors
    frequency = tank_frequency(time, tank)
    late = np.asarray(time) >= SETTLE
    return frequency, 0.5 * float(np.ptp(tank[late])), float(np.mean(current[late]))


def bits(code):
    return ["vdd" if code >> bit & 1 else "0" for bit in range(5)]


def instance(index, code, vctrl, quiet="0"):
    """One tank with its coil, the divider at ratio 24 and the CML buffer, at a fixed code and control voltage.

    quiet is low, as through the band search, unless given: with the tail filter engaged from the
    kick, the tail gate keeps a 7 mV step from the start for microseconds and the tank runs about
    3 MHz low (typical, lock band).
    """
    # a 2 pC kick starts the tank near its final swing, because a balanced tank never starts from the operating point
    k = index
    return f"""
vctrl{k} source{k} 0 {vctrl}
rctrl{k} source{k} vctrl{k} 100
vmeter{k} vdd supply{k} 0
xvco{k} vctrl{k} {' '.join(bits(code))} nbias {quiet} outp{k} outn{k} supply{k} 0 vco
xcoil{k} outp{k} outn{k} centre{k} vdd 0 coil
xdiv{k} outp{k} outn{k} 0 0 0 vdd div{k} cbias vdd 0 mmd
{divider_ic(f"xdiv{k}")}
cdiv{k} div{k} 0 5f
xbuf{k} outp{k} outn{k} bufp{k} bufn{k} cbias vdd 0 cmlbuf
cbufp{k} bufp{k} 0 20f
cbufn{k} bufn{k} 0 20f
ikick{k} outn{k} outp{k} pulse(0 10m 20p 50p 50p 150p 1)
"""


def bank_nodeset(instance):
    """A .nodeset that starts every bank switch of a VCO instance from 0 V.

    At -40 C Newton's method failed on the operating point whenever a bank switch was on, and
    gmin and then source stepping took about 3 s a point. From 0 V on the switch nodes it
    converges at once for every code, on or off.
    """
    nodes = [name for bit in range(5) for name in (f"bb{bit}", f"s{bit}p", f"s{bit}n")]
    return ".nodeset " + " ".join(f"v({instance}.{node})=0" for node in nodes) + "\n"


def common():
    return """
vdd vdd 0 {vdd}
vpd pdsource 0 0
rpd pdsource pd 100
xbias pd nbias pbias vhold vdd 0 bias
xcbias pd pbias cbias vdd 0 cmlbias
"""


class Tank(Session):
    """The bench's tank in one session, run at one (code, vctrl) point after another."""

    def __init__(self, name, temp=None):
        where = subfolder(name)
        body = common() + (f".temp {temp:g}\n" if temp is not None else "")
        body += banded_tank(f"{VHOLD:g}", ["0"] * 5) + bank_nodeset("xvco0") + ".options method=trap\n"
        super().__init__(name, deck(f"vco {name}", body, parents=["mmd", "cmlbias"]), where)
        self.command("save v(outp0) v(outn0) i(vmeter0)")
        self.found = {}

    def point(self, code, volts, lowest_hz=LOWEST_HZ):
        """Frequency, differential swing and supply current of the tank at a point, each point run once.

        The run lasts as long as the reading needs at lowest_hz, and is run again to STOP when
        the tank turns out slower than that.
        """
        if (code, volts) not in self.found:
            stop = run_length(lowest_hz)
            try:
                self.found[code, volts] = self.run(code, volts, stop)
            except measure.MeasureError as error:
                if stop >= STOP:
                    raise SimulationError(f"{self.name}: code {code} at {volts:g} V: {error}") from error
                return self.point(code, volts)
        return self.found[code, volts]

    def run(self, code, volts, stop):
        data = self.where / f"{code:02d}_{volts:.3f}.txt".replace(".", "v", 1)
        data.unlink(missing_ok=True)
        levels = [vdd() if code >> bit & 1 else 0.0 for bit in range(5)]
        self.command("\n".join([*(f"alter vband{bit} dc = {level:g}" for bit, level in enumerate(levels)),
                                f"alter vctrl0 dc = {volts:.6g}", f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
                                f"wrdata {data} v(outp0,outn0) i(vmeter0)", "destroy all"]))
        return tank_reading(*measure.waveforms(data, 2))

    def frequency(self, code, volts):
        return self.point(code, volts)[0]


def vctrl_capacitance():
    """Small-signal capacitance on vctrl, per band at vhold and for code 0 at the window ends, from an
    AC run at the operating point of each, one VCO in one session."""
    points = [(code, VHOLD) for code in range(BANDS)] + [(0, WINDOW[0]), (0, WINDOW[1])]
    body = common() + "".join(f"vband{bit} band{bit} 0 0\n" for bit in range(5)) + f"""
vctrl0 vctrl0 0 dc {VHOLD:g} ac 1
xvco0 vctrl0 {' '.join(f'band{bit}' for bit in range(5))} nbias 0 outp0 outn0 vdd 0 vco
xcoil0 outp0 outn0 centre0 vdd 0 coil
{bank_nodeset("xvco0")}"""
    capacitance = []
    with Session("vctrl_cap", deck("vco vctrl capacitance", body), subfolder("vctrl_cap")) as session:
        for code, volts in points:
            levels = [vdd() if code >> bit & 1 else 0.0 for bit in range(5)]
            printed = session.command("\n".join([
                *(f"alter vband{bit} dc = {level:g}" for bit, level in enumerate(levels)),
                f"alter vctrl0 dc = {volts:g}", "ac lin 1 1e6 1e6",
                "let cap = -imag(i(vctrl0))/(2*pi*1e6)", "print cap", "destroy all"]))
            values = values_in(printed)
            if "cap" not in values:
                raise SimulationError(f"vctrl_cap: no capacitance for code {code} at {volts:g} V")
            capacitance.append(values["cap"])
    return capacitance[:BANDS], capacitance[BANDS:]


def band_gain(low, vhold, gain_point, high):
    """Slope at vhold of the cubic through the four measured points of a band."""
    volts = [WINDOW[0], VHOLD, GAIN_POINT, WINDOW[1]]
    cubic = np.polyfit(volts, [low, vhold, gain_point, high], 3)
    return float(np.polyval(np.polyder(cubic), VHOLD))


def overlaps(low_end, high_end):
    """Overlap inside the window of each pair of adjacent bands, in the units given."""
    lows = np.minimum(low_end, high_end)
    highs = np.maximum(low_end, high_end)
    return np.minimum(highs[:-1], highs[1:]) - np.maximum(lows[:-1], lows[1:])


def drift_margin(low_end, high_end):
    """Headroom of a band for the whole spread: above the target at the top, below the spread's end at the bottom."""
    return min(high_end - TARGET_HZ, SPREAD_LOW_HZ - low_end)


def other_temperatures():
    temp = float(setting("temp"))
    if abs(temp - 27.0) < 1.0:
        return [COLD, HOT]
    return [COLD] if temp >= 27.0 else [HOT]


# bank for the loop model: probes at three bands, then each band and level read soon after a start
# from the probes' common mode and tail voltage
GRID = (0.45, 0.65, 0.85, 1.05, 1.25)
PROBE_BANDS = (0, 16, 31)
PROBE_LEVEL = 0.85
PROBE_STOP = 60e-9
EARLY_STOP = 4.5e-9
READ = 2.5e-9
EDGE = 100e-12
# the bands of a session start from the common mode at their middle band, and a reading moves by
# about 0.13 MHz a millivolt of it; four neighbouring bands span under 3 mV at every corner
BANDS_PER_DECK = 4

# lock band for the loop-gain bench: the band on control voltages whose steps have the bank grid as
# their middles, then the band and its neighbours at vhold
GAIN_LEVELS = (0.35, 0.55, 0.75, 0.95, 1.15, 1.35)
GAIN_START = 60e-9
GAIN_PLATEAU = 15e-9
GAIN_READ = 5e-9

# lock band in the blocks bench: the same levels from the probes' state, for the load at the grid
# and the lock voltage
STAIR_START = 40e-9
STAIR_PLATEAU = 15e-9


def staircase(levels, start, plateau):
    """A PWL control voltage holding each level, the first for start and the others for plateau,
    with the end time of each level."""
    points = [f"0 {levels[0]:.6g}"]
    ends = [start + index * plateau for index in range(len(levels))]
    for level, previous, end in zip(levels[1:], levels[:-1], ends[:-1]):
        points += [f"{end:.6g} {previous:.6g}", f"{end + EDGE:.6g} {level:.6g}"]
    return f"pwl({' '.join(points)})", ends


def readings(time, tank, ends, read=READ, least_swing=LEAST_SWING):
    """Tank frequency over whole periods in the read seconds before each end."""
    edges = measure.crossings(time, tank, 0.0, "rising")
    found = []
    for end in ends:
        inside = (time >= end - read) & (time <= end)
        if not np.any(inside) or np.ptp(tank[inside]) < least_swing:
            raise measure.MeasureError(f"tank swing under {least_swing:g} V before {end:g} s")
        found.append(measure.window_frequency(edges, end - read, end))
    return np.array(found)


def window_means(time, signal, ends, read=READ):
    """Mean of a signal over the read seconds before each end."""
    means = []
    for end in ends:
        inside = (time >= end - read) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no samples before {end:g} s")
        means.append(float(np.mean(signal[inside])))
    return np.array(means)


def step_loads(time, current, levels, ends):
    """Charge that the control source delivers over each step of a staircase, per volt, with the
    step's middle voltage.

    current is the source's branch current, so a rising step draws a negative current. No leakage is
    taken off: the varactors leak picoamperes, while the mean current just before a step is the
    tank's ripple and the tail of the step before, which the next plateau carries on.
    """
    middles, loads = [], []
    for index in range(1, len(levels)):
        volts = levels[index] - levels[index - 1]
        if volts == 0:
            raise measure.MeasureError("a step of 0 V has no capacitance")
        charge = measure.average_power(time, current, 1.0, ends[index - 1], ends[index]) * (ends[index] - ends[index - 1])
        loads.append(-charge / volts)
        middles.append(round(0.5 * (levels[index] + levels[index - 1]), 6))
    loads = np.array(loads)
    if not np.all(np.isfinite(loads) & (loads > 0)):
        raise measure.MeasureError(f"control-voltage loads {loads.tolist()} F are not all positive")
    return np.array(middles), loads


def start_state(probe, band):
    """Tank common mode and tail voltage to start a band from, interpolated between the probes."""
    codes = sorted(probe)
    return tuple(float(np.interp(band, codes, [probe[code][key] for code in codes])) for key in ("cm", "tail"))


def preset(k, state):
    middle, tail = state
    return f".ic v(outp{k})={middle:.5g} v(outn{k})={middle:.5g} v(xvco{k}.tail)={tail:.5g}\n"


def tank_deck(name, controls, stop, states=None):
    """Tanks with their first divider cell and the CML buffer, one for each (code, control) pair."""
    body = common() + "".join(instance(k, code, control) + bank_nodeset(f"xvco{k}") for k, (code, control) in enumerate(controls))
    if states is not None:
        body += "".join(preset(k, state) for k, state in enumerate(states))
    count = len(controls)
    names = [f"{kind}{k}" for k in range(count) for kind in ("tank", "source", "middle", "tail")]
    saved = " ".join(f"v(outp{k}) v(outn{k}) i(vctrl{k}) v(xvco{k}.tail)" for k in range(count))
    lets = "\n".join(f"let tank{k} = v(outp{k}) - v(outn{k})\nlet source{k} = i(vctrl{k})\n"
                     f"let middle{k} = 0.5 * (v(outp{k}) + v(outn{k}))\nlet tail{k} = v(xvco{k}.tail)" for k in range(count))
    body += f"""
.options method=trap
.control
save {saved}
tran {STEP:g} {stop:g} 0 {STEP:g}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(names)}
.endc
"""
    return deck(f"blocks tanks {name}", body), names


def run_tank_deck(name, controls, stop, states=None):
    where = subfolder(name)
    text, names = tank_deck(name, controls, stop, states)
    (where / f"{name}.txt").unlink(missing_ok=True)
    run(name, text, (), where)
    return measure.table(where / f"{name}.txt", names)


def probe_run(code):
    """Frequency, common mode and tail voltage of one band at vhold after PROBE_STOP, alone on its bias cell."""
    time, vectors = run_tank_deck(f"probe{code:02d}", [(code, f"{PROBE_LEVEL:g}")], PROBE_STOP)
    try:
        return {"hertz": float(readings(time, vectors["tank0"], [PROBE_STOP])[0]),
                "cm": float(window_means(time, vectors["middle0"], [PROBE_STOP])[0]),
                "tail": float(window_means(time, vectors["tail0"], [PROBE_STOP])[0])}
    except measure.MeasureError as error:
        raise measure.MeasureError(f"probe, band {code}: {error}") from error


def banded_tank(control, bit_sources):
    """One tank as instance() makes it, with its control source as given and its band bits driven by
    bit_sources, an ngspice source value for each bit from the lowest."""
    fixed = f"xvco0 vctrl0 {' '.join(bits(0))} nbias"
    text = instance(0, 0, control)
    if text.count(fixed) != 1:
        raise SimulationError("the VCO bench's tank instance has changed its band ports")
    text = text.replace(fixed, f"xvco0 vctrl0 {' '.join(f'band{bit}' for bit in range(5))} nbias")
    return "".join(f"vband{bit} bandsource{bit} 0 {source}\nrband{bit} bandsource{bit} band{bit} 10\n"
                   for bit, source in enumerate(bit_sources)) + text


def switched_tank(state):
    """One tank whose band bits and control voltage are sources, so that a session can alter them between runs."""
    return common() + banded_tank("0.85", ["0"] * 5) + preset(0, state) + bank_nodeset("xvco0")


def plateau_run(name, plateaus, start=GAIN_START, plateau=GAIN_PLATEAU):
    """One tank through (code, vctrl) plateaus, the first for start and the others for plateau, from a
    kick at the start: its waveforms (tank0, source0) and the end time of each plateau."""
    codes = [code for code, _ in plateaus]
    control, ends = staircase([volts for _, volts in plateaus], start, plateau)
    sources = [staircase([vdd() if code >> bit & 1 else 0.0 for code in codes], start, plateau)[0] for bit in range(5)]
    where = subfolder(name)
    (where / f"{name}.txt").unlink(missing_ok=True)
    body = common() + banded_tank(control, sources) + bank_nodeset("xvco0") + f"""
.options method=trap
.control
save v(outp0) v(outn0) i(vctrl0)
tran {STEP:g} {ends[-1]:g} 0 {STEP:g}
let tank0 = v(outp0) - v(outn0)
let source0 = i(vctrl0)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt tank0 source0
.endc
"""
    run(name, deck(f"vco {name}", body, parents=["mmd", "cmlbias"]), (), where)
    time, vectors = measure.table(where / f"{name}.txt", ["tank0", "source0"])
    return time, vectors, ends


def early_deck(name, codes, levels, probe):
    """Frequency of each band of codes at each level, read soon after a start from the probes' state.

    One tank runs once for each point in a single ngspice session, because setting up the kit's
    devices costs more than a short run. Its start state is the probes' at the middle of the codes.
    """
    where = subfolder(name)
    points = [(code, volts) for code in codes for volts in levels]
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for index, (code, volts) in enumerate(points):
        steps += [f"alter vband{bit} dc = {vdd() if code >> bit & 1 else 0:g}" for bit in range(5)]
        steps += [f"alter vctrl0 dc = {volts:g}", f"tran {STEP:g} {EARLY_STOP:g} 0 {STEP:g}",
                  "let tank0 = v(outp0) - v(outn0)", f"wrdata point{index:02d}.txt tank0", "destroy all"]
        (where / f"point{index:02d}.txt").unlink(missing_ok=True)
    body = switched_tank(start_state(probe, float(np.mean(codes)))) + f"""
.options method=trap
.control
save v(outp0) v(outn0)
{chr(10).join(steps)}
.endc
"""
    run(name, deck(f"blocks tank {name}", body), (), where)
    found = {}
    for index, point in enumerate(points):
        try:
            time, vectors = measure.table(where / f"point{index:02d}.txt", ["tank0"])
            found[point] = float(readings(time, vectors["tank0"], [EARLY_STOP])[0])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}, band {point[0]} at {point[1]:g} V: {error}") from error
    return found


def early_readings(name, codes, levels, probe):
    """early_deck() over the codes, BANDS_PER_DECK neighbouring bands a session."""
    found = {}
    for first in range(0, len(codes), BANDS_PER_DECK):
        found.update(early_deck(f"{name}{first:02d}", codes[first:first + BANDS_PER_DECK], levels, probe))
    return found


def lock_band(frequencies, target=TARGET_HZ):
    """Band whose frequency at the grid's middle level is nearest the target."""
    middle = GRID.index(0.85)
    return int(np.argmin([abs(frequencies[code][middle] - target) for code in range(BANDS)]))


def stair_run(band, probe):
    """The lock band on a staircase of GAIN_LEVELS: its frequencies and the load on vctrl."""
    control, ends = staircase(GAIN_LEVELS, STAIR_START, STAIR_PLATEAU)
    time, vectors = run_tank_deck("stair", [(band, control)], ends[-1] + EDGE, [start_state(probe, band)])
    try:
        found = readings(time, vectors["tank0"], ends)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"staircase, band {band}: {error}") from error
    middles, loads = step_loads(time, vectors["source0"], GAIN_LEVELS, ends)
    return {"hertz": found, "middles": middles, "loads": loads}


def early_errors(grid, early, levels, settled):
    """Early readings less settled ones at the levels inside the grid, the early readings taken
    between grid points on a not-a-knot cubic spline, as the loop model takes its bands."""
    grid = np.asarray(grid, dtype=float)
    early = np.asarray(early, dtype=float)
    levels = np.asarray(levels, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if grid.size < 4 or grid.shape != early.shape or np.any(np.diff(grid) <= 0):
        raise measure.MeasureError("the early readings need a rising grid of at least four levels, one reading each")
    if levels.shape != settled.shape or not np.all(np.isfinite(early)) or not np.all(np.isfinite(settled)):
        raise measure.MeasureError("every reading must be finite, one at each level")
    inside = (levels >= grid[0]) & (levels <= grid[-1])
    if not np.any(inside):
        raise measure.MeasureError(f"no level inside the grid from {grid[0]:g} to {grid[-1]:g} V")
    return levels[inside], CubicSpline(grid, early)(levels[inside]) - settled[inside]


def grid_loads(middles, loads, grid=GRID):
    """Loads at the grid's voltages, interpolated between the step middles either side."""
    middles = np.asarray(middles, dtype=float)
    if middles.size < 2 or np.any(np.diff(middles) <= 0):
        raise measure.MeasureError("step middles must rise")
    if min(grid) < middles[0] or max(grid) > middles[-1]:
        raise measure.MeasureError(f"steps from {middles[0]:g} to {middles[-1]:g} V do not span the grid")
    return [float(value) for value in np.interp(grid, middles, loads)]


def lock_vctrl(volts, hertz, target=TARGET_HZ):
    """Control voltage at which a rising band curve meets the target, on a not-a-knot cubic spline
    through its readings, as the loop model takes its bands."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < 2 or volts.shape != hertz.shape or not np.all(np.isfinite(hertz)) or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the lock band needs finite readings at rising control voltages")
    if np.any(np.diff(hertz) <= 0):
        raise measure.MeasureError("the lock band's frequency does not rise with vctrl")
    if not hertz[0] <= target <= hertz[-1]:
        raise measure.MeasureError(f"the lock band spans {hertz[0] / 1e6:.1f} to {hertz[-1] / 1e6:.1f} MHz, "
                                   f"which misses {target / 1e6:.1f} MHz")
    roots = CubicSpline(volts, hertz).solve(target, extrapolate=False)
    roots = roots[(roots >= volts[0]) & (roots <= volts[-1])]
    if roots.size != 1:
        raise measure.MeasureError(f"the lock band's curve meets {target / 1e6:.1f} MHz {roots.size} times")
    return float(roots[0])


def main(argv):
    codes = range(BANDS)
    with Tank("bank") as tank:
        table = bank_sweep(tank, [WINDOW[0], VHOLD, WINDOW[1]])
        band = int(np.argmin([abs(table[code, VHOLD][0] - TARGET_HZ) for code in codes]))
        # the fourth point of the gain only for the lock band and its neighbours; the blocks bench
        # measures every band on a five-point grid for the tuning curves
        gain_codes = [code for code in (band - 1, band, band + 1) if 0 <= code < BANDS]
        for code in gain_codes:
            table[code, GAIN_POINT] = tank.point(code, GAIN_POINT, table[code, VHOLD][0])
    frequency = {key: value[0] for key, value in table.items()}
    capacitance, window_ends = vctrl_capacitance()

    low = np.array([frequency[code, WINDOW[0]] for code in codes])
    centre = np.array([frequency[code, VHOLD] for code in codes])
    high = np.array([frequency[code, WINDOW[1]] for code in codes])
    gains = {code: band_gain(low[code], centre[code], frequency[code, GAIN_POINT], high[code]) for code in gain_codes}

    figure("bank_low_ghz", min(low[-1], high[-1]) / 1e9)
    figure("bank_high_ghz", max(low[0], high[0]) / 1e9)
    figure("band_overlap_mhz", float(np.min(overlaps(low, high))) / 1e6)
    figure("band_step_max_mhz", float(np.max(np.abs(np.diff(centre)))) / 1e6)
    figure("vctrl_cap_ff_at_0v45", window_ends[0] * 1e15)
    figure("vctrl_cap_ff_at_1v25", window_ends[1] * 1e15)

    for code in codes:
        name = f"band{code:02d}"
        figure(f"{name}_mhz_at_0v45", low[code] / 1e6)
        figure(f"{name}_mhz_at_vhold", centre[code] / 1e6)
        figure(f"{name}_mhz_at_1v25", high[code] / 1e6)
        if code in gains:
            figure(f"{name}_gain_mhz_per_v", gains[code] / 1e6)
        figure(f"{name}_vctrl_cap_ff", capacitance[code] * 1e15)
        figure(f"{name}_reach_up_mhz", (high[code] - centre[code]) / 1e6)
        figure(f"{name}_reach_down_mhz", (centre[code] - low[code]) / 1e6)
        figure(f"{name}_swing_v", table[code, VHOLD][1])

    figure("lock_band", band)
    figure("lock_band_gain_mhz_per_v", gains[band] / 1e6)
    neighbours = [centre[code] for code in (band - 1, band + 1) if 0 <= code < BANDS]
    figure("lock_band_step_mhz", max(abs(centre[band] - other) for other in neighbours) / 1e6)
    figure("lock_band_swing_v", table[band, VHOLD][1])
    figure("vco_current_ma", table[band, VHOLD][2] * 1e3)

    margins = []
    for temp in other_temperatures():
        with Tank(f"drift_{temp:+.0f}", temp) as tank:
            margins.append(drift_margin(*(tank.frequency(band, volts) for volts in WINDOW)))
    figure("drift_margin_mhz", min(margins) / 1e6)

    # pushing at the lock point
    volts = [WINDOW[0], VHOLD, GAIN_POINT, WINDOW[1]]
    lock_volts = lock_vctrl(volts, [frequency[band, level] for level in volts])
    pushed = pushing(band, lock_volts)
    figure("pushing_vctrl_v", lock_volts)
    figure("pushing_mhz", pushed["hertz"] / 1e6)
    figure("pushing_tail_ma", pushed["tail_amps"] * 1e3)
    figure("supply_pushing_mhz_per_v", pushed["supply_hz_per_v"] / 1e6)
    figure("tail_pushing_mhz_per_pct", pushed["tail_hz_per_pct"] / 1e6)

    # stress and tail margin
    stress = stress_runs(band)
    for (code, level), (volts, _, _, margin) in stress.items():
        figure(f"device_stress_v_{point_name(code, level)}", volts)
        figure(f"tail_margin_mv_{point_name(code, level)}", margin * 1e3)
    worst = max(stress, key=lambda point: stress[point][0])
    volts, device, pair, _ = stress[worst]
    print(f"largest device stress {volts:.3f} V, {pair} of {device}, code {worst[0]} at {worst[1]:g} V", flush=True)
    figure("device_stress_v", volts)
    least = min(stress, key=lambda point: stress[point][3])
    print(f"least tail margin {stress[least][3] * 1e3:.1f} mV, code {least[0]} at {least[1]:g} V", flush=True)
    figure("tail_margin_mv", stress[least][3] * 1e3)

    # first count after power-up
    time, tail, settled = power_run(band)
    error, percent = first_count_error(time, tail, settled, pushed["tail_hz_per_pct"])
    print("first count error: the tail current's error over the count window, with the tank still, "
          "times the measured tail pushing", flush=True)
    figure("first_count_tail_error_pct", percent)
    figure("first_count_error_mhz", error / 1e6)
    band_step = max(abs(centre[band] - other) for other in neighbours)
    figure("first_count_error_fraction", abs(error) / band_step)
    return 0


def bank_sweep(tank, voltages):
    """Every band at each of voltages, from the top code down and from the lowest voltage up.

    Frequency falls as the code rises and rises with vctrl, so the point run last bounds the
    next one from below, and each run lasts only as long as that bound needs.
    """
    table = {}
    lowest = LOWEST_HZ
    for volts in voltages:
        for code in reversed(range(BANDS)):
            table[code, volts] = tank.point(code, volts, lowest)
            lowest = table[code, volts][0]
        lowest = table[BANDS - 1, volts][0]
    return table


def highest_reaching(frequency, target_hz):
    """Highest code whose frequency at vhold is at or above the target, or -1 when none is.

    Frequency falls as the code rises. Each run goes where the band step seen so far puts the
    target, among the codes not yet decided, so on the bench's bank it took three or four runs.
    """
    found = {}
    above, below = -1, BANDS
    code = BANDS // 2
    while True:
        found[code] = frequency(code, VHOLD)
        if found[code] >= target_hz:
            above = code
        else:
            below = code
        if below - above <= 1:
            return above
        nearest = sorted(found, key=lambda known: abs(found[known] - target_hz))[:2]
        step = BAND_STEP_HZ
        if len(nearest) == 2:
            slope = (found[nearest[0]] - found[nearest[1]]) / (nearest[1] - nearest[0])
            if slope > 0:
                step = slope
        crossing = nearest[0] + (found[nearest[0]] - target_hz) / step
        code = min(max(math.floor(crossing), above + 1), below - 1)


def find_lock(frequency, target_hz=TARGET_HZ):
    """lock_point's search on a function that gives the frequency of a (code, vctrl) point."""
    frequencies = {}

    def at(code, volts):
        if (code, volts) not in frequencies:
            frequencies[code, volts] = frequency(code, volts)
        return frequencies[code, volts]

    low = max(highest_reaching(at, target_hz), 0)
    band = min((code for code in (low, low + 1) if code < BANDS), key=lambda code: abs(at(code, VHOLD) - target_hz))

    def secant(guess):
        guess = min(max(guess, WINDOW[0]), WINDOW[1])
        below, above = max(WINDOW[0], guess - SLOPE_SPAN / 2), min(WINDOW[1], guess + SLOPE_SPAN / 2)
        return below, above, at(band, below), at(band, above)

    # the secant spans 0.2 V because an 8-cycle frequency reads within about 1 MHz,
    # which over a narrower span gave gains off by a factor of 8 in mismatch samples
    below, above, low_hz, high_hz = secant(VHOLD + (target_hz - at(band, VHOLD)) / GAIN_HZ_PER_V)
    if not min(low_hz, high_hz) <= target_hz <= max(low_hz, high_hz):
        ends = [at(band, volts) for volts in WINDOW]
        if not min(ends) <= target_hz <= max(ends):
            raise SimulationError(f"band {band} spans {min(ends) / 1e6:.1f} to {max(ends) / 1e6:.1f} MHz, "
                                  f"which misses {target_hz / 1e6:.1f} MHz inside the window")
        volts = [WINDOW[0], VHOLD, WINDOW[1]]
        below, above, low_hz, high_hz = secant(float(np.interp(target_hz, [at(band, v) for v in volts], volts)))
    gain = (high_hz - low_hz) / (above - below)
    vctrl = below + (target_hz - low_hz) / gain
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise SimulationError(f"band {band} reaches {target_hz / 1e6:.1f} MHz at {vctrl:.3f} V, outside the window")
    return band, vctrl, gain, {v: f for (code, v), f in frequencies.items() if code == band}


def lock_point(target_hz=TARGET_HZ):
    with Tank("lock_point") as tank:
        return find_lock(tank.frequency, target_hz)


# netlists of the tank's cells
MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
KIT = "sky130_fd_pr__"
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("s", "b"), ("d", "b"), ("g", "b"))
TWO_TERMINAL = "rclvid"
TAIL_NET = "tail"


def logical_lines(text, source):
    """Lines of a netlist with comments dropped and continuation lines joined, with the number of
    each line's first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError(f"{source}:{number}: continuation line with nothing before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line).lower()) for number, line in lines]


def element(tokens, where):
    """(name, nodes, model) of a netlist line; the model is None for a two-terminal element."""
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    if name[0] == "x" and len(positional) >= 2:
        return name, positional[:-1], positional[-1]
    if name[0] == "m" and len(positional) >= 5:
        return name, positional[:4], positional[4]
    if name[0] in TWO_TERMINAL and len(positional) >= 3:
        return name, positional[:2], None
    raise measure.MeasureError(f"{where}: cannot read the line '{' '.join(tokens)}'")


def subcircuits(text, source="netlist"):
    """Subcircuits of a netlist as {name: (ports, elements)}, each element a (name, nodes, model) triple
    in lower case. Lines outside a subcircuit are left out."""
    found = {}
    current = None
    for number, line in logical_lines(text, source):
        tokens = line.split()
        where = f"{source}:{number}"
        if tokens[0] == ".subckt":
            if current is not None or len(tokens) < 2:
                raise measure.MeasureError(f"{where}: a .subckt line inside another or without a name")
            current = (tokens[1], [token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise measure.MeasureError(f"{where}: .ends outside a subcircuit")
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            if tokens[0].startswith("."):
                raise measure.MeasureError(f"{where}: cannot read the line '{line}' inside subcircuit {current[0]}")
            current[2].append(element(tokens, where))
    if current is not None:
        raise measure.MeasureError(f"{source}: subcircuit {current[0]} has no .ends")
    return found


def instances(text):
    """Subcircuit instances of a deck's top level: {name: (nodes, model)}."""
    found = {}
    for number, line in logical_lines(text, "deck"):
        tokens = line.split()
        if tokens[0][0] == "x":
            name, nodes, model = element(tokens, f"deck:{number}")
            found[name] = (nodes, model)
    return found


def library(parents=("mmd",)):
    """Subcircuits of the sign-off netlist, and of the parent cells from cells/ that it does not hold."""
    netlist = Path(setting("netlist"))
    found = subcircuits(netlist.read_text(), str(netlist))
    for parent in parents:
        if parent not in found:
            path = ROOT / "cells" / f"{parent}.spice"
            found.update(subcircuits(path.read_text(), str(path)))
    return found


def leaves(cells, model, path, nets):
    """Kit devices under an instance of model at path whose ports sit on nets: (device, model, nets)
    triples with ngspice's names for the device and its nets."""
    if model not in cells:
        raise measure.MeasureError(f"{path}: no subcircuit {model}")
    ports, elements = cells[model]
    if len(ports) != len(nets):
        raise measure.MeasureError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
    mapping = dict(zip(ports, nets))
    found = []
    for name, nodes, inner in elements:
        if inner is None:
            continue
        here = [mapping.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
        if inner in cells:
            found += leaves(cells, inner, f"{path}.{name}", here)
        elif inner.startswith(KIT):
            found.append((f"{path}.{name}", inner, here))
        else:
            raise measure.MeasureError(f"{path}.{name}: {inner} is neither a subcircuit of the netlist nor a kit device")
    return found


def mosfets(found):
    """The 1.8 V MOSFETs of a list of leaves, as (device, model, {terminal: net})."""
    devices = []
    for name, model, nets in found:
        if model in MOSFETS:
            if len(nets) != len(TERMINALS):
                raise measure.MeasureError(f"{name}: {len(nets)} nets on a {model}")
            devices.append((name, model, dict(zip(TERMINALS, nets))))
    return devices


def tail_device(cells, path="xvco0"):
    """ngspice's name of the VCO's tail transistor, the MOSFET between the cell's tail net and vss."""
    ports, elements = cells["vco"]
    found = [(name, model) for name, nodes, model in elements
             if model in MOSFETS and sorted((nodes[0], nodes[2])) == sorted((TAIL_NET, ports[-1]))]
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} MOSFETs between {TAIL_NET} and {ports[-1]} in the VCO cell, one expected")
    name, model = found[0]
    return f"@m.{path}.{name}.m{model}"


# pushing at a point
PUSH_SETTLE = 100e-9
PUSH_READ = 100e-9
# the frequency settles after a step of either kind with a time constant of about 23 ns (typical),
# so a window read 50 ns after its step holds about 3 % of the step's unsettled part
PUSH_STEP_SETTLE = 50e-9
PUSH_FRACTION = 0.02


def push_times():
    """Times of the tail step, of the supply step and of the run's end."""
    tail = PUSH_SETTLE + PUSH_READ
    supply = tail + PUSH_STEP_SETTLE + PUSH_READ
    return tail, supply, supply + PUSH_STEP_SETTLE + PUSH_READ


def pushed_tank(band, vctrl, supply_volts):
    """One tank as banded_tank() makes it, with a current source on its tail node for the tail step and
    its meter source stepped by supply_volts for the supply step. Both steps hold to the end."""
    tail, supply, stop = push_times()
    # the band's bits come through banded_tank's sources: with the bits tied straight to the rails,
    # the operating point at the fast corner failed source stepping and fell back to a transient op
    # that ran for over ten minutes
    text = banded_tank(f"{vctrl:.6g}", [f"{vdd() if band >> bit & 1 else 0:g}" for bit in range(5)])
    meter = "vmeter0 vdd supply0 0\n"
    if text.count(meter) != 1:
        raise SimulationError("the VCO bench's tank instance has changed its meter source")
    # the meter's voltage is vdd less the VCO supply, so a rise of the supply is a negative pulse
    stepped = (f"vmeter0 vdd supply0 dc 0 pulse(0 {-supply_volts:.6g} {supply:.6g} {EDGE:g} {EDGE:g} {stop:.6g})\n"
               f"itail0 xvco0.{TAIL_NET} 0 dc 0 pulse(0 0 {tail:.6g} {EDGE:g} {EDGE:g} {stop:.6g})\n")
    return common() + text.replace(meter, stepped) + bank_nodeset("xvco0")


def window_mean(time, signal, start, stop):
    """Mean of a signal from start to stop by the trapezoid rule."""
    return measure.average_power(time, signal, 1.0, start, stop)


def push_reading(time, tank, tail, injected, supply_volts):
    """Pushing from a run of pushed_tank(): the frequency and the tail current over the last PUSH_READ
    before each step and before the end.

    tail is the tail transistor's drain current and injected the current that the tail source adds
    to it, so the tail step is the pair current's own change. The supply step is taken with the
    tail step still on.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    ends = push_times()
    if time.size < 2 or time[0] > ends[0] - PUSH_READ or time[-1] < ends[-1]:
        raise measure.MeasureError(f"the pushing run must span {(ends[0] - PUSH_READ) * 1e9:g} to {ends[-1] * 1e9:g} ns")
    edges = measure.crossings(time, tank, 0.0, "rising")
    hertz, amps = [], []
    for end in ends:
        inside = (time >= end - PUSH_READ) & (time <= end)
        if np.ptp(tank[inside]) < LEAST_SWING:
            raise measure.MeasureError(f"tank swing under {LEAST_SWING:g} V before {end * 1e9:g} ns")
        hertz.append(measure.window_frequency(edges, end - PUSH_READ, end))
        amps.append(window_mean(time, tail, end - PUSH_READ, end))
    if not amps[0] > 0:
        raise measure.MeasureError(f"tail current {amps[0]:.3g} A before the steps")
    percent = 100.0 * (amps[1] + injected - amps[0]) / amps[0]
    if not percent > 0 or supply_volts == 0:
        raise measure.MeasureError(f"the tail step ({percent:.3g} %) and the supply step ({supply_volts:g} V) must not be empty")
    return {"supply_hz_per_v": float(hertz[2] - hertz[1]) / supply_volts, "tail_hz_per_pct": float(hertz[1] - hertz[0]) / percent,
            "tail_amps": float(amps[0]), "hertz": float(hertz[0])}


def pushing(band, vctrl, where=None):
    """Supply and tail-current pushing of the tank at a band and control voltage, from one run in
    where (the bench's folder pushing by default).

    A source adds PUSH_FRACTION of the operating point's tail current to the tail node, and then
    the VCO supply steps up by PUSH_FRACTION of vdd. Each frequency is read over whole cycles in
    the last PUSH_READ before a step or the end.
    -> {"supply_hz_per_v": float, "tail_hz_per_pct": float, "tail_amps": float, "hertz": float}
    """
    tail = tail_device(library())
    supply_volts = PUSH_FRACTION * vdd()
    where = subfolder("pushing", where)
    (where / "pushing.txt").unlink(missing_ok=True)
    step, _, stop = push_times()
    with Session("pushing", deck("vco pushing", pushed_tank(band, vctrl, supply_volts), parents=["mmd", "cmlbias"]), where) as session:
        # the operating point of a one-step transient, whose .ic holds the divider's latches: a plain op
        # starts them metastable and took over 20 minutes of stepping once the DCVSL cells had keepers
        held = session.values(f"save {tail}[id]\ntran {STEP:g} {STEP:g}\nlet tailop = {tail}[id][0]\nprint tailop\ndestroy all",
                              ["tailop"])["tailop"]
        injected = PUSH_FRACTION * held
        session.command("\n".join([
            f"alter @itail0[pulse] = [ 0 {injected:.6g} {step:.6g} {EDGE:g} {EDGE:g} {stop:.6g} ]",
            f"save v(outp0) v(outn0) {tail}[id]",
            f"tran {STEP:g} {stop:.6g} {PUSH_SETTLE - 10 * EDGE:.6g} {STEP:g}",
            "let tank0 = v(outp0) - v(outn0)", f"let tailid0 = {tail}[id]",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {where / 'pushing.txt'} tank0 tailid0", "destroy all"]))
    time, vectors = measure.table(where / "pushing.txt", ["tank0", "tailid0"])
    try:
        return push_reading(time, vectors["tank0"], vectors["tailid0"], injected, supply_volts)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"pushing, band {band} at {vctrl:.4g} V: {error}") from error


# device stress and tail margin
STRESS_STOP = 32e-9
STRESS_KEEP = 5e-9
STRESS_CYCLES = 4


def stress_points(band):
    return [(code, volts) for code in (0, band, BANDS - 1) for volts in WINDOW]


def point_name(code, volts):
    return f"code{code:02d}_at_{label(volts)}"


def coupled_nets(found, nets):
    """Nets joined to any of nets through a kit capacitor."""
    coupled = set()
    for _, model, ends in found:
        if model.startswith(KIT + "cap_"):
            first, second = ends[:2]
            if first in nets and second not in nets:
                coupled.add(second)
            if second in nets and first not in nets:
                coupled.add(first)
    return coupled


def channel_group(devices, seeds, rails):
    """The seeds and every device joined to them through drains and sources, never across a rail."""
    by_net = {}
    for device in devices:
        for terminal in ("d", "s"):
            if device[2][terminal] not in rails:
                by_net.setdefault(device[2][terminal], []).append(device)
    found = {device[0]: device for device in seeds}
    waiting = list(seeds)
    while waiting:
        device = waiting.pop()
        for terminal in ("d", "s"):
            for other in by_net.get(device[2][terminal], []):
                if other[0] not in found:
                    found[other[0]] = other
                    waiting.append(other)
    return list(found.values())


def divider_input(found, tank_nets, rails):
    """MOSFETs of the divider that the tank reaches: those on the tank's nets or on nets coupled from
    them through a capacitor, and the latches joined to those through drains and sources."""
    devices = mosfets(found)
    reached = set(tank_nets) | coupled_nets(found, set(tank_nets))
    seeds = [device for device in devices if reached & set(device[2].values())]
    if not seeds:
        raise measure.MeasureError(f"no divider MOSFET on the tank nets {' '.join(sorted(tank_nets))} or on nets coupled from them")
    return channel_group(devices, seeds, rails)


def only_instance(top, model):
    names = [name for name, (_, kind) in top.items() if kind == model]
    if len(names) != 1:
        raise measure.MeasureError(f"{len(names)} instances of {model} in the deck, one expected")
    return names[0]


def port_net(cells, top, name, port):
    """The deck's net on a port of an instance."""
    nodes, model = top[name]
    ports = cells[model][0]
    if port not in ports or len(ports) != len(nodes):
        raise measure.MeasureError(f"{name}: no port {port} on {model}")
    return nodes[ports.index(port)]


def stressed_devices(text, cells):
    """Every 1.8 V MOSFET of a tank deck that the tank reaches: all of the VCO and the CML buffer, and
    the divider's input cell."""
    top = instances(text)
    devices = []
    for model in ("vco", "cmlbuf"):
        name = only_instance(top, model)
        devices += mosfets(leaves(cells, model, name, top[name][0]))
    vco_name, divider = only_instance(top, "vco"), only_instance(top, "mmd")
    tank = {port_net(cells, top, vco_name, port) for port in ("outp", "outn")}
    rails = {"0", *(port_net(cells, top, divider, port) for port in ("vdd", "vss"))}
    devices += divider_input(leaves(cells, "mmd", divider, top[divider][0]), tank, rails)
    if not devices:
        raise measure.MeasureError("no MOSFET found for the stress check")
    return devices


def last_cycles(time, tank, count=STRESS_CYCLES):
    """Samples of the last count whole cycles of the tank, between rising zero crossings."""
    time = np.asarray(time, dtype=float)
    edges = measure.crossings(time, tank, 0.0, "rising")
    if edges.size < count + 1:
        raise measure.MeasureError(f"{edges.size} rising tank crossings, {count + 1} needed for {count} whole cycles")
    inside = (time >= edges[-count - 1]) & (time <= edges[-1])
    if np.count_nonzero(inside) < 2 * count:
        raise measure.MeasureError("too few samples in the last cycles")
    return inside


def net_samples(vectors, net):
    if net == "0":
        return 0.0
    if net not in vectors:
        raise measure.MeasureError(f"no vector for net {net}")
    samples = np.asarray(vectors[net], dtype=float)
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError(f"net {net} has no finite samples")
    return samples


def device_stress(devices, vectors):
    """Largest voltage across any pair of terminals of any device: (volts, device, pair).

    vectors maps each net to its samples over the window; ground needs none.
    """
    if not devices:
        raise measure.MeasureError("no devices to check for stress")
    worst = None
    for name, _, terminals in devices:
        for first, second in PAIRS:
            volts = float(np.max(np.abs(net_samples(vectors, terminals[first]) - net_samples(vectors, terminals[second]))))
            if worst is None or volts > worst[0]:
                worst = (volts, name, f"{first}-{second}")
    return worst


def cycle_mean(time, signal, inside):
    """Mean of a signal over the span of the samples inside, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)[inside]
    return window_mean(time, np.asarray(signal, dtype=float)[inside], time[0], time[-1])


def stress_deck():
    return common() + banded_tank(f"{VHOLD:g}", ["0"] * 5) + bank_nodeset("xvco0") + ".options method=trap\n"


def stress_runs(band):
    """Device stress and tail margin over the last whole cycles of a run at each stress point, one
    session: {(code, vctrl): (stress volts, device, pair, margin volts)}."""
    cells = library()
    body = stress_deck()
    devices = stressed_devices(body, cells)
    tail = tail_device(cells)
    nets = sorted({net for _, _, terminals in devices for net in terminals.values()} - {"0"})
    names = ["tank0", "margin0", *(f"net{index}" for index in range(len(nets)))]
    saves = [f"v({net})" for net in ("outp0", "outn0", *nets)] + [f"{tail}[vds]", f"{tail}[vdsat]"]
    lets = ["let tank0 = v(outp0) - v(outn0)", f"let margin0 = {tail}[vds] - {tail}[vdsat]"]
    lets += [f"let net{index} = v({net})" for index, net in enumerate(nets)]
    where = subfolder("stress")
    found = {}
    with Session("stress", deck("vco stress", body, parents=["mmd", "cmlbias"]), where) as session:
        session.command("\n".join(["save " + " ".join(saves[first:first + 8]) for first in range(0, len(saves), 8)]
                                  + ["set wr_singlescale", "set wr_vecnames"]))
        for code, volts in stress_points(band):
            data = where / f"{point_name(code, volts)}.txt"
            data.unlink(missing_ok=True)
            session.command("\n".join([
                *(f"alter vband{bit} dc = {vdd() if code >> bit & 1 else 0:g}" for bit in range(5)),
                f"alter vctrl0 dc = {volts:g}", f"tran {STEP:g} {STRESS_STOP:g} {STRESS_STOP - STRESS_KEEP:g} {STEP:g}",
                *lets, f"wrdata {data} {' '.join(names)}", "destroy all"]))
            try:
                time, vectors = measure.table(data, names)
                inside = last_cycles(time, vectors["tank0"])
                windowed = {net: vectors[f"net{index}"][inside] for index, net in enumerate(nets)}
                found[code, volts] = (*device_stress(devices, windowed), cycle_mean(time, vectors["margin0"], inside))
            except measure.MeasureError as error:
                raise measure.MeasureError(f"stress, code {code} at {volts:g} V: {error}") from error
    return found


# first count of the band search after power-up
POWER_FALL = 10e-9
COUNT_DELAY = 2e-6
COUNT_LENGTH = 2.56e-6
POWER_STEP = 10e-9
QUIET_SWING = 0.01


def powered_tank(band):
    """The lock band's tank at vhold with its quiet port low, no kick and no divider, and the bias
    cell's pd falling at POWER_FALL."""
    text = instance(0, band, f"{VHOLD:g}", quiet="0")
    quiet = "nbias 0 outp0"
    # the divider runs free while its clock is still, which held this run to steps of about 0.1 ns and
    # 300 CPU seconds at typical, and the tail current over the count window came within 1e-6 of its
    # settled value with the divider as without it (typical, lock band)
    dropped = ("ikick0 ", "xdiv0 ", "cdiv0 ", ".ic v(xdiv0.")
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(dropped)]
    if text.count(quiet) != 1 or len(lines) - len(kept) != len(dropped):
        raise SimulationError("the VCO bench's tank instance has changed its quiet port, its kick or its divider")
    bench = common()
    if bench.count("vpd pdsource 0 0\n") != 1:
        raise SimulationError("the VCO bench's bias cell has changed its pd source")
    down = f"vpd pdsource 0 dc 0 pulse({vdd():g} 0 {POWER_FALL:g} {EDGE:g} {EDGE:g} 1)\n"
    return bench.replace("vpd pdsource 0 0\n", down) + "\n".join(kept) + "\n" + bank_nodeset("xvco0")


def first_count_error(time, tail, settled_amps, tail_hz_per_pct, start=POWER_FALL + COUNT_DELAY, length=COUNT_LENGTH):
    """Frequency error of the first count window from its mean tail current: (hertz, percent of tail current)."""
    if not settled_amps > 0:
        raise measure.MeasureError(f"settled tail current {settled_amps:.3g} A")
    percent = 100.0 * (window_mean(time, tail, start, start + length) / settled_amps - 1.0)
    return tail_hz_per_pct * percent, percent


def still_tank(time, tank, least=QUIET_SWING):
    """Raise when the tank oscillates, which a power-up run in coarse steps cannot follow."""
    swing = float(np.max(np.abs(np.asarray(tank, dtype=float))))
    if not swing < least:
        raise measure.MeasureError(f"the tank reached {swing:.3g} V differential in the power-up run, {least:g} V at most")


def power_run(band):
    """Tail current of the lock band's tank through power-up with the tank still, and its settled
    value from the operating point with pd low."""
    tail = tail_device(library())
    where = subfolder("power_up")
    (where / "power_up.txt").unlink(missing_ok=True)
    stop = POWER_FALL + COUNT_DELAY + COUNT_LENGTH
    with Session("power_up", deck("vco power-up", powered_tank(band)), where) as session:
        settled = session.values(f"op\nlet tailop = {tail}[id]\nprint tailop\ndestroy all", ["tailop"])["tailop"]
        session.command("\n".join([
            f"save v(outp0) v(outn0) {tail}[id]", f"tran 1n {stop:g} 0 {POWER_STEP:g}",
            "let tank0 = v(outp0) - v(outn0)", f"let tailid0 = {tail}[id]",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {where / 'power_up.txt'} tank0 tailid0", "destroy all"]))
    time, vectors = measure.table(where / "power_up.txt", ["tank0", "tailid0"])
    still_tank(time, vectors["tank0"])
    return time, vectors["tailid0"], settled
