import math

import numpy as np
from scipy.ndimage import median_filter
from scipy.signal import windows

from lysynth import logic

from .loop import Loop, locked_state
from .modulator import FRACTIONAL, INTEGER, REFERENCE_HZ, SPREAD, Ratios, mean_ratio

SETTLE_CYCLES = 2000
SPUR_CYCLES = 16384
# the oscillator's phase is sampled four times a reference period, so that the pump's ripple at
# twice the fractional tone does not fold onto it
SAMPLES_PER_CYCLE = 4
SPUR_LOWEST_BINS = 20
TRIANGLE_CYCLES = 9520
SPREAD_AVERAGE = 1024
TONE_MARGIN_DB = 15.0
FLOOR_BINS = 64
RBW_HZ = 100e3
SEEDS = (logic.LFSR_SEED, 0x000001, 0x7FFFFF, 0x135795, 0x6C3A5F)
# integrator states in their own steps, 2^-30 for the first and 2^-12 for the other two
START_STATES = ((0, 0, 0), (1 << 24, -(1 << 9), 1 << 11), (-(1 << 25), 1 << 10, -(1 << 12)),
                (3 << 23, 3 << 8, -(3 << 10)), (-(5 << 22), -(5 << 7), 5 << 9))


def run(plant, mode, cycles, settle=SETTLE_CYCLES, seed=None, states=None, samples_per_cycle=None,
        source=Ratios):
    """A locked run after its settling cycles: div edge times (s), ratios, the mean ratio that each
    cycle's word asks for, and vctrl at each div edge. With samples_per_cycle, the oscillator's
    cycle count is also sampled that many times a reference period, as (times, cycles). source
    makes the ratios from the mode, seed and start states (the CIFB by default)."""
    reference_hz = REFERENCE_HZ[mode]
    target = reference_hz * mean_ratio(mode)
    band = plant.band_near(target)
    loop = Loop(plant, reference_hz, band, locked_state(plant, band, target))
    ratios = source(mode, seed=seed, states=states)
    for _ in range(settle):
        loop.step(next(ratios))
    if samples_per_cycle:
        loop.sample(1.0 / (reference_hz * samples_per_cycle))
    times, counts, asked, volts = record(loop, ratios, cycles)
    if samples_per_cycle:
        sampled = np.array(loop.samples)
        return times, counts, asked, volts, (sampled[:, 0], sampled[:, 1])
    return times, counts, asked, volts


def record(loop, ratios, cycles):
    """Step a loop through its ratios: div edge times (s), ratios, the mean ratio that each cycle's
    word asks for, and vctrl at each div edge."""
    times = np.empty(cycles)
    counts = np.empty(cycles, dtype=np.int64)
    asked = np.empty(cycles)
    volts = np.empty(cycles)
    for k in range(cycles):
        counts[k] = next(ratios)
        asked[k] = ratios.asked()
        loop.step(counts[k])
        times[k] = loop.time
        volts[k] = loop.vctrl
    return times, counts, asked, volts


def oscillator_phase(times, counts, carrier):
    """Oscillator phase (rad) against a carrier at each div edge: 2 pi (cycles counted - carrier t)."""
    cycles = np.cumsum(counts, dtype=np.int64)
    whole = np.floor(carrier * times)
    return 2 * np.pi * ((cycles - whole) - (carrier * times - whole))


def sampled_phase(times, counted, carrier):
    """Oscillator phase (rad) against a carrier from its cycle count sampled at the given times."""
    whole = np.floor(carrier * times)
    return 2 * np.pi * ((counted - whole) - (carrier * times - whole))


