"""Scratch configuration for the whole transistor lock: the loop bench with --whole and the rows that a whole run measures."""

import sys
import tomllib
from pathlib import Path

from .crossings import scratch_header, table

# a whole run measures lock, hold, power and the divider's count; the rows of the transistor run
# started in lock and the model's agreement need the two-run form
ROWS = ("lock_typical", "hold_typical", "lock", "hold", "power", "loop_count")
MINUTES = 120


def configuration(design, limits):
    """The design's library and spice options, the locked corners, the loop bench with --whole, and ROWS."""
    benches = {bench["name"]: bench for bench in design.get("bench", [])}
    if "loop" not in benches:
        raise SystemExit("the configuration has no loop bench")
    specs = {row["name"]: row for row in limits.get("spec", []) + design.get("spec", [])}
    missing = [name for name in ROWS if name not in specs]
    if missing:
        raise SystemExit(f"no row {', '.join(missing)} in the configuration or its limits")
    if not limits.get("corner"):
        raise SystemExit("the limits have no corners")

    lines = scratch_header("python3 -m lysynth.lockwhole for make lock-whole", design, limits)
    for corner in limits["corner"]:
        lines += table("[[corner]]", corner)
    loop = dict(benches["loop"], command=benches["loop"]["command"] + " --whole", minutes=MINUTES)
    lines += table("[[bench]]", loop)
    for name in ROWS:
        lines += table("[[spec]]", specs[name])
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lysynth.lockwhole CONFIG LIMITS", file=sys.stderr)
        return 2
    design, limits = (tomllib.loads(Path(path).read_text()) for path in argv)
    print(configuration(design, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
