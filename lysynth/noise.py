"""Noise of the blocks for the loop model, estimated from simulated sensitivities and device noise."""

import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings
from .pump import aligned_pump, pulse_widths
from . import vco
from .spice import SimulationError, deck, defined, divider_ic, folder, run, setting, vdd
from .vco import LEAST_SWING, TARGET_HZ, bits, lock_point

CARRIER_HZ = TARGET_HZ
OUTPUT_HZ = TARGET_HZ / 2
REFERENCE_HZ = 100e6
OFFSETS = np.logspace(3, 8, 26)
SWEEP = "dec 5 1k 3g"
PUMP_SWEEP = "dec 5 1k 100g"
WHITE_HZ = 1e9
COIL_HENRY = 2e-9
WORD = "0 0 0 vdd"

# settling run at a coarse step, then the kicks at 200 steps a cycle
SETTLE = 100e-9
SETTLE_STEP = 16e-12
STEPS_PER_CYCLE = 200
LEAD_CYCLES = 5
KICKS = 20
KICK_SPACING = 6
KICK_SKIP = 2
KICK_STRIDE = 7
KICK_FRACTION = 0.01
KICK_WIDTH = 10e-12
HARMONICS = 5
BIAS_POINTS = 16

# switching edges of each path, from the tank on
DIVIDER_STAGES = [("cell1", "xmmd.out1p", "xmmd.out1n"), ("cell2", "xmmd.out2p", "xmmd.out2n"),
                  ("shifter", "xmmd.x12.tb", None), ("shifter_out", "xmmd.clk3", None),
                  ("cell3", "xmmd.out3", None), ("cell4", "xmmd.out4b", None), ("div", "div", None)]


def divider_stages(netlist):
    """The divider's probes, where an extracted divider is flat and names x12.tb as x12_tb."""
    names = defined(netlist)
    if "mmd" not in names or "cml2cmos" in names:
        return DIVIDER_STAGES
    return [(name, first.replace("xmmd.x12.", "xmmd.x12_"), second) for name, first, second in DIVIDER_STAGES]
BUFFER_STAGES = [("cmlbuf", "bufp", "bufn"), ("tspc_input", "xtspc.sp", None), ("tspc_clock", "xtspc.clk", None),
                 ("tspc_flop", "xtspc.qb", None), ("tspc_out", "half", None), ("outbuf_gate", "xout.nd", None),
                 ("outbuf_taper1", "xout.g1", None), ("outbuf_taper2", "xout.g2", None),
                 ("outbuf_out", "clk_out", None)]
PFD_STAGES = [("pfd_input", "xpfd.db", None), ("pfd_dn", "dn", None)]
STAGE_GAP = 1e-9
PFD_CYCLES = 2
PFD_STEP = 4e-12

LOADS = ("xmmd.", "xpfd.", "xcml.", "xtspc.", "xout.")
LOAD_NETS = {"div", "up", "upb", "dn", "dnb", "bufp", "bufn", "half", "clk_out"}
SOURCE_NETS = {"vdd", "control", "refsource", "divsource"}

# devices that reach the tank through the tail current, with every device of the bias cell
# the tail array, its own diode and the mirror that feeds it, the filter resistor and its bypass
TAIL_DEVICES = {"xvco.xmt", "xvco.xmd", "xvco.xpm", "xvco.xpb", "xvco.xmb", "xvco.xrt", "xvco.xby", "xvco.xqn", "xvco.xqp"}

# the tail filter's resistor: its res_xhigh_po body is a behavioural resistor, to which .noise gives
# almost no noise, so a plain resistor of its resistance, read at the corner from a copy of it at
# the diode's voltage, drives its thermal noise current across it through a mirror of gain 1
FILTER_RESISTOR = "xrt"
BODY_NOISE = "rxrtbody"
BODY_STEP = 1e-3
PUSHING_KEYS = ("supply_hz_per_v", "tail_hz_per_pct", "tail_amps", "hertz")
NOMINAL_KEYS = ("band", "vctrl", "isf", "reset", "divider_s2", "buffer_dbc", "dominant")


# formulas

def hajimiri(offset, gamma_rms, gamma_dc, white, flicker, q_max):
    """Single-sideband phase noise (dBc/Hz) of the Hajimiri-Lee model at offset (Hz).

    The 1/f^2 part comes from gamma_rms and the white noise current near the carrier, the 1/f^3
    part from gamma_dc and the low-frequency (flicker) noise current at the offset, both one-sided
    in A^2/Hz, for a node of charge swing q_max. The single sideband is half the one-sided phase PSD.
    """
    offset = np.asarray(offset, dtype=float)
    white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
    if np.any(offset <= 0) or not q_max > 0:
        raise MeasureError("offsets and the charge swing must be positive")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("noise densities must not be negative")
    power = np.asarray(gamma_rms) ** 2 * white + np.asarray(gamma_dc) ** 2 * flicker
    return 10 * np.log10(power / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2))


def pushed_dbc(offset, tail_a2, hz_per_amp):
    """Single-sideband phase noise (dBc/Hz) of a tail current noise (A^2/Hz, one-sided, at each offset)
    through the tail-current pushing (Hz/A): K^2 S_I / f^2 is the one-sided phase density."""
    offset, tail_a2 = np.asarray(offset, dtype=float), np.asarray(tail_a2, dtype=float)
    if np.any(offset <= 0) or not (np.isfinite(hz_per_amp) and hz_per_amp != 0):
        raise MeasureError(f"offsets must be positive and the pushing finite and non-zero, not {hz_per_amp!r} Hz/A")
    if np.any(tail_a2 < 0) or not np.all(np.isfinite(tail_a2)):
        raise MeasureError("tail current noise must be finite and not negative")
    return 10 * np.log10(np.maximum(hz_per_amp ** 2 * tail_a2 / offset ** 2 / 2, 1e-300))


def pushing_gain(pushing):
    """Tail-current pushing in Hz/A from the VCO bench's figures (Hz per percent of the tail current)."""
    if not isinstance(pushing, dict):
        raise MeasureError(f"pushing figures are {pushing!r}, not a dict")
    missing = [key for key in PUSHING_KEYS if key not in pushing]
    if missing:
        raise MeasureError(f"pushing figures lack {', '.join(missing)}")
    values = {}
    for key in PUSHING_KEYS:
        value = pushing[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"pushing {key} is {value!r}, not a finite number")
        values[key] = float(value)
    if values["tail_amps"] <= 0 or values["hertz"] <= 0:
        raise MeasureError(f"a tail of {values['tail_amps']!r} A at {values['hertz']!r} Hz gives no pushing")
    if values["tail_hz_per_pct"] == 0:
        raise MeasureError("a tail pushing of exactly zero is no measurement")
    return values["tail_hz_per_pct"] * 100 / values["tail_amps"]


