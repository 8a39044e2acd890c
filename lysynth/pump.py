"""PFD, charge pump and loop filter bench, in lock at 100 MHz with the VCO's gain at its lock band."""

import math

import numpy as np

from model.plant import CHARGE_RATIOS

from . import measure
from .spice import SimulationError, deck, figure, folder, label, run, subfolder, vdd
from .vco import bank_nodeset, bits, lock_point

REFERENCE_HZ = 100e6

# the tone over cycles 15 to 20 read within 0.01 dB of that over cycles 20 to 40, at the three
# corners and in ten mismatch samples, while over cycles 10 to 20 it was 0.18 dB off at fast
CYCLES = 20
SPUR_CYCLES = 5
SAMPLES_PER_CYCLE = 200
STEP = 20e-12
WINDOW_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
PROBE_HZ = 100e6
SKEW_TOLERANCE = 1e-9
DIVIDE_BY_TWO_DB = 20 * math.log10(2)


def tone_amplitude(time, signal, frequency, cycles):
    """Peak amplitude of the component at frequency over the last cycles periods, after removing a linear drift."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise measure.MeasureError("time and signal must be flat vectors of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    if not frequency > 0 or cycles < 1:
        raise measure.MeasureError(f"no tone at {frequency:g} Hz over {cycles} cycles")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise measure.MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than {cycles} cycles")
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * frequency)
    values = np.interp(grid, time, signal)

    # drift from the cycle means, which every harmonic of the tone leaves alone
    means = values.reshape(cycles, SAMPLES_PER_CYCLE).mean(axis=1)
    centres = grid.reshape(cycles, SAMPLES_PER_CYCLE).mean(axis=1)
    values = values - np.polyval(np.polyfit(centres - start, means, 1), grid - start)

    return float(2 * abs(np.mean(values * np.exp(-2j * np.pi * frequency * (grid - start)))))


def reference_spur(amplitude, gain, frequency=REFERENCE_HZ):
    """Reference sideband in dBc at the divided-by-two output, from the control-voltage tone as narrowband FM."""
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise measure.MeasureError(f"control-voltage tone of {amplitude!r} V cannot give a spur")
    if not (np.isfinite(gain) and gain > 0):
        raise measure.MeasureError(f"VCO gain of {gain!r} Hz/V cannot give a spur")
    return 20 * math.log10(gain * amplitude / (2 * frequency)) - DIVIDE_BY_TWO_DB


def mismatch(up, down):
    """Signed up-minus-down mismatch in percent of the mean current."""
    if not (up > 0 and down > 0):
        raise measure.MeasureError(f"pump currents {up!r} and {down!r} A must both be positive")
    return 100 * (up - down) / (0.5 * (up + down))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise measure.MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def pulse_widths(time, signal, level, start):
    """Widths of the high pulses of signal that rise at or after start and fall before the end."""
    rising = measure.crossings(time, signal, level, "rising")
    falling = measure.crossings(time, signal, level, "falling")
    rising = rising[rising >= start]
    index = np.searchsorted(falling, rising)
    closed = index < falling.size
    if not np.any(closed):
        raise measure.MeasureError(f"no pulse rises and falls after {start:g} s")
    rising, ends = rising[closed], falling[index[closed]]
    if np.any(ends[:-1] > rising[1:]):
        raise measure.MeasureError("a pulse rises twice without falling")
    return ends - rising


def edge_skew(first, second, start, stop, tolerance):
    """Times of the edges of first less those of second, paired in order between start and stop.

    Both must have the same number of edges there and every pair must lie within tolerance,
    so that a lost or extra edge fails instead of pairing with a neighbouring cycle.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    first = first[(first >= start) & (first <= stop)]
    second = second[(second >= start) & (second <= stop)]
    if first.size == 0 or first.size != second.size:
        raise measure.MeasureError(f"{first.size} edges against {second.size} from {start:g} to {stop:g} s")
    skews = first - second
    apart = np.nonzero(np.abs(skews) > tolerance)[0]
    if apart.size:
        raise measure.MeasureError(f"edges at {first[apart[0]]:g} and {second[apart[0]]:g} s are more than {tolerance:g} s apart")
    return skews


