"""The stock OpenROAD flow on lysynth_logic for sky130hd, and its figures from the routed design."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraints.sdc"
FIGURES_TCL = ROOT / "flow" / "figures.tcl"
CORNERS = ("slow", "fast")
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def rtl_files(root=ROOT):
    """The RTL list of the project's Makefile, as absolute paths."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(root),
                             "--eval", "print-rtl: ; @echo $(RTL)", "print-rtl"],
                            capture_output=True, text=True, check=False)
    files = result.stdout.split()
    if result.returncode != 0 or not files:
        raise SimulationError(f"no RTL list from the Makefile: {result.stderr.strip()}")
    return [str(root / name) for name in files]


def worst_slacks(text):
    """Worst setup and hold slack in ns over the slow and fast corners, from lines 'slack CORNER KIND VALUE'."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"slack (\w+) (setup|hold) (\S+)", line.strip())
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
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in ("setup", "hold") if (corner, kind) not in found]
    if missing:
        raise SimulationError(f"no slack for {', '.join(missing)}")
    return (min(found[(corner, "setup")] for corner in CORNERS),
            min(found[(corner, "hold")] for corner in CORNERS))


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


def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, check=False)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise SimulationError(f"{command[0]} exited with {result.returncode} (log {log}):\n" + "\n".join(tail))


def main(argv):
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ["FLOW_HOME"])
    kit_lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    env = dict(os.environ)

    # synthesis to routing, one thread
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"VERILOG_FILES={' '.join(rtl_files())}", "NUM_CORES=1", "route"]
    run(make, work / "route.log", env)
    results = work / "results" / "sky130hd" / "lysynth_logic" / "base"
    logs = work / "logs" / "sky130hd" / "lysynth_logic" / "base"

    # extraction, slack and power of the routed design
    env.update(ROUTED_ODB=str(results / "5_route.odb"), ROUTED_SPEF=str(results / "5_route.spef"),
               FLOW_SDC=str(SDC), RCX_RULES=str(flow_home / "platforms" / "sky130hd" / "rcx_patterns.rules"),
               SLOW_LIB=str(kit_lib / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
               FAST_LIB=str(kit_lib / "sky130_fd_sc_hd__ff_n40C_1v95.lib"), TYPICAL_LIB=str(kit_lib / TYPICAL_LIB))
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(FIGURES_TCL)], work / "figures.log", env)

    figures_text = (work / "figures.log").read_text(errors="replace")
    setup, hold = worst_slacks(figures_text)
    violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"))
    power = total_power_mw(figures_text)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SimulationError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
