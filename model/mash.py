import math

import numpy as np

from lysynth import logic

from .loop import Loop, locked_state
from .modulator import BASE, FRACTIONAL, INTEGER, REFERENCE_HZ, SPREAD, mean_ratio
from .noise import BAND

WORD_BITS = logic.WORD_BITS
MODULUS = 1 << WORD_BITS
OUTPUT_HZ = 1.2e9
IDEAL_CYCLES = 64


def _word(value, what="input word"):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what} {value!r} is not an integer")
    value = int(value)
    if not 0 <= value < MODULUS:
        raise ValueError(f"{what} {value} is outside {WORD_BITS} bits")
    return value


class Mash:
    """MASH 1-1-1 of three 18-bit accumulators; the output is c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3."""

    def __init__(self, states=(0, 0, 0)):
        if len(states) != 3:
            raise ValueError("the MASH has three accumulators")
        self.states = [_word(value, "accumulator state") for value in states]
        self.last_second = 0
        self.last_third = [0, 0]
        self.lfsr = logic.Lfsr()

    def clock(self, word):
        word = _word(word)

        # dither into the first stage
        # the dithered word saturates at both ends, so that the carries stay 0 or 1 and the output
        # keeps its eight levels; words 0 and 2^18 - 1 keep a bias of half an LSB
        dither = 1 if self.lfsr.bit else -1
        first = min(max(word + dither, 0), MODULUS - 1)
        self.lfsr.clock()
        return self.cancel(self.accumulate(first))

    def accumulate(self, first):
        """Carries of the three accumulators, each fed by the residue of the one before."""
        carries = []
        feed = first
        for stage in range(3):
            total = self.states[stage] + feed
            carries.append(total >> WORD_BITS)
            self.states[stage] = total & (MODULUS - 1)
            feed = self.states[stage]
        return carries

    def cancel(self, carries):
        """Error cancellation network."""
        c1, c2, c3 = carries
        output = c1 + (c2 - self.last_second) + (c3 - 2 * self.last_third[0] + self.last_third[1])
        self.last_second = c2
        self.last_third = [c3, self.last_third[0]]
        return output


def split(mode, u=None):
    """Integer part and 18-bit fraction of the ratio that a mode's word asks for."""
    if mode == FRACTIONAL:
        total = BASE[FRACTIONAL] * MODULUS + 2 * logic.FRACTION
    elif mode == SPREAD:
        total = BASE[SPREAD] * MODULUS + 2 * _word(u, "triangle word")
    else:
        raise ValueError(f"mode {mode!r} runs no modulator")
    return total >> WORD_BITS, total & (MODULUS - 1)


class MashRatios:
    """Divider ratios from the MASH, integer part plus its output, with the CIFB's triangle in spread mode."""

    def __init__(self, mode, seed=None, states=None):
        self.mode = INTEGER if logic.parse_mode(mode) >= 2 else mode
        self.ramp = logic.Triangle()
        self.modulator = Mash() if states is None else Mash(states)
        if seed is not None:
            if not 0 < seed < 2**logic.LFSR_BITS:
                raise ValueError(f"seed {seed:#x} is not a nonzero {logic.LFSR_BITS}-bit value")
            self.modulator.lfsr.state = seed
        self.word = None

    def __iter__(self):
        return self

    def __next__(self):
        if self.mode == INTEGER:
            self.word = None
            return 24
        u = None
        if self.mode == SPREAD:
            u = self.ramp.u
            self.ramp.clock()
        integer, fraction = split(self.mode, u)
        self.word = integer * MODULUS + fraction
        return integer + self.modulator.clock(fraction)

    def asked(self):
        """Mean ratio that the word of the last cycle asks for."""
        return 24.0 if self.word is None else self.word / MODULUS

    def take(self, count):
        return [next(self) for _ in range(count)]


def divider_range(*runs):
    """Lowest and highest ratio over every run's ratios."""
    ratios = [np.asarray(run) for run in runs]
    if not ratios or any(run.size == 0 for run in ratios):
        raise ValueError("a divider range needs ratios from every run")
    return int(min(run.min() for run in ratios)), int(max(run.max() for run in ratios))


