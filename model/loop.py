import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .plant import PlantError

TARGET_HZ = 2.4e9


@dataclass
class State:
    """Loop state at a div edge: phase error (div minus ref, s), filter node voltages and a frequency offset."""

    phase_error: float
    v_in: float
    v_c1: float
    vctrl: float
    frequency_offset: float = 0.0


def locked_state(plant, band, target_hz, phase_error=0.0):
    """State with every filter node at the control voltage that puts the band on the target."""
    volts = plant.lock_vctrl(band, target_hz)
    return State(phase_error, volts, volts, volts)


class Modes:
    """Exact solution of the filter in the eigenbasis of its node equations.

    The nodes are (in, C1, vctrl). With a constant pump current i into node in, each mode obeys
    z' = lambda z + b i, so a segment of length tau needs only exp(lambda tau) and the first two
    integrals of it, which also give the exact integral of vctrl for the oscillator phase.
    """

    def __init__(self, r1, c1, c2, r3, c3):
        capacitance = np.array([c2, c1, c3])
        conductance = np.array([
            [-1 / r1 - 1 / r3, 1 / r1, 1 / r3],
            [1 / r1, -1 / r1, 0.0],
            [1 / r3, 0.0, -1 / r3],
        ])
        matrix = conductance / capacitance[:, None]
        values, vectors = np.linalg.eig(matrix)
        values = values.real
        vectors = vectors.real
        # the network has no path to ground, so one mode is exactly the common voltage
        values[np.argmin(np.abs(values))] = 0.0
        self.vectors = vectors
        self.inverse = np.linalg.inv(vectors)
        self.values = [float(value) for value in values]
        self.drive = [float(value) for value in self.inverse[:, 0] / c2]
        self.output = [float(value) for value in vectors[2]]
        self.rows = vectors.tolist()

    def advance(self, modal, current, tau):
        """New modal state and the integral of vctrl over the segment."""
        ending, integral = [], 0.0
        for value, z, drive, output in zip(self.values, modal, self.drive, self.output):
            x = value * tau
            forced = drive * current
            if abs(x) < 1e-4:
                first = tau * (1 + x / 2 + x * x / 6)
                second = tau * tau * (0.5 + x / 6 + x * x / 24)
            else:
                change = math.expm1(x)
                first = change / value
                second = (change - x) / (value * value)
            ending.append((x + 1 if x == 0 else math.exp(x)) * z + first * forced)
            integral += output * (first * z + second * forced)
        return ending, integral

    def to_modal(self, nodes):
        return [float(value) for value in self.inverse @ np.array(nodes)]

    def to_nodes(self, modal):
        return [sum(row[k] * modal[k] for k in range(3)) for row in self.rows]

    def vctrl(self, modal):
        return sum(output * z for output, z in zip(self.output, modal))


class WordDelay:
    """Word-dependent part of the divider's delay,

        sum over k and b of c[k][b] (p_b(N[n - k]) - reference[b]) - least,

    over the pins p_b that the ratios N of the last len(c) cycles set (N = 16 + 8 p3 + 4 p2 + 2 p1 + p0).
    The divider's constant delay is left out, as it only shifts the phase error, and so is the
    least value of the sum over all pins, so that every div edge follows the VCO edge that ends
    its count. Ratios before the first cycle, and a ratio that no word sets (the ideal divider of
    the quantization share), take the reference.
    """

    def __init__(self, fit):
        self.bits = list(fit["bits"])
        self.reference = [float(value) for value in fit["reference"]]
        self.coefficients = [[float(value) for value in row] for row in fit["coefficients"]]
        self.least = sum(min(c * -m, c * (1 - m)) for row in self.coefficients for c, m in zip(row, self.reference))
        self.pins = [[0.0] * len(self.bits) for _ in self.coefficients]

    def __call__(self, ratio):
        """Delay of the div edge that ends a cycle of this ratio after its VCO edge (s)."""
        if ratio == int(ratio) and 16 <= ratio <= 31:
            pins = [((int(ratio) - 16) >> bit & 1) - m for bit, m in zip(self.bits, self.reference)]
        else:
            pins = [0.0] * len(self.bits)
        self.pins = [pins] + self.pins[:-1]
        return sum(c * p for row, past in zip(self.coefficients, self.pins) for c, p in zip(row, past)) - self.least