def gate_skew(time, up_gate, down_gate, level, start, stop, tolerance):
    """Median turn-on and turn-off skews of the steering-switch gates, up minus down, in seconds.

    The up switch is a pmos (its gate falls to turn on) and the down switch an nmos.
    """
    on = edge_skew(measure.crossings(time, up_gate, level, "falling"),
                   measure.crossings(time, down_gate, level, "rising"), start, stop, tolerance)
    off = edge_skew(measure.crossings(time, up_gate, level, "rising"),
                    measure.crossings(time, down_gate, level, "falling"), start, stop, tolerance)
    return float(np.median(on)), float(np.median(off))


def charge_per_cycle(time, current, frequency, cycles):
    """Mean charge a cycle over the last cycles periods."""
    stop = float(np.asarray(time, dtype=float)[-1])
    start = stop - cycles / frequency
    return measure.average_power(time, current, 1.0, start, stop) / frequency


def supply():
    return """
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias pbias vhold vdd 0 bias
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
"""


# the bias current through a copy of the pump's mirror, and vhold at the operating point
MIRROR = """vmirror mirror 0 0.9
xmirror mirror nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
"""
HELD = """op
let bias = -i(vmirror)
let vh = v(vhold)
print bias
print vh
set held = $&vh
"""


def operating_point(points):
    """Bias current, vhold, R1, and the up and down currents with out held at vhold and at each of points.

    One pump and one filter serve every measurement, so that a mismatch sample compares
    currents of the same devices.
    """
    high = vdd()
    states = {"up": (high, 0.0, 0.0, high), "down": (0.0, high, high, 0.0)}
    steps = []
    for index, volts in enumerate(["$held", *(f"{point:.4f}" for point in points)]):
        for state, (up, upb, down, downb) in states.items():
            sign = "" if state == "up" else "-"
            steps.append(f"""alter vforce dc = {volts}
alter vup dc = {up:g}
alter vupb dc = {upb:g}
alter vdown dc = {down:g}
alter vdownb dc = {downb:g}
op
let i{state}{index} = {sign}i(vforce)
print i{state}{index}""")
    body = supply() + f"""
{MIRROR}
vup up 0 0
vupb upb 0 0
vdown down 0 0
vdownb downb 0 0
vforce out 0 0.85
xcp up upb down downb high low vhold nbias pbias out vdd 0 chargepump

vin in 0 dc 0.85 ac 1
vfilter vctrl 0 0
xlf in vctrl vdd 0 loopfilter

.control
{HELD}{chr(10).join(steps)}
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let rone = 1 / (real(-i(vin)) - real(i(vfilter)))
print rone
.endc
"""
    names = ["bias", "vh", "rone"] + [f"i{state}{index}" for index in range(len(points) + 1) for state in states]
    values = run("operating_point", deck("pump operating point", body, cells=["conb_1"]), names)
    if not values["rone"] > 0:
        raise SimulationError(f"R1 measured as {values['rone']:g} ohm")
    currents = [(values[f"iup{index}"], values[f"idown{index}"]) for index in range(len(points) + 1)]
    return values["bias"], values["vh"], values["rone"], currents


def aligned_pump():
    """Ref and div at 100 MHz with aligned edges, through kit buffers, into the PFD and the pump."""
    period = 1 / REFERENCE_HZ
    return f"""vref refsource 0 pulse(0 {{vdd}} 1n 80p 80p {period / 2 - 80e-12:.4g} {period:.4g})
vdiv divsource 0 pulse(0 {{vdd}} 1n 80p 80p {period / 2 - 80e-12:.4g} {period:.4g})
rref refsource refdrive 100
rdiv divsource divdrive 100
xrefbuf refdrive 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdivbuf divdrive 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

xpfd ref div high up upb dn dnb vdd 0 pfd
xcp up upb dn dnb high low vhold nbias pbias pumpout vdd 0 chargepump
"""


