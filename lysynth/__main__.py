import importlib
import sys

from .spice import SimulationError

BENCHES = {"vco": "vco", "divider": "divider", "pump": "pump", "output": "output", "loopgain": "loopgain",
           "blocks": "blocks", "logic": "logic_bench", "flow": "flow", "loop": "loop", "plot": "loop", "plot-blocks": "plots"}


def main(argv):
    if len(argv) < 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lysynth {{{','.join(BENCHES)}}} [args]", file=sys.stderr)
        return 2
    module = importlib.import_module(f"lysynth.{BENCHES[argv[0]]}")
    try:
        return getattr(module, argv[0] if argv[0] == "plot" else "main")(argv[1:]) or 0
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
