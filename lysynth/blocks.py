"""Every block parameter that the loop model takes, measured at the current corner, and the model's figures.

pump_currents(), pulse_timing() and filter_values() also serve the loop bench.
"""

import json
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure
from .divider import chain_delay
from .loop import window_frequency
from .pump import gate_skew, pulse_widths, worst
from .spice import SimulationError, deck, divider_ic, figure, folder, run, setting, vdd
from .vco import BANDS, LEAST_SWING, STEP as TANK_STEP, TARGET_HZ, WINDOW, bits, common, instance

WORKERS = 2

# pump
SWITCHES = ("up", "upb", "dn", "dnb")
STATES = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0), "off": (0, 1, 0, 1)}
SWEEP = (0.35, 1.35, 0.05)
SAMPLES = 10

# pfd at aligned inputs
REFERENCE_HZ = 100e6
PULSE_CYCLES = 5
PULSE_MEASURED = 3
PULSE_STEP = 10e-12
SKEW_TOLERANCE = 1e-9

# filter, read at two frequencies
LOW_HZ = 1e6
HIGH_HZ = 100e6

# bank: probes at three bands, then every band and level read soon after a start from the probes'
# common mode and tail voltage
GRID = (0.45, 0.65, 0.85, 1.05, 1.25)
PROBE_BANDS = (0, 16, 31)
PROBE_LEVEL = 0.85
PROBE_STOP = 60e-9
EARLY_STOP = 4.5e-9
READ = 2.5e-9
EDGE = 100e-12
BANDS_PER_DECK = 1

# lock band: a finer staircase for the gain and the load on vctrl, and finer early readings in the
# lock band and its neighbours
DENSE = tuple(round(0.35 + 0.1 * k, 2) for k in range(11))
STAIR_START = 40e-9
STAIR_PLATEAU = 15e-9
NEIGHBOURS = 1

# divider delay on the fully loaded tank
DIVIDER_WORD = (0, 0, 0, 1)
DELAY_STOP = 33e-9
DELAY_FROM = 12e-9
DELAY_VECTORS = ("tank", "first", "clock3", "third", "div")


def place(name, where=None):
    path = Path(where) if where else folder() / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against names."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise measure.MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: NaN or infinite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def label(volts):
    return f"{volts:.2f}".replace(".", "v")


# pump

def drive(state):
    return "\n".join(f"alter v{name}source dc = {level * vdd():g}" for name, level in zip(SWITCHES, STATES[state]))


