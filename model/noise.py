import math

import numpy as np

from . import linear

BOLTZMANN = 1.380649e-23
BAND = (10e3, 20e6)
POINTS = 4000
SOURCES = ("vco", "vco_tail", "pump", "bias", "filter_r1", "filter_r3", "divider", "buffer", "reference")


def log_interp(frequency, offset, values):
    return np.interp(np.log10(frequency), np.log10(offset), values)


def log_interp_density(frequency, offset, density):
    """Densities interpolated on log-log axes, zero where the plant gives zero."""
    density = np.asarray(density, dtype=float)
    floor = np.max(density) * 1e-30 if np.max(density) > 0 else 1e-300
    return 10.0 ** log_interp(frequency, offset, np.log10(np.maximum(density, floor)))


def reference_dbc(plant, frequency):
    """Crystal phase noise at its own 100 MHz: the plant's level at 10 kHz, falling 10 dB a decade to its floor at 1 MHz."""
    level_10k, floor = plant.reference["dbc_10k"], plant.reference["dbc_floor"]
    slope = (floor - level_10k) / 2.0
    return np.maximum(level_10k + slope * np.log10(np.asarray(frequency) / 10e3), floor)


def output_spectra(plant, reference_hz=100e6, n=24, band=None, vctrl=None, frequency=None):
    """Single-sided phase-noise density of each source at the oscillator (rad^2/Hz at 2.4 GHz).

    Every density is an estimate from simulated sensitivities and device noise, as the plant gives them.
    """
    target = reference_hz * n
    if band is None:
        band = plant.band_near(target)
    if vctrl is None:
        vctrl = plant.lock_vctrl(band, target)
    if frequency is None:
        frequency = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), POINTS)
    s = 2j * np.pi * frequency

    g = linear.open_loop(plant, reference_hz, n, band, vctrl, frequency)
    sensitivity = 1.0 / (1.0 + g)
    complementary = g / (1.0 + g)
    terms = linear.node_impedances(plant, frequency, vctrl)
    to_vctrl = terms["to_vctrl"]
    # vctrl to oscillator phase, closed around the loop
    vco_phase = 2 * np.pi * plant.gain(band, vctrl) / s * sensitivity

    offset = plant.noise["offset"]
    pump = log_interp_density(frequency, offset, plant.noise["pump_a2"])
    bias = log_interp_density(frequency, offset, plant.noise["bias_a2"])
    pump_only = np.maximum(pump - bias, 0.0)
    thermal = 4 * BOLTZMANN * (plant.temp + 273.15)

    # the tail's part of the VCO, which a hand-written plant leaves in the whole
    vco_whole = 2 * 10 ** (np.asarray(plant.noise["vco_dbc"]) / 10)
    vco_tail = 2 * 10 ** (np.asarray(plant.noise["vco_tail_dbc"]) / 10) if "vco_tail_dbc" in plant.noise \
        else np.zeros_like(vco_whole)
    vco_rest = np.maximum(vco_whole - vco_tail, 0.0)

    # a noise voltage e in series with R1 + C1 injects branch1 e into node in, and one in series
    # with R3 moves branch3 e from in to vctrl
    r1_gain = terms["branch1"] * to_vctrl
    r3_gain = terms["branch3"] * (terms["vctrl_to_vctrl"] - to_vctrl)

    spectra = {
        "vco": log_interp_density(frequency, offset, vco_rest) * np.abs(sensitivity) ** 2,
        "vco_tail": log_interp_density(frequency, offset, vco_tail) * np.abs(sensitivity) ** 2,
        "pump": pump_only * np.abs(to_vctrl * vco_phase) ** 2,
        "bias": bias * np.abs(to_vctrl * vco_phase) ** 2,
        "filter_r1": thermal * plant.filter["r1"] * np.abs(r1_gain * vco_phase) ** 2,
        "filter_r3": thermal * plant.filter["r3"] * np.abs(r3_gain * vco_phase) ** 2,
        "divider": (2 * np.pi * target) ** 2 * log_interp_density(frequency, offset, plant.noise["divider_s2"])
        * np.abs(complementary) ** 2,
        # the buffer adds at 1.2 GHz, so it is carried to 2.4 GHz by a factor of 4 in density
        "buffer": 4 * 2 * 10 ** (log_interp(frequency, offset, plant.noise["buffer_dbc"]) / 10),
        "reference": 2 * 10 ** (reference_dbc(plant, frequency) / 10) * n ** 2 * np.abs(complementary) ** 2,
    }
    return frequency, spectra


def jitter(plant, reference_hz=100e6, n=24, band=None, vctrl=None):
    """Integrated jitter (ps rms) at the 1.2 GHz output over 10 kHz to 20 MHz, and each source's share.

    An estimate from simulated sensitivities and device noise: no noise enters a transient run.
    """
    frequency, spectra = output_spectra(plant, reference_hz, n, band, vctrl)
    carrier = reference_hz * n
    shares = {}
    for name in SOURCES:
        power = np.trapezoid(spectra[name], frequency)
        shares[name] = math.sqrt(power) / (2 * np.pi * carrier) * 1e12
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares
