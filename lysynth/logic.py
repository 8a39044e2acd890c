"""Divider-word logic: bit-true reference of the RTL and its d_cosim harness for ngspice."""

import os
import subprocess
from pathlib import Path

import numpy as np

from .spice import ROOT, SimulationError

RTL = ROOT / "rtl"
SOURCES = ("cifb_products.sv", "prefix_sum.sv", "cifb_modulator.sv", "triangle_ends.sv", "triangle.sv", "divider_word.sv",
           "lysynth_divctl.sv")
TOP = "lysynth_divctl"
LOGIC_SOURCES = ("reset_sync.sv", "word_sync.sv", "edge_counter.sv", "count_sampler.sv", "lock_detect.sv",
                 "band_search.sv", "mode_select.sv", "sequencer.sv", "apb_registers.sv", "cifb_products.sv", "prefix_sum.sv",
                 "cifb_modulator.sv", "triangle_ends.sv", "triangle.sv", "divider_word.sv", "lysynth_logic.sv")
LOGIC_TOP = "lysynth_logic"

WORD_BITS = 18
COEFF_BITS = 12
COEFFICIENTS = (0.04347, 0.28654, 0.7996)
FIXED = tuple(round(a * 2**COEFF_BITS) for a in COEFFICIENTS)
STATE_BITS = (28, 13, 14)
# the second and third integrators keep the coefficients' 12 fractional bits, the first all 30
LATE_SHIFT = WORD_BITS
POLES = (0.6694, 0.7655 + 0.27658j, 0.7655 - 0.27658j)

DITHER = 1 << COEFF_BITS
INPUT_DELAY = 3
LFSR_BITS = 23
LFSR_TAPS = (22, 17)
LFSR_SEED = 0x2AAAAA

RAMP_FRACTION_BITS = 6
RAMP_TOP = 131072
RAMP_BOTTOM = 116916
RAMP_MIDDLE = (RAMP_TOP + RAMP_BOTTOM) // 2
RAMP_STEP = 571

FRACTION = 87381
RESET_WORD = 8

# the bridges and buf_2 drivers add about 0.1 ns, so p follows div by about 0.9 ns
COSIM_DELAY = 0.8e-9
BRIDGE_DELAY = 1e-12
DAC_EDGE = 50e-12