def lock_run(band, vctrl):
    """PFD, pump and filter for CYCLES reference cycles with ref and div aligned, loaded by the VCO."""
    period = 1 / REFERENCE_HZ
    data = folder() / "lock.txt"
    if data.exists():
        data.unlink()
    body = supply() + f"""
{aligned_pump()}vsense pumpout in 0
xlf in vctrl vdd 0 loopfilter

* the VCO at its lock band loads vctrl with its tail off, so its varactors show their small-signal
* capacitance; an oscillating tank would need 10 ps steps and triple the run time
xvco vctrl {' '.join(bits(band))} 0 vdd outp outn vdd 0 vco
xcoil outp outn centre vdd 0 coil
{bank_nodeset("xvco")}
.ic v(in)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xlf.zero)={vctrl:.4f} v(xcp.dump)={vctrl:.4f}
.options method=trap
.control
tran {STEP:g} {CYCLES * period + 1e-9:g} 0 {STEP:g}
wrdata {data} v(vctrl) v(up) v(dn) i(vsense) v(upb)
.endc
"""
    run("lock", deck("pump in lock", body, cells=["conb_1", "buf_2"]))
    time, (control, up, down, current, up_gate) = measure.waveforms(data, 5)
    return time, control, up, down, current, up_gate


# model parameters: pump curves against vctrl, the pfd at aligned inputs and the filter's values
SWITCHES = ("up", "upb", "dn", "dnb")
STATES = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0), "off": (0, 1, 0, 1)}
SWEEP = (0.35, 1.35, 0.05)
PULSE_CYCLES = 5
PULSE_MEASURED = 3
PULSE_STEP = 10e-12
LOW_HZ = 1e6
HIGH_HZ = 100e6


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
{MIRROR}vforce out 0 0.85
xcp up upb dn dnb high low vhold nbias pbias out vdd 0 chargepump

{drivers}