def tail_path(device):
    """Whether a device's noise reaches the tank through the tail current."""
    name = short_name(device)
    return name.startswith("xbias.") or name in TAIL_DEVICES


def threshold_noise(white_a2, slow_a2, current, slew, window):
    """Output noise voltage at the switching threshold from the noise current into the switching node.

    The node is charged by current at slew, so its capacitance is current / slew. White noise
    (A^2/Hz, one-sided) is integrated over window, the time since the edge began; slow noise
    moves the charging current and with it the crossing. Returns the variance (V^2) and the
    slow noise's PSD (V^2/Hz).
    """
    if not (slew != 0 and np.isfinite(slew) and current / slew > 0 and window > 0):
        raise MeasureError(f"no charging: {current!r} A at {slew!r} V/s over {window!r} s")
    capacitance = current / slew
    return white_a2 * window / (2 * capacitance ** 2), np.asarray(slow_a2, dtype=float) * (window / capacitance) ** 2


def edge_timing(white_volts2, slow_volts2, slew, edge_rate):
    """Timing noise PSD (s^2/Hz, one-sided) of a train of edges from the output noise voltage at the threshold.

    white_volts2 is the variance (V^2) that each edge samples, independent from edge to edge, and
    slow_volts2 the PSD (V^2/Hz) of noise slower than the edges, at the offsets.
    """
    if not (slew != 0 and np.isfinite(slew)) or not edge_rate > 0:
        raise MeasureError(f"slew {slew!r} V/s and edge rate {edge_rate!r} Hz cannot give a timing noise")
    slow_volts2 = np.asarray(slow_volts2, dtype=float)
    if white_volts2 < 0 or np.any(slow_volts2 < 0):
        raise MeasureError("noise voltages must not be negative")
    return (slow_volts2 + 2 * white_volts2 / edge_rate) / slew ** 2


