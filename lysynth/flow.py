"""The stock OpenROAD flow on lysynth_logic for sky130hd, and its figures from the routed design."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import controls
from .spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraints.sdc"
FIGURES_TCL = ROOT / "flow" / "figures.tcl"
NETLIST_TCL = ROOT / "flow" / "netlist.tcl"
POWER_TCL = ROOT / "flow" / "power.tcl"
ACTIVITY_BENCH = ROOT / "flow" / "activity_bench.sv"
ACTIVITY_SCOPE = "activity_bench/dut"
CORNERS = ("slow", "fast")
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# one thread, as every other bench, because CI's CPU time binds before its wall time does
THREADS = 1

# Unannotated pins would take OpenSTA's propagated activity, the very estimate that the workload
# replaces, so a power figure needs this share of the pins and of the register outputs from the VCD.
ANNOTATED_MIN = 0.95


def rtl_files(root=ROOT):
    """The RTL list of the project's Makefile, as absolute paths."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(root),
                             "--eval", "print-rtl: ; @echo $(RTL)", "print-rtl"],
                            capture_output=True, text=True, check=False)
    files = result.stdout.split()
    if result.returncode != 0 or not files:
        raise SimulationError(f"no RTL list from the Makefile: {result.stderr.strip()}")
    return [str(root / name) for name in files]


def worst_slacks(text, kinds=("setup", "hold")):
    """Worst slack in ns of each kind over the slow and fast corners, from lines 'slack CORNER KIND VALUE'."""
    found = {}
    pattern = "|".join(re.escape(kind) for kind in kinds)
    for line in text.splitlines():
        match = re.fullmatch(rf"slack (\w+) ({pattern}) (\S+)", line.strip())
        if not match:
            continue
        corner, kind, value = match.groups()
        if corner not in CORNERS:
            raise SimulationError(f"slack of an unknown corner: {line.strip()}")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise SimulationError(f"unreadable slack: {line.strip()}")
        if (corner, kind) in found:
            raise SimulationError(f"slack given twice: {line.strip()}")
        found[(corner, kind)] = float(value)
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in kinds if (corner, kind) not in found]
    if missing:
        raise SimulationError(f"no slack for {', '.join(missing)}")
    return tuple(min(found[(corner, kind)] for corner in CORNERS) for kind in kinds)


def total_power_mw(text):
    """Total power in mW from OpenSTA's report_power table (its figures are in watts)."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines)
              if line.split()[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"]]
    if len(header) != 1:
        raise SimulationError("no single power table in the report")
    for line in lines[header[0] + 1:]:
        fields = line.split()
        if fields[:1] == ["Total"]:
            if len(fields) != 6 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]) \
                    or not fields[5].endswith("%"):
                raise SimulationError(f"unreadable power total: {line.strip()}")
            internal, switching, leakage, total = (float(field) for field in fields[1:5])
            if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)) \
                    or total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
                raise SimulationError(f"power total does not add up: {line.strip()}")
            return total * 1e3
    raise SimulationError("no total row in the power table")


def route_violations(text):
    """Routing DRC violations after the last detailed-routing pass plus the antenna check's net violations."""
    drc = re.findall(r"Number of violations = (\S+?)\.?\s*$", text, re.MULTILINE)
    antenna = re.findall(r"Found (\S+) net violations", text)
    if not drc:
        raise SimulationError("no violation count from the detailed router")
    if not antenna:
        raise SimulationError("no antenna check in the routing log")
    counts = [drc[-1], antenna[-1]]
    if not all(re.fullmatch(r"\d+", count) for count in counts):
        raise SimulationError(f"violation counts are not whole numbers: {counts}")
    return int(drc[-1]) + int(antenna[-1])


