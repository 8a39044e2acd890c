import argparse
import math
import sys
import time

from scipy.optimize import brentq

from . import linear, mash, spectrum
from .mash import MashRatios
from .modulator import FRACTIONAL, REFERENCE_HZ, Ratios
from .plant import Plant, PlantError

SCALES = (1.0, 0.5, 0.3, 0.25)
LOCK_POINTS = (("fractional", 90e6, 80 / 3), ("integer", 100e6, 24.0))
LEAST_MARGIN_DEG = 60.0
C1_REACH = 16.0
MODULATORS = {"cifb": Ratios, "mash": MashRatios}
# the blocks bench takes one record of 16,384 cycles, but in a narrow loop the CIFB's share moves
# by up to four times from one record to the next, so a run holds several
RECORDS = 8
# the part of the band that lies inside every loop tried
LOW_BAND = (10e3, 100e3)


def check_scale(k):
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not math.isfinite(k) or k <= 0:
        raise ValueError(f"bandwidth scale {k!r} is not a finite positive number")
    return float(k)


def scaled(plant, k):
    """Copy of the plant whose loop is k times as wide with the same shape.

    The pump is scaled by k and every capacitance on the filter's nodes by 1/k, the varactors' load
    on vctrl included, so that Zv(s) of the copy is Zv(s / k) of the plant and the R3 pole moves
    with the crossover. R1 and R3 are kept. Only the PFD's sampling delay does not scale.
    """
    k = check_scale(k)
    data = plant.scaled_pump(k).with_load(plant.vco["load"] * (1 / k - 1)).to_dict()
    for key in ("c1", "c2", "c3"):
        data["filter"][key] = plant.filter[key] / k
    return Plant.from_dict(data)


def with_c1(plant, factor):
    data = plant.to_dict()
    data["filter"]["c1"] = plant.filter["c1"] * factor
    return Plant.from_dict(data)


def lock_point(plant, reference_hz, n):
    target = reference_hz * n
    band = plant.band_near(target)
    return band, plant.lock_vctrl(band, target)


def margins(plant):
    """Crossover (Hz) and phase margin (degrees) at each lock point."""
    result = {}
    for name, reference_hz, n in LOCK_POINTS:
        band, volts = lock_point(plant, reference_hz, n)
        result[name] = linear.phase_margin(plant, reference_hz, n, band, volts)
    return result


def least_margin(plant):
    return min(margin for _, margin in margins(plant).values())


def restore_margin(plant, least=LEAST_MARGIN_DEG):
    """The plant with C1 raised, if needed, until the lesser margin of the two lock points is least,
    and the factor on C1.

    The factor is rounded up to three decimals, so the margin ends at or just over least.
    """
    if least_margin(plant) >= least:
        return plant, 1.0
    if least_margin(with_c1(plant, C1_REACH)) < least:
        raise ValueError(f"C1 times {C1_REACH:g} still leaves under {least:g} degrees of margin")
    root = brentq(lambda factor: least_margin(with_c1(plant, factor)) - least, 1.0, C1_REACH, xtol=1e-6)
    factor = math.ceil(root * 1000) / 1000
    adjusted = with_c1(plant, factor)
    if least_margin(adjusted) < least:
        raise ValueError(f"C1 times {factor:g} leaves under {least:g} degrees of margin")
    return adjusted, factor


def loop_figures(plant):
    values = {}
    for name, (crossover, margin) in margins(plant).items():
        values[f"{name}_crossover_mhz"] = crossover / 1e6
        values[f"{name}_margin_deg"] = margin
    for name, reference_hz, n in LOCK_POINTS:
        values[f"{name}_peaking_db"] = linear.worst_peaking(plant, reference_hz, n)[0]
    return values