def pump_body(sweep):
    """Bias cell and pump with kit buffers on the switch inputs and out held by a source.

    The buffers come after the pump, so that a mismatch sample draws the bias and pump devices in the
    pump bench's order.
    """
    low, high, step = SWEEP
    steps = [drive("up"), "op", "let upheld = i(vforce)", "print upheld",
             drive("down"), "op", "let downheld = -i(vforce)", "print downheld"]
    if sweep:
        steps += ["set wr_singlescale", "set wr_vecnames"]
        for state in STATES:
            steps += [drive(state), f"dc vforce {low:g} {high + step / 2:g} {step:g}", f"wrdata pump_{state}.txt i(vforce)"]
    drivers = "\n".join(f"v{name}source {name}source 0 0\nr{name} {name}source {name}in 100\n"
                        f"x{name}buf {name}in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in SWITCHES)
    lines = "\n".join(steps)
    return f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd nbias pbias vhold vdd 0 bias
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
vmirror mirror 0 0.9
xmirror mirror nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vforce out 0 0.85
xcp up upb dn dnb high low vhold nbias pbias out vdd 0 chargepump

{drivers}

.control
op
let bias = -i(vmirror)
let vh = v(vhold)
print bias
print vh
set held = $&vh
alter vforce dc = $held
{lines}
.endc
"""


def pump_currents(where=None):
    """The pump's currents against its output voltage at the corner, in A (up and down as magnitudes,
    leakage with both switches off, positive into the filter), with vhold, the bias current and the
    up and down currents at vhold."""
    where = place("pump", where)
    for state in STATES:
        (where / f"pump_{state}.txt").unlink(missing_ok=True)
    values = run("pump", deck("blocks pump", pump_body(True), cells=["conb_1", "buf_2"]),
                 ["bias", "vh", "upheld", "downheld"], where)
    low, high, step = SWEEP
    expected = np.round(np.arange(low, high + step / 2, step), 6)
    curves = {}
    for state, sign in (("up", 1.0), ("down", -1.0), ("off", 1.0)):
        table = read_table(where / f"pump_{state}.txt", ["v-sweep", "i(vforce)"])
        if table["v-sweep"].shape != expected.shape or not np.allclose(table["v-sweep"], expected, atol=1e-9):
            raise measure.MeasureError(f"pump_{state}.txt: the sweep is not {low:g} to {high:g} V in {step:g} V")
        curves[state] = sign * table["i(vforce)"]
    return {"vctrl": expected.tolist(), "up": curves["up"].tolist(), "down": curves["down"].tolist(),
            "leakage": curves["off"].tolist(), "vhold": values["vh"], "bias": values["bias"],
            "up_held": values["upheld"], "down_held": values["downheld"]}


def mismatch_fraction(up, down):
    """Signed (up - down) / mean."""
    if not (np.isfinite(up) and np.isfinite(down) and up > 0 and down > 0):
        raise measure.MeasureError(f"pump currents {up!r} and {down!r} A must both be positive")
    return (up - down) / (0.5 * (up + down))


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


def mismatch_sample(seed):
    """Signed up/down mismatch at vhold of the pump in one fixed-seed mismatch sample."""
    where = place(f"sample{seed}")
    header = where / "header.spice"
    header.write_text(sample_header(Path(setting("header")).read_text(), seed))
    text = deck(f"blocks pump sample {seed}", pump_body(False), cells=["conb_1", "buf_2"])
    original = f'.include "{setting("header")}"'
    if original not in text:
        raise SimulationError("the deck does not include the corner's header")
    values = run("pump", text.replace(original, f'.include "{header}"'), ["upheld", "downheld"], where)
    return mismatch_fraction(values["upheld"], values["downheld"])


# pfd at aligned inputs

def pulse_body(stop):
    period = 1 / REFERENCE_HZ
    return f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd nbias pbias vhold vdd 0 bias
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
vref refsource 0 pulse(0 {{vdd}} 1n 80p 80p {period / 2 - 80e-12:.4g} {period:.4g})
vdiv divsource 0 pulse(0 {{vdd}} 1n 80p 80p {period / 2 - 80e-12:.4g} {period:.4g})
rref refsource refin 100
rdiv divsource divin 100
xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdivbuf divin 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

xpfd ref div high up upb dn dnb vdd 0 pfd
xcp up upb dn dnb high low vhold nbias pbias pumpout vdd 0 chargepump
vsense pumpout in 0
xlf in vctrl vdd 0 loopfilter

* the varactors load vctrl with the tank off, as in the pump bench
xvco vctrl 0 0 0 0 0 0 outp outn vdd 0 vco
xcoil outp outn centre vdd 0 coil

.ic v(in)=0.85 v(vctrl)=0.85 v(xlf.zero)=0.85 v(xcp.dump)=0.85
.options method=trap
.control
tran {PULSE_STEP:g} {stop:g} 0 {PULSE_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(upb) v(dn) i(vsense)
.endc
"""