def timing_dbc(timing_s2, carrier):
    """Single-sideband phase noise (dBc/Hz) at carrier of a timing noise PSD (s^2/Hz, one-sided)."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(timing_s2, dtype=float) / 2)


def charge_swing(amplitude, frequency):
    """Charge swing of a tank node for a peak differential amplitude at frequency.

    The coil sets the differential capacitance, and each node holds twice that capacitance at
    half the differential swing. A charge into one node splits between the differential and the
    common mode, so an ideal tank has a sensitivity of half a cosine on this scale.
    """
    return amplitude / (COIL_HENRY * (2 * np.pi * frequency) ** 2)


# impulse sensitivity function

def kick_shifts(edges, kicks, skip=KICK_SKIP, width=KICK_WIDTH):
    """Phase of each kick in its cycle (0 to 1 after a rising crossing), the phase shift that it caused
    (rad) and the relative frequency change that it left.

    edges are the rising zero crossings of the differential tank voltage, kicks the centre times of
    pulses width long, in order. Straight lines through the crossings before and after a kick are
    compared at the kick: before it, those since the previous kick settled that come before the
    pulse starts; after it, those from skip crossings on up to the next kick. A later crossing is a
    phase lag, so its shift is negative.
    """
    edges, kicks = np.asarray(edges, dtype=float), np.asarray(kicks, dtype=float)
    for values, least, what in ((edges, 4, "tank crossings"), (kicks, 1, "kicks")):
        if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise MeasureError(f"{what} must be at least {least} increasing finite times")
    first = np.searchsorted(edges, kicks - width / 2)
    if first[0] < 2 or first[-1] >= edges.size:
        raise MeasureError("every kick needs tank crossings before and after it")
    if np.any(np.diff(first) < skip + 2):
        raise MeasureError(f"kicks closer than {skip + 2} crossings")
    span = int(np.min(np.diff(first))) - skip if first.size > 1 else 4

    phases, shifts, drifts = [], [], []
    for index, start in enumerate(first):
        low = first[index - 1] + skip if index else max(0, start - span)
        high = first[index + 1] if index + 1 < first.size else min(edges.size, start + skip + span)
        before, after = np.arange(low, start), np.arange(start + skip, high)
        if before.size < 2 or after.size < 2:
            raise MeasureError(f"kick {index}: {before.size} crossings before and {after.size} after it, 2 needed")
        pre = np.polyfit(before, edges[before], 1)
        post = np.polyfit(after, edges[after], 1)
        period = pre[0]
        phase = (kicks[index] - np.polyval(pre, start - 1)) / period
        where = start - 1 + phase
        phases.append(phase % 1.0)
        shifts.append(-2 * np.pi * (np.polyval(post, where) - np.polyval(pre, where)) / period)
        drifts.append(period / post[0] - 1)
    return np.array(phases), np.array(shifts), np.array(drifts)


def isf_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [dc, cos 1, sin 1, cos 2, ...] of the least-squares Fourier series through the samples."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasureError("ISF phases and values differ in shape")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("ISF samples hold NaN or infinite values")
    if phases.size < 2 * harmonics + 3:
        raise MeasureError(f"{phases.size} ISF samples for {harmonics} harmonics, at least {2 * harmonics + 3} needed")
    coefficients, *_ = np.linalg.lstsq(isf_basis(phases, harmonics), values, rcond=None)
    return coefficients


def isf_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.stack(columns, axis=1)


def isf_at(coefficients, phases):
    return isf_basis(np.asarray(phases, dtype=float), (len(coefficients) - 1) // 2) @ coefficients


def isf_rms_dc(coefficients):
    """Root mean square and mean of the series over a cycle."""
    coefficients = np.asarray(coefficients, dtype=float)
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2)), float(coefficients[0])


# ngspice output

def read_raw(path):
    """Real vectors of an ngspice raw file, binary or ascii, by lower-case name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"no raw file {path}")
    data = path.read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        cut = data.find(marker)
        if cut >= 0:
            break
    else:
        raise MeasureError(f"{path}: no data section")
    header = data[:cut].decode("latin-1")
    if not re.search(r"^Flags: real", header, re.M):
        raise MeasureError(f"{path}: only real vectors are read")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    names = re.findall(r"^\t\d+\t(\S+)\t", header.split("\nVariables:", 1)[-1], re.M)
    if not count or not points or len(names) != int(count[1]):
        raise MeasureError(f"{path}: garbled header")
    width, length = int(count[1]), int(points[1])
    body = data[cut + len(marker):]
    try:
        if marker == b"Binary:\n":
            values = np.frombuffer(body, dtype="<f8", count=min(width * length, len(body) // 8))
        else:
            values = np.array(body.decode("latin-1").split(), dtype=float).reshape(length, width + 1)[:, 1:].ravel()
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if values.size != width * length or length == 0:
        raise MeasureError(f"{path}: {values.size} values for {length} points of {width} vectors")
    values = values.reshape(length, width)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: NaN or infinite values")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def noise_sources(vectors):
    """Frequencies, and the output noise PSD of each device, total and flicker, from a spectrum's densities.

    ngspice names a generator onoise_NAME, or onoise.NAME inside subcircuits, and each of its
    sources (id, 1overf, ...) by one more part after a dot or an underscore.
    """
    names = [name for name in vectors if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    named = set(names)
    devices = [name for name in names if name[:max(name.rfind("."), name.rfind("_"))] not in named]
    if not devices or "frequency" not in vectors:
        raise MeasureError("no device noise in the spectrum")
    total, flicker = {}, {}
    for name in devices:
        device = name[len("onoise."):]
        total[device] = vectors[name] ** 2
        parts = [name + separator + "1overf" for separator in "._" if name + separator + "1overf" in named]
        flicker[device] = vectors[parts[0]] ** 2 if parts else np.zeros_like(vectors[name])
    return vectors["frequency"], total, flicker


def short_name(device):
    """xvco.xmn1 for m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt, xvco.xrp1 for r.xvco.xrp1.x0.rbody, and
    xvco.xrt for the plain resistor that stands for the tail filter resistor's body."""
    if device == BODY_NOISE:
        return f"xvco.{FILTER_RESISTOR}"
    parts = device.split(".")[1:]
    for index, part in enumerate(parts):
        if part == "x0" or part.startswith("msky130"):
            return ".".join(parts[:index])
    return ".".join(parts) or device


def at_frequency(frequency, psd, target):
    """PSD at target, log-log interpolated between the sweep's points."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) misses {target:g} Hz")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(np.maximum(psd, 1e-300)))))


def on_offsets(frequency, psd):
    if not (frequency[0] <= OFFSETS[0] and frequency[-1] >= OFFSETS[-1]):
        raise MeasureError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) misses the offsets")
    return np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


def at_megahertz(values):
    return float(np.interp(6.0, np.log10(OFFSETS), values))


# decks

def tank(band, vctrl, source_resistor=True, divider_start=False, quiet="vdd"):
    """The fully loaded tank at a fixed band and control voltage, as the loop bench fits it.

    Only a run that starts from the operating point takes the divider's resolved state; the others
    start from a settled state or hold the divider's nets. The .noise runs keep quiet high, so that
    the tail filter stands between the bias cell and the tail as in lock; the transients that start
    the tank hold it low, as the band search does, because the filter would keep the start's step on
    the tail gate for microseconds.
    """
    control = (f"vsource control 0 {vctrl:.6g}\nrsource control vctrl 100" if source_resistor
               else f"vsource vctrl 0 {vctrl:.6g}")
    return f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
xcbias 0 pbias cbias vdd 0 cmlbias
{control}
xvco vctrl {' '.join(bits(band))} nbias {quiet} outp outn vdd 0 vco
xcoil outp outn ct vdd 0 coil
xmmd outp outn {WORD} div cbias vdd 0 mmd
{divider_ic("xmmd") if divider_start else ""}
xpfd 0 div 0 up upb dn dnb vdd 0 pfd
xcml outp outn bufp bufn cbias vdd 0 cmlbuf
xtspc bufp bufn half vdd 0 tspc2
xout half vdd clk_out vdd 0 outbuf
cload clk_out 0 200f
"""


def filter_resistor(text, source="netlist"):
    """Model, parameters and nets of the tail filter resistor in a netlist's vco subcircuit; its
    nets are ngspice's names under xvco, its body ground."""
    inside, found = False, None
    for number, line in vco.logical_lines(text, source):
        tokens = line.split()
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == "vco"
            ports = set(tokens[2:])
        elif tokens[0] == ".ends":
            inside = False
        elif inside and tokens[0] == FILTER_RESISTOR:
            name, nodes, model = vco.element(tokens, f"{source}:{number}")
            if len(nodes) != 3 or nodes[2] != "vss" or ports & set(nodes[:2]):
                raise MeasureError(f"{source}:{number}: {name} must join two inner nets of the vco over a body on vss")
            found = (model, [token for token in tokens[1:] if "=" in token], [f"xvco.{net}" for net in nodes[:2]])
    if found is None:
        raise MeasureError(f"{source}: the vco subcircuit has no tail filter resistor {FILTER_RESISTOR}")
    return found


def body_noise(resistor, volts, step=BODY_STEP):
    """Deck lines and control lines that give the filter resistor's body its thermal noise.

    A copy of the resistor, with step across it about volts, gives its resistance at the corner
    and temperature; a plain resistor of that value, shorted by a source, drives its noise current
    across the resistor's nets through a mirror of gain 1, and adds nothing at dc.
    """
    model, parameters, (first, second) = resistor
    lines = f"""
xbodycopy bodya bodyb 0 {model} {' '.join(parameters)}
vbodya bodya 0 {volts + step / 2:.9g}
vbodyb bodyb 0 {volts - step / 2:.9g}
{BODY_NOISE} bodyn 0 1meg
vbodyn bodyn 0 0
fbodyn {first} {second} vbodyn 1
"""
    control = (f"op\nlet filter_ohms = {step:g} / i(vbodyb)\nprint filter_ohms\nalter {BODY_NOISE} = $&filter_ohms\n"
               f"let body_ohms = @{BODY_NOISE}[resistance]\nprint body_ohms\ndestroy all\n")
    return lines, control


def body_resistance(values):
    """The filter resistor's resistance from a run of body_noise's lines, checked against the plain resistor's."""
    ohms, body = values.get("filter_ohms"), values.get("body_ohms")
    if ohms is None or body is None:
        raise MeasureError("the run gave no resistance of the tail filter resistor")
    if not (math.isfinite(ohms) and ohms > 0):
        raise MeasureError(f"the tail filter resistor reads {ohms!r} ohm")
    if abs(body - ohms) > 1e-4 * ohms:
        raise MeasureError(f"the plain resistor holds {body!r} ohm, not the filter resistor's {ohms!r}")
    return float(ohms)


def pfd_and_pump(band, vctrl):
    """PFD and pump in lock with aligned edges, as the pump bench runs them, with the filter and varactors as load."""
    return f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
{aligned_pump()}xlf pumpout vctrl vdd 0 loopfilter
xvco vctrl {' '.join(bits(band))} 0 vdd outp outn vdd 0 vco
xcoil outp outn centre vdd 0 coil
.ic v(pumpout)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xlf.zero)={vctrl:.4f} v(xcp.dump)={vctrl:.4f}
"""


def node(name):
    return name[2:-1] if name.startswith("v(") else name


def held_nets(vectors):
    """Nets that a bias point holds: every voltage but device-internal nodes and nets driven by sources."""
    nets = [node(name) for name in vectors if name.startswith("v(")]
    return [net for net in nets if "#" not in net and ".x0." not in net and net not in SOURCE_NETS]


def holds(nets, state):
    return "\n".join(f"vh{index} {net} 0 dc {state[net]:.9g}" for index, net in enumerate(nets))


def alters(nets, state):
    return "\n".join(f"alter vh{index} dc = {state[net]:.9g}" for index, net in enumerate(nets))


def noise_step(output, name, sweep=SWEEP):
    return f"noise v({output}) vprobe {sweep} 1\nsetplot noise1\nwrite {name}.raw\ndestroy all"


PROBE = """
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1k
"""


def sampled(vectors, time, instant):
    """Every net's voltage at instant, linearly interpolated."""
    return {node(name): float(np.interp(instant, time, values)) for name, values in vectors.items()
            if name.startswith("v(")}


def place(root, name):
    where = root / name
    where.mkdir(parents=True, exist_ok=True)
    for stale in where.glob("*.raw"):
        stale.unlink()
    return where


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# runs

@dataclass
class Settled:
    state: dict
    currents: dict
    period: float
    amplitude: float
    bias_points: list
    nets: list


def settling_control():
    """Control block of a settling run: SETTLE at a coarse step, every vector of its last 2.5 cycles in settle.raw."""
    window = 2.5 / CARRIER_HZ
    return f"""
.options method=trap
.control
save all
tran 20p {SETTLE:.6g} {SETTLE - window:.6g} {SETTLE_STEP:g}
let points = length(time)
print points
write settle.raw
.endc
"""


def settle(band, vctrl, where):
    """The loaded tank after SETTLE at a coarse step: its final state and the bias points of its last cycle."""
    half = vdd() / 2
    text = (tank(band, vctrl, divider_start=True, quiet="0")
            + f".ic v(outp)={half + 0.1:.4g} v(outn)={half - 0.1:.4g}\n" + settling_control())
    run("settle", deck("noise, settling run", text, parents=["mmd", "cmlbias"]), ("points",), where=where)
    vectors = read_raw(where / "settle.raw")
    time = vectors["time"]
    differential = vectors["v(outp)"] - vectors["v(outn)"]
    amplitude = 0.5 * float(np.max(differential) - np.min(differential))
    if amplitude < LEAST_SWING / 2:
        raise SimulationError(f"settling run: the tank swings {2 * amplitude:.3g} V peak to peak after {SETTLE:g} s")
    edges = crossings(time, differential, 0.0)
    if edges.size < 2:
        raise SimulationError("settling run: no whole cycle in the saved window")
    period = float(edges[-1] - edges[-2])
    instants = edges[-2] + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = {name: values for name, values in vectors.items() if name.startswith("v(") and "#" not in name}
    state = {node(name): float(values[-1]) for name, values in voltages.items()}
    currents = {name[2:-1]: float(values[-1]) for name, values in vectors.items() if name.startswith("i(l.")}
    points = [sampled(voltages, time, instant) for instant in instants]
    return Settled(state, currents, period, amplitude, points, held_nets(voltages))


def kick_times(period):
    """Kicks every KICK_SPACING cycles, their phases spread over the cycle and stepped by KICK_STRIDE / KICKS."""
    phases = ((np.arange(KICKS) * KICK_STRIDE) % KICKS + 0.5) / KICKS
    return (LEAD_CYCLES + KICK_SPACING * np.arange(KICKS) + phases) * period


def kick_run(band, vctrl, settled, charge, where):
    """The settled tank at 200 trap steps a cycle, with small charge kicks into outp."""
    kicks = kick_times(settled.period)
    stop = (LEAD_CYCLES + KICK_SPACING * KICKS + 1) * settled.period
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick - KICK_WIDTH / 2:.9g} 0", f"{kick:.9g} {peak:.6g}", f"{kick + KICK_WIDTH / 2:.9g} 0"]

    # every net, the supply too, because uic starts a capacitor from the initial values of its two nets
    start = " ".join(f"v({net})={value:.9g}" for net, value in settled.state.items())
    inductors = "\n".join(f"alter {name} ic = {value:.9g}" for name, value in settled.currents.items())
    text = tank(band, vctrl, quiet="0") + f"""
ikick 0 outp pwl({' '.join(points)})
.ic {start}
.options method=trap
.control
save {' '.join(f"v({net})" for net in settled.nets)}
{inductors}
tran 20p {stop:.9g} 0 {settled.period / STEPS_PER_CYCLE:.6g} uic
let points = length(time)
print points
write kicks.raw
.endc
"""
    values = run("kicks", deck("noise, charge kicks", text, parents=["mmd", "cmlbias"]), ("points",), where=where)
    return read_raw(where / "kicks.raw"), kicks, values["points"]


def vco_noise(band, vctrl, settled, where, resistor):
    """Noise current into outp, into outn and into both, per device, at each bias point of the cycle,
    with the filter resistor's body noise (body_noise); and that resistor's resistance.

    The tank nodes and every net of the loads are held at their values at the bias point, and
    the nets of the VCO and the bias cell settle at their operating point.
    """
    loads = [net for net in settled.nets if net.startswith(LOADS) or net in LOAD_NETS]
    nets = ["outp", "outn"] + loads

    # the free nets start from the settled state, because at the fast corner every operating point
    # otherwise fell back to gmin stepping (1.4 s each)
    free = [net for net in settled.nets if net not in nets and net != "vctrl"]
    start = ".nodeset " + " ".join(f"v({net})={settled.state[net]:.6g}" for net in free)
    steps = []
    for index, point in enumerate(settled.bias_points):
        steps.append(alters(nets, point))
        steps += [noise_step(output, f"vco{index:02d}{output}") for output in ("sensep", "sensen", "sum")]
    if resistor[2][0] not in settled.state:
        raise MeasureError(f"the settled state has no voltage on {resistor[2][0]}")
    lines, control = body_noise(resistor, settled.state[resistor[2][0]])
    text = tank(band, vctrl, source_resistor=False) + holds(nets, settled.bias_points[0]) + "\n" + start + lines + """
hsensep sensep 0 vh0 1
hsensen sensen 0 vh1 1
hsumn sumn 0 vh1 1
hsum sum sumn vh0 1
""" + PROBE + ".control\n" + control + "\n".join(steps) + "\nlet finished = 1\nprint finished\n.endc\n"
    values = run("vco_noise", deck("noise, tank held at the cycle's bias points", text, parents=["mmd", "cmlbias"]),
                 ("finished", "filter_ohms", "body_ohms"), where=where)
    return [{output: noise_sources(read_raw(where / f"vco{index:02d}{output}.raw"))
             for output in ("sensep", "sensen", "sum")} for index in range(BIAS_POINTS)], body_resistance(values)


def pump_noise(vctrl, where):
    """Noise current into the pump output held at vctrl, with both switches on and with both off."""
    high = vdd()
    states = {"on": (high, 0.0, high, 0.0), "off": (0.0, high, 0.0, high)}
    steps = [f"alter vup dc = {up:g}\nalter vupb dc = {upb:g}\nalter vdn dc = {down:g}\nalter vdnb dc = {downb:g}\n"
             + noise_step("sense", f"pump_{state}", PUMP_SWEEP) for state, (up, upb, down, downb) in states.items()]
    text = f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
vup up 0 0
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 0
venable enable 0 {{vdd}}
xcp up upb dn dnb enable 0 vhold nbias pbias out vdd 0 chargepump
vout out 0 {vctrl:.6g}
hsense sense 0 vout 1
""" + PROBE + ".control\n" + "\n".join(steps) + "\nlet finished = 1\nprint finished\n.endc\n"
    run("pump_noise", deck("noise, pump held at the lock voltage", text), ("finished",), where=where)
    return {state: noise_sources(read_raw(where / f"pump_{state}.raw")) for state in states}


def pfd_run(band, vctrl, where):
    """PFD and pump with aligned reference and div edges: the reset pulse width and every net's waveform."""
    stop = PFD_CYCLES / REFERENCE_HZ + 1.5e-9
    text = pfd_and_pump(band, vctrl) + f"""
.options method=trap
.control
save all
tran 20p {stop:.6g} 0 {PFD_STEP:g}
let points = length(time)
print points
write pfd.raw
.endc
"""
    run("pfd", deck("noise, pfd and pump in lock", text, cells=["conb_1", "buf_2"]), ("points",), where=where)
    vectors = read_raw(where / "pfd.raw")
    time = vectors["time"]
    widths = [float(np.median(pulse_widths(time, vectors[name], vdd() / 2, 1 / REFERENCE_HZ)))
              for name in ("v(up)", "v(dn)")]
    return vectors, float(np.mean(widths))


# switching edges

@dataclass
class Edge:
    name: str
    nodes: tuple
    instant: float
    slew: float
    window: float


def edge_chain(vectors, stages, until, since):
    """One edge of each stage: the final stage's last rising edge from since to until, then, walking
    back, each stage's latest crossing ahead of the edge that it drives.

    A single-ended stage crosses halfway between its extremes, a differential one at zero. The
    window of an edge is the time it takes to cover half the swing at its slew.
    """
    time = vectors["time"]
    late = time > since
    edges, before = [], until
    for index, (name, positive, negative) in enumerate(reversed(stages)):
        signal = vectors[f"v({positive})"] - (vectors[f"v({negative})"] if negative else 0.0)
        level = 0.0 if negative else 0.5 * float(np.max(signal[late]) + np.min(signal[late]))
        found = crossings(time, signal, level, "rising")
        if index:
            found = np.sort(np.concatenate([found, crossings(time, signal, level, "falling")]))
        found = found[(found > since) & (found < before)]
        if found.size == 0:
            raise MeasureError(f"{name}: no crossing from {since:g} to {before:g} s")
        instant = float(found[-1])
        if index and before - instant > STAGE_GAP:
            raise MeasureError(f"{name}: its last crossing lies {before - instant:.3g} s ahead of the edge it drives")
        step = int(np.clip(np.searchsorted(time, instant), 1, time.size - 1))
        slew = float((signal[step] - signal[step - 1]) / (time[step] - time[step - 1]))
        swing = float(np.max(signal[late]) - np.min(signal[late]))
        edges.append(Edge(name, (positive, negative), instant, slew, 0.5 * swing / abs(slew)))
        before = instant
    return edges[::-1]


def edge_noise_run(name, text, vectors, edges, where, parents=(), cells=()):
    """Every net held at its value at each edge: the noise current into the switching node and its charging current."""
    time = vectors["time"]
    nets = held_nets(vectors)
    index = {net: position for position, net in enumerate(nets)}
    senses, steps, measures = [], [], []
    for number, edge in enumerate(edges):
        positive, negative = edge.nodes
        if negative:
            senses.append(f"hs{number}n s{number}n 0 vh{index[negative]} -1\n"
                          f"hs{number} s{number} s{number}n vh{index[positive]} 1")
            current = f"i(vh{index[positive]}) - i(vh{index[negative]})"
        else:
            senses.append(f"hs{number} s{number} 0 vh{index[positive]} 1")
            current = f"i(vh{index[positive]})"
        measures.append(f"charging{number}")
        steps.append(alters(nets, sampled(vectors, time, edge.instant)) +
                     f"\nop\nlet charging{number} = {current}\nprint charging{number}\ndestroy all\n" +
                     noise_step(f"s{number}", f"{name}{number:02d}"))
    text += holds(nets, sampled(vectors, time, edges[0].instant)) + "\n" + "\n".join(senses) + PROBE
    text += ".control\n" + "\n".join(steps) + "\n.endc\n"
    values = run(name, deck(f"noise, {name} held at their edges", text, parents=parents, cells=cells), measures,
                 where=where)
    return [(edge, values[f"charging{number}"], *noise_sources(read_raw(where / f"{name}{number:02d}.raw")))
            for number, edge in enumerate(edges)]


def edge_noise(results, edge_rate):
    """Timing noise PSD of a path's final edge, summed over its stages, each stage's share at 1 MHz,
    and each switching node's capacitance."""
    timing = np.zeros_like(OFFSETS)
    shares, capacitances = {}, {}
    for edge, current, frequency, total, flicker in results:
        white = sum(at_frequency(frequency, psd, WHITE_HZ) for psd in total.values())
        slow = sum(on_offsets(frequency, psd) for psd in flicker.values())
        sign = 1.0 if edge.slew > 0 else -1.0
        volts2, slow_volts2 = threshold_noise(white, slow, sign * current, sign * edge.slew, edge.window)
        stage = edge_timing(volts2, slow_volts2, edge.slew, edge_rate)
        shares[edge.name] = at_megahertz(stage)
        capacitances[edge.name] = current / edge.slew
        timing = timing + stage
    total_at = at_megahertz(timing)
    return timing, {name: share / total_at for name, share in shares.items()}, capacitances


# sums

def vco_phase_noise(coefficients, q_max, points, hz_per_amp):
    """Phase noise (dBc/Hz at the offsets) from the ISF of outp, the tail-current pushing (Hz/A) and the
    noise at the bias points, per device; also the part that comes through the tail.

    The ISF of outn is that of outp half a cycle on. A device's white noise near the carrier is
    weighted by the ISF at each bias point, and the cycle's mean square taken; its flicker noise
    by the signed mean over the cycle, the sign across the two nodes coming from the noise into
    both. These effective values enter the Hajimiri-Lee formula for the node's own noise.

    A device on the tail path instead moves the tail current, whose whole noise into both nodes
    at the offset, averaged over the cycle, shifts the frequency by the pushing. Near the carrier
    it keeps the ISF path without the ISF's mean, which the pushing replaces.
    """
    phases = np.arange(len(points)) / len(points)
    positive, negative = isf_at(coefficients, phases), isf_at(coefficients, phases + 0.5)
    ripple = np.array(coefficients, dtype=float)
    ripple[0] = 0.0
    ripple_p, ripple_n = isf_at(ripple, phases), isf_at(ripple, phases + 0.5)
    white_terms, flicker_terms, tail_terms = {}, {}, {}
    for device in points[0]["sum"][1]:
        on_tail = tail_path(device)
        white, signed, tail = [], [], []
        for index, point in enumerate(points):
            gamma_p, gamma_n = (ripple_p[index], ripple_n[index]) if on_tail else (positive[index], negative[index])
            frequency = point["sum"][0]
            wp, wn, ws = (at_frequency(frequency, point[key][1][device], CARRIER_HZ)
                          for key in ("sensep", "sensen", "sum"))
            white.append(gamma_p ** 2 * wp + gamma_n ** 2 * wn + gamma_p * gamma_n * (ws - wp - wn))
            if on_tail:
                tail.append(on_offsets(frequency, point["sum"][1][device]))
                continue
            fp, fn, fs = (on_offsets(frequency, point[key][2][device]) for key in ("sensep", "sensen", "sum"))
            signed.append(gamma_p * np.sqrt(fp) + np.where(fs >= fp + fn, 1.0, -1.0) * gamma_n * np.sqrt(fn))
        white_terms[device] = max(float(np.mean(white)), 0.0)
        if on_tail:
            tail_terms[device] = np.mean(tail, axis=0)
        else:
            flicker_terms[device] = np.mean(signed, axis=0) ** 2
    if not tail_terms:
        raise MeasureError("no device of the tail or the bias cell in the tank's noise")
    white_sum = sum(white_terms.values())
    flicker_sum = sum(flicker_terms.values(), np.zeros_like(OFFSETS))
    tail_a2 = sum(tail_terms.values())

    node_white = float(np.mean([sum(at_frequency(point["sensep"][0], psd, CARRIER_HZ)
                                    for psd in point["sensep"][1].values()) for point in points]))
    node_flicker = np.mean([sum(on_offsets(point["sensep"][0], psd) for psd in point["sensep"][2].values())
                            for point in points], axis=0)
    gamma_rms = math.sqrt(white_sum / node_white)
    gamma_dc = np.sqrt(flicker_sum / np.maximum(node_flicker, 1e-300))
    isf_dbc = hajimiri(OFFSETS, gamma_rms, gamma_dc, node_white, node_flicker, q_max)
    tail_dbc = pushed_dbc(OFFSETS, tail_a2, hz_per_amp)
    dbc = 10 * np.log10(10 ** (isf_dbc / 10) + 10 ** (tail_dbc / 10))

    # one-sided phase densities at the offsets, per device
    isf_scale = 1 / (q_max * 2 * np.pi * OFFSETS) ** 2
    phase = {device: white_terms[device] * isf_scale + flicker_terms.get(device, 0.0) * isf_scale
             + tail_terms.get(device, 0.0) * (hz_per_amp / OFFSETS) ** 2 for device in white_terms}
    megahertz = at_megahertz(sum(phase.values()))
    shares = {device: at_megahertz(density) / megahertz for device, density in phase.items()}
    extra = {"node_white_a2": node_white, "gamma_rms_effective": gamma_rms,
             "gamma_dc_effective_1mhz": at_megahertz(gamma_dc),
             "flicker_corner_hz": crossover(node_flicker / node_white),
             "cubic_corner_hz": crossover((flicker_sum + tail_a2 * (hz_per_amp * q_max * 2 * np.pi) ** 2)
                                          / white_sum),
             "white_dbc_1mhz": float(hajimiri(1e6, gamma_rms, 0.0, node_white, 0.0, q_max)),
             "tail_dbc_1mhz": at_megahertz(tail_dbc), "tail_a2_1mhz": at_megahertz(tail_a2),
             "tail_share_1mhz": sum(shares[device] for device in tail_terms),
             "pushing_hz_per_amp": float(hz_per_amp)}
    return dbc, tail_dbc, shares, extra


def crossover(ratio):
    """Offset at which a falling ratio of flicker to white noise passes 1 (log-interpolated)."""
    ratio = np.asarray(ratio, dtype=float)
    below = np.nonzero(ratio <= 1)[0]
    if below.size == 0:
        return float("inf")
    if below[0] == 0:
        return float(OFFSETS[0])
    low, high = below[0] - 1, below[0]
    slope = (np.log(ratio[high]) - np.log(ratio[low])) / (np.log(OFFSETS[high]) - np.log(OFFSETS[low]))
    return float(np.exp(np.log(OFFSETS[low]) - np.log(ratio[low]) / slope))


def window_power(duty, harmonics):
    """|c_k|^2 of a rectangular window of the given duty cycle, for k = -harmonics to harmonics."""
    order = np.arange(-harmonics, harmonics + 1)
    return duty ** 2 * np.sinc(order * duty) ** 2, order


def gated(frequency, psd, duty, rate=REFERENCE_HZ):
    """Density at the offsets (one-sided) of a noise of one-sided density psd that passes only during a
    window of the given duty cycle, repeated at rate: the sum over the rate's harmonics k of
    |c_k|^2 psd(|f - k rate|).

    Noise much wider than 1 / (window) thus passes as duty, and noise slower than a window, as
    duty^2. Beyond the sweep, the density at its top frequency stands in.
    """
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    if not 0 < duty < 1:
        raise MeasureError(f"a duty cycle of {duty!r} is no window")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("noise densities must be finite and not negative")
    harmonics = int((frequency[-1] - OFFSETS[-1]) // rate)
    if harmonics < 1:
        raise MeasureError(f"the sweep ({frequency[-1]:g} Hz) misses the first harmonic of {rate:g} Hz")
    power, order = window_power(duty, harmonics)
    shifted = np.clip(np.abs(OFFSETS[:, None] - order[None, :] * rate), frequency[0], frequency[-1])
    density = np.exp(np.interp(np.log(shifted), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    return density @ power + (duty - power.sum()) * psd[-1]


def duty_weighted(pump, reset):
    """Pump noise current in lock: both switches on for the reset pulse of each reference cycle, off for the rest.

    Each device's thermal and flicker noise pass through the window of their own state, the
    reset pulse or the rest of the cycle, with its own spectrum. Returns the total, the bias
    cell's part, each device's share at 1 MHz and, per device, the weight of its thermal noise
    in the on state at 1 MHz over the duty cycle (1 for wideband noise, the duty for slow noise).
    """
    duty = reset * REFERENCE_HZ
    if not 0 < duty < 1:
        raise MeasureError(f"a reset pulse of {reset:g} s is no duty cycle at {REFERENCE_HZ:g} Hz")
    total, bias, parts, weights = np.zeros_like(OFFSETS), np.zeros_like(OFFSETS), {}, {}
    for state, fraction in (("on", duty), ("off", 1 - duty)):
        frequency, devices, flickers = pump[state]
        for device, psd in devices.items():
            flicker = flickers.get(device, np.zeros_like(psd))
            thermal = np.maximum(psd - flicker, 0.0)
            passed = gated(frequency, thermal, fraction)
            part = passed + gated(frequency, flicker, fraction)
            total += part
            if ".xbias." in f".{device}":
                bias += part
            parts[device] = parts.get(device, 0.0) + at_megahertz(part)
            if state == "on" and at_megahertz(on_offsets(frequency, thermal)) > 0:
                weights[device] = at_megahertz(passed) / at_megahertz(on_offsets(frequency, thermal)) / duty
    return total, bias, {device: part / at_megahertz(total) for device, part in parts.items()}, weights


def ranked(shares, count=5):
    merged = {}
    for device, share in shares.items():
        merged[short_name(device)] = merged.get(short_name(device), 0.0) + share
    return [[name, round(float(share), 4)] for name, share in sorted(merged.items(), key=lambda item: -item[1])[:count]]


def log(text):
    print(f"noise: {text}", flush=True)


def measure(band=None, vctrl=None, pushing=None, nominal=None, name="noise"):
    """The plant file's noise entry at this corner, with the ISF, the corners and the dominant devices.

    band and vctrl are the lock band and its control voltage; the VCO's own search finds them when
    they are not given. pushing(band, vctrl) gives the tail-current pushing, the VCO bench's own by
    default. The runs go to the bench's folder under name. Every figure is an estimate from
    simulated sensitivities and device noise.

    nominal, the entry at the lock point, of this band or a neighbour, makes this the entry at another
    point of the lock range: the tank's bias points and their .noise, the pushing and the pump's
    noise are taken afresh, while the ISF's shape, the pump's reset pulse and the divider's, PFD's
    and buffers' edge noise, which a band step or a change of control voltage within the lock range
    barely moves, come from nominal.
    """
    start = cpu_seconds()
    if band is None or vctrl is None:
        band, vctrl, _, _ = lock_point()
        log(f"lock band {band} at {vctrl:.4f} V from the VCO's search ({cpu_seconds() - start:.0f} CPU s)")
    if nominal is not None:
        missing = [key for key in NOMINAL_KEYS if key not in nominal]
        if missing:
            raise MeasureError(f"the nominal entry lacks {', '.join(missing)}")
        if abs(int(nominal["band"]) - int(band)) > 1:
            raise MeasureError(f"the nominal entry is of band {nominal['band']!r}, not of band {band} or a neighbour")
    began = cpu_seconds()
    pushed = (pushing or vco.pushing)(band, vctrl)
    hz_per_amp = pushing_gain(pushed)
    root = folder() / name
    resistor = filter_resistor(Path(setting("netlist")).read_text(), setting("netlist"))
    settled = settle(band, vctrl, place(root, "tank"))
    q_max = charge_swing(settled.amplitude, 1 / settled.period)
    points, ohms = vco_noise(band, vctrl, settled, place(root, "held"), resistor)
    pump = pump_noise(vctrl, place(root, "pump"))

    if nominal is None:
        charge = KICK_FRACTION * q_max
        vectors, kicks, fine_points = kick_run(band, vctrl, settled, charge, place(root, "kicks"))
        pfd_vectors, reset = pfd_run(band, vctrl, place(root, "pfd"))
        chain = edge_chain(pfd_vectors, PFD_STAGES, pfd_vectors["time"][-1], 1 / REFERENCE_HZ)
        pfd = edge_noise_run("pfd_edges", pfd_and_pump(band, vctrl), pfd_vectors, chain, place(root, "pfd_edges"),
                             cells=["conb_1", "buf_2"])

        time = vectors["time"]
        edges = crossings(time, vectors["v(outp)"] - vectors["v(outn)"], 0.0)
        phases, shifts, drifts = kick_shifts(edges, kicks)
        samples = shifts * q_max / charge
        coefficients = isf_fit(phases, samples)
        residual = float(np.std(samples - isf_at(coefficients, phases)))
        tank_hz = float((edges.size - 1) / (edges[-1] - edges[0]))
        slow = float(np.mean(drifts) * tank_hz / charge)
        slow_spread = float(np.std(drifts) * tank_hz / charge)

        since = LEAD_CYCLES * settled.period
        divider_chain = edge_chain(vectors, divider_stages(setting("netlist")), time[-1] - 1e-9, since)
        buffer_chain = edge_chain(vectors, BUFFER_STAGES, time[-1] - 1e-9, since)
        held_edges = edge_noise_run("tank_edges", tank(band, vctrl), vectors, divider_chain + buffer_chain,
                                    place(root, "edges"), parents=["mmd", "cmlbias"])
        divider, divider_shares, divider_nodes = edge_noise(held_edges[:len(divider_chain)] + pfd, REFERENCE_HZ)
        buffer, buffer_shares, buffer_nodes = edge_noise(held_edges[len(divider_chain):], OUTPUT_HZ)
        buffer_dbc = timing_dbc(buffer, OUTPUT_HZ)
        divider_ranked = ranked(divider_shares, len(divider_shares))
        buffer_ranked = ranked(buffer_shares, len(buffer_shares))
    else:
        isf = nominal["isf"]
        coefficients = np.asarray(isf["coefficients"], dtype=float)
        residual, tank_hz, slow = isf["residual"], 1 / settled.period, isf["slow_hz_per_coulomb"]
        reset = nominal["reset"]
        divider = np.asarray(nominal["divider_s2"], dtype=float)
        buffer_dbc = np.asarray(nominal["buffer_dbc"], dtype=float)
        divider_ranked, buffer_ranked = nominal["dominant"]["divider"], nominal["dominant"]["buffer"]
    gamma_rms, gamma_dc = isf_rms_dc(coefficients)

    vco_dbc, tail_dbc, vco_shares, vco_extra = vco_phase_noise(coefficients, q_max, points, hz_per_amp)
    pump_a2, bias_a2, pump_shares, pump_weights = duty_weighted(pump, reset)
    bias_vco = sum(share for device, share in vco_shares.items() if ".xbias." in f".{device}")
    body_vco = vco_shares.get(BODY_NOISE, 0.0)
    cpu = cpu_seconds() - began

    def at(values, hertz):
        return float(np.interp(math.log10(hertz), np.log10(OFFSETS), values))

    log("every figure below is an estimate from simulated sensitivities and device noise, not a noise transient")
    log(f"band {band} at {vctrl:.4f} V, tank at {tank_hz / 1e6:.1f} MHz, {settled.amplitude:.3f} V peak differential")
    if nominal is None:
        log(f"ISF of outp from {KICKS} kicks of {charge * 1e15:.2f} fC ({KICK_FRACTION:.0%} of q_max "
            f"{q_max * 1e12:.3f} pC): Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:+.4f}, fit residual {residual:.4f}")
        log(f"each kick also left a slow frequency change of {slow / 1e18:+.2f} kHz per fC (spread "
            f"{slow_spread / 1e18:.2f}), which the ISF leaves out")
    else:
        log(f"ISF, reset pulse and edge noise of band {nominal['band']} at {nominal['vctrl']:.4f} V: Gamma_rms {gamma_rms:.3f}, "
            f"Gamma_dc {gamma_dc:+.4f}, on q_max {q_max * 1e12:.3f} pC here")
    log(f"tail filter resistor {FILTER_RESISTOR} {ohms / 1e3:.1f} kohm, its body's thermal noise by a plain resistor; "
        f"its share of the VCO's noise at 1 MHz {body_vco:.0%}")
    log(f"tail pushing {pushed['tail_hz_per_pct'] / 1e3:+.2f} kHz per % of a {pushed['tail_amps'] * 1e3:.3f} mA tail "
        f"at {pushed['hertz'] / 1e6:.1f} MHz, {hz_per_amp / 1e6:+.1f} MHz/A; supply pushing "
        f"{pushed['supply_hz_per_v'] / 1e6:+.2f} MHz/V")
    log(f"VCO {at(vco_dbc, 1e5):.1f} dBc/Hz at 100 kHz, {at(vco_dbc, 1e6):.1f} at 1 MHz, {at(vco_dbc, 1e7):.1f} "
        f"at 10 MHz (1/f^2 part {vco_extra['white_dbc_1mhz']:.1f} at 1 MHz); 1/f^3 corner "
        f"{vco_extra['cubic_corner_hz'] / 1e6:.2f} MHz; bias cell share at 1 MHz {bias_vco:.0%}")
    log(f"VCO through the tail pushing {at(tail_dbc, 1e5):.1f} dBc/Hz at 100 kHz, {at(tail_dbc, 1e6):.1f} at 1 MHz, "
        f"{at(tail_dbc, 1e7):.1f} at 10 MHz, from {vco_extra['tail_a2_1mhz']:.3g} A^2/Hz of tail current noise "
        f"at 1 MHz; its share at 1 MHz {vco_extra['tail_share_1mhz']:.0%}")
    log(f"pump {at(pump_a2, 1e6):.3g} A^2/Hz at 1 MHz with a {reset * 1e12:.0f} ps reset pulse, of which the bias "
        f"cell {at(bias_a2, 1e6):.3g}; divider {at(divider, 1e6):.3g} s^2/Hz; buffers {at(buffer_dbc, 1e6):.1f} "
        f"dBc/Hz at 1 MHz")
    weights = " ".join(f"{name} {weight:.3g}" for name, weight in
                       sorted(((short_name(device), weight) for device, weight in pump_weights.items()
                               if pump_shares.get(device, 0.0) > 0.01), key=lambda item: item[0]))
    log(f"thermal noise of the pump's main devices in lock at 1 MHz, over the duty cycle {reset * REFERENCE_HZ:.4f} "
        f"(1 flat, the duty cycle slow, above 1 rising with frequency): {weights}")
    log(f"dominant: VCO {ranked(vco_shares)}; pump {ranked(pump_shares, 3)}; divider {divider_ranked[:3]}; "
        f"buffers {buffer_ranked[:3]}")
    if nominal is None:
        nodes = " ".join(f"{name} {value * 1e15:.1f}" for name, value in (divider_nodes | buffer_nodes).items())
        log(f"switching node capacitances from charging current over slew, fF: {nodes}")
        log(f"{fine_points:.0f} points in the kick run")
    log(f"{cpu:.0f} CPU s")
    return {
        "offset": OFFSETS.tolist(),
        "vco_dbc": vco_dbc.tolist(),
        "vco_tail_dbc": tail_dbc.tolist(),
        "pump_a2": pump_a2.tolist(),
        "bias_a2": bias_a2.tolist(),
        "divider_s2": divider.tolist(),
        "buffer_dbc": buffer_dbc.tolist(),
        "isf": ({"charge": charge, "kicks": KICKS} if nominal is None
                else {"from_band": int(nominal["band"]), "from_vctrl": float(nominal["vctrl"])})
               | {"gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "q_max": q_max, "residual": residual,
                  "coefficients": coefficients.tolist(), "tank_hz": tank_hz, "amplitude": settled.amplitude,
                  "slow_hz_per_coulomb": slow},
        "vco": {key: float(value) for key, value in vco_extra.items()} | {"bias_share_1mhz": bias_vco,
                                                                          "filter_body_share_1mhz": body_vco},
        "filter_ohms": ohms,
        "reset": reset,
        "pushing": {key: float(pushed[key]) for key in PUSHING_KEYS} | {"hz_per_amp": hz_per_amp},
        "dominant": {"vco": ranked(vco_shares), "pump": ranked(pump_shares, 3), "divider": divider_ranked,
                     "buffer": buffer_ranked},
        "band": int(band),
        "vctrl": float(vctrl),
        "cpu_seconds": cpu,
        "note": "estimates from simulated sensitivities and device noise: the ISF from charge kicks on the loaded "
                "tank, the tail and bias cell's noise through the tail-current pushing, device noise from .noise at "
                "the bias points, the tail filter resistor's body by a plain resistor of its resistance"
                + ("" if nominal is None else f"; the ISF's shape, the reset pulse and the edge noise from band "
                                              f"{nominal['band']} at {nominal['vctrl']:.4f} V"),
    }
