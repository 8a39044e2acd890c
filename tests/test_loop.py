import math

import numpy as np
import pytest

from lysynth import loop, measure
from lysynth.measure import MeasureError

VDD = 1.8
STEP = 1e-9
TAU = 0.3e-6
CYCLES = 200
GRID = 25e-12
FIRST = 40e-9


def square(time, rises, high, ramp=80e-12):
    corners, levels = [0.0], [0.0]
    for rise in rises:
        corners += [rise - ramp / 2, rise + ramp / 2, rise + high - ramp / 2, rise + high + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def synthetic_run(folder, counted_wrong=None, vctrl_slope=0.0):
    """A loop run with an exponential 1 ns phase step, spread-mode words and an exact divider."""
    generator = np.random.default_rng(3)
    ref = FIRST + loop.PERIOD * np.arange(CYCLES)
    div = ref + STEP * np.exp(-(ref - ref[0]) / TAU)
    before = div[0] - loop.PERIOD * np.arange(4, 0, -1)
    div = np.concatenate((before, div))
    asked = np.where(generator.random(div.size - 1) < 0.5, 23, 25)
    counts = asked.copy()
    if counted_wrong is not None:
        counts[counted_wrong] = 24

    # vco phase in cycles, with counts[k] whole cycles from div edge k to div edge k + 1
    phase = np.concatenate(([0.0], np.cumsum(counts)))
    time = np.arange(0.0, ref[-1] + 5e-9, GRID)
    cycles = np.interp(time, div, phase, left=np.nan, right=np.nan)
    early, late = time < div[0], time > div[-1]
    cycles[early] = (time[early] - div[0]) * 2.4e9
    cycles[late] = phase[-1] + (time[late] - div[-1]) * 2.4e9
    tank = np.sin(2 * np.pi * (cycles - 0.01))

    index = np.clip(np.searchsorted(div[:-1] + 1e-9, time, side="right") - 1, 0, asked.size - 1)
    words = asked[index] - 16
    bits = [(words >> bit & 1) * VDD for bit in range(4)]
    columns = {
        "ref": square(time, ref, 5e-9), "div": square(time, div, 3e-9), "vctrl": 0.84 + vctrl_slope * time,
        "tank": tank, "p0": bits[0], "p1": bits[1], "p2": bits[2], "p3": bits[3],
        "analog": np.full(time.size, 5e-3), "digital": np.full(time.size, 1e-3),
    }
    data = np.column_stack([time] + [columns[name] for name in loop.VECTORS])
    header = " ".join(["time", *loop.VECTORS])
    np.savetxt(folder / loop.WAVEFORMS, data, header=header, comments="", fmt="%.9e")
    return ref, div[4:]


def expected_lock(ref, div):
    spread = np.mean(np.exp(np.arange(measure.WINDOW) * loop.PERIOD / TAU))
    final = np.mean(div[-measure.WINDOW:] - ref[-measure.WINDOW:])
    threshold = ref[0] + TAU * math.log(STEP * spread / (measure.LOCK_TOLERANCE + final))
    return ref[np.searchsorted(ref, threshold)]


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_settle_of_a_known_run(tmp_path, supply):
    ref, div = synthetic_run(tmp_path)
    result = loop.settle(tmp_path, VDD / 2)
    assert result["initial_phase_ps"] == pytest.approx(1000, abs=1)
    assert result["lock_us"] == pytest.approx(expected_lock(ref, div) * 1e6, abs=1e-5)
    assert result["hold_us"] == pytest.approx((ref[-1] - expected_lock(ref, div)) * 1e6, abs=1e-5)
    assert result["count_errors"] == 0
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-6)
    assert result["vctrl_final"] == pytest.approx(0.84)


def test_settle_counts_a_wrong_cycle(tmp_path, supply):
    synthetic_run(tmp_path, counted_wrong=60)
    assert loop.settle(tmp_path, VDD / 2)["count_errors"] == 1


def test_settle_without_waveforms(tmp_path, supply):
    with pytest.raises(MeasureError):
        loop.settle(tmp_path, VDD / 2)


def test_settle_with_a_truncated_run(tmp_path, supply):
    synthetic_run(tmp_path)
    path = tmp_path / loop.WAVEFORMS
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 10]) + "\n")
    with pytest.raises(MeasureError):
        loop.settle(tmp_path, VDD / 2)


def test_options_choose_the_models(monkeypatch):
    monkeypatch.delenv("LYSYNTH_LOOP", raising=False)
    assert loop.options([]).models == set()
    assert loop.options(["--behavioural"]).models == set(loop.BLOCKS)
    assert loop.options(["--behavioural", "--transistor", "vco,pump"]).models == {"mmd", "pfd", "output"}
    monkeypatch.setenv("LYSYNTH_LOOP", "--behavioural --transistor mmd")
    assert loop.options([]).models == {"vco", "pfd", "pump", "output"}


@pytest.mark.parametrize("argv", [["--behavioural", "--transistor", "vco,divider"], ["--transistor", "vco"]])
def test_options_refuse_bad_blocks(argv, monkeypatch):
    monkeypatch.delenv("LYSYNTH_LOOP", raising=False)
    with pytest.raises(SystemExit):
        loop.options(argv)


@pytest.mark.parametrize("slope, gain, right", [(1e5, 160e6, 1), (1e5, -160e6, 0), (-1e5, -160e6, 1), (-1e5, 160e6, 0)])
def test_correction_direction(tmp_path, supply, slope, gain, right):
    synthetic_run(tmp_path, vctrl_slope=slope)
    result = loop.correction(tmp_path, VDD / 2, 0.84, gain)
    assert result["right_sign"] == right
    assert result["initial_phase_ps"] == pytest.approx(1000, abs=1)
    assert result["vctrl_change_mv"] == pytest.approx(slope * (FIRST + (CYCLES - 1) * loop.PERIOD) * 1e3, rel=1e-3)
    assert result["count_errors"] == 0


def test_correction_without_waveforms(tmp_path, supply):
    with pytest.raises(MeasureError):
        loop.correction(tmp_path, VDD / 2, 0.84, 160e6)