.control
{HELD}alter vforce dc = $held
{lines}
.endc
"""


def pump_currents(where=None):
    """The pump's currents against its output voltage at the corner, in A (up and down as magnitudes,
    leakage with both switches off, positive into the filter), with vhold, the bias current and the
    up and down currents at vhold."""
    where = subfolder("pump", where)
    for state in STATES:
        (where / f"pump_{state}.txt").unlink(missing_ok=True)
    values = run("pump", deck("blocks pump", pump_body(True), cells=["conb_1", "buf_2"]),
                 ["bias", "vh", "upheld", "downheld"], where)
    low, high, step = SWEEP
    expected = np.round(np.arange(low, high + step / 2, step), 6)
    curves = {}
    for state, sign in (("up", 1.0), ("down", -1.0), ("off", 1.0)):
        table = measure.columns(where / f"pump_{state}.txt", ["v-sweep", "i(vforce)"])
        if table["v-sweep"].shape != expected.shape or not np.allclose(table["v-sweep"], expected, atol=1e-9):
            raise measure.MeasureError(f"pump_{state}.txt: the sweep is not {low:g} to {high:g} V in {step:g} V")
        curves[state] = sign * table["i(vforce)"]
    return {"vctrl": expected.tolist(), "up": curves["up"].tolist(), "down": curves["down"].tolist(),
            "leakage": curves["off"].tolist(), "vhold": values["vh"], "bias": values["bias"],
            "up_held": values["upheld"], "down_held": values["downheld"]}


def pulse_body(stop):
    return f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd nbias pbias vhold vdd 0 bias
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
{aligned_pump()}vsense pumpout in 0
xlf in vctrl vdd 0 loopfilter

* the varactors load vctrl with the tank off, as in the pump bench
xvco vctrl 0 0 0 0 0 0 vdd outp outn vdd 0 vco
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
    where = subfolder("pulse", where)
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


# charge gain into the filter: div late and early by 500 ps at four control voltages, the charge
# over 4 cycles after 2, into the filter loaded as the varactors load it near vhold; the up source
# loses charge fast near the window's top, so two points lie there
CHARGE_POINTS = (0.45, 0.85, 1.05, 1.25)
CHARGE_OFFSET = 500e-12
CHARGE_START = 2e-9
CHARGE_SETTLE = 2
CHARGE_CYCLES = 4
CHARGE_STEP = 10e-12
CHARGE_EDGE = 100e-12
CHARGE_LOAD = 2.6e-12


def charge_body(points=CHARGE_POINTS, load=CHARGE_LOAD):
    """One bias cell, and for each point two copies of the PFD, pump and filter, with div late and early."""
    period = 1 / REFERENCE_HZ
    timing = f"{CHARGE_EDGE:g} {CHARGE_EDGE:g} {period / 2 - CHARGE_EDGE:g} {period:g}"
    lines = ["vdd vdd 0 {vdd}", "vpd pd 0 0", "xbias pd nbias pbias vhold vdd 0 bias",
             "xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1"]
    start = CHARGE_START + CHARGE_SETTLE * period - period / 2
    stop = start + CHARGE_CYCLES * period
    measures = []
    for index, volts in enumerate(points):
        for side, offset in (("late", CHARGE_OFFSET), ("early", -CHARGE_OFFSET)):
            name = f"{side}{index}"
            lines += [
                f"vref{name} refsource{name} 0 pulse(0 {{vdd}} {CHARGE_START:g} {timing})",
                f"vdiv{name} divsource{name} 0 pulse(0 {{vdd}} {CHARGE_START + offset:g} {timing})",
                f"rref{name} refsource{name} refin{name} 100",
                f"rdiv{name} divsource{name} divin{name} 100",
                f"xrefbuf{name} refin{name} 0 0 vdd vdd ref{name} sky130_fd_sc_hd__buf_2",
                f"xdivbuf{name} divin{name} 0 0 vdd vdd div{name} sky130_fd_sc_hd__buf_2",
                f"xpfd{name} ref{name} div{name} high up{name} upb{name} dn{name} dnb{name} vdd 0 pfd",
                f"xpump{name} up{name} upb{name} dn{name} dnb{name} high low vhold nbias pbias out{name} vdd 0 chargepump",
                f"vsense{name} out{name} in{name} 0",
                f"xfilter{name} in{name} vctrl{name} vdd 0 loopfilter",
                f"cvaractor{name} vctrl{name} 0 {load:.6g}",
                f".ic v(in{name})={volts:.6g} v(vctrl{name})={volts:.6g} v(xfilter{name}.zero)={volts:.6g} "
                f"v(xpump{name}.dump)={volts:.6g}",
            ]
            measures.append(f"meas tran charge_{name} integ i(vsense{name}) from={start:g} to={stop:g}")
    return "\n".join(lines) + f"""
.options method=trap
.control
tran {CHARGE_STEP:g} {stop + 1e-9:g} 0 {CHARGE_STEP:g}
{chr(10).join(measures)}
.endc
"""


def charge_gain(late, early, offset=CHARGE_OFFSET, cycles=CHARGE_CYCLES):
    """Pump current from the charge over cycles with div late by offset and with div early by offset."""
    if not all(np.isfinite(value) for value in (late, early, offset)) or offset <= 0 or cycles <= 0:
        raise measure.MeasureError(f"no pump gain from {late!r} C late and {early!r} C early by {offset!r} s")
    gain = (late - early) / (2 * offset * cycles)
    if gain <= 0:
        raise measure.MeasureError(f"the pump's charge does not rise as div lags ({late:g} C late, {early:g} C early)")
    return float(gain)


def charge_gains(where=None, points=CHARGE_POINTS):
    """The pump's charge a cycle into the loop filter per second of phase error, in A, at each point."""
    where = subfolder("charge", where)
    names = [f"charge_{side}{index}" for index in range(len(points)) for side in ("late", "early")]
    values = run("charge", deck("pump charge gain into the filter", charge_body(points), cells=["conb_1", "buf_2"]),
                 names, where)
    gains = [charge_gain(values[f"charge_late{index}"], values[f"charge_early{index}"]) for index in range(len(points))]
    return {"vctrl": list(points), "gain": gains}


