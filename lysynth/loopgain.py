"""Loop gain at the current corner: the blocks that set it, measured on their own, and the model's peaking."""

import numpy as np

from model import linear
from model.plant import LockBand

from . import measure, vco
from .pump import charge_gains, filter_values, mismatch, plant_pump, pulse_timing, pump_currents
from .spice import cpu_seconds, figure, label, setting, vdd

REFERENCES = (("int", 100e6, 24), ("frac", 90e6, 80 / 3))


def bank(band):
    """The lock band's frequencies at GAIN_LEVELS and its load on vctrl, and the frequency at vhold of
    the band and each neighbour, from one staircase run."""
    # the band switches come last: a control step after them stopped ngspice (timestep too small)
    neighbours = [code for code in (band - 1, band + 1) if 0 <= code < vco.BANDS]
    levels = len(vco.GAIN_LEVELS)
    plateaus = [(band, volts) for volts in vco.GAIN_LEVELS]
    plateaus += [(band, vco.VHOLD)] + [(code, vco.VHOLD) for code in neighbours]
    time, vectors, ends = vco.plateau_run("staircase", plateaus)
    try:
        hertz = vco.readings(time, vectors["tank0"], ends, read=vco.GAIN_READ)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"staircase of band {band}: {error}") from error
    middles, loads = vco.step_loads(time, vectors["source0"], vco.GAIN_LEVELS, ends[:levels])
    centres = {code: float(value) for (code, _), value in zip(plateaus[levels:], hertz[levels:])}
    return {"hertz": np.array(hertz[:levels]), "middles": middles, "loads": loads, "centres": centres}


def plant(band, found, pump, vhold, pulses, filter_parts):
    """The model's plant for the loop gain: the lock band alone, with its neighbours at vhold.

    The load at the end levels is the nearest step's, and the divider delay, mismatch and noise,
    which the linear loop gain does not take, are left out.
    """
    volts = np.array(vco.GAIN_LEVELS)
    frequency = np.full((vco.BANDS, volts.size), np.nan)
    frequency[band] = found["hertz"]
    return LockBand(
        corner=setting("corner"), vdd=vdd(), temp=float(setting("temp")), filter=dict(filter_parts),
        pump={key: np.asarray(value, dtype=float) for key, value in pump.items()},
        pulse={"reset": pulses["reset"], "skew": pulses["skew"]}, mismatch={},
        vco={"vctrl": volts, "frequency": frequency, "load": np.interp(volts, found["middles"], found["loads"])},
        vhold=vhold, window=vco.WINDOW, divider_delay=float("nan"), noise={},
        lock_band=band, centres=found["centres"])


def print_blocks(pump, pulses, filter_parts):
    figure("vhold_v", pump["vhold"])
    figure("icp_up_ua", pump["up_held"] * 1e6)
    figure("icp_down_ua", pump["down_held"] * 1e6)
    figure("mismatch_pct", mismatch(pump["up_held"], pump["down_held"]))
    for volts in vco.GRID:
        up = float(np.interp(volts, pump["vctrl"], pump["up"]))
        down = float(np.interp(volts, pump["vctrl"], pump["down"]))
        figure(f"pump_up_ua_at_{label(volts)}", up * 1e6)
        figure(f"pump_down_ua_at_{label(volts)}", down * 1e6)
    figure("reset_ps", pulses["reset"] * 1e12)
    figure("skew_ps", pulses["skew"] * 1e12)
    figure("skew_off_ps", pulses["skew_off"] * 1e12)
    for name in ("r1", "r3"):
        figure(f"{name}_kohm", filter_parts[name] / 1e3)
    for name in ("c1", "c2", "c3"):
        figure(f"{name}_pf", filter_parts[name] * 1e12)
    figure("icp_r1_v", 0.5 * (pump["up_held"] + pump["down_held"]) * filter_parts["r1"])


def print_bank(band, found):
    figure("lock_band", band)
    for code, hertz in sorted(found["centres"].items()):
        figure(f"band{code:02d}_mhz_at_vhold", hertz / 1e6)
    for volts, hertz in zip(vco.GAIN_LEVELS, found["hertz"]):
        figure(f"lock_mhz_at_{label(volts)}", hertz / 1e6)
    for volts, load in zip(found["middles"], found["loads"]):
        figure(f"vctrl_load_pf_at_{label(volts)}", load * 1e12)


def settled_band(searched, staircase, target_hz=vco.TARGET_HZ):
    """The band nearest the target on its own settled staircase, from the band that the VCO search chose.

    The search reads each band 2.5 ns after a kick, up to 8 MHz from the settled plateaus, so where
    the two pick neighbouring bands the staircase's band is taken. staircase(band) gives (found, plant).
    -> (band, found, plant)
    """
    found, loaded = staircase(searched)
    chosen = loaded.band_near(target_hz)
    if chosen == searched:
        return searched, found, loaded
    if abs(chosen - searched) != 1:
        raise measure.MeasureError(f"the VCO's search chose band {searched}, but band {chosen} lies nearer "
                                   f"{target_hz / 1e6:.0f} MHz at vhold on the staircase")
    found, loaded = staircase(chosen)
    if loaded.band_near(target_hz) != chosen:
        raise measure.MeasureError(f"the staircases of bands {searched} and {chosen} each put the other nearer "
                                   f"{target_hz / 1e6:.0f} MHz at vhold")
    return chosen, found, loaded


def main(argv):
    start = cpu_seconds()
    pump = pump_currents()
    scaled = plant_pump(pump, charge_gains())
    pulses = pulse_timing()
    filter_parts = filter_values()
    print_blocks(pump, pulses, filter_parts)
    for volts, ratio in zip(scaled["charge_vctrl"], scaled["charge_ratio"]):
        figure(f"charge_ratio_at_{label(volts)}", ratio)

    searched, _, _, _ = vco.lock_point()
    figure("search_band", searched)

    def staircase(band):
        found = bank(band)
        return found, plant(band, found, scaled, pump["vhold"], pulses, filter_parts)

    band, found, loaded = settled_band(searched, staircase)
    print_bank(band, found)
    _, low, high, residual = linear.lock_range(loaded, vco.TARGET_HZ)
    figure("band_step_mhz", loaded.band_step(band) / 1e6)
    figure("lock_low_v", low)
    figure("lock_high_v", high)
    figure("residual_mhz", residual / 1e6)
    # the nominal loop, where the lock band gives the target
    nominal = loaded.lock_vctrl(band, vco.TARGET_HZ)
    crossover, margin = linear.phase_margin(loaded, *REFERENCES[0][1:], band, nominal)
    figure("nominal_vctrl", nominal)
    figure("gain_nominal_mhz_per_v", loaded.gain(band, nominal) / 1e6)
    figure("load_nominal_pf", loaded.load_at(nominal) * 1e12)
    figure("crossover_nominal_mhz", crossover / 1e6)
    figure("margin_nominal_deg", margin)

    for name, reference_hz, ratio in REFERENCES:
        peaking, volts, _ = linear.worst_peaking(loaded, reference_hz, ratio)
        crossover, margin = linear.phase_margin(loaded, reference_hz, ratio, band, volts)
        figure(f"peaking_{name}_db", peaking)
        figure(f"peaking_{name}_vctrl", volts)
        figure(f"gain_{name}_mhz_per_v", loaded.gain(band, volts) / 1e6)
        figure(f"load_{name}_pf", loaded.load_at(volts) * 1e12)
        figure(f"crossover_{name}_mhz", crossover / 1e6)
        figure(f"margin_{name}_deg", margin)
    figure("cpu_seconds", cpu_seconds() - start)
    return 0