def shares(plant, records=RECORDS, cycles=spectrum.SPUR_CYCLES, modulators=tuple(MODULATORS)):
    """Quantization share (ps rms, 10 kHz to 20 MHz at 1.2 GHz) of each modulator's benched-mismatch
    fractional run of records * cycles cycles against the ideal divider's period.

    For each modulator: the first record alone, which is the run that the blocks bench takes, the
    whole run, the least and largest of its records, and the whole run's share between 10 and 100 kHz.
    """
    if isinstance(records, bool) or not isinstance(records, int) or records < 1:
        raise ValueError(f"record count {records!r} is not a positive integer")
    rate = REFERENCE_HZ[FRACTIONAL] * spectrum.SAMPLES_PER_CYCLE
    length = cycles * spectrum.SAMPLES_PER_CYCLE
    ideal = mash.ideal_phase(plant)
    result = {}
    for name in modulators:
        phase, _ = spectrum.frac_run(plant, plant.mismatch["benched"], cycles=records * cycles,
                                     source=MODULATORS[name])
        if phase.size != records * length:
            raise RuntimeError(f"the {name} run gave {phase.size} samples, {records * length} expected")
        each = [mash.quantization_ps(phase[k * length:(k + 1) * length], ideal, rate) for k in range(records)]
        result[name] = {"first": each[0], "whole": mash.quantization_ps(phase, ideal, rate),
                        "least": min(each), "largest": max(each),
                        "whole_low_band": mash.quantization_ps(phase, ideal, rate, band=LOW_BAND)}
    return result


def bandwidth_figures(plant, k, records=RECORDS, cycles=spectrum.SPUR_CYCLES):
    """Loop and quantization figures of the plant with its bandwidth scaled by k, C1 raised where
    the scaling leaves under 60 degrees."""
    plain = scaled(plant, k)
    wide, factor = restore_margin(plain)
    values = {"scale": k, "plain_margin_deg": least_margin(plain), "c1_factor": factor}
    values.update(loop_figures(wide))
    for name, figures in shares(wide, records, cycles).items():
        for key, value in figures.items():
            values[f"{name}_{key}_ps"] = value
    return values


def table(rows):
    lines = ["| k | C1 | crossover, margin, 90 MHz | crossover, margin, 100 MHz | CIFB first record | CIFB whole run "
             "(least to largest record) | CIFB whole run, 10 to 100 kHz | MASH first record | MASH whole run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(
            f"| {row['scale']:g} | {row['c1_factor']:g} times "
            f"| {row['fractional_crossover_mhz']:.3f} MHz, {row['fractional_margin_deg']:.1f} deg "
            f"| {row['integer_crossover_mhz']:.3f} MHz, {row['integer_margin_deg']:.1f} deg "
            f"| {row['cifb_first_ps']:.2f} | {row['cifb_whole_ps']:.2f} ({row['cifb_least_ps']:.2f} to "
            f"{row['cifb_largest_ps']:.2f}) | {row['cifb_whole_low_band_ps']:.2f} "
            f"| {row['mash_first_ps']:.2f} | {row['mash_whole_ps']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bandwidth",
                                     description="loop and quantization figures of a plant at narrower loop bandwidths")
    parser.add_argument("plant")
    parser.add_argument("--scales", type=float, nargs="+", default=list(SCALES))
    parser.add_argument("--records", type=int, default=RECORDS,
                        help=f"records of {spectrum.SPUR_CYCLES} cycles in each modulator's run")
    options = parser.parse_args(argv)
    try:
        plant = Plant.load(options.plant)
        scales = [check_scale(k) for k in options.scales]
        if options.records < 1:
            raise ValueError(f"record count {options.records} is not positive")
    except (PlantError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    ratios = ", ".join(f"{ratio:.3f}" for ratio in plant.pump["charge_ratio"])
    print(f"# plant {options.plant}, corner {plant.corner}, pump charge ratio {ratios}")
    print(f"# quantization shares: benched-mismatch fractional runs of {options.records} records of "
          f"{spectrum.SPUR_CYCLES} cycles after {spectrum.SETTLE_CYCLES}, model, estimates")

    rows = []
    for k in scales:
        start = time.process_time()
        try:
            row = bandwidth_figures(plant, k, options.records)
        except (PlantError, ValueError, RuntimeError) as error:
            print(f"error: k = {k:g}: {error}", file=sys.stderr)
            return 1
        rows.append(row)
        print(f"\n[scale {k:g}]")
        print(f"# pump times {k:g}, C1, C2, C3 and the varactor load times {1 / k:.4g}, R1 and R3 kept")
        if row["c1_factor"] != 1.0:
            print(f"# the scaled loop keeps {row['plain_margin_deg']:.2f} deg, so C1 is raised a further "
                  f"{row['c1_factor']:g} times for {LEAST_MARGIN_DEG:g} deg")
        for key, value in row.items():
            if key != "scale":
                print(f"{key} = {value:.6g}")
        print(f"cpu_seconds = {time.process_time() - start:.1f}", flush=True)

    print()
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
