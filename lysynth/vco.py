"""Bank and tuning bench of the VCO, with the divider and the CML buffer on the tank.

lock_point(target_hz=2.4e9) -> (band, vctrl_volts, gain_hz_per_volt, frequencies)
    At the current corner, inside a signoff run folder, finds the band whose frequency at vhold
    is nearest target_hz, the control voltage that gives target_hz in that band, and the gain
    there. frequencies maps each control voltage run in that band to its frequency in Hz.
    Raises SimulationError when no band reaches the target inside the window.
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .spice import SimulationError, deck, divider_ic, figure, folder, run, setting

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
PER_DECK = 1
WORKERS = 2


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


def bits(code):
    return ["vdd" if code >> bit & 1 else "0" for bit in range(5)]


def instance(index, code, vctrl):
    """One tank with its coil, the divider at ratio 24 and the CML buffer, at a fixed code and control voltage."""
    # a 2 pC kick starts the tank near its final swing, because a balanced tank never starts from the operating point
    k = index
    return f"""
vctrl{k} source{k} 0 {vctrl}
rctrl{k} source{k} vctrl{k} 100
vmeter{k} vdd supply{k} 0
xvco{k} vctrl{k} {' '.join(bits(code))} nbias outp{k} outn{k} supply{k} 0 vco
xcoil{k} outp{k} outn{k} centre{k} vdd 0 coil
xdiv{k} outp{k} outn{k} 0 0 0 vdd div{k} nbias vdd 0 mmd
{divider_ic(f"xdiv{k}")}
cdiv{k} div{k} 0 5f
xbuf{k} outp{k} outn{k} bufp{k} bufn{k} nbias vdd 0 cmlbuf
cbufp{k} bufp{k} 0 20f
cbufn{k} bufn{k} 0 20f
ikick{k} outn{k} outp{k} pulse(0 10m 20p 50p 50p 150p 1)
"""


def common():
    return """
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias pbias vhold vdd 0 bias
"""


def run_points(name, points, temp=None):
    """Frequency, differential swing and VCO supply current of each (code, vctrl) point, in one ngspice run."""
    body = common()
    if temp is not None:
        body += f".temp {temp:g}\n"
    body += "".join(instance(k, code, vctrl) for k, (code, vctrl) in enumerate(points))
    vectors = [f"v(outp{k},outn{k})" for k in range(len(points))] + [f"i(vmeter{k})" for k in range(len(points))]
    data = folder() / f"{name}.txt"
    body += f"""
.options method=trap
.control
tran {STEP:g} {STOP:g} 0 {STEP:g}
wrdata {data} {' '.join(vectors)}
.endc
"""
    if data.exists():
        data.unlink()
    run(name, deck(f"vco {name}", body, parents=["mmd"]))
    time, columns = measure.waveforms(data, 2 * len(points))
    late = time >= SETTLE
    results = []
    for k, point in enumerate(points):
        try:
            frequency = tank_frequency(time, columns[k])
        except measure.MeasureError as error:
            raise SimulationError(f"{name}: code {point[0]} at {point[1]:g} V: {error}") from error
        swing = 0.5 * float(np.max(columns[k][late]) - np.min(columns[k][late]))
        current = float(np.mean(columns[len(points) + k][late]))
        results.append((frequency, swing, current))
    return results


def sweep(name, points, temp=None):
    # each deck holds one extracted divider, whose expansion alone takes seconds, so two run at once
    starts = range(0, len(points), PER_DECK)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_points, f"{name}{start // PER_DECK}", points[start:start + PER_DECK], temp) for start in starts]
        return [result for job in jobs for result in job.result()]


def vctrl_capacitance():
    """Small-signal capacitance on vctrl, per band at vhold and for code 0 at the window ends, from an AC run at the operating point."""
    points = [(code, VHOLD) for code in range(BANDS)] + [(0, WINDOW[0]), (0, WINDOW[1])]
    body = common()
    for k, (code, volts) in enumerate(points):
        body += f"vctrl{k} vctrl{k} 0 dc {volts} ac 1\n"
        body += f"xvco{k} vctrl{k} {' '.join(bits(code))} nbias outp{k} outn{k} vdd 0 vco\n"
        body += f"xcoil{k} outp{k} outn{k} centre{k} vdd 0 coil\n"
    names = [f"cap{k}" for k in range(len(points))]
    measures = "\n".join(f"let {name} = -imag(i(vctrl{k}))/(2*pi*1e6)\nprint {name}" for k, name in enumerate(names))
    body += f"""
