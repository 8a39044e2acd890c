"""CML swing of the divider's cells, and the input that a CML pair needs to switch its whole tail."""

import numpy as np

from . import measure
from .measure import MeasureError
from .spice import deck, run, subfolder, vdd

# each cell's output pair and its mod pair, as top-level nets of mmd
PAIRS = {"out1": ("out1p", "out1n"), "mod1": ("mod1p", "mod1n"), "out2": ("out2p", "out2n"), "mod2": ("mod2p", "mod2n")}
# the levels are the 2 % and 98 % points of the time a node spends, because the mod pair sits in
# its active state for only one or two input periods of a division cycle
LOW_SHARE = 0.02
HIGH_SHARE = 0.98
# a pair switches fully when its off side carries at most 5 % of the tail
STEERED = 0.95
SWEEP_STEP = 0.005
SWEEP_TOP = 0.8


def levels(time, signal, low=LOW_SHARE, high=HIGH_SHARE):
    """Low and high level of a node: the values below which it spends the given shares of the time."""
    time, signal = measure._samples(time, signal)
    if not 0 <= low < high <= 1:
        raise MeasureError(f"shares {low} and {high} must rise within 0 to 1")
    weight = np.diff(time)
    middle = (signal[:-1] + signal[1:]) / 2
    if weight.sum() <= 0:
        raise MeasureError("the waveform spans no time")
    order = np.argsort(middle)
    spent = np.cumsum(weight[order]) / weight.sum()
    return tuple(float(middle[order][min(np.searchsorted(spent, share), middle.size - 1)]) for share in (low, high))


def swing(time, true_side, false_side):
    """Single-ended swing of a differential pair: the smaller of its two sides' high less low."""
    spans = [np.subtract(*levels(time, side)[::-1]) for side in (true_side, false_side)]
    return float(min(spans))


def steering_input(difference, left, right, steered=STEERED):
    """Least differential input at which the pair's on side carries the steered share of its tail,
    from a sweep of the input difference with the two drain currents.

    The sweep must start where the sides carry similar currents and rise from there.
    """
    difference = np.asarray(difference, dtype=float)
    left, right = np.asarray(left, dtype=float), np.asarray(right, dtype=float)
    if difference.ndim != 1 or difference.size < 2 or not (difference.shape == left.shape == right.shape):
        raise MeasureError("the sweep needs equal, flat lists of at least two points")
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(left)) and np.all(np.isfinite(right))):
        raise MeasureError("the sweep holds NaN or infinite values")
    if np.any(np.diff(difference) <= 0):
        raise MeasureError("the input difference does not rise")
    total = np.abs(left) + np.abs(right)
    if np.any(total <= 0):
        raise MeasureError("the pair carries no current")
    share = np.maximum(np.abs(left), np.abs(right)) / total
    if share[0] >= steered:
        raise MeasureError(f"the sweep starts with {share[0]:.3f} of the tail on one side, already steered")
    above = np.nonzero(share >= steered)[0]
    if above.size == 0:
        raise MeasureError(f"the pair never carries {steered:.0%} of its tail on one side")
    index = above[0]
    return float(np.interp(steered, share[index - 1:index + 1], difference[index - 1:index + 1]))


def steering_body(common):
    """One CML pair of the first cell's slave, data pair, tail and loads, with its input difference swept."""
    return f"""
vdd vdd 0 {{vdd}}
xbias 0 nbias pbias vhold vdd 0 bias
xcbias 0 pbias cbias vdd 0 cmlbias
vcommon common 0 {common:.4f}
ediff inp common difference 0 0.5
ediffn inn common difference 0 -0.5
vdifference difference 0 0
vleft vdd left 0
vright vdd right 0
xra left outn 0 sky130_fd_pr__res_high_po_0p35 l=1
xrb left outn 0 sky130_fd_pr__res_high_po_0p35 l=1
xrc right outp 0 sky130_fd_pr__res_high_po_0p35 l=1
xrd right outp 0 sky130_fd_pr__res_high_po_0p35 l=1
xma outn inp tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmb outp inn tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmt tail cbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=25 as=1.16 ad=1.16 ps=8.58 pd=8.58
.control
dc vdifference 0 {SWEEP_TOP} {SWEEP_STEP}
wrdata steering.txt i(vleft) i(vright)
.endc
"""


def steering_run(swing_volts, where=None):
    """Differential input at which the first cell's CML pair switches fully at this corner, with its
    inputs centred half a swing below vdd, as the latches drive them."""
    where = subfolder("steering", where)
    (where / "steering.txt").unlink(missing_ok=True)
    text = deck("divider cml steering", steering_body(vdd() - swing_volts / 2), parents=["cmlbias", "bias"])
    run("steering", text, (), where)
    difference, vectors = measure.waveforms(where / "steering.txt", 2)
    return steering_input(difference, vectors[0], vectors[1])
