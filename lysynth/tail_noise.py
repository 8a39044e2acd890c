"""Transient check of the VCO's tail-noise estimate: a seeded noise current at the tail, read from the tank's zero crossings."""

import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.signal import welch

from . import noise, vco
from .crossings import scratch_header, table
from .measure import MeasureError, crossings
from .noise import PROBE, noise_sources, read_raw, settling_control, short_name
from .spice import SimulationError, cpu_seconds, deck, figure, run, subfolder, vdd

BENCH = "tail_noise"
CELLS = ["bias", "cmlbias", "vco", "coil", "mmd", "cmlbuf"]
MINUTES = 120

OFFSETS = (1e6, 2e6, 5e6, 10e6)
BAND = math.sqrt(2)
LIMIT_DB = 3.0

# tail current noise from the tail device, its gate resistor and the bias cell
SWEEP = "dec 10 10k 300meg"
# the tail array first, then the rest of the noise estimate's tail path
TAIL_DEVICES = ("xvco0.xmt", *sorted(name.replace("xvco.", "xvco0.") for name in noise.TAIL_DEVICES - {"xvco.xmt"}))
BIAS_PREFIX = "xbias."
HELD_LOADS = ("xdiv0.", "xbuf0.")
HELD_NETS = {"outp0", "outn0", "xvco0.tail", "div0", "bufp0", "bufn0"}
SOURCE_NETS = {"vdd", "pd", "source0", "supply0"}

# seeded series, one sample a nanosecond up to 100 MHz
SEED = 24
SERIES_STEP = 1e-9
KEEP_HZ = 100e6

LINEAR_FRACTION = 0.01

# free-running transient
START = 200e-9
RECORD = 6e-6
STEPS_PER_CYCLE = 100
SEGMENTS = 5
FLOOR_MARGIN_DB = 10.0
LEAST_CROSSINGS = 1000


def log(text):
    print(f"tail noise: {text}", flush=True)


# series

def noise_series(frequency, density, duration, step=SERIES_STEP, keep=KEEP_HZ, seed=SEED):
    """Samples every step over duration whose one-sided density (A^2/Hz) follows the given one.

    Every bin from 1/duration to keep gets the amplitude of its density, log-log interpolated,
    and a random phase from a seeded generator. Returns the sample times and the values, the
    last sample repeating the first.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("the density needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("the density holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasureError("the density needs rising positive frequencies and positive values")
    count = int(round(duration / step))
    if count < 4 or not 0 < keep < 0.5 / step:
        raise MeasureError(f"{count} samples of {step:g} s cannot carry {keep:g} Hz")
    bins = np.arange(count // 2 + 1) / (count * step)
    kept = (bins > 0) & (bins <= keep)
    if not frequency[0] <= bins[kept][0] or frequency[-1] < keep:
        raise MeasureError(f"the density ({frequency[0]:g} to {frequency[-1]:g} Hz) misses "
                           f"{bins[kept][0]:g} to {keep:g} Hz")

    # a cosine of amplitude a holds a^2 / 2 in one bin of width 1 / duration
    level = np.zeros(bins.size)
    level[kept] = np.exp(np.interp(np.log(bins[kept]), np.log(frequency), np.log(density)))
    amplitude = np.sqrt(2 * level / (count * step))
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, bins.size)
    values = np.fft.irfft(0.5 * count * amplitude * np.exp(1j * phases), count)
    return np.arange(count + 1) * step, np.append(values, values[0])


def pwl(times, values, per_line=6):
    pairs = [f"{time:.9g} {value:.6g}" for time, value in zip(times, values)]
    lines = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(\n+ " + "\n+ ".join(lines) + " )"


def phase_integral(times, values, instants, gain):
    """Phase (rad) at instants that a current, linear between its samples, leaves through a gain in Hz/A."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    return 2 * np.pi * gain * np.interp(instants, times, charge)


# reading