.control
ac lin 1 1e6 1e6
{measures}
.endc
"""
    values = run("vctrl_cap", deck("vco vctrl capacitance", body), names)
    capacitance = [values[name] for name in names]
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


def main(argv):
    codes = range(BANDS)
    voltages = [WINDOW[0], VHOLD, GAIN_POINT, WINDOW[1]]
    table = {}
    for volts in voltages:
        label = f"{volts:.2f}".replace(".", "v")
        for code, result in zip(codes, sweep(f"band_{label}_", [(code, volts) for code in codes])):
            table[code, volts] = result
    frequency = {key: value[0] for key, value in table.items()}
    capacitance, window_ends = vctrl_capacitance()

    low = np.array([frequency[code, WINDOW[0]] for code in codes])
    centre = np.array([frequency[code, VHOLD] for code in codes])
    high = np.array([frequency[code, WINDOW[1]] for code in codes])
    gains = [band_gain(low[code], centre[code], frequency[code, GAIN_POINT], high[code]) for code in codes]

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
        figure(f"{name}_gain_mhz_per_v", gains[code] / 1e6)
        figure(f"{name}_vctrl_cap_ff", capacitance[code] * 1e15)
        figure(f"{name}_reach_up_mhz", (high[code] - centre[code]) / 1e6)
        figure(f"{name}_reach_down_mhz", (centre[code] - low[code]) / 1e6)
        figure(f"{name}_swing_v", table[code, VHOLD][1])

    band = int(np.argmin(np.abs(centre - TARGET_HZ)))
    figure("lock_band", band)
    figure("lock_band_gain_mhz_per_v", gains[band] / 1e6)
    neighbours = [centre[code] for code in (band - 1, band + 1) if 0 <= code < BANDS]
    figure("lock_band_step_mhz", max(abs(centre[band] - other) for other in neighbours) / 1e6)
    figure("lock_band_swing_v", table[band, VHOLD][1])
    figure("vco_current_ma", table[band, VHOLD][2] * 1e3)

    margins = [drift_margin(*(result[0] for result in sweep(f"drift_{temp:+.0f}_", [(band, WINDOW[0]), (band, WINDOW[1])], temp)))
               for temp in other_temperatures()]
    figure("drift_margin_mhz", min(margins) / 1e6)
    return 0


def lock_point(target_hz=TARGET_HZ):
    frequencies = {}

    def at(code, volts):
        if (code, volts) not in frequencies:
            name = f"lock_{code:02d}_{volts:.3f}".replace(".", "v")
            frequencies[code, volts] = run_points(name, [(code, volts)])[0][0]
        return frequencies[code, volts]

    # highest code still at or above the target, since frequency falls as the code rises
    low, high = 0, BANDS - 1
    if at(low, VHOLD) < target_hz:
        high = low
    while low < high:
        middle = (low + high + 1) // 2
        if at(middle, VHOLD) >= target_hz:
            low = middle
        else:
            high = middle - 1
    band = min((code for code in (low, low + 1) if code < BANDS), key=lambda code: abs(at(code, VHOLD) - target_hz))

    ends = [at(band, volts) for volts in WINDOW]
    if not min(ends) <= target_hz <= max(ends):
        raise SimulationError(f"band {band} spans {min(ends) / 1e6:.1f} to {max(ends) / 1e6:.1f} MHz, "
                              f"which misses {target_hz / 1e6:.1f} MHz inside the window")
    volts = [WINDOW[0], VHOLD, WINDOW[1]]
    guess = float(np.interp(target_hz, [at(band, v) for v in volts], volts))
    # the secant spans 0.2 V because an 8-cycle frequency reads within about 1 MHz,
    # which over a narrower span gave gains off by a factor of 8 in mismatch samples
    below, above = max(WINDOW[0], guess - SLOPE_SPAN / 2), min(WINDOW[1], guess + SLOPE_SPAN / 2)
    pair = run_points(f"lock_{band:02d}_slope", [(band, below), (band, above)])
    frequencies[band, below], frequencies[band, above] = pair[0][0], pair[1][0]
    gain = (pair[1][0] - pair[0][0]) / (above - below)
    vctrl = below + (target_hz - pair[0][0]) / gain
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise SimulationError(f"band {band} reaches {target_hz / 1e6:.1f} MHz at {vctrl:.3f} V, outside the window")
    return band, vctrl, gain, {v: f for (code, v), f in frequencies.items() if code == band}

