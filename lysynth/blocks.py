"""Every block parameter that the loop model takes, measured at the current corner, and the model's figures."""

import json
from pathlib import Path

import numpy as np

from . import vco
from .divider import divider_delay, print_word_delay, word_delay_run
from .pump import charge_gains, filter_values, mismatch, plant_pump, pulse_timing, pump_body, pump_currents, worst
from .spice import (SimulationError, cpu_seconds, deck, figure, folder, label, run, sample_header, setting, subfolder,
                    vdd)
from .vco import BANDS, GAIN_LEVELS, GRID, PROBE_BANDS, PROBE_LEVEL, WINDOW

SAMPLES = 10


def mismatch_sample(seed):
    """Signed up/down mismatch at vhold of the pump in one fixed-seed mismatch sample."""
    where = subfolder(f"sample{seed}")
    header = where / "header.spice"
    header.write_text(sample_header(Path(setting("header")).read_text(), seed))
    text = deck(f"blocks pump sample {seed}", pump_body(False), cells=["conb_1", "buf_2"])
    original = f'.include "{setting("header")}"'
    if original not in text:
        raise SimulationError("the deck does not include the corner's header")
    values = run("pump", text.replace(original, f'.include "{header}"'), ["upheld", "downheld"], where)
    return mismatch(values["upheld"], values["downheld"]) / 100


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


def worst_end(jitters):
    """The end of the lock range with the larger jitter, and that jitter, from {end: ps}."""
    if not jitters:
        raise SimulationError("no jitter at either end of the lock range")
    for end, value in jitters.items():
        if not (isinstance(value, float) and np.isfinite(value) and value >= 0):
            raise SimulationError(f"the jitter at the {end} end of the lock range is {value!r}")
    end = max(jitters, key=jitters.get)
    return end, jitters[end]


def lock_range_jitter(plant):
    """Integer-mode jitter at both ends of the lock range that the band search can leave.

    The model's lock_range() gives the band and its two ends on the plant; lysynth.noise measures
    the noise entry at each end on the lock point's entry, and the model integrates each at its own
    end. Estimates from simulated sensitivities and device noise.
    """
    from . import noise
    from model import linear
    from model import noise as model_noise
    from model.plant import Plant

    loaded = Plant.from_dict(plant)
    band, low, high, residual = linear.lock_range(loaded, vco.TARGET_HZ)
    figure("lock_range_band", band)
    figure("lock_range_low_v", low)
    figure("lock_range_high_v", high)
    figure("lock_range_residual_mhz", residual / 1e6)
    ends = {"low": low, "high": high}
    jitters, entries = {}, {}
    for end, volts in ends.items():
        name = f"noise_{end}"

        def pushing(code, level, name=name):
            return vco.pushing(code, level, where=subfolder(f"{name}_pushing"))

        entry = noise.measure(band, volts, pushing=pushing, nominal=plant["noise"], name=name)
        total, shares = model_noise.jitter(Plant.from_dict(plant | {"noise": entry}), band=band, vctrl=volts)
        figure(f"jitter_{end}_ps", total)
        for source, value in shares.items():
            figure(f"jitter_{end}_share_{source}_ps", value)
        figure(f"noise_{end}_tail_pushing_mhz_per_ma", entry["pushing"]["hz_per_amp"] / 1e9)
        jitters[end], entries[end] = total, entry
    end, worst = worst_end(jitters)
    figure("jitter_lock_range_ps", worst)
    figure("jitter_lock_range_v", ends[end])
    return entries


def model_figures(plant):
    from model import mash, search, spectrum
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
    if "noise" in plant:
        total, shares = model_noise.jitter(loaded)
        figure("jitter_ps", total)
        for source, value in shares.items():
            figure(f"jitter_share_{source}_ps", value)

    runs = {}
    cases = spectrum.frac_spur_cases(loaded, runs)
    for case, (level, offset, _) in cases.items():
        figure(f"frac_spur_{case}_dbc", level)
        figure(f"frac_spur_{case}_offset_mhz", offset / 1e6)
    figure("frac_spur_dbc", max(case[0] for case in cases.values()))
    spread, top = spectrum.spread_ppm(loaded, runs=runs)
    figure("spread_ppm", spread)
    figure("spread_top_ppm", top)
    figure("peak_reduction_db", spectrum.peak_reduction_db(loaded))
    start = search.cold_start(loaded, SPREAD)
    figure("cold_start_us", start.total_us)
    figure("cold_start_band", start.band)

    # the MASH beside the CIFB, in the same loop
    before = cpu_seconds()
    values, mash_cases = mash.figures(loaded, runs)
    for case, (level, offset, _) in mash_cases.items():
        figure(f"mash_frac_spur_{case}_dbc", level)
        if not np.isnan(offset):
            figure(f"mash_frac_spur_{case}_offset_mhz", offset / 1e6)
        else:
            print(f"mash frac spur {case}: no tone found, so the level is the bound of the highest floor", flush=True)
    for name, value in values.items():
        figure(name, value)
    figure("mash_cpu_seconds", cpu_seconds() - before)