def phase_error(edges, least=LEAST_CROSSINGS):
    """Phase (rad) of each rising crossing against a straight line through all of them, and the crossing rate.

    A late crossing is a phase lag, so it reads negative.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{edges.size} crossings, at least {least} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("crossings must be finite increasing times")
    index = np.arange(edges.size)
    period, first = np.polyfit(index, edges, 1)
    return -2 * np.pi * (edges - (first + period * index)) / period, 1 / period


def phase_density(phase, rate, segments=SEGMENTS):
    """One-sided density (rad^2/Hz) of phase samples at rate by Welch's method: Hann windows, half
    overlapped, exactly segments of them, each with its own straight line removed."""
    phase = np.asarray(phase, dtype=float)
    if not np.all(np.isfinite(phase)):
        raise MeasureError("the phase holds NaN or infinite values")
    length = 2 * phase.size // (segments + 1)
    if length < 64:
        raise MeasureError(f"{phase.size} phase samples are too few for {segments} segments")
    return welch(phase, fs=rate, window="hann", nperseg=length, noverlap=length // 2, detrend="linear",
                 scaling="density")


def band_mean(frequency, density, offset, band=BAND):
    """Mean of a density over the bins from offset / band to offset * band."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency >= offset / band) & (frequency <= offset * band)
    if not np.any(inside):
        raise MeasureError(f"no bin from {offset / band:g} to {offset * band:g} Hz")
    value = float(np.mean(density[inside]))
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"the density near {offset:g} Hz is {value!r}")
    return value


def dbc(density):
    """Single-sideband dBc/Hz of a one-sided phase density."""
    return 10 * math.log10(density / 2)


def estimate_density(frequency, current_density, gain):
    """One-sided phase density (rad^2/Hz) that a tail current density (A^2/Hz) gives through a pushing gain in Hz/A."""
    frequency = np.asarray(frequency, dtype=float)
    return gain ** 2 * np.asarray(current_density, dtype=float) / frequency ** 2


def transient_edges(path, stop):
    """Rising zero crossings of v(outp0) - v(outn0) in a transient's raw file, which must reach stop."""
    vectors = read_raw(path)
    missing = [name for name in ("time", "v(outp0)", "v(outn0)") if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    time = vectors["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: the run ended at {time[-1]:g} s, before {stop:g} s")
    return crossings(time, vectors["v(outp0)"] - vectors["v(outn0)"], 0.0, "rising")


# decks

def tank(band, vctrl, quiet="0"):
    return vco.common() + vco.instance(0, band, vctrl, quiet) + vco.bank_nodeset("xvco0")


def settle(band, vctrl, where):
    """The tank after SETTLE: the mean of every net over its last whole cycle."""
    text = tank(band, vctrl) + settling_control()
    run("settle", deck("tail noise, settling run", text, parents=["mmd", "cmlbias"]), ("points",), where=where)
    vectors = read_raw(where / "settle.raw")
    time = vectors["time"]
    edges = crossings(time, vectors["v(outp0)"] - vectors["v(outn0)"], 0.0, "rising")
    if edges.size < 2:
        raise MeasureError("settling run: no whole cycle in the saved window")
    grid = np.linspace(edges[-2], edges[-1], 65)
    return {name[2:-1]: float(np.mean(np.interp(grid, time, values)))
            for name, values in vectors.items() if name.startswith("v(") and "#" not in name}


def held(net):
    return net in HELD_NETS or net.startswith(HELD_LOADS)


def tail_density(band, vctrl, state, where):
    """Noise current (A^2/Hz) of the tail path into the tail node held at its mean, with the frequencies.

    The tank and every net of the loads are held at their means over the cycle, and the nets of
    the VCO and the bias cell find their operating point from a .nodeset there.
    """
    nets = [net for net in state if ".x0." not in net and net not in SOURCE_NETS]
    holds = [net for net in nets if held(net)]
    if "xvco0.tail" not in holds or "outp0" not in holds:
        raise MeasureError("the settling run saved no tail or tank voltage")
    free = [net for net in nets if not held(net)]
    # quiet high, so that the density passes the tail filter as in lock
    text = tank(band, vctrl, "vdd") + "\n".join(f"vh{index} {net} 0 dc {state[net]:.9g}" for index, net in enumerate(holds))
    text += "\n.nodeset " + " ".join(f"v({net})={state[net]:.6g}" for net in free) + f"""
hsense sense 0 vh{holds.index("xvco0.tail")} 1
{PROBE}
.control
noise v(sense) vprobe {SWEEP} 1
setplot noise1
write tail.raw
destroy all
let finished = 1
print finished
.endc
"""
    run("tail_noise", deck("tail noise, tank held at its mean", text, parents=["mmd", "cmlbias"]), ("finished",), where=where)
    frequency, total, flicker = noise_sources(read_raw(where / "tail.raw"))
    return tail_part(frequency, total, flicker)


def tail_part(frequency, total, flicker):
    """Sum over the tail device, its gate resistor and the bias cell's devices, their flicker part and
    the bias cell's part. Raises when the tail device or the bias cell is missing."""
    chosen = {device: psd for device, psd in total.items()
              if short_name(device) in TAIL_DEVICES or short_name(device).startswith(BIAS_PREFIX)}
    names = {short_name(device) for device in chosen}
    if TAIL_DEVICES[0] not in names or not any(name.startswith(BIAS_PREFIX) for name in names):
        raise MeasureError(f"the tail noise holds no {TAIL_DEVICES[0]} or no bias device (found {sorted(names)})")
    density = sum(chosen.values())
    slow = sum(flicker[device] for device in chosen)
    bias = sum(psd for device, psd in chosen.items() if short_name(device).startswith(BIAS_PREFIX))
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise MeasureError("the tail noise density is not finite and positive")
    return np.asarray(frequency, dtype=float), density, slow, bias


def transient_deck(band, vctrl, times, values, stop, step):
    # the noise-free run keeps the source with every value zero, so that its breakpoints and steps match
    return tank(band, vctrl) + f"""
inoise xvco0.tail 0 {pwl(times, values)}
.options method=trap
.control
save v(outp0) v(outn0)
tran {step:.6g} {stop:.9g} {START:.6g} {step:.6g}
let points = length(time)
print points
write tail.raw
.endc
"""


def transients(band, vctrl, times, values, stop, step, root):
    """The noise run and the floor run side by side; the crossings of each."""
    runs = {"noise": values, "floor": np.zeros_like(values)}

    def one(name):
        where = subfolder(name, root / name)
        (where / "tail.raw").unlink(missing_ok=True)
        text = transient_deck(band, vctrl, times, runs[name], stop, step)
        points = run(name, deck(f"tail noise, {name} run", text, parents=["mmd", "cmlbias"]), ("points",), where=where)["points"]
        return transient_edges(where / "tail.raw", stop), points

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(runs, pool.map(one, runs)))
    return found