def switch_timing(time, up_gate, down_gate, level, start, stop):
    """Median on-times of the up switch (its pmos gate low) and the down switch (its nmos gate high),
    and the median turn-on and turn-off skews, up minus down, for pulses from start to stop."""
    inverted = 2 * level - np.asarray(up_gate, dtype=float)
    up_widths = pulse_widths(time, inverted, level, start)
    down_widths = pulse_widths(time, down_gate, level, start)
    up_widths = up_widths[:PULSE_MEASURED]
    down_widths = down_widths[:PULSE_MEASURED]
    if up_widths.size < PULSE_MEASURED or down_widths.size < PULSE_MEASURED:
        raise measure.MeasureError(f"{up_widths.size} up and {down_widths.size} down pulses, {PULSE_MEASURED} needed")
    on, off = gate_skew(time, up_gate, down_gate, level, start, stop, SKEW_TOLERANCE)
    return float(np.median(up_widths)), float(np.median(down_widths)), on, off


def aligned_charge(time, current, start, stop, period):
    """Mean charge a reference period that the pump delivers from start to stop."""
    return measure.average_power(time, current, 1.0, start, stop) * period


def pulse_timing(where=None):
    """Reset pulse, switch skews and the charge a cycle at aligned ref and div, PFD driving the pump."""
    where = place("pulse", where)
    period = 1 / REFERENCE_HZ
    stop = PULSE_CYCLES * period + 1e-9
    (where / "pulse.txt").unlink(missing_ok=True)
    run("pulse", deck("blocks pfd and pump at aligned inputs", pulse_body(stop), cells=["conb_1", "buf_2"]), (), where)
    time, vectors = measure.table(where / "pulse.txt", ["v(upb)", "v(dn)", "i(vsense)"])
    first = 1e-9 + (PULSE_CYCLES - PULSE_MEASURED) * period
    start, end = first - period / 2, first + (PULSE_MEASURED - 0.5) * period
    up, down, on, off = switch_timing(time, vectors["v(upb)"], vectors["v(dn)"], vdd() / 2, start, end)
    charge = aligned_charge(time, vectors["i(vsense)"], start, end, period)
    return {"up_width": up, "down_width": down, "reset": 0.5 * (up + down), "skew": on, "skew_off": off,
            "charge": charge}


# filter

def filter_body():
    return """
va va 0 dc 0.85 ac 1
xla ina va vdd 0 loopfilter
vaheld ina 0 dc 0.85
vb inb 0 dc 0.85 ac 1
xlb inb vb vdd 0 loopfilter
vbheld vb 0 dc 0.85
vdd vdd 0 {vdd}
.control
""" + "\n".join(f"""ac lin 1 {hertz:g} {hertz:g}
let {tag}r3 = real(i(vaheld))
let {tag}ai = imag(-i(va) - i(vaheld))
let {tag}bre = real(-i(vb) - i(vbheld))
let {tag}bim = imag(-i(vb) - i(vbheld))
let {tag}r3b = real(i(vbheld))
let {tag}zre = real(1 / v(xlb.zero) - 1)
let {tag}zim = imag(1 / v(xlb.zero) - 1)
print {tag}r3 {tag}ai {tag}bre {tag}bim {tag}r3b {tag}zre {tag}zim""" for tag, hertz in (("lo", LOW_HZ), ("hi", HIGH_HZ))) + """
.endc
"""


FILTER_MEASURES = [f"{tag}{name}" for tag in ("lo", "hi") for name in ("r3", "ai", "bre", "bim", "r3b", "zre", "zim")]


