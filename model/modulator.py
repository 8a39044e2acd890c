from lysynth import logic

SPREAD, FRACTIONAL, INTEGER = "00", "01", "1x"
REFERENCE_HZ = {SPREAD: 100e6, FRACTIONAL: 90e6, INTEGER: 100e6}
BASE = {SPREAD: 23, FRACTIONAL: 26}


def mean_ratio(mode, parked=False):
    """Ratio that the mode's word asks for; spread mode gives its top unless parked at the middle."""
    if mode == INTEGER:
        return 24.0
    word = logic.FRACTION if mode == FRACTIONAL else (logic.RAMP_MIDDLE if parked else logic.RAMP_TOP)
    return BASE[mode] + 2 * word / 2**logic.WORD_BITS


class Ratios:
    """Divider ratios from the project's bit-true logic, one for each div edge.

    seed sets the dither LFSR and states the modulator's three integrators at the start, so that
    runs can differ in start state; parked keeps the triangle at its middle as during band search.
    """

    def __init__(self, mode, seed=None, states=None, parked=False):
        logic.parse_mode(mode)
        self.mode = mode
        self.parked = parked
        self.control = logic.DividerControl()
        self.word = None
        modulator = self.control.modulator
        if seed is not None:
            if not hasattr(modulator, "lfsr") or not hasattr(modulator.lfsr, "state"):
                raise RuntimeError("lysynth.logic's modulator has no LFSR state to seed")
            if not 0 < seed < 2**logic.LFSR_BITS:
                raise ValueError(f"seed {seed:#x} is not a nonzero {logic.LFSR_BITS}-bit value")
            modulator.lfsr.state = seed
        if states is not None:
            if len(states) != 3:
                raise ValueError("the modulator has three integrators")
            modulator.states = [logic.wrap(int(value), bits) for value, bits in zip(states, logic.STATE_BITS)]
            word = self._word()
            if word is not None:
                modulator.pipeline = [(word, True)] * len(modulator.pipeline)

    def __iter__(self):
        return self

    def __next__(self):
        modulator = self.control.modulator
        self.word = modulator.word if self.mode != INTEGER and modulator.running else None
        return 16 + self.control.clock(self.mode, park=self.parked)

    def _word(self):
        if self.mode == FRACTIONAL:
            return logic.FRACTION
        if self.mode == SPREAD:
            return logic.RAMP_MIDDLE if self.parked else self.control.ramp.u
        return None

    def asked(self):
        """Mean ratio that the word in the integrators asked for in the last cycle, 24 before they ran."""
        if self.word is None:
            return 24.0
        return BASE[self.mode] + 2 * self.word / 2**logic.WORD_BITS

    def take(self, count):
        return [next(self) for _ in range(count)]