# bench

def measure():
    """The comparison rows at OFFSETS and the run's CPU seconds, logging each step."""
    start = cpu_seconds()
    band, vctrl, _, _ = vco.lock_point()
    pushed = vco.pushing(band, vctrl)
    tail_amps = pushed["tail_amps"]
    gain = pushed["tail_hz_per_pct"] * 100 / tail_amps if tail_amps > 0 else math.nan
    if not (math.isfinite(gain) and gain != 0):
        raise MeasureError(f"the tail pushing {pushed!r} gives no gain")
    log(f"lock band {band} at {vctrl:.4f} V, tail {tail_amps * 1e3:.3f} mA, pushing "
        f"{pushed['tail_hz_per_pct'] / 1e6:+.4f} MHz per %, K = {gain:.4g} Hz/A ({cpu_seconds() - start:.0f} CPU s)")

    root = subfolder(BENCH)
    state = settle(band, vctrl, subfolder("settle", root / "settle"))
    frequency, density, slow, bias = tail_density(band, vctrl, state, subfolder("held", root / "held"))
    for hertz in (1e4, 1e6, 1e7, 1e8):
        where = math.log(hertz), np.log(frequency)
        log(f"tail current noise at {hertz:g} Hz: {float(np.exp(np.interp(*where, np.log(density)))):.3g} A^2/Hz, "
            f"bias cell {float(np.interp(*where, bias / density)):.0%}, flicker {float(np.interp(*where, slow / density)):.0%}")

    stop = START + RECORD
    times, values = noise_series(frequency, density, stop)
    spread = float(np.std(values))
    if spread > LINEAR_FRACTION * tail_amps:
        raise MeasureError(f"the source ({spread * 1e6:.2f} uA rms) exceeds {LINEAR_FRACTION:.0%} of the tail current")
    log(f"source: seed {SEED}, a sample every {SERIES_STEP * 1e9:g} ns up to {KEEP_HZ / 1e6:g} MHz, "
        f"{spread * 1e6:.3f} uA rms, {spread * abs(gain) / 1e3:.1f} kHz rms")
    found = transients(band, vctrl, times, values, stop, 1 / (vco.TARGET_HZ * STEPS_PER_CYCLE), root)

    readings = {}
    for name, (edges, points) in found.items():
        phase, rate = phase_error(edges)
        readings[name] = phase_density(phase, rate)
        log(f"{name} run: {points:.0f} points, {edges.size} crossings at {rate / 1e6:.3f} MHz")
    edges = found["noise"][0]
    _, rate = phase_error(edges)
    series = phase_density(phase_integral(times, values, edges, gain), rate)
    return comparison(gain, frequency, density, readings, series), cpu_seconds() - start


