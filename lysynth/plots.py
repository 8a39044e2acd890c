import argparse
from pathlib import Path

import numpy as np

from .spice import ROOT

TUNING = ROOT / "doc" / "tuning_curves.png"
PHASE_NOISE = ROOT / "doc" / "phase_noise.png"
COVERED = (2.35e9, 2.45e9)


def phase_noise_dbc(spectrum):
    """L(f) at the 1.2 GHz output from a single-sided phase density at 2.4 GHz (rad^2/Hz)."""
    return 10 * np.log10(np.asarray(spectrum) / 4 / 2)


def figures(plant, tuning_path, noise_path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from model import noise

    volts = np.linspace(plant.vco["vctrl"][0], plant.vco["vctrl"][-1], 81)
    canvas, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for band in range(32):
        axis.plot(volts, plant.frequency(band, volts) / 1e9, linewidth=0.6, color="C0" if band % 2 else "C1")
    for edge in plant.window:
        axis.axvline(edge, color="grey", linestyle=":")
    for edge in COVERED:
        axis.axhline(edge / 1e9, color="grey", linewidth=0.5)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("tank frequency (GHz)")
    axis.set_title(f"bank at {plant.corner}, 32 bands", fontsize=9)
    axis.grid(True, linewidth=0.3)
    canvas.tight_layout()
    canvas.savefig(tuning_path)
    pyplot.close(canvas)

    frequency, spectra = noise.output_spectra(plant)
    total, shares = noise.jitter(plant)
    canvas, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for name, spectrum in spectra.items():
        axis.semilogx(frequency, phase_noise_dbc(spectrum), linewidth=0.8, label=f"{name} {shares[name]:.3f} ps")
    axis.semilogx(frequency, phase_noise_dbc(sum(spectra.values())), color="black", linewidth=1.2,
                  label=f"total {total:.3f} ps")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 1.2 GHz (dBc/Hz)")
    axis.set_title(f"closed loop, integer mode, {plant.corner}; estimate from simulated sensitivities and device noise",
                   fontsize=7)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(True, which="both", linewidth=0.3)
    canvas.tight_layout()
    canvas.savefig(noise_path)
    pyplot.close(canvas)
    return total


def main(argv):
    from model.plant import Plant

    parser = argparse.ArgumentParser(prog="python3 -m lysynth plot-blocks")
    parser.add_argument("--from", dest="source", required=True,
                        help="a blocks bench run folder holding plant.json (make model-typical writes build/model-typical/spec/blocks/tt)")
    parser.add_argument("--tuning", default=str(TUNING))
    parser.add_argument("--noise", default=str(PHASE_NOISE))
    chosen = parser.parse_args(argv)
    plant = Plant.load(Path(chosen.source) / "plant.json")
    total = figures(plant, chosen.tuning, chosen.noise)
    print(f"wrote {chosen.tuning} and {chosen.noise} (jitter {total:.3f} ps)")
    return 0