def solve_filter(values):
    """R1, C1, C2, R3 and C3 from the two AC tests of the filter.

    Test A drives vctrl with in held, so the holding source carries the R3 current alone and the
    driving source adds the C3 current. Test B drives in with vctrl held, and the R3 current is taken
    from the driving source's: the zero node gives the R1 C1 time constant, the real part of what is
    left gives C1 at the low frequency, and at the high frequency its imaginary part less the R1 C1
    branch's is C2's.
    """
    results = {}
    for tag, hertz in (("lo", LOW_HZ), ("hi", HIGH_HZ)):
        omega = 2 * np.pi * hertz
        item = {name: values[f"{tag}{name}"] for name in ("r3", "ai", "bre", "bim", "r3b", "zre", "zim")}
        if not (item["r3"] > 0 and item["r3b"] > 0):
            raise measure.MeasureError(f"R3 current of {item['r3']:g} and {item['r3b']:g} A at {hertz:g} Hz")
        if abs(item["r3b"] - item["r3"]) > 1e-3 * item["r3"]:
            raise measure.MeasureError("the two tests disagree on R3")
        results[tag] = (omega, item)
    omega, low = results["lo"]
    tau = low["zim"] / omega
    branch = low["bre"]
    if not (tau > 0 and branch > 0):
        raise measure.MeasureError(f"R1 C1 time constant {tau:g} s, branch conductance {branch:g} S")
    c1 = branch * (1 + (omega * tau) ** 2) / (omega ** 2 * tau)
    r1 = tau / c1
    omega, high = results["hi"]
    branch_imag = (1 / complex(r1, -1 / (omega * c1))).imag
    c2 = (high["bim"] - branch_imag) / omega
    c3 = high["ai"] / omega
    r3 = 1 / low["r3"]
    for name, value in (("c2", c2), ("c3", c3)):
        if not value > 0:
            raise measure.MeasureError(f"{name} measured as {value:g} F")
    return {"r1": float(r1), "c1": float(c1), "c2": float(c2), "r3": float(r3), "c3": float(c3)}


def filter_values(where=None):
    """The loop filter's R1, C1, C2, R3 and C3 as simulated at the corner, in ohm and F."""
    where = place("filter", where)
    values = run("filter", deck("blocks loop filter", filter_body()), FILTER_MEASURES, where)
    return solve_filter(values)


# bank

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
        found.append(window_frequency(edges, end - read, end))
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
    body = common() + "".join(instance(k, code, control) for k, (code, control) in enumerate(controls))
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
tran {TANK_STEP:g} {stop:g} 0 {TANK_STEP:g}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(names)}
.endc
"""
    return deck(f"blocks tanks {name}", body), names


def run_tank_deck(name, controls, stop, states=None):
    where = place(name)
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


def switched_tank(state):
    """One tank whose band bits and control voltage are sources, so that a session can alter them between runs."""
    fixed = f"xvco0 vctrl0 {' '.join(bits(0))} nbias"
    text = instance(0, 0, "0.85")
    if text.count(fixed) != 1:
        raise SimulationError("the VCO bench's tank instance has changed its band ports")
    text = text.replace(fixed, f"xvco0 vctrl0 {' '.join(f'band{bit}' for bit in range(5))} nbias")
    sources = "".join(f"vband{bit} band{bit} 0 0\n" for bit in range(5))
    return common() + sources + text + preset(0, state)


def early_deck(name, codes, levels, probe):
    """Frequency of each band of codes at each level, read soon after a start from the probes' state.

    One tank runs once for each point in a single ngspice session, because setting up the kit's
    devices costs more than a short run. Its start state is the probes' at the middle of the codes.
    """
    where = place(name)
    points = [(code, volts) for code in codes for volts in levels]
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for index, (code, volts) in enumerate(points):
        steps += [f"alter vband{bit} dc = {vdd() if code >> bit & 1 else 0:g}" for bit in range(5)]
        steps += [f"alter vctrl0 dc = {volts:g}", f"tran {TANK_STEP:g} {EARLY_STOP:g} 0 {TANK_STEP:g}",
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


def early_points(runs, name, codes, levels, probe):
    return [runs.submit(early_deck, f"{name}{first:02d}", codes[first:first + BANDS_PER_DECK], levels, probe)
            for first in range(0, len(codes), BANDS_PER_DECK)]


def lock_band(frequencies, target=TARGET_HZ):
    """Band whose frequency at the grid's middle level is nearest the target."""
    middle = GRID.index(0.85)
    return int(np.argmin([abs(frequencies[code][middle] - target) for code in range(BANDS)]))