def comparison(gain, frequency, density, readings, series):
    """At each offset: the estimate, the same series read through the gain, the transient and its floor
    (dBc/Hz), and the floor's margin below the transient (dB)."""
    rows = []
    for offset in OFFSETS:
        current = float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(density))))
        noisy = band_mean(*readings["noise"], offset)
        quiet = band_mean(*readings["floor"], offset)
        rows.append({"offset": offset, "estimate": dbc(float(estimate_density(offset, current, gain))),
                     "series": dbc(band_mean(*series, offset)), "transient": dbc(noisy),
                     "floor": dbc(quiet), "margin": 10 * math.log10(noisy / quiet)})
    return rows


def main():
    rows, cpu = measure()
    log("every figure is a check of an estimate: a seeded current in place of device noise, not a noise "
        "measurement of the VCO")
    log("| offset (MHz) | estimate (dBc/Hz) | same series (dBc/Hz) | transient (dBc/Hz) | difference (dB) | "
        "floor (dBc/Hz) |")
    for row in rows:
        log(f"| {row['offset'] / 1e6:g} | {row['estimate']:.1f} | {row['series']:.1f} | {row['transient']:.1f} | "
            f"{row['transient'] - row['estimate']:+.1f} | {row['floor']:.1f} |")
    for row in rows:
        megahertz = f"{row['offset'] / 1e6:g}mhz"
        figure(f"estimate_dbc_{megahertz}", row["estimate"])
        figure(f"series_dbc_{megahertz}", row["series"])
        figure(f"transient_dbc_{megahertz}", row["transient"])
        figure(f"difference_db_{megahertz}", row["transient"] - row["estimate"])
        figure(f"floor_margin_db_{megahertz}", row["margin"])
    figure("cpu_seconds", cpu)
    close = [row["offset"] for row in rows if row["margin"] < FLOOR_MARGIN_DB]
    if close:
        raise MeasureError(f"the floor lies within {FLOOR_MARGIN_DB:g} dB of the transient at "
                           f"{', '.join(f'{offset / 1e6:g}' for offset in close)} MHz")
    apart = [row["offset"] for row in rows if abs(row["transient"] - row["estimate"]) > LIMIT_DB]
    if apart:
        log(f"the transient and the estimate differ by more than {LIMIT_DB:g} dB at "
            f"{', '.join(f'{offset / 1e6:g}' for offset in apart)} MHz")
    return 0


def configuration(design, limits):
    """The design's library and spice options, the locked corners and this bench alone."""
    if not limits.get("corner"):
        raise SystemExit("the limits have no corners")
    lines = scratch_header("python3 -m lysynth.tail_noise for make vco-noise", design, limits)
    for corner in limits["corner"]:
        lines += table("[[corner]]", corner)
    lines += table("[[bench]]", {"name": BENCH, "cell": CELLS, "command": "python3 -m lysynth.tail_noise",
                                 "minutes": MINUTES})
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) == 3:
        design, limits = (tomllib.loads(Path(path).read_text()) for path in sys.argv[1:])
        print(configuration(design, limits))
        sys.exit(0)
    if len(sys.argv) != 1:
        print("usage: python3 -m lysynth.tail_noise [CONFIG LIMITS]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        sys.exit(1)