class Loop:
    """Charge-pump loop stepped once per divider cycle.

    The phase error is div minus ref at the PFD (s), positive when the div edge is late; the k-th
    div edge since the pump was enabled is paired with the k-th ref edge, so a slip shows as an error
    beyond one reference period. The tristate PFD sets UP at a ref edge and DN at a div edge; once
    both are set they clear after the reset pulse. The UP current follows its flop by the plant's skew
    (UP minus DN turn-on delay). With the plant's word fit, each div edge reaches the PFD that fit's
    delay after the VCO edge that ends its count. Pump currents are taken at the in node's voltage at the start of each
    segment, the varactor load at vctrl's voltage at the start of each cycle, and the oscillator is
    linearised about vctrl at the start of each cycle. Without a state, every filter node starts at
    the voltage that puts the band on 2400 MHz.
    """

    def __init__(self, plant, reference_hz, band, state=None):
        self.plant = plant
        self.band = band
        self.reference_period = 1.0 / reference_hz
        if state is None:
            state = locked_state(plant, band, TARGET_HZ)
        if abs(state.phase_error) >= self.reference_period:
            raise PlantError(f"start phase error {state.phase_error:g} s is not inside one reference period")
        filter_values = plant.filter
        self._filter = (filter_values["r1"], filter_values["c1"], filter_values["c2"], filter_values["r3"])
        self._c3 = filter_values["c3"]
        self._modes = {}
        self.nodes = [float(state.v_in), float(state.v_c1), float(state.vctrl)]
        self.frequency_offset = state.frequency_offset
        self.reset_width = plant.pulse["reset"]
        skew = plant.pulse["skew"]
        self.up_delay, self.down_delay = max(skew, 0.0), max(-skew, 0.0)

        self.time = 0.0
        self.word_delay = WordDelay(plant.word_delay) if plant.word_delay is not None else None
        self.div_due = None
        self._pending_shift = 0.0
        self.cycles = 0.0
        self.counted = 0
        self.next_sample = None
        self.sample_interval = None
        self.samples = []
        self.pump_on = True
        self.held = False
        self.up_flop = False
        self.down_flop = False
        self.up_current = False
        self.down_current = False
        self.reset_at = None
        self.switching = []

        # the div edge at time zero is number 0, paired with ref edge number 0
        error = state.phase_error
        self.div_count = 0
        self.down_flop = True
        self._switch(self.down_delay, "down", True)
        if error > 0:
            self.ref_edges = [-error]
            self.ref_count = 0
            self.up_flop = True
            self.up_current = -error + self.up_delay <= 0
            if not self.up_current:
                self._switch(-error + self.up_delay, "up", True)
            self.reset_at = self.reset_width
            self.next_ref = -error + self.reference_period
        else:
            self.ref_edges = []
            self.ref_count = -1
            self.next_ref = -error
        self.last_div = 0.0
        self.last_frequency = plant.frequency(band, state.vctrl) + self.frequency_offset
        self.last_error = error

    @property
    def state(self):
        volts = self.nodes
        return State(self.last_error, volts[0], volts[1], volts[2], self.frequency_offset)

    @property
    def vctrl(self):
        return float(self.nodes[2])

    # controls
    def hold(self, on):
        """Tie every filter node to vhold while on, as the hold switch and the pump's buffer do."""
        self.held = bool(on)
        if self.held:
            self.nodes = [self.plant.vhold] * 3

    def pump(self, on):
        """Enable or disable the PFD and pump; enabling restarts the pairing of ref and div edges."""
        on = bool(on)
        if on and not self.pump_on:
            self.div_due = None
            self.ref_edges = []
            self.ref_count = -1
            self.div_count = -1
        if not on:
            self.up_flop = self.down_flop = False
            self.up_current = self.down_current = False
            self.reset_at = None
            self.switching = []
        self.pump_on = on

    def sample(self, interval):
        """Record (time, oscillator cycles since the start) every interval from now on; None stops."""
        self.sample_interval = interval
        self.next_sample = None if interval is None else self.time + interval
        self.samples = []

    def realign(self):
        """Pair the last div edge with the ref edge nearest it, as a detector that restarts its edge
        count after a slip would; returns the number of ref edges skipped (negative when repeated)."""
        skipped = math.floor(self.last_error / self.reference_period + 0.5)
        if skipped:
            self.div_count += skipped
            self.last_error = self.last_div - self._ref_time(self.div_count)
        return skipped

    def shift_reference(self, seconds):
        """Move every ref edge after the pair of the last div edge earlier, which raises the phase error."""
        if self.ref_count >= self.div_count:
            self.next_ref -= seconds
        else:
            self._pending_shift += seconds

    def set_reference(self, frequency):
        self.reference_period = 1.0 / frequency

    def set_band(self, band):
        self.band = band

    # internals
    def _switch(self, when, which, on):
        if when <= self.time:
            setattr(self, f"{which}_current", on)
            return
        self.switching.append((when, which, on))
        self.switching.sort(key=lambda item: item[0])

    def _filter_modes(self):
        # decompositions are reused for loads within 0.1 fF, 3e-5 of C3 plus the varactors
        key = round((self._c3 + self.plant.load_at(self.nodes[2])) / 1e-16)
        modes = self._modes.get(key)
        if modes is None:
            if len(self._modes) > 4096:
                self._modes.clear()
            modes = self._modes[key] = Modes(*self._filter, key * 1e-16)
        return modes

    def _current(self):
        if not self.pump_on or self.held:
            return 0.0
        up, down, leakage = self.plant.pump_currents(self.nodes[0])
        return up * self.up_current - down * self.down_current + leakage

    def _ref_time(self, index):
        if index <= self.ref_count:
            return self.ref_edges[index]
        return self.next_ref + (index - self.ref_count - 1) * self.reference_period

    def _ref_edge(self):
        when = self.next_ref
        self.ref_count += 1
        self.ref_edges.append(when)
        self.next_ref += self.reference_period
        if self._pending_shift and self.ref_count >= self.div_count:
            self.next_ref -= self._pending_shift
            self._pending_shift = 0.0
        if not self.pump_on:
            return
        if not self.up_flop:
            self.up_flop = True
            self._switch(when + self.up_delay, "up", True)
            if self.down_flop:
                self.reset_at = when + self.reset_width

    def _div_edge(self, when):
        if not self.pump_on:
            return
        if not self.down_flop:
            self.down_flop = True
            self._switch(when + self.down_delay, "down", True)
            if self.up_flop:
                self.reset_at = when + self.reset_width

    def _reset(self):
        self.up_flop = self.down_flop = False
        self.reset_at = None
        self._switch(self.time + self.up_delay, "up", False)
        self._switch(self.time + self.down_delay, "down", False)

    def step(self, ratio):
        """Run one divider cycle of the given ratio from the last div edge; return its phase error (s)."""
        if ratio <= 0:
            raise ValueError(f"ratio {ratio} is not positive")
        plant = self.plant
        start_volts = float(self.nodes[2])
        base, slope = plant.tuning(self.band, start_volts)
        base += self.frequency_offset
        if self.held:
            slope = 0.0
        modes = self._filter_modes()
        modal = modes.to_modal(self.nodes)
        start = self.time

        while True:
            events = [self.next_ref]
            if self.reset_at is not None:
                events.append(self.reset_at)
            if self.switching:
                events.append(self.switching[0][0])
            if self.div_due is not None:
                events.append(self.div_due)
            if self.next_sample is not None:
                events.append(self.next_sample)
            event = min(events)
            tau = max(event - self.time, 0.0)
            current = self._current()

            def phase(length):
                ending, integral = modes.advance(modal, current, length)
                return self.cycles + (base - slope * start_volts) * length + slope * integral - ratio, ending

            if self.held:
                rate = base
                reached = self.cycles + rate * tau >= ratio
                if reached:
                    length = (ratio - self.cycles) / rate
                    self.time += length
                    break
                self.cycles += rate * tau
                self.time = event
            else:
                left, ending = phase(tau)
                if left >= 0:
                    length = self._solve(phase, tau, base, slope, start_volts, modes, modal, current)
                    modal, _ = modes.advance(modal, current, length)
                    self.time += length
                    break
                modal = ending
                self.cycles = left + ratio
                self.time = event

            if self.next_sample is not None and event == self.next_sample:
                self.samples.append((event, self.counted + self.cycles))
                self.next_sample += self.sample_interval
            elif self.reset_at is not None and event == self.reset_at:
                self._reset()
            elif self.switching and event == self.switching[0][0]:
                _, which, on = self.switching.pop(0)
                setattr(self, f"{which}_current", on)
            elif self.div_due is not None and event == self.div_due:
                self.div_due = None
                self._div_edge(event)
            else:
                self._ref_edge()
            if not self.held:
                self.nodes = modes.to_nodes(modal)

        if not self.held:
            self.nodes = modes.to_nodes(modal)
        self.cycles = 0.0
        self.counted += ratio
        self.last_frequency = ratio / (self.time - start)
        if self.div_due is not None:
            raise PlantError("the divider's word delay outlasted a whole cycle")
        late = self.word_delay(ratio) if self.word_delay is not None else 0.0
        self.last_div = self.time + late
        if late > 0:
            self.div_due = self.last_div
        else:
            self._div_edge(self.time)
        self.div_count += 1
        self.last_error = self.last_div - self._ref_time(self.div_count)
        self._trim()
        return self.last_error

    def _trim(self):
        # keep only ref edges that a later div edge can still pair with
        paired = min(self.div_count, self.ref_count)
        if paired > 64:
            drop = paired - 32
            self.ref_edges = self.ref_edges[drop:]
            self.ref_count -= drop
            self.div_count -= drop

    def _solve(self, phase, tau, base, slope, start_volts, modes, modal, current):
        length = min(tau, max(0.0, -phase(0.0)[0] / max(base, 1.0)))
        for _ in range(30):
            left, ending = phase(length)
            volts = modes.vctrl(ending)
            rate = base + slope * (volts - start_volts)
            if rate <= 0:
                break
            change = left / rate
            length = min(max(length - change, 0.0), tau)
            if abs(change) < 1e-18:
                return length
        return brentq(lambda value: phase(value)[0], 0.0, tau, xtol=1e-20, rtol=1e-15)