def stair_run(band, probe):
    """The lock band on the finer staircase: its frequencies and the load on vctrl."""
    control, ends = staircase(DENSE, STAIR_START, STAIR_PLATEAU)
    time, vectors = run_tank_deck("stair", [(band, control)], ends[-1] + EDGE, [start_state(probe, band)])
    try:
        found = readings(time, vectors["tank0"], ends)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"staircase, band {band}: {error}") from error
    middles, loads = step_loads(time, vectors["source0"], DENSE, ends)
    return {"hertz": found, "middles": middles, "loads": loads}


def grid_loads(middles, loads, grid=GRID):
    """Loads at the grid's voltages, interpolated between the step middles either side."""
    middles = np.asarray(middles, dtype=float)
    if middles.size < 2 or np.any(np.diff(middles) <= 0):
        raise measure.MeasureError("step middles must rise")
    if min(grid) < middles[0] or max(grid) > middles[-1]:
        raise measure.MeasureError(f"steps from {middles[0]:g} to {middles[-1]:g} V do not span the grid")
    return [float(value) for value in np.interp(grid, middles, loads)]


def delay_body(band, vctrl, stop):
    word = " ".join(f"p{bit}" for bit in range(4))
    ties = "\n".join(f"rp{bit} {'tiehi' if level else 'tielo'} p{bit} 10" for bit, level in enumerate(DIVIDER_WORD))
    return f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
