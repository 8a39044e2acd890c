"""PFD, charge pump and loop filter bench, in lock at 100 MHz with the VCO's gain at its lock band."""

import math

import numpy as np

from . import measure
from .spice import SimulationError, deck, figure, folder, run, vdd
from .vco import bits, lock_point

REFERENCE_HZ = 100e6
CYCLES = 40
SPUR_CYCLES = 20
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


def window_label(volts):
    return f"{volts:.2f}".replace(".", "v")


def supply():
    return """
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias pbias vhold vdd 0 bias
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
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
vmirror mirror 0 0.9
xmirror mirror nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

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
op
let bias = -i(vmirror)
let vh = v(vhold)
print bias
print vh
set held = $&vh
{chr(10).join(steps)}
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


def lock_run(band, vctrl):
    """PFD, pump and filter for CYCLES reference cycles with ref and div aligned, loaded by the VCO."""
    period = 1 / REFERENCE_HZ
    data = folder() / "lock.txt"
    if data.exists():
        data.unlink()
    body = supply() + f"""
vref refsource 0 pulse(0 {{vdd}} 1n 80p 80p {period / 2 - 80e-12:.4g} {period:.4g})
vdiv divsource 0 pulse(0 {{vdd}} 1n 80p 80p {period / 2 - 80e-12:.4g} {period:.4g})
rref refsource refdrive 100
rdiv divsource divdrive 100
xrefbuf refdrive 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdivbuf divdrive 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

xpfd ref div high up upb dn dnb vdd 0 pfd
xcp up upb dn dnb high low vhold nbias pbias pumpout vdd 0 chargepump
vsense pumpout in 0
xlf in vctrl vdd 0 loopfilter

* the VCO at its lock band loads vctrl with its tail off, so its varactors show their small-signal
* capacitance; an oscillating tank would need 10 ps steps and triple the run time
xvco vctrl {' '.join(bits(band))} 0 outp outn vdd 0 vco
xcoil outp outn centre vdd 0 coil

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
        figure(f"mismatch_{window_label(volts)}_pct", across[-1])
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
    return 0