def activity_summary(text):
    """Lock and window of the activity bench from its 'activity NAME = VALUE' lines; any error line fails."""
    errors = [line.strip() for line in text.splitlines() if "activity error" in line]
    if errors:
        raise SimulationError(errors[0])
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"activity (\w+) = (.*)", line.strip())
        if match:
            if match.group(1) in found:
                raise SimulationError(f"activity line given twice: {line.strip()}")
            found[match.group(1)] = match.group(2).strip()
    names = ("states", "lock_cycles", "window_cycles", "unknown_output_cycles")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} from the activity bench")
    if found["states"] != "0 1 2 3 4":
        raise SimulationError(f"sequencer states {found['states']}, not 0 1 2 3 4")
    counts = {}
    for name in names[1:]:
        if not re.fullmatch(r"\d+", found[name]):
            raise SimulationError(f"unreadable {name}: {found[name]}")
        counts[name] = int(found[name])
    if counts["unknown_output_cycles"] != 0:
        raise SimulationError(f"unknown outputs in {counts['unknown_output_cycles']} cycles after reset")
    if counts["window_cycles"] == 0:
        raise SimulationError("empty activity window")
    return counts


def annotation_coverage(text):
    """Shares of all pins and of the register outputs that take their activity from the VCD."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("vcd", "unannotated"):
            key, value = fields
        elif fields[:2] == ["register", "outputs"]:
            if len(fields) != 5 or fields[3] != "of":
                raise SimulationError(f"unreadable register annotation: {line.strip()}")
            key, value = "registers", (fields[2], fields[4])
        else:
            continue
        if key in found:
            raise SimulationError(f"annotation given twice: {line.strip()}")
        found[key] = value
    if "unannotated" not in found or "registers" not in found:
        raise SimulationError("no annotation counts in the report")
    counts = [found.get("vcd", "0"), found["unannotated"], *found["registers"]]
    if not all(re.fullmatch(r"\d+", count) for count in counts):
        raise SimulationError(f"annotation counts are not whole numbers: {counts}")
    annotated, unannotated, registers_annotated, registers = (int(count) for count in counts)
    if annotated + unannotated == 0 or registers == 0 or registers_annotated > registers:
        raise SimulationError(f"annotation counts do not add up: {counts}")
    pins = annotated / (annotated + unannotated)
    outputs = registers_annotated / registers
    if pins < ANNOTATED_MIN or outputs < ANNOTATED_MIN:
        raise SimulationError(f"VCD annotates {pins:.1%} of the pins and {outputs:.1%} of the register outputs, "
                              f"under {ANNOTATED_MIN:.0%}")
    return pins, outputs


def run(command, log, env):
    """Runs one tool with its output in log, and returns the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise SimulationError(f"{command[0]} exited with {result.returncode} (log {log}):\n" + "\n".join(tail))
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def openroad(script, log, env):
    return run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(script)], log, env)