def plant_pump(pump, charge):
    """The pump as the loop model takes it: its dc curves scaled by the charge gain over the mean dc
    current at each measured point, interpolated along the sweep and held beyond its ends."""
    volts = np.asarray(pump["vctrl"], dtype=float)
    up, down = (np.asarray(pump[key], dtype=float) for key in ("up", "down"))
    points = np.asarray(charge["vctrl"], dtype=float)
    gains = np.asarray(charge["gain"], dtype=float)
    if points.size < 1 or points.shape != gains.shape or np.any(np.diff(points) <= 0):
        raise measure.MeasureError(f"charge gains {gains.tolist()} at {points.tolist()} V do not pair with rising points")
    currents = 0.5 * (np.interp(points, volts, up) + np.interp(points, volts, down))
    ratios = gains / currents
    low, high = CHARGE_RATIOS
    if not np.all(np.isfinite(ratios)) or np.any((ratios < low) | (ratios > high)):
        raise measure.MeasureError(f"the pump's charge gain is {ratios.round(3).tolist()} of its dc current, "
                                   f"outside {low:g} to {high:g}")
    scale = np.interp(volts, points, ratios)
    return {"vctrl": volts.tolist(), "up": (up * scale).tolist(), "down": (down * scale).tolist(),
            "leakage": np.asarray(pump["leakage"], dtype=float).tolist(), "dc_up": up.tolist(),
            "dc_down": down.tolist(), "charge_vctrl": points.tolist(), "charge_ratio": ratios.tolist()}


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
    where = subfolder("filter", where)
    values = run("filter", deck("blocks loop filter", filter_body()), FILTER_MEASURES, where)
    return solve_filter(values)


def main(argv):
    band, vctrl, gain, _ = lock_point()
    gain = abs(gain)
    figure("lock_band", band)
    figure("lock_vctrl_v", vctrl)
    figure("kvco_mhz_per_v", gain / 1e6)

    bias, vhold, r1, currents = operating_point(WINDOW_POINTS)
    figure("bias_ua", bias * 1e6)
    figure("vhold_v", vhold)
    figure("r1_kohm", r1 / 1e3)

    up, down = currents[0]
    figure("icp_up_ua", up * 1e6)
    figure("icp_down_ua", down * 1e6)
    figure("mismatch_pct", mismatch(up, down))
    figure("icp_r1_v", 0.5 * (up + down) * r1)
    across = []
    for volts, (up_window, down_window) in zip(WINDOW_POINTS, currents[1:]):
        across.append(mismatch(up_window, down_window))
        figure(f"mismatch_{label(volts)}_pct", across[-1])
    figure("mismatch_worst_pct", worst(across))

    time, control, up_wave, down_wave, current, up_gate = lock_run(band, vctrl)
    settled = time[-1] - SPUR_CYCLES / REFERENCE_HZ
    figure("up_pulse_ps", float(np.median(pulse_widths(time, up_wave, vdd() / 2, settled))) * 1e12)
    figure("down_pulse_ps", float(np.median(pulse_widths(time, down_wave, vdd() / 2, settled))) * 1e12)

    # switch gates upb and dn at aligned inputs, windowed between edges
    half = 0.5 / REFERENCE_HZ
    on, off = gate_skew(time, up_gate, down_wave, vdd() / 2, settled - half, time[-1] - half, SKEW_TOLERANCE)
    figure("gate_skew_ps", on * 1e12)
    figure("gate_skew_off_ps", off * 1e12)

    # positive when aligned edges leave net up charge, so div leads ref by about that much in lock
    charge = charge_per_cycle(time, current, REFERENCE_HZ, SPUR_CYCLES)
    figure("static_phase_offset_ps", charge / (0.5 * (up + down)) * 1e12)
    amplitude = tone_amplitude(time, control, REFERENCE_HZ, SPUR_CYCLES)
    figure("ripple_uv", amplitude * 1e6)
    figure("ref_spur_dbc", reference_spur(amplitude, gain))

    # the loop's gain, as every plant takes it
    gains = charge_gains()
    scaled = plant_pump(pump_currents(), gains)
    for volts, into_filter, ratio in zip(gains["vctrl"], gains["gain"], scaled["charge_ratio"]):
        figure(f"charge_gain_ua_at_{label(volts)}", into_filter * 1e6)
        figure(f"charge_ratio_at_{label(volts)}", ratio)
    return 0
