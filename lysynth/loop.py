import argparse
import os
import re
import resource
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import logic, measure
from .spice import ROOT, SimulationError, deck, figure, folder, run, setting, vdd
from .vco import TARGET_HZ, bits, lock_point

BEHAVIOURAL = ROOT / "behavioural"
BLOCKS = ("vco", "mmd", "pfd", "pump", "output")
MODEL_FILES = {"vco": "vco.spice", "pfd": "pfd.spice", "pump": "chargepump.spice", "output": "output.spice"}
CYCLES = 300
SHORT_CYCLES = 12
WHOLE_CORNERS = ("tt",)
PERIOD = 10e-9
PHASE_STEP = 1e-9
MAX_STEP = 8e-12
SETTLE = 40e-9
START_RUN = SETTLE + 25e-9
ENABLE_LEAD = 5e-9
RESET_RELEASE = 1e-9
REFERENCE_DELAY = 0.15e-9
WORD_SAMPLE = 5e-9
VECTORS = ("ref", "div", "vctrl", "tank", "p0", "p1", "p2", "p3", "analog", "digital")
WAVEFORMS = "loop.txt"
PLOT = ROOT / "doc" / "lock_transient.png"


def options(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lysynth loop")
    parser.add_argument("--behavioural", action="store_true", help="run the blocks as their fitted models")
    parser.add_argument("--transistor", default="",
                        help=f"blocks kept on transistors in a behavioural run, from {','.join(BLOCKS)}")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the first edge")
    parser.add_argument("--filter", help="a netlist of subcircuit loopfilter_trial to use in place of loopfilter")
    extra = shlex.split(os.environ.get("LYSYNTH_LOOP", ""))
    chosen = parser.parse_args(extra + list(argv))
    kept = {name for name in chosen.transistor.split(",") if name}
    if kept - set(BLOCKS):
        parser.error(f"unknown block {', '.join(sorted(kept - set(BLOCKS)))}")
    if kept and not chosen.behavioural:
        parser.error("--transistor only applies to a behavioural run")
    chosen.models = set(BLOCKS) - kept if chosen.behavioural else set()
    return chosen


# corner fit

def operating_point(models):
    """Band and lock vctrl from the VCO's own runs at this corner, and the fitted block parameters."""
    band, vctrl, gain, frequencies = lock_point()
    point = {"band": band, "vctrl": vctrl, "kvco": gain, "f0": TARGET_HZ, "k2": 0.0, "cvar": 0.0}
    if "pump" in models:
        point["iup"], point["idn"] = pump_currents(vctrl)
    if "vco" in models:
        volts = np.array(sorted(frequencies))
        hertz = np.array([frequencies[v] for v in volts])
        curvature = np.polyfit(volts - vctrl, hertz, 2)[0] if volts.size >= 3 else 0.0
        point["k2"] = float(curvature)
        point["cvar"] = varactor_load(band, vctrl)
    return point


def varactor_load(band, vctrl):
    """Capacitance that vctrl sees at the lock point, from a 1 MHz AC run at the operating point."""
    text = f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
vsense vctrl 0 dc {vctrl:.6g} ac 1
xvco vctrl {' '.join(bits(band))} nbias outp outn vdd 0 vco
xcoil outp outn ct vdd 0 coil
.control
ac lin 1 1e6 1e6
let load = -imag(i(vsense))/(2*pi*1e6)
print load
.endc
"""
    values = run("loop_varactor", deck("lysynth loop, varactor load", text), measures=("load",))
    if not 0.1e-12 < values["load"] < 20e-12:
        raise SimulationError(f"varactor load {values['load']:g} F is not a capacitance the VCO can have")
    return values["load"]


def pump_currents(vctrl):
    """Up and down currents of the pump with its output held at vctrl and one switch on."""
    text = f"""
vdd vdd 0 {{vdd}}
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
xbias low nbias pbias vhold vdd 0 bias
vup outup 0 {vctrl:.6g}
xup high low low high high low vhold nbias pbias outup vdd 0 chargepump
vdown outdown 0 {vctrl:.6g}
xdown low high high low high low vhold nbias pbias outdown vdd 0 chargepump
.control
op
let up = i(vup)
let down = -i(vdown)
print up
print down
.endc
"""
    values = run("loop_pump", deck("lysynth loop, pump currents", text, cells=("conb_1",)), measures=("up", "down"))
    if not (values["up"] > 0 and values["down"] > 0):
        raise SimulationError(f"pump currents {values['up']:g} A up and {values['down']:g} A down have the wrong sign")
    return values["up"], values["down"]


# deck

def ties(band, supply):
    lines = [f"xtie 0 0 {supply} {supply} tiehi tielo sky130_fd_sc_hd__conb_1"]
    for bit in range(5):
        lines.append(f"rb{bit} {'tiehi' if band >> bit & 1 else 'tielo'} b{bit} 10")
    lines += ["rpd tielo pd 10", "rhold tielo hold 10"]
    return "\n".join(lines)


def blocks(models, point, filter_name):
    def pick(block, transistor, model, parameters=""):
        return f"{model} {parameters}".strip() if block in models else transistor

    vco_parameters = (f"f0={point['f0']:.6g} v0={point['vctrl']:.6g} kvco={point['kvco']:.6g} "
                      f"k2={point['k2']:.6g} fnom={point['f0']:.6g} cvar={point['cvar']:.6g}")
    pump_parameters = f"iup={point['iup']:.6g} idn={point['idn']:.6g}" if "pump" in models else ""

    # a falling VCO gain takes the pump with up and down crossed
    pump_inputs = "dn dnb up upb" if point["kvco"] < 0 else "up upb dn dnb"
    lines = [
        "xbias pd nbias pbias vhold vdd 0 bias",
        f"xvco vctrl b0 b1 b2 b3 b4 nbias outp outn vdd 0 {pick('vco', 'vco', 'vco_model', vco_parameters)}",
        f"xcml outp outn bufp bufn nbias vdd 0 {pick('output', 'cmlbuf', 'cmlbuf_model')}",
        f"xtspc bufp bufn half vdd 0 {pick('output', 'tspc2', 'tspc2_model')}",
        f"xout half enable clk_out vdd 0 {pick('output', 'outbuf', 'outbuf_model')}",
        "cload clk_out 0 200f",
        f"xpfd ref div enable up upb dn dnb vdd 0 {pick('pfd', 'pfd', 'pfd_model')}",
        f"xpump {pump_inputs} enable hold vhold nbias pbias pumpout vdd 0 "
        f"{pick('pump', 'chargepump', 'chargepump_model', pump_parameters)}",
        f"xfilter pumpout vctrl vdd 0 {filter_name}",
    ]
    if "vco" not in models:
        lines.insert(2, "xcoil outp outn ct vdd 0 coil")
    if "mmd" not in models:
        lines.insert(2, "xmmd outp outn p0 p1 p2 p3 div nbias vdd 0 mmd")
    return "\n".join(lines)


def body(models, point, logic_model, reference_delay, stop, filter_path):
    includes = [f'.include "{BEHAVIOURAL / MODEL_FILES[block]}"' for block in sorted(models) if block in MODEL_FILES]
    filter_name = "loopfilter"
    if filter_path:
        includes.append(f'.include "{Path(filter_path).resolve()}"')
        filter_name = "loopfilter_trial"
    if reference_delay is None:
        reference = "vrefsource refsource 0 0"
        enable = "venablesource enablesource 0 0"
    else:
        first = reference_delay - PERIOD * np.floor((reference_delay - 1e-9) / PERIOD)
        reference = f"vrefsource refsource 0 pulse(0 {{vdd}} {first:.6g} 100p 100p 4.9n {PERIOD:g})"
        switch = reference_delay - ENABLE_LEAD
        enable = f"venablesource enablesource 0 pwl(0 0 {switch:.6g} 0 {switch + 100e-12:.6g} {{vdd}})"
    half = vdd() / 2
    lines = [
        ".options method=trap",
        *includes,
        "vdd vdd 0 {vdd}",
        "vdig vdig 0 {vdd}",
        "",
        reference,
        "rref refsource refin 50",
        "* a bare gate on refin stalls the step control at the source corners (timestep too small)",
        "crefin refin 0 5f",
        "xrefbuf refin 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2",
        f"vreset resetsource 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 100e-12:g} {{vdd}})",
        "rreset resetsource rst_n 1k",
        enable,
        "renable enablesource enablein 1k",
        "cenablein enablein 0 5f",
        "xenablebuf enablein 0 0 vdig vdig enable sky130_fd_sc_hd__buf_2",
        ties(point["band"], "vdig"),
        "",
        blocks(models, point, filter_name),
        "",
        digital_model(models, logic_model),
        f".ic v(vctrl)={point['vctrl']:.6g} v(pumpout)={point['vctrl']:.6g} "
        f"v(outp)={half + 0.1:.4g} v(outn)={half - 0.1:.4g}",
    ]
    return "\n".join(lines)


def digital_model(models, logic_model):
    """The logic alone in Icarus, or the logic and the behavioural divider in one Verilator model."""
    if "mmd" not in models:
        return logic.instance(logic_model, "div", "rst_n", ["p0", "p1", "p2", "p3"], mode="00", digital_supply="vdig")
    half = vdd() / 2
    edge = 50e-12
    lines = [
        f".model digital_adc adc_bridge in_low={half:g} in_high={half:g} rise_delay=1p fall_delay=1p",
        f".model digital_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={half:g} t_rise={edge:g} t_fall={edge:g}",
        ".model digital_low d_pulldown",
        f'.model digital_model d_cosim simulation="{logic_model}" delay=20p',
        f".model digital_word_delay d_buffer rise_delay={logic.COSIM_DELAY - 20e-12:g} "
        f"fall_delay={logic.COSIM_DELAY - 20e-12:g}",
        f"bsense sense 0 v={half:g} + 20*v(outp, outn)",
        "rsense sense 0 1meg",
        "adigital_in [sense p3 p2 p1 p0 div rst_n] [dclock dp3 dp2 dp1 dp0 ddivclk drst_n] digital_adc",
        "amode1 dmode1 digital_low",
        "amode0 dmode0 digital_low",
        "adigital [dclock dp3 dp2 dp1 dp0 ddivclk drst_n dmode1 dmode0] [ddiv dword3 dword2 dword1 dword0] "
        "digital_model",
        "adiv [ddiv] [div] digital_dac",
    ]
    for bit in range(4):
        lines += [f"aword{bit} dword{bit} dlate{bit} digital_word_delay",
                  f"aword{bit}_out [dlate{bit}] [pa{bit}] digital_dac",
                  f"xword{bit} pa{bit} 0 0 vdig vdig p{bit} sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines)


def compile_digital(where):
    """Verilator model of the behavioural divider and the logic together, for d_cosim."""
    sources = [BEHAVIOURAL / "digital.v", BEHAVIOURAL / "mmd.v"] + [logic.RTL / name for name in logic.SOURCES]
    done = subprocess.run(["ngspice", "vlnggen", *map(str, sources)], cwd=where, capture_output=True, text=True)
    library = Path(where) / "digital.so"
    if done.returncode != 0 or not library.is_file():
        raise SimulationError(f"vlnggen failed on the behavioural divider:\n{done.stdout[-2000:]}{done.stderr}")
    return library.resolve()


def control(stop, measures):
    saved = "v(ref) v(div) v(vctrl) v(outp) v(outn) v(p0) v(p1) v(p2) v(p3) i(vdd) i(vdig)"
    return f"""
.control
save {saved}
tran 20p {stop:.6g} 0 {MAX_STEP:g}
{measures}
let ref = v(ref)
let div = v(div)
let vctrl = v(vctrl)
let tank = v(outp) - v(outn)
let p0 = v(p0)
let p1 = v(p1)
let p2 = v(p2)
let p3 = v(p3)
let analog = -i(vdd)
let digital = -i(vdig)
let points = length(time)
print points
set wr_singlescale
set wr_vecnames
wrdata {WAVEFORMS} {' '.join(VECTORS)}
.endc
"""


def simulate(name, models, point, logic_model, reference_delay, stop, filter_path, measures, names):
    text = body(models, point, logic_model, reference_delay, stop, filter_path)
    full = deck(f"lysynth loop, {name}", text + control(stop, measures), parents=[] if "mmd" in models else ["mmd"],
                cells=("buf_2", "conb_1"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = run(name, full, measures=("points", *names))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return values, cpu


# first divider edge

def first_edge(models, point, logic_model, filter_path):
    """The divider's first edge after it has settled, with the pump off and the reference held low."""
    half = vdd() / 2
    measures = f"meas tran settled when v(div)={half:.4g} rise=1 td={SETTLE:g}"
    values, cpu = simulate("loop_start", models, point, logic_model, None, START_RUN, filter_path,
                           measures, ("settled",))
    return values["settled"], cpu


# figures

def cycles_of(where, level):
    """Waveforms, paired PFD cycles with their phase errors, and the divider count check of a finished run."""
    time, vectors = measure.table(Path(where) / WAVEFORMS, VECTORS)
    ref_edges = measure.crossings(time, vectors["ref"], level)
    ref_edges = ref_edges[ref_edges > SETTLE - PHASE_STEP - REFERENCE_DELAY]
    div_edges = measure.crossings(time, vectors["div"], level)
    cycle_times, errors = measure.phase_errors(ref_edges, div_edges)
    counted = div_edges[(div_edges >= ref_edges[0] - PERIOD / 2) & (div_edges <= time[-1] - PERIOD)]
    vco_edges = measure.crossings(time, vectors["tank"], 0.0)
    words = measure.word_at(time, [vectors[f"p{bit}"] for bit in range(4)], counted[:-1] + WORD_SAMPLE, level)
    errors_counted, _ = measure.count_errors(vco_edges, counted, 16 + words)
    return time, vectors, cycle_times, errors, errors_counted


def settle(where, level):
    time, vectors, cycle_times, errors, errors_counted = cycles_of(where, level)
    locked, held, final = measure.lock(cycle_times, errors)
    power = measure.average_power(time, vectors["analog"], vdd(), locked, cycle_times[-1])

    tail = (time >= cycle_times[-measure.WINDOW]) & (time <= cycle_times[-1])
    return {
        "time": time, "vectors": vectors, "cycle_times": cycle_times, "errors": errors,
        "lock_us": locked * 1e6, "hold_us": held * 1e6, "power_mw": power * 1e3,
        "vctrl_final": float(np.mean(vectors["vctrl"][tail])), "static_phase_ps": final * 1e12,
        "count_errors": errors_counted, "initial_phase_ps": errors[0] * 1e12,
    }


def correction(where, level, preset, gain):
    """Count and direction of the first cycles after the phase step, for runs too short to lock."""
    time, vectors, cycle_times, errors, errors_counted = cycles_of(where, level)
    if cycle_times.size < 4:
        raise measure.MeasureError(f"{cycle_times.size} paired cycles, at least 4 needed")
    change = float(np.interp(cycle_times[-1], time, vectors["vctrl"])) - preset

    # a late div must move vctrl towards a faster VCO
    right = np.sign(change) == np.sign(errors[0]) * np.sign(gain)
    return {"count_errors": errors_counted, "initial_phase_ps": errors[0] * 1e12, "last_phase_ps": errors[-1] * 1e12,
            "vctrl_change_mv": change * 1e3, "right_sign": int(right), "cycles": cycle_times.size}


def closed_loop(models, cycles, filter_path):
    """One loop run from the preset point with the phase step: the operating point, ngspice's values and the CPU seconds."""
    where = folder()
    point = operating_point(models)
    logic_model = compile_digital(where) if "mmd" in models else logic.compile(where)
    edge, start_cpu = first_edge(models, point, logic_model, filter_path)
    reference_delay = edge - PHASE_STEP - REFERENCE_DELAY
    stop = reference_delay + cycles * PERIOD + 2e-9
    values, cpu = simulate("loop", models, point, logic_model, reference_delay, stop, filter_path, "", ())
    return point, values, cpu + start_cpu


def short_check(filter_path):
    point, values, cpu = closed_loop(set(), SHORT_CYCLES, filter_path)
    result = correction(folder(), vdd() / 2, point["vctrl"], point["kvco"])
    figure("accepted_points", values["points"])
    figure("cpu_seconds", cpu)
    for name in ("cycles", "count_errors", "initial_phase_ps", "last_phase_ps", "vctrl_change_mv", "right_sign"):
        figure(name, result[name])


def settling(models, cycles, filter_path, prefix=""):
    _, values, cpu = closed_loop(models, cycles, filter_path)
    result = settle(folder(), vdd() / 2)
    for name in ("lock_us", "hold_us"):
        figure(name, result[name])
    if not models:
        figure("power_mw", result["power_mw"])
    figure(f"{prefix}accepted_points", values["points"])
    figure(f"{prefix}cpu_seconds", cpu)
    for name in ("vctrl_final", "static_phase_ps", "count_errors", "initial_phase_ps"):
        figure(f"{prefix}{name}", result[name])


def main(argv):
    chosen = options(argv)
    if chosen.models:
        print(f"behavioural blocks: {', '.join(sorted(chosen.models))}; transistor blocks: "
              f"{', '.join(sorted(set(BLOCKS) - chosen.models)) or 'none'}", file=sys.stderr, flush=True)

    if chosen.cycles < 2 * measure.WINDOW:
        short_check(chosen.filter)
    elif chosen.models or setting("corner") in WHOLE_CORNERS:
        settling(chosen.models, chosen.cycles, chosen.filter)
    else:
        # the specification's two-run form, because a whole transistor run passes 30 CPU minutes:
        # lock and hold from the behavioural loop fitted at this corner, then count and correction on transistors
        print("two-run form: lock_us and hold_us come from the behavioural settling run (figures settling_*), "
              "the count and the correction from reference cycles on transistors alone", flush=True)
        settling(set(BLOCKS), chosen.cycles, chosen.filter, prefix="settling_")
        short_check(chosen.filter)
    return 0


# lock plot

def plot(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lysynth plot")
    parser.add_argument("--from", dest="source", help="a finished loop run folder to plot instead of running tt")
    parser.add_argument("--output", default=str(PLOT))
    chosen = parser.parse_args(argv)
    if chosen.source:
        source = Path(chosen.source)
    else:
        done = subprocess.run(["signoff", "sim", "signoff/lysynth.toml", "loop", "--corner", "tt"], cwd=ROOT)
        if done.returncode != 0:
            raise SimulationError("the typical loop run failed")
        source = ROOT / "build/signoff/lysynth.sim.loop/spec/loop/tt"
    header = source / "header.spice"
    supply = re.search(r"^\.param vdd=(\S+)", header.read_text() if header.is_file() else "", re.M)
    if not supply:
        raise SimulationError(f"no supply voltage in {header}")
    os.environ["SIGNOFF_VDD"] = supply[1]
    result = settle(source, vdd() / 2)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    stamps, means = measure.running_mean(result["cycle_times"], result["errors"])
    canvas, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(result["time"] * 1e6, result["vectors"]["vctrl"], linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    lower.plot(stamps * 1e6, means * 1e12, linewidth=0.8)
    lower.axvline(result["lock_us"], color="grey", linestyle=":")
    lower.set_ylabel("32-cycle mean\nphase error (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    canvas.tight_layout()
    Path(chosen.output).parent.mkdir(parents=True, exist_ok=True)
    canvas.savefig(chosen.output)
    print(f"wrote {chosen.output} (lock {result['lock_us']:.3f} us)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