# bench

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


def print_bank(frequencies, probe, band, stair, delay):
    for code in range(BANDS):
        for volts, hertz in zip(GRID, frequencies[code]):
            figure(f"band{code:02d}_mhz_at_{label(volts)}", hertz / 1e6)
    figure("lock_band", band)
    for volts, hertz in zip(GAIN_LEVELS, stair["hertz"]):
        figure(f"lock_mhz_at_{label(volts)}", hertz / 1e6)
    gains = np.diff(stair["hertz"]) / np.diff(GAIN_LEVELS)
    for volts, gain in zip(stair["middles"], gains):
        figure(f"lock_gain_mhz_per_v_at_{label(volts)}", gain / 1e6)
    for volts, load in zip(stair["middles"], stair["loads"]):
        figure(f"vctrl_load_pf_at_{label(volts)}", load * 1e12)

    # early readings against the probes and the lock band's staircase
    for code, found in probe.items():
        figure(f"early_error{code:02d}_mhz_at_{label(PROBE_LEVEL)}", (frequencies[code][GRID.index(PROBE_LEVEL)] - found["hertz"]) / 1e6)
    for volts, error in zip(*vco.early_errors(GRID, frequencies[band], GAIN_LEVELS, stair["hertz"])):
        figure(f"early_error{band:02d}_mhz_at_{label(volts)}", error / 1e6)
    figure("divider_delay_ps", delay * 1e12)


def main(argv):
    start = cpu_seconds()

    # one ngspice run at a time, each in its own folder
    probe = {code: vco.probe_run(code) for code in PROBE_BANDS}
    pump = pump_currents()
    charge = charge_gains()
    pulses = pulse_timing()
    filter_parts = filter_values()
    samples = [mismatch_sample(seed) for seed in range(1, SAMPLES + 1)]
    early = vco.early_readings("early", list(range(BANDS)), GRID, probe)
    frequencies = {code: np.array([early[code, volts] for volts in GRID]) for code in range(BANDS)}
    band = vco.lock_band(frequencies)
    stair = vco.stair_run(band, probe)
    delay = divider_delay(band, PROBE_LEVEL)
    before = cpu_seconds()
    word_fit = word_delay_run(check=False)
    word_seconds = cpu_seconds() - before

    benched = mismatch(pump["up_held"], pump["down_held"]) / 100
    print_pump(pump, pulses, benched, samples, filter_parts)
    scaled = plant_pump(pump, charge)
    for volts, ratio in zip(scaled["charge_vctrl"], scaled["charge_ratio"]):
        figure(f"charge_ratio_at_{label(volts)}", ratio)
    print_bank(frequencies, probe, band, stair, delay)
    print_word_delay(*word_fit)
    figure("word_delay_cpu_seconds", word_seconds)
    loads = vco.grid_loads(stair["middles"], stair["loads"])
    volts = vco.lock_vctrl(GRID, frequencies[band])
    figure("lock_vctrl_v", volts)
    figure("blocks_cpu_seconds", cpu_seconds() - start)

    plant = {
        "corner": setting("corner"), "vdd": vdd(), "temp": float(setting("temp")),
        "filter": filter_parts,
        "pump": scaled,
        "pulse": {"reset": pulses["reset"], "skew": pulses["skew"]},
        "mismatch": {"benched": benched, "worst_sample": worst(samples), "samples": samples},
        "vco": {"vctrl": list(GRID), "frequency": [frequencies[code].tolist() for code in range(BANDS)],
                "load": loads},
        "vhold": pump["vhold"], "window": list(WINDOW), "divider_delay": delay,
        "divider_word_delay": word_fit[0].plant_entry(),
    }
    before = cpu_seconds()
    noise = noise_section(band, volts)
    if noise is None:
        print("noise: lysynth.noise is not in the tree, so the plant file has no noise section and jitter is not estimated",
              flush=True)
    else:
        plant["noise"] = noise
        figure("noise_cpu_seconds", cpu_seconds() - before)
        pushing = noise["pushing"]
        figure("noise_tail_pushing_khz_per_pct", pushing["tail_hz_per_pct"] / 1e3)
        figure("noise_tail_ma", pushing["tail_amps"] * 1e3)
        figure("noise_tail_pushing_mhz_per_ma", pushing["hz_per_amp"] / 1e9)
    path = folder() / "plant.json"
    path.write_text(json.dumps(plant, indent=1) + "\n")
    print(f"plant file: {path}", flush=True)
    if noise is not None:
        before = cpu_seconds()
        ends = lock_range_jitter(plant)
        (folder() / "noise_ends.json").write_text(json.dumps(ends, indent=1) + "\n")
        figure("noise_ends_cpu_seconds", cpu_seconds() - before)

    before = cpu_seconds()
    model_figures(plant)
    figure("model_cpu_seconds", cpu_seconds() - before)
    figure("cpu_seconds", cpu_seconds() - start)
    return 0