def wrap(value, bits):
    """Two's-complement wrap to a register of the given width."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def parse_mode(mode):
    """Mode as the 2-bit code: '00' spread, '01' fractional, '1x' integer."""
    text = str(mode).strip().lower()
    if text in ("00", "01", "10", "11"):
        return int(text, 2)
    if text == "1x":
        return 2
    raise ValueError(f"mode {mode!r} is not 00, 01 or 1x")


def realised_poles(fixed=FIXED, bits=COEFF_BITS):
    """Noise-transfer poles of the CIFB loop with unit integrators and the given coefficients."""
    a1, a2, a3 = (value / 2**bits for value in fixed)
    return np.roots([1.0, a3, a2, a1]) + 1.0


class Lfsr:
    def __init__(self):
        self.state = LFSR_SEED

    @property
    def bit(self):
        return self.state & 1

    def clock(self):
        feedback = ((self.state >> LFSR_TAPS[0]) ^ (self.state >> LFSR_TAPS[1])) & 1
        self.state = ((self.state << 1) | feedback) & ((1 << LFSR_BITS) - 1)


class Modulator:
    """Single-bit third-order CIFB modulator with integer states; the RTL has b = a.

    The first state counts in 2^-(WORD_BITS + COEFF_BITS) and the other two in 2^-COEFF_BITS, and their inputs
    are floored to that step.

    The input products are registered three times, so the integrators take the word and the enable of INPUT_DELAY
    clocks before, and stay cleared for the first INPUT_DELAY clocks after reset.
    """

    def __init__(self, fixed=FIXED, inputs=None):
        self.fixed = fixed
        self.inputs = fixed if inputs is None else inputs
        self.states = [0, 0, 0]
        self.peaks = [0, 0, 0]
        self.lfsr = Lfsr()
        self.pipeline = [(0, False)] * INPUT_DELAY

    @property
    def v(self):
        return 1 if self.states[2] >= 0 else 0

    @property
    def running(self):
        return self.pipeline[0][1]

    @property
    def word(self):
        """The input word that the integrators take on the next clock."""
        return self.pipeline[0][0]

    def clock(self, u, enable=True):
        if not 0 <= u < 2**WORD_BITS:
            raise ValueError(f"input word {u} is outside 18 bits")
        feedback = self.v << WORD_BITS
        dither = DITHER if self.lfsr.bit else -DITHER
        x1, x2, x3 = self.states
        delayed, enabled = self.pipeline[0]
        self.pipeline = self.pipeline[1:] + [(u, enable)]
        terms = [b * delayed - a * feedback for a, b in zip(self.fixed, self.inputs)]
        if enabled:
            wide = [x1 + terms[0] + dither, x2 + (x1 >> LATE_SHIFT) + (terms[1] >> LATE_SHIFT),
                    x3 + x2 + (terms[2] >> LATE_SHIFT)]
            self.peaks = [max(peak, abs(value)) for peak, value in zip(self.peaks, wide)]
            self.states = [wrap(value, bits) for value, bits in zip(wide, STATE_BITS)]
        else:
            self.states = [0, 0, 0]
        self.lfsr.clock()


class Triangle:
    """Triangle with 6 fractional bits, folded back at both ends, parked at its middle when off."""

    def __init__(self, top=RAMP_TOP, bottom=RAMP_BOTTOM, step=RAMP_STEP):
        self.top, self.bottom, self.step = top, bottom, step
        self.level = RAMP_MIDDLE << RAMP_FRACTION_BITS
        self.falling = True
        self.running = False

    @property
    def u(self):
        return self.level >> RAMP_FRACTION_BITS

    def clock(self, enable=True):
        top = self.top << RAMP_FRACTION_BITS
        bottom = self.bottom << RAMP_FRACTION_BITS
        middle = ((self.top + self.bottom) >> 1) << RAMP_FRACTION_BITS
        step = self.step
        if not enable:
            self.level, self.falling, self.running = middle, True, False
        elif not self.running:
            self.level, self.falling, self.running = top, True, True
        elif self.falling:
            if self.level < bottom + step:
                self.level, self.falling = 2 * bottom + step - self.level, False
            else:
                self.level -= step
        else:
            if self.level > top - step:
                self.level, self.falling = 2 * top - step - self.level, True
            else:
                self.level += step


class DividerControl:
    """The co-simulated top: triangle, modulator and word register, one step per rising edge of div."""

    def __init__(self):
        self.ramp = Triangle()
        self.modulator = Modulator()
        self.p = RESET_WORD

    def clock(self, mode, park=False):
        mode = parse_mode(mode)
        integer_mode = mode >= 2
        fractional = mode == 1
        u = FRACTION if fractional else self.ramp.u
        base = 26 if fractional else 23
        ratio = 24 if integer_mode or not self.modulator.running else base + 2 * self.modulator.v

        # park holds the triangle at its middle, as the word register's park input does
        self.ramp.clock(enable=mode == 0 and not park)
        self.modulator.clock(u, enable=not integer_mode)
        self.p = ratio - 16
        return self.p


def divider_sequence(mode, cycles):
    """Ratio and mean ratio of each of the first divider cycles after reset.

    Entry i is the cycle that starts at the (i + 1)-th rising edge of div. The mean is the ratio
    that the word in the modulator's integrators asks for, base + 2 u / 2^18, and 24 until they run.
    """
    code = parse_mode(mode)
    control = DividerControl()
    ratios, means = [], []
    for _ in range(cycles):
        if code >= 2 or not control.modulator.running:
            means.append(24.0)
        else:
            means.append((26 if code == 1 else 23) + 2 * control.modulator.word / 2**WORD_BITS)
        ratios.append(16 + control.clock(mode))
    return np.array(ratios), np.array(means)


def words(mode, cycles):
    """p after each of the first rising edges of div that follow the release of reset."""
    control = DividerControl()
    return [control.clock(mode) for _ in range(cycles)]


def compile(where, top=TOP, extra=(), parameters=None):
    """Build the Icarus model of a top module for d_cosim; returns the .vvp path.

    extra lists further sources (a bench wrapper around the logic) and parameters sets the
    top module's parameters.
    """
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    model = where / f"{top}.vvp"
    sources = [RTL / name for name in SOURCES] + [Path(source) for source in extra]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise SimulationError(f"missing RTL source {', '.join(missing)}")
    model.unlink(missing_ok=True)
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command = ["iverilog", "-g2012", "-s", top, *overrides, "-o", str(model)] + [str(source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"iverilog is not installed: {error}") from error
    if done.returncode != 0 or not model.is_file():
        raise SimulationError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return model.resolve()


def instance(model, div, rst_n, p, mode="00", digital_supply="vdig", name="divctl", folder=None):
    """XSPICE lines that run the logic on analog div and rst_n and drive analog p[0..3] through buf_2 cells.

    With folder, the folder that ngspice runs in, the model's path is written relative to it.
    """
    model = Path(model)
    if not model.is_file():
        raise SimulationError(f"no co-simulation model {model}; run compile() first")
    written = Path(os.path.relpath(model.resolve(), Path(folder).resolve())) if folder else model.resolve()
    # ngspice lowercases the strings of a vector parameter such as sim_args
    if str(written) != str(written).lower():
        raise SimulationError(f"ngspice would lowercase the co-simulation model's path {written}")
    p = list(p)
    if len(p) != 4:
        raise ValueError(f"p needs 4 analog nodes, p0 first, got {len(p)}")
    code = parse_mode(mode)
    mode_bits = [(code >> 1) & 1, code & 1]

    clock, reset = f"{name}_clk", f"{name}_rst_n"
    modes = [f"{name}_mode1", f"{name}_mode0"]
    digital = [f"{name}_p{bit}" for bit in range(4)]
    bridged = [f"{name}_pa{bit}" for bit in range(4)]

    lines = [
        f".model {name}_logic d_cosim simulation=\"ivlng\" sim_args=[\"{written}\"] delay={COSIM_DELAY:g}",
        f".model {name}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g}",
        f".model {name}_high d_pullup",
        f".model {name}_low d_pulldown",
        f"a{name}_in [{div} {rst_n}] [{clock} {reset}] {name}_adc",
    ]
    for node, bit in zip(modes, mode_bits):
        lines.append(f"a{node} {node} {name}_{'high' if bit else 'low'}")

    # d_cosim maps each vector MSB first
    lines.append(f"a{name} [{clock} {reset} {modes[0]} {modes[1]}] "
                 f"[{digital[3]} {digital[2]} {digital[1]} {digital[0]}] {name}_logic")
    lines.append(f"a{name}_out [{' '.join(digital)}] [{' '.join(bridged)}] {name}_dac")
    for bit in range(4):
        lines.append(f"x{name}_buf{bit} {bridged[bit]} 0 0 {digital_supply} {digital_supply} {p[bit]} "
                     "sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def word_delays(div_edges, word_edges, window):
    """Delay from each rising edge of div to the first edge of any p bit that follows it within window.

    Edges of div with no p edge inside the window are left out, so the result holds only cycles
    whose word changed.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    word_edges = np.sort(np.asarray(word_edges, dtype=float))
    for what, times in (("div", div_edges), ("p", word_edges)):
        if times.ndim != 1 or times.size == 0:
            raise SimulationError(f"no {what} edges")
        if not np.all(np.isfinite(times)):
            raise SimulationError(f"{what} edges hold NaN or infinite times")
    if np.any(np.diff(div_edges) <= 0):
        raise SimulationError("div edges are not in increasing order")
    if not window > 0:
        raise SimulationError(f"window {window} must be positive")
    following = np.searchsorted(word_edges, div_edges, side="right")
    found = following < word_edges.size
    delays = word_edges[np.minimum(following, word_edges.size - 1)] - div_edges
    delays = delays[found & (delays <= window)]
    if delays.size == 0:
        raise SimulationError(f"no p edge within {window:g} s of any div edge")
    return delays
