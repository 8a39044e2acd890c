import math
from dataclasses import dataclass, field

import numpy as np

from .loop import Loop, State
from .modulator import REFERENCE_HZ, SPREAD, Ratios, mean_ratio
from .spectrum import record, spread_figures

BIAS_WAIT = 2e-6
BITS = 5
COUNT_CYCLES = 256
SWITCH_CYCLES = 24
# the logic registers each count and decides on it a cycle later, before the band moves
DECIDE_CYCLES = 1
TOLERANCE = 2
WINDOW_CYCLES = 64
LOCK_WINDOWS = 4
FALLBACK_CYCLES = 512
RELOCK_LIMIT = 20e-6
ATTEMPTS = 2
POSITIONS = 10
# the longer of the triangle's two periods
TRIANGLE_PERIOD = 3174


class CalibrationFailure(RuntimeError):
    pass


@dataclass
class ColdStart:
    mode: str
    band: int
    counts: dict = field(default_factory=dict)
    search_us: float = 0.0
    lock_us: float = math.nan
    attempts: int = 0
    loop: Loop = None
    ratios: Ratios = None

    @property
    def total_us(self):
        return self.lock_us


def count_div(loop, ratios, reference_cycles=COUNT_CYCLES, switch_cycles=SWITCH_CYCLES, decide_cycles=DECIDE_CYCLES):
    """div edges within reference_cycles reference periods, after switch_cycles periods for the tank
    and the count's synchroniser to settle; the loop then runs decide_cycles more periods on the same band."""
    period = loop.reference_period
    start = loop.time + switch_cycles * period
    stop = start + reference_cycles * period
    count = 0
    while loop.time < stop + decide_cycles * period:
        loop.step(next(ratios))
        if start <= loop.time < stop:
            count += 1
    return count


def band_search(loop, ratios):
    """The logic's search: MSB first from code 16, a count of 256 or more keeps the bit (frequency
    falls as the code rises), then the chosen code and its neighbour across the target are counted
    and the neighbour is kept only when its count is strictly nearer 256."""
    counts = {}
    result = 0
    band = 16
    for bit in range(BITS):
        loop.set_band(band)
        counts[band] = count_div(loop, ratios)
        kept = band if counts[band] >= COUNT_CYCLES else result
        result = kept
        band = kept if bit == BITS - 1 else kept | (8 >> bit)
    loop.set_band(result)
    chosen = count_div(loop, ratios)
    counts[f"chosen{result}"] = chosen
    fast = chosen >= COUNT_CYCLES
    final, error = result, abs(chosen - COUNT_CYCLES)
    if not (result == 2**BITS - 1 if fast else result == 0):
        neighbour = result + 1 if fast else result - 1
        loop.set_band(neighbour)
        count = count_div(loop, ratios)
        counts[f"neighbour{neighbour}"] = count
        if abs(count - COUNT_CYCLES) < error:
            final, error = neighbour, abs(count - COUNT_CYCLES)
    if final in (0, 2**BITS - 1) and error > TOLERANCE:
        raise CalibrationFailure(f"search ended at code {final} with a count {error} from {COUNT_CYCLES}")
    loop.set_band(final)
    return final, counts


def lock(loop, ratios, limit=RELOCK_LIMIT):
    """Run the released loop until the logic's lock detector declares lock; return the time (s), or
    None after the limit.

    The detector restarts whenever the sampled difference of div and ref edges moves, which the
    model sees as the phase error leaving half a reference period about its pairing, and then pairs
    the edges afresh. Its windows start at a zero crossing of the phase error, or after 512 cycles
    on one side, and lock follows 4 windows of 64 cycles with no move.
    """
    start = loop.time
    qualifying, was_late = False, None
    fallback = timer = windows = 0
    while loop.time - start < limit:
        loop.step(next(ratios))
        moved = loop.realign() != 0
        late = loop.last_error > 0
        if moved:
            qualifying = False
            fallback = timer = windows = 0
        elif not qualifying:
            if (was_late is not None and late != was_late) or fallback == FALLBACK_CYCLES - 1:
                qualifying = True
            else:
                fallback += 1
        else:
            timer += 1
            if timer == WINDOW_CYCLES:
                timer = 0
                windows += 1
                if windows == LOCK_WINDOWS:
                    return loop.time
        was_late = late
    return None


def cold_start(plant, mode=SPREAD, shift=0.0):
    """Power-up, bias wait, band search with the pump off and vctrl held, release and lock.

    shift moves every band's curve by the given frequency, which places the target elsewhere
    within a band step. Raises CalibrationFailure where the logic would set cal_fail.
    """
    if shift:
        plant = plant.shifted_bands(shift)
    reference_hz = REFERENCE_HZ[mode]
    loop = Loop(plant, reference_hz, 2**BITS - 1, State(0.0, plant.vhold, plant.vhold, plant.vhold))
    loop.pump(False)
    loop.hold(True)
    loop.time = BIAS_WAIT
    loop.next_ref = BIAS_WAIT
    ratios = Ratios(mode, parked=True)
    result = ColdStart(mode=mode, band=-1, loop=loop, ratios=ratios)

    for attempt in range(1, ATTEMPTS + 1):
        result.attempts = attempt
        loop.pump(False)
        loop.hold(True)
        ratios.parked = True
        band, counts = band_search(loop, ratios)
        result.band, result.counts = band, counts
        result.search_us = loop.time * 1e6
        ratios.parked = False
        loop.hold(False)
        loop.pump(True)
        locked = lock(loop, ratios)
        if locked is not None:
            result.lock_us = locked * 1e6
            return result
    raise CalibrationFailure(f"no lock within {RELOCK_LIMIT * 1e6:.0f} us after {ATTEMPTS} searches")


def cold_start_us(plant, mode=SPREAD, shift=0.0):
    return cold_start(plant, mode, shift).total_us


def r1_check(plant, positions=POSITIONS, cycles=TRIANGLE_PERIOD):
    """Cold start in spread mode with the target at evenly spaced places within one band step, each
    followed by a whole triangle period: the lowest and highest vctrl, the spread and cold start."""
    target = REFERENCE_HZ[SPREAD] * mean_ratio(SPREAD)
    step = plant.band_step(plant.band_near(target))
    rows = []
    for position in range(positions):
        shift = step * position / positions
        start = cold_start(plant, SPREAD, shift)
        times, counts, asked, volts = record(start.loop, start.ratios, cycles)
        spread, top = spread_figures(times, counts, asked)
        rows.append({"shift_mhz": shift / 1e6, "band": start.band, "cold_start_us": start.total_us,
                     "vctrl_low": float(volts.min()), "vctrl_high": float(volts.max()),
                     "spread_ppm": spread, "top_ppm": top})
    return rows
