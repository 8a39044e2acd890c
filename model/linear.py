import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

SEARCH_COUNT_CYCLES = 256
GRID = np.logspace(3, 8.5, 2000)


def node_impedances(plant, frequency, vctrl, extra_load=0.0):
    """Filter terms at each frequency: transimpedances (V/A) to vctrl from a current into in and into vctrl,
    and the admittances of the R1 + C1 branch and of R3."""
    values = plant.filter
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    c3 = values["c3"] + plant.load_at(vctrl) + extra_load
    branch1 = 1.0 / (values["r1"] + 1.0 / (s * values["c1"]))
    branch3 = 1.0 / values["r3"]
    y11 = s * values["c2"] + branch1 + branch3
    y22 = branch3 + s * c3
    determinant = y11 * y22 - branch3 * branch3
    return {"to_vctrl": branch3 / determinant, "vctrl_to_vctrl": y11 / determinant,
            "branch1": branch1, "branch3": branch3}


def loop_parts(plant, band, vctrl):
    return plant.pump_current(vctrl), plant.gain(band, vctrl)


def open_loop(plant, reference_hz, n, band, vctrl, frequency, extra_load=0.0):
    """G(j 2 pi f) = Icp Kvco Zvctrl(s) exp(-s T/2) / (N s), with Kvco in Hz/V."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    current, gain = loop_parts(plant, band, vctrl)
    to_vctrl = node_impedances(plant, frequency, vctrl, extra_load)["to_vctrl"]
    delay = np.exp(-s / (2 * reference_hz))
    return current * gain * to_vctrl * delay / (n * s)


def closed_loop(plant, reference_hz, n, band, vctrl, frequency, extra_load=0.0):
    g = open_loop(plant, reference_hz, n, band, vctrl, frequency, extra_load)
    return g / (1 + g)


def peaking_db(plant, reference_hz, n, band, vctrl, extra_load=0.0):
    """Largest |G/(1+G)| in dB, refined about the peak of a dense grid."""
    def level(log_frequency):
        value = closed_loop(plant, reference_hz, n, band, vctrl, 10.0 ** log_frequency, extra_load)
        return -20 * math.log10(abs(float(np.abs(value))))

    levels = 20 * np.log10(np.abs(closed_loop(plant, reference_hz, n, band, vctrl, GRID, extra_load)))
    peak = int(np.argmax(levels))
    low, high = math.log10(GRID[max(peak - 1, 0)]), math.log10(GRID[min(peak + 1, GRID.size - 1)])
    if low == high:
        return float(levels[peak])
    found = minimize_scalar(level, bounds=(low, high), method="bounded", options={"xatol": 1e-7})
    return float(max(-found.fun, levels[peak]))


def phase_margin(plant, reference_hz, n, band, vctrl, extra_load=0.0):
    """Crossover frequency (Hz) and phase margin (degrees)."""
    def magnitude(log_frequency):
        value = open_loop(plant, reference_hz, n, band, vctrl, 10.0 ** log_frequency, extra_load)
        return math.log10(abs(complex(value)))

    crossover = 10.0 ** brentq(magnitude, 3.0, 9.0, xtol=1e-10)
    angle = math.degrees(np.angle(complex(open_loop(plant, reference_hz, n, band, vctrl, crossover, extra_load))))
    # the angle lies in (-180, 180], so a loop whose phase has passed -180 degrees at crossover would
    # read near 360; the margin is folded back to a negative one
    return crossover, (angle + 360.0) % 360.0 - 180.0


def lock_range(plant, target):
    """Band and the two ends of the lock voltages that the band search can leave.

    The search leaves the band nearest the target at vhold to within half a band step plus one
    count of its 256-cycle count (target / 256) on either side, so the lock voltage lies where the
    band's curve is that far from its own vhold frequency.
    """
    band = plant.band_near(target)
    residual = plant.band_step(band) / 2 + target / SEARCH_COUNT_CYCLES
    centre = plant.frequency(band, plant.vhold)
    ends = []
    for offset in (residual, -residual):
        ends.append(plant.lock_vctrl(band, centre + offset))
    return band, min(ends), max(ends), residual


def worst_peaking(plant, reference_hz, n):
    """Peaking at both ends of the reachable lock range; the larger one, its voltage and band."""
    band, low, high, _ = lock_range(plant, reference_hz * n)
    results = [(peaking_db(plant, reference_hz, n, band, volts), volts) for volts in (low, high)]
    peaking, volts = max(results)
    return peaking, volts, band