def ideal_phase(plant, cycles=IDEAL_CYCLES, settle=None, samples_per_cycle=4):
    """One reference period of the 1.2 GHz phase (rad) of a fractional-mode run with an ideal divider.

    The divider counts exactly the mean ratio that the word asks for, so once settled every
    reference period repeats; the run fails unless its last periods agree.
    """
    from .spectrum import SETTLE_CYCLES, sampled_phase

    settle = SETTLE_CYCLES if settle is None else settle
    reference_hz = REFERENCE_HZ[FRACTIONAL]
    ratio = mean_ratio(FRACTIONAL)
    target = reference_hz * ratio
    band = plant.band_near(target)
    loop = Loop(plant, reference_hz, band, locked_state(plant, band, target))
    for _ in range(settle):
        loop.step(ratio)
    loop.sample(1.0 / (reference_hz * samples_per_cycle))
    for _ in range(cycles):
        loop.step(ratio)
    sampled = np.array(loop.samples)
    phase = sampled_phase(sampled[:, 0], sampled[:, 1], target) / 2
    periods = phase[:(cycles - 1) * samples_per_cycle].reshape(cycles - 1, samples_per_cycle)
    # 1e-4 rad at 1.2 GHz is 13 fs
    if np.ptp(periods[cycles // 2:], axis=0).max() > 1e-4:
        raise RuntimeError("the ideal divider's run has not settled to one repeating reference period")
    return periods[-1]


def quantization_ps(phase, ideal, sample_hz, band=BAND):
    """rms jitter (ps) at 1.2 GHz over the band of a phase (rad at 1.2 GHz) less a repeating ideal period.

    A one-sided Hann periodogram of the difference, with its straight line removed, is summed over
    the band.
    """
    phase = np.asarray(phase, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if phase.ndim != 1 or phase.size < 64:
        raise ValueError(f"phase holds {phase.size} samples, at least 64 needed")
    if ideal.ndim != 1 or ideal.size == 0 or ideal.size > phase.size:
        raise ValueError("the ideal period must hold at least one sample and no more than the phase")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(ideal))):
        raise ValueError("phase holds NaN or infinite values")
    if not sample_hz > 2 * band[1]:
        raise ValueError(f"sample rate {sample_hz:g} Hz does not reach {band[1]:g} Hz")
    difference = phase - np.resize(ideal, phase.size)
    index = np.arange(difference.size)
    difference = difference - np.polyval(np.polyfit(index, difference, 1), index)
    window = np.hanning(difference.size + 1)[:-1]
    density = 2 * np.abs(np.fft.rfft(difference * window)) ** 2 / (sample_hz * np.sum(window ** 2))
    offset = np.fft.rfftfreq(difference.size, 1.0 / sample_hz)
    inside = (offset >= band[0]) & (offset <= band[1])
    power = np.sum(density[inside]) * sample_hz / difference.size
    return math.sqrt(power) / (2 * math.pi * OUTPUT_HZ) * 1e12


def worst(cases):
    """Name and level (dBc) of the highest spur among cases of (level, offset, floor)."""
    if not cases:
        raise ValueError("no spur cases")
    name = max(cases, key=lambda case: cases[case][0])
    return name, cases[name][0]


def figures(plant, cifb):
    """The MASH's figures in the CIFB's loop, and the CIFB's quantization share and ratio range.

    cifb holds the CIFB's benched fractional run, as (phase, ratios) under "benched", and its
    spread-mode ratios under "spread", from frac_spur_cases and spread_ppm.
    """
    from . import spectrum

    rate = REFERENCE_HZ[FRACTIONAL] * spectrum.SAMPLES_PER_CYCLE
    ideal = ideal_phase(plant)
    values, cases, ratios = {}, {}, []

    # fractional runs, benched and worst-sample mismatch
    for case in ("benched", "worst_sample"):
        phase, counts = spectrum.frac_run(plant, plant.mismatch[case], source=MashRatios)
        cases[case] = spectrum.largest_spur(phase, rate, skip_hz=REFERENCE_HZ[FRACTIONAL])
        ratios.append(counts)
        if case == "benched":
            values["mash_quantization_ps"] = quantization_ps(phase, ideal, rate)

    # spread run
    runs = {}
    values["mash_spread_ppm"], values["mash_spread_top_ppm"] = spectrum.spread_ppm(plant, source=MashRatios,
                                                                                  runs=runs)
    ratios.append(runs["spread"])

    _, values["mash_frac_spur_dbc"] = worst(cases)
    values["mash_divider_low"], values["mash_divider_high"] = divider_range(*ratios)
    phase, counts = cifb["benched"]
    values["cifb_quantization_ps"] = quantization_ps(phase, ideal, rate)
    values["cifb_divider_low"], values["cifb_divider_high"] = divider_range(counts, cifb["spread"])
    return values, cases