def simulate(plant, reference_hz, band, ratios, state=None, phase_step=0.0, frequency_step=0.0):
    """Per-cycle phase error (s), vctrl at each div edge (V) and mean oscillator frequency of each cycle (Hz).

    The phase step moves every ref edge after the start earlier by phase_step, and the frequency
    step raises the reference frequency by frequency_step, both from the first cycle.
    """
    loop = Loop(plant, reference_hz, band, state)
    if frequency_step:
        loop.set_reference(reference_hz + frequency_step)
    if phase_step:
        loop.shift_reference(phase_step)
    ratios = list(ratios)
    errors = np.empty(len(ratios))
    volts = np.empty(len(ratios))
    frequency = np.empty(len(ratios))
    for k, ratio in enumerate(ratios):
        errors[k] = loop.step(ratio)
        volts[k] = loop.vctrl
        frequency[k] = loop.last_frequency
    return errors, volts, frequency


def block_means(values, length=8):
    values = np.asarray(values, dtype=float)
    blocks = values.size // length
    return values[:blocks * length].reshape(blocks, length).mean(axis=1)


def agreement(model_errors, transistor_errors, length=8):
    """Percent rms difference of 8-cycle means over the rms of the transistors' own 8-cycle means.

    Both sequences start at the first cycle after the step and are taken from the same pre-step
    reference value, so that the transistors' means measure their own settling.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.shape != transistor_errors.shape or model_errors.ndim != 1:
        raise ValueError(f"model and transistor errors differ in shape: {model_errors.shape}, {transistor_errors.shape}")
    if model_errors.size < length:
        raise ValueError(f"{model_errors.size} cycles hold no whole {length}-cycle mean")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ValueError("phase errors hold NaN or infinite values")
    model_means = block_means(model_errors, length)
    transistor_means = block_means(transistor_errors, length)
    scale = math.sqrt(np.mean(transistor_means ** 2))
    if scale == 0:
        raise ValueError("the transistors' 8-cycle means are all zero, so there is no settling to compare")
    return 100.0 * math.sqrt(np.mean((model_means - transistor_means) ** 2)) / scale