def simulate_activity(odb, folder, env):
    """Netlist of odb in Icarus under the activity bench; returns the VCD, the bench's counts and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("netlist.v", "bench.vvp", "activity.vcd", "simulation.log"):
        (folder / stale).unlink(missing_ok=True)
    models = Path(env["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    netlist = folder / "netlist.v"
    vcd = folder / "activity.vcd"
    cpu = openroad(NETLIST_TCL, folder / "netlist.log", dict(env, ROUTED_ODB=str(odb), ACTIVITY_NETLIST=str(netlist)))

    # combinational cells without delay, flops with the models' unit delay
    cpu += run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(folder / "bench.vvp"),
                str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(netlist), str(ACTIVITY_BENCH)],
               folder / "compile.log", env)
    log = folder / "simulation.log"
    try:
        cpu += run(["vvp", "-n", str(folder / "bench.vvp"), f"+vcd={vcd}"], log, env)
    except SimulationError as error:
        reasons = [line.strip() for line in log.read_text(errors="replace").splitlines() if "activity error" in line]
        if reasons:
            raise SimulationError(reasons[0]) from error
        raise
    summary = activity_summary(log.read_text(errors="replace"))
    if not vcd.exists() or vcd.stat().st_size == 0:
        raise SimulationError(f"no VCD from the activity bench ({vcd})")
    return vcd, summary, cpu


def take_power(odb, vcd, folder, env, parasitics, spef=None):
    """Typical power from OpenSTA's default activity and from the VCD; returns both in mW, the coverage
    and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("power_default.txt", "power_activity.txt", "annotation.txt"):
        (folder / stale).unlink(missing_ok=True)
    flow_home = Path(env["FLOW_HOME"])
    kit_lib = Path(env["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    cpu = openroad(POWER_TCL, folder / "power.log",
                   dict(env, ROUTED_ODB=str(odb), ROUTED_SPEF=str(spef or ""), PARASITICS=parasitics,
                        PLATFORM_RC=str(flow_home / "platforms" / "sky130hd" / "setRC.tcl"), FLOW_SDC=str(SDC),
                        TYPICAL_LIB=str(kit_lib / TYPICAL_LIB), POWER_DIR=str(folder), ACTIVITY_VCD=str(vcd),
                        ACTIVITY_SCOPE=ACTIVITY_SCOPE))
    reports = {}
    for name in ("power_default", "power_activity", "annotation"):
        path = folder / f"{name}.txt"
        if not path.exists():
            raise SimulationError(f"no report {path}")
        reports[name] = path.read_text(errors="replace")
    coverage = annotation_coverage(reports["annotation"])
    return total_power_mw(reports["power_activity"]), total_power_mw(reports["power_default"]), coverage, cpu


def print_power(simulated, default, coverage, summary, simulation_cpu, power_cpu):
    print(f"power_mw = {simulated:.4f}")
    print(f"power_default_activity_mw = {default:.4f}")
    print(f"activity_pins_annotated = {coverage[0]:.4f}")
    print(f"activity_registers_annotated = {coverage[1]:.4f}")
    print(f"activity_lock_cycles = {summary['lock_cycles']}")
    print(f"activity_window_cycles = {summary['window_cycles']}")
    print(f"activity_cpu_s = {simulation_cpu:.1f}")
    print(f"power_cpu_s = {power_cpu:.1f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lysynth flow")
    parser.add_argument("--power", type=Path, metavar="ODB",
                        help="only the power of this design, from the activity bench, without the flow")
    parser.add_argument("--parasitics", choices=("global", "placement", "none"), default="none",
                        help="the parasitics of --power: global-route or placement estimates, or none")
    args = parser.parse_args(argv)
    env = dict(os.environ)
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()

    if args.power:
        vcd, summary, simulation_cpu = simulate_activity(args.power.resolve(), build / "activity", env)
        simulated, default, coverage, power_cpu = take_power(args.power.resolve(), vcd, build / "power", env,
                                                             args.parasitics)
        print_power(simulated, default, coverage, summary, simulation_cpu, power_cpu)
        return 0

    work = build / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ["FLOW_HOME"])
    kit_lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # synthesis to routing
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"VERILOG_FILES={' '.join(rtl_files())}", f"NUM_CORES={THREADS}", "route"]
    run(make, work / "route.log", env)
    results = work / "results" / "sky130hd" / "lysynth_logic" / "base"
    logs = work / "logs" / "sky130hd" / "lysynth_logic" / "base"

    # extraction and slack of the routed design
    env.update(ROUTED_ODB=str(results / "5_route.odb"), ROUTED_SPEF=str(results / "5_route.spef"),
               FLOW_SDC=str(SDC), RCX_RULES=str(flow_home / "platforms" / "sky130hd" / "rcx_patterns.rules"),
               SLOW_LIB=str(kit_lib / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
               FAST_LIB=str(kit_lib / "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
    openroad(FIGURES_TCL, work / "figures.log", env)
    figures_text = (work / "figures.log").read_text(errors="replace")
    setup, hold = worst_slacks(figures_text)
    word_setup, register_setup = worst_slacks(figures_text, ("word", "registers"))
    violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"))

    # power of the routed design from the simulated workload, on the extracted parasitics
    vcd, summary, simulation_cpu = simulate_activity(results / "5_route.odb", build / "activity", env)
    simulated, default, coverage, power_cpu = take_power(results / "5_route.odb", vcd, build / "power", env,
                                                         "spef", results / "5_route.spef")

    # the analog controls of the routed netlist, traced to their flops
    unregistered = controls.unregistered_in(build / "activity" / "netlist.v", build / "activity")
    if unregistered:
        print(f"controls not driven by a flop: {', '.join(unregistered)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"word_setup_slack_ns = {word_setup:.4f}")
    print(f"register_setup_slack_ns = {register_setup:.4f}")
    print(f"route_violations = {violations}")
    print(f"controls_unregistered = {len(unregistered)}")
    print_power(simulated, default, coverage, summary, simulation_cpu, power_cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SimulationError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