xtie 0 0 vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1
{ties}
vcontrol control 0 {vctrl:g}
rcontrol control vctrl 100
xvco vctrl {' '.join(bits(band))} nbias outp outn vdd 0 vco
xcoil outp outn ct vdd 0 coil
xmmd outp outn {word} div nbias vdd 0 mmd
{divider_ic("xmmd")}
xpfd tielo div tielo up upb dn dnb vdd 0 pfd
xcml outp outn bufp bufn nbias vdd 0 cmlbuf
xtspc bufp bufn half vdd 0 tspc2
xout half tiehi clk_out vdd 0 outbuf
cload clk_out 0 200f
ikick outn outp pulse(0 10m 20p 50p 50p 150p 1)
.options method=trap
.control
save v(outp) v(outn) v(div) v(xmmd.out1p) v(xmmd.out1n) v(xmmd.clk3) v(xmmd.out3)
tran {TANK_STEP:g} {stop:g} 0 {TANK_STEP:g}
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
    where = place("delay", where)
    (where / "delay.txt").unlink(missing_ok=True)
    run("delay", deck("blocks divider delay", delay_body(band, vctrl, DELAY_STOP), parents=["mmd"], cells=["conb_1"]),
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


# noise and model

def noise_section(band, vctrl):
    """The noise figures from lysynth.noise at the lock point, or None while that module is not in the tree."""
    try:
        from . import noise
    except ModuleNotFoundError as error:
        if error.name != f"{__package__}.noise":
            raise
        return None
    return noise.measure(band, vctrl)


def model_figures(plant):
    from model import linear, search, spectrum
    from model import noise as model_noise
    from model.modulator import SPREAD
    from model.plant import Plant, PlantError

    try:
        loaded = Plant.from_dict(plant)
    except PlantError as error:
        if "noise" in plant or "noise" not in str(error):
            raise
        print(f"model: not run, because it takes no plant file without a noise section ({error})", flush=True)
        return
    for name, reference_hz, ratio in (("int", 100e6, 24), ("frac", 90e6, 80 / 3)):
        peaking, volts, band = linear.worst_peaking(loaded, reference_hz, ratio)
        figure(f"peaking_{name}_db", peaking)
        figure(f"peaking_{name}_band", band)
        figure(f"peaking_{name}_vctrl", volts)

    if "noise" in plant:
        total, shares = model_noise.jitter(loaded)
        figure("jitter_ps", total)
        for source, value in shares.items():
            figure(f"jitter_share_{source}_ps", value)

    cases = spectrum.frac_spur_cases(loaded)
    for case, (level, offset, _) in cases.items():
        figure(f"frac_spur_{case}_dbc", level)
        figure(f"frac_spur_{case}_offset_mhz", offset / 1e6)
    figure("frac_spur_dbc", max(case[0] for case in cases.values()))
    spread, top = spectrum.spread_ppm(loaded)
    figure("spread_ppm", spread)
    figure("spread_top_ppm", top)
    figure("peak_reduction_db", spectrum.peak_reduction_db(loaded))
    start = search.cold_start(loaded, SPREAD)
    figure("cold_start_us", start.total_us)
    figure("cold_start_band", start.band)


# bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_pump(pump, pulses, benched, samples, filter_parts):
    figure("bias_ua", pump["bias"] * 1e6)
    figure("vhold_v", pump["vhold"])
    figure("icp_up_ua", pump["up_held"] * 1e6)
    figure("icp_down_ua", pump["down_held"] * 1e6)
    for volts, up, down, leakage in zip(pump["vctrl"], pump["up"], pump["down"], pump["leakage"]):
        figure(f"pump_up_ua_at_{label(volts)}", up * 1e6)
        figure(f"pump_down_ua_at_{label(volts)}", down * 1e6)
        figure(f"pump_leakage_na_at_{label(volts)}", leakage * 1e9)
    figure("mismatch_pct", benched * 100)
    for seed, value in enumerate(samples, start=1):
        figure(f"mismatch_sample{seed}_pct", value * 100)
    figure("mismatch_worst_sample_pct", worst(samples) * 100)
    figure("up_switch_on_ps", pulses["up_width"] * 1e12)
    figure("down_switch_on_ps", pulses["down_width"] * 1e12)
    figure("reset_ps", pulses["reset"] * 1e12)
    figure("skew_ps", pulses["skew"] * 1e12)
    figure("skew_off_ps", pulses["skew_off"] * 1e12)
    figure("aligned_charge_fc", pulses["charge"] * 1e15)
    figure("r1_kohm", filter_parts["r1"] / 1e3)
    figure("c1_pf", filter_parts["c1"] * 1e12)
    figure("c2_pf", filter_parts["c2"] * 1e12)
    figure("r3_kohm", filter_parts["r3"] / 1e3)
    figure("c3_pf", filter_parts["c3"] * 1e12)


def print_bank(frequencies, dense, probe, band, stair, loads, delay):
    for code in range(BANDS):
        for volts, hertz in zip(GRID, frequencies[code]):
            figure(f"band{code:02d}_mhz_at_{label(volts)}", hertz / 1e6)
    figure("lock_band", band)
    for code, found in dense.items():
        for volts, hertz in zip(DENSE, found):
            figure(f"dense{code:02d}_mhz_at_{label(volts)}", hertz / 1e6)
    for volts, hertz in zip(DENSE, stair["hertz"]):
        figure(f"lock_mhz_at_{label(volts)}", hertz / 1e6)
    gains = np.diff(stair["hertz"]) / np.diff(DENSE)
    for volts, gain in zip(stair["middles"], gains):
        figure(f"lock_gain_mhz_per_v_at_{label(volts)}", gain / 1e6)
    for volts, load in zip(stair["middles"], stair["loads"]):
        figure(f"vctrl_load_pf_at_{label(volts)}", load * 1e12)
    for volts, load in zip(GRID, loads):
        figure(f"plant_load_pf_at_{label(volts)}", load * 1e12)

    # early readings against the probes and the lock band's staircase
    for code, found in probe.items():
        figure(f"early_error{code:02d}_mhz_at_{label(PROBE_LEVEL)}", (frequencies[code][GRID.index(PROBE_LEVEL)] - found["hertz"]) / 1e6)
    for volts, error in zip(DENSE, dense[band] - stair["hertz"]):
        figure(f"early_error{band:02d}_mhz_at_{label(volts)}", error / 1e6)
    figure("divider_delay_ps", delay * 1e12)


def lock_vctrl(volts, hertz, target=TARGET_HZ):
    """Control voltage at which a rising frequency curve meets the target, by linear interpolation."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if np.any(np.diff(hertz) <= 0):
        raise measure.MeasureError("the lock band's frequency does not rise with vctrl")
    if not hertz[0] <= target <= hertz[-1]:
        raise measure.MeasureError(f"the lock band spans {hertz[0] / 1e6:.1f} to {hertz[-1] / 1e6:.1f} MHz, "
                                   f"which misses {target / 1e6:.1f} MHz")
    return float(np.interp(target, hertz, volts))


def main(argv):
    start = cpu_seconds()

    # two ngspice runs at a time, each in its own folder
    runs = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        probe_jobs = {code: runs.submit(probe_run, code) for code in PROBE_BANDS}
        pump_job = runs.submit(pump_currents)
        pulse_job = runs.submit(pulse_timing)
        filter_job = runs.submit(filter_values)
        sample_jobs = [runs.submit(mismatch_sample, seed) for seed in range(1, SAMPLES + 1)]

        probe = {code: job.result() for code, job in probe_jobs.items()}
        early = {}
        for job in early_points(runs, "early", list(range(BANDS)), GRID, probe):
            early.update(job.result())
        frequencies = {code: np.array([early[code, volts] for volts in GRID]) for code in range(BANDS)}
        band = lock_band(frequencies)
        codes = [code for code in range(band - NEIGHBOURS, band + NEIGHBOURS + 1) if 0 <= code < BANDS]
        stair_job = runs.submit(stair_run, band, probe)
        delay_job = runs.submit(divider_delay, band, PROBE_LEVEL)
        finer = [volts for volts in DENSE if volts not in GRID]
        for job in early_points(runs, "dense", codes, finer, probe):
            early.update(job.result())
        dense = {code: np.array([early[code, volts] for volts in DENSE]) for code in codes}

        pump = pump_job.result()
        pulses = pulse_job.result()
        filter_parts = filter_job.result()
        samples = [job.result() for job in sample_jobs]
        stair = stair_job.result()
        delay = delay_job.result()
    finally:
        runs.shutdown(cancel_futures=True)

    benched = mismatch_fraction(pump["up_held"], pump["down_held"])
    print_pump(pump, pulses, benched, samples, filter_parts)
    loads = grid_loads(stair["middles"], stair["loads"])
    print_bank(frequencies, dense, probe, band, stair, loads, delay)
    volts = lock_vctrl(DENSE, dense[band])
    figure("lock_vctrl_v", volts)
    figure("blocks_cpu_seconds", cpu_seconds() - start)

    plant = {
        "corner": setting("corner"), "vdd": vdd(), "temp": float(setting("temp")),
        "filter": filter_parts,
        "pump": {key: pump[key] for key in ("vctrl", "up", "down", "leakage")},
        "pulse": {"reset": pulses["reset"], "skew": pulses["skew"]},
        "mismatch": {"benched": benched, "worst_sample": worst(samples), "samples": samples},
        "vco": {"vctrl": list(GRID), "frequency": [frequencies[code].tolist() for code in range(BANDS)],
                "load": loads},
        "vhold": pump["vhold"], "window": list(WINDOW), "divider_delay": delay,
    }
    before = cpu_seconds()
    noise = noise_section(band, volts)
    if noise is None:
        print("noise: lysynth.noise is not in the tree, so the plant file has no noise section and jitter is not estimated",
              flush=True)
    else:
        plant["noise"] = noise
        figure("noise_cpu_seconds", cpu_seconds() - before)
    path = folder() / "plant.json"
    path.write_text(json.dumps(plant, indent=1) + "\n")
    print(f"plant file: {path}", flush=True)

    before = cpu_seconds()
    model_figures(plant)
    figure("model_cpu_seconds", cpu_seconds() - before)
    figure("cpu_seconds", cpu_seconds() - start)
    return 0
