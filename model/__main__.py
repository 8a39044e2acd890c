import argparse
import sys
import time

from . import linear, mash, noise, search, spectrum
from .modulator import SPREAD
from .plant import Plant, PlantError


def timed(name, work):
    start = time.process_time()
    value = work()
    print(f"# {name}: {time.process_time() - start:.1f} CPU seconds")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description="loop model figures of one plant file")
    parser.add_argument("plant")
    parser.add_argument("--r1", action="store_true", help="also sweep the target over one band step (R1)")
    options = parser.parse_args(argv)
    try:
        plant = Plant.load(options.plant)
    except PlantError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, reference_hz, n in (("integer", 100e6, 24), ("fractional", 90e6, 80 / 3)):
        peaking, volts, band = timed(f"peaking {name}", lambda: linear.worst_peaking(plant, reference_hz, n))
        crossover, margin = linear.phase_margin(plant, reference_hz, n, band, volts)
        print(f"peaking_{name}_db = {peaking:.3f}")
        print(f"# at band {band}, vctrl {volts:.3f} V: crossover {crossover / 1e6:.3f} MHz, margin {margin:.1f} deg")

    total, shares = timed("jitter", lambda: noise.jitter(plant))
    print(f"jitter_ps = {total:.3f}")
    for source, value in shares.items():
        print(f"# jitter share {source}: {value:.3f} ps")

    runs = {}
    cases = timed("fractional spur", lambda: spectrum.frac_spur_cases(plant, runs))
    for case, (level, offset, floor) in cases.items():
        print(f"# frac spur {case}: {level:.1f} dBc at {offset / 1e6:.3f} MHz, highest floor {floor:.1f} dBc a bin")
    print(f"frac_spur_dbc = {max(case[0] for case in cases.values()):.2f}")

    spread, top = timed("spread", lambda: spectrum.spread_ppm(plant, runs=runs))
    print(f"spread_ppm = {spread:.1f}")
    print(f"# spread top {top:+.1f} ppm from 2400 MHz")
    reduction = timed("peak reduction", lambda: spectrum.peak_reduction_db(plant))
    print(f"peak_reduction_db = {reduction:.2f}")

    start = timed("cold start", lambda: search.cold_start(plant, SPREAD))
    print(f"cold_start_us = {start.total_us:.2f}")
    print(f"# cold start: band {start.band}, search done at {start.search_us:.2f} us, attempts {start.attempts}")

    values, mash_cases = timed("MASH", lambda: mash.figures(plant, runs))
    for case, (level, offset, floor) in mash_cases.items():
        where = "no tone, bound" if offset != offset else f"at {offset / 1e6:.3f} MHz"
        print(f"# mash frac spur {case}: {level:.1f} dBc {where}, highest floor {floor:.1f} dBc a bin")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    if options.r1:
        rows = timed("band-step sweep", lambda: search.r1_check(plant))
        for row in rows:
            print("# sweep " + ", ".join(f"{key} {value:.4g}" for key, value in row.items()))
        low = min(row["vctrl_low"] for row in rows)
        high = max(row["vctrl_high"] for row in rows)
        spreads = [row["spread_ppm"] for row in rows]
        print(f"r1_vctrl_low = {low:.3f}")
        print(f"r1_vctrl_high = {high:.3f}")
        print(f"r1_spread_low_ppm = {min(spreads):.1f}")
        print(f"r1_spread_high_ppm = {max(spreads):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