def tone_levels(phase, sample_hz):
    """Offset (Hz) and level (dBc) of each bin of a small phase modulation, from a flat-top window.

    A tone of peak phase beta gives sidebands of beta/2 each, so its level is 20 log10(beta / 2).
    """
    phase = np.asarray(phase, dtype=float)
    index = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = windows.flattop(phase.size, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()
    offset = np.fft.rfftfreq(phase.size, 1.0 / sample_hz)
    with np.errstate(divide="ignore"):
        return offset, 20 * np.log10(amplitude / 2)


def largest_spur(phase, sample_hz, lowest_bins=SPUR_LOWEST_BINS, margin=TONE_MARGIN_DB, skip_hz=None):
    """Largest tone (dBc) and its offset (Hz), and the highest local floor (dBc in one bin).

    A tone is a bin that stands margin dB above the median of the bins around it, which noise in a
    flat-top spectrum of this length does not reach. Where no bin does, the level returned is the
    highest floor plus the margin, an upper bound, and the offset is NaN. With skip_hz, tones within
    five bins of its multiples (the reference and its harmonics), the flat-top window's main lobe,
    are left out.
    """
    offset, level = tone_levels(phase, sample_hz)
    level, offset = level[lowest_bins:], offset[lowest_bins:]
    floor = median_filter(level, size=2 * FLOOR_BINS + 1, mode="nearest")
    tones = level - floor >= margin
    if skip_hz is not None:
        step = sample_hz / np.asarray(phase).size
        distance = np.abs(offset - skip_hz * np.round(offset / skip_hz))
        tones &= distance > 5 * step
    if not np.any(tones):
        return float(np.max(floor) + margin), math.nan, float(np.max(floor))
    peak = int(np.argmax(np.where(tones, level, -np.inf)))
    return float(level[peak]), float(offset[peak]), float(np.max(floor))


def frac_run(plant, mismatch=None, seed=None, states=None, cycles=SPUR_CYCLES, source=Ratios):
    """Phase (rad) of the 1.2 GHz clock at 90 MHz, N = 26.667, sampled four times a reference period,
    and the ratios of the run.

    mismatch replaces the pump's up/down mismatch at vhold (signed fraction); None keeps the benched one.
    """
    if mismatch is not None:
        plant = plant.with_mismatch(mismatch)
    _, counts, _, _, (times, counted) = run(plant, FRACTIONAL, cycles + 1, seed=seed, states=states,
                                            samples_per_cycle=SAMPLES_PER_CYCLE, source=source)
    samples = cycles * SAMPLES_PER_CYCLE
    carrier = REFERENCE_HZ[FRACTIONAL] * mean_ratio(FRACTIONAL)
    # the 1.2 GHz clock carries half the oscillator's phase
    return sampled_phase(times[:samples], counted[:samples], carrier) / 2, counts


def frac_spur(plant, mismatch=None, seed=None, states=None, cycles=SPUR_CYCLES):
    """Largest spur (dBc) of the 1.2 GHz clock at 90 MHz, N = 26.667, its offset (Hz) and the highest floor.

    mismatch replaces the pump's up/down mismatch at vhold (signed fraction); None keeps the benched one.
    """
    phase, _ = frac_run(plant, mismatch, seed, states, cycles)
    return largest_spur(phase, REFERENCE_HZ[FRACTIONAL] * SAMPLES_PER_CYCLE)


def frac_spur_dbc(plant, mismatch=None):
    """Largest fractional spur (dBc) with the given up/down mismatch, the benched one by default."""
    return frac_spur(plant, mismatch)[0]


def frac_spur_cases(plant, runs=None):
    """The benched and worst-sample mismatch, then the worst sample over five seeds and start states.

    A dict given as runs receives the benched run's phase and ratios, as "benched".
    """
    phase, counts = frac_run(plant, plant.mismatch["benched"])
    if runs is not None:
        runs["benched"] = phase, counts
    cases = {"benched": largest_spur(phase, REFERENCE_HZ[FRACTIONAL] * SAMPLES_PER_CYCLE),
             "worst_sample": frac_spur(plant, plant.mismatch["worst_sample"])}
    for number, (seed, states) in enumerate(zip(SEEDS, START_STATES)):
        cases[f"seed{number}"] = frac_spur(plant, plant.mismatch["worst_sample"], seed=seed, states=states)
    return cases


def spread_figures(times, counts, asked, average=SPREAD_AVERAGE):
    """Spread below the top (ppm) and the top's offset from 2400 MHz (ppm) of a spread-mode run.

    The oscillator's mean frequency over each run of 1024 cycles is exact, because it counts whole
    cycles between div edges, and the loop holds the phase, so the modulator's noise on it falls as
    1/1024. The same average rounds the triangle's corners, so the loss that it gives on the words
    asked for is added back.
    """
    kernel = np.ones(average)
    measured = (np.convolve(counts[1:], kernel, mode="valid")
                / np.convolve(np.diff(times), kernel, mode="valid"))
    wanted = np.asarray(asked[1:]) * REFERENCE_HZ[SPREAD]
    smooth = np.convolve(wanted, kernel / average, mode="valid")
    top = measured.max() + (wanted.max() - smooth.max())
    bottom = measured.min() + (wanted.min() - smooth.min())
    nominal = REFERENCE_HZ[SPREAD] * mean_ratio(SPREAD)
    return (top - bottom) / top * 1e6, (top - nominal) / nominal * 1e6


def spread_ppm(plant, cycles=TRIANGLE_CYCLES, source=Ratios, runs=None):
    """Spread below the top (ppm) over three whole triangle periods of a locked spread-mode run,
    and the top's offset from 2400 MHz (ppm). A dict given as runs receives the ratios, as "spread"."""
    times, counts, asked, _ = run(plant, SPREAD, cycles, source=source)
    if runs is not None:
        runs["spread"] = counts
    return spread_figures(times, counts, asked)


def rbw_peak(phase, sample_hz, rbw=RBW_HZ):
    """Largest power (relative to the whole signal) that a Gaussian filter of the given
    resolution bandwidth passes from exp(j phase), over every centre frequency."""
    signal = np.exp(1j * np.asarray(phase, dtype=float))
    window = windows.hann(signal.size, sym=False)
    power = np.abs(np.fft.fft(signal * window)) ** 2 / (signal.size * np.sum(window ** 2))
    power = np.fft.fftshift(power)
    step = sample_hz / signal.size
    reach = int(math.ceil(2 * rbw / step))
    offsets = np.arange(-reach, reach + 1) * step
    response = np.exp(-4 * math.log(2) * (offsets / rbw) ** 2)
    return float(np.max(np.convolve(power, response, mode="same")))


def peak_reduction_db(plant, cycles=TRIANGLE_CYCLES):
    """Peak power of the 1.2 GHz clock in 100 kHz, unspread (integer mode) over spread, in dB."""
    peaks = {}
    for mode in (INTEGER, SPREAD):
        times, counts, _, _ = run(plant, mode, cycles)
        phase = oscillator_phase(times, counts, 2.4e9) / 2
        peaks[mode] = rbw_peak(phase, REFERENCE_HZ[mode])
    return 10 * math.log10(peaks[INTEGER] / peaks[SPREAD])
