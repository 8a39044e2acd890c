from pathlib import Path

import numpy as np
import pytest

from lysynth import output
from lysynth.measure import MeasureError
from lysynth.spice import SimulationError

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
VCO_PERIOD = 1 / 2.4e9
STEP = 2e-12


def square(time, highs, low=0.0, high=SUPPLY, edge=50e-12):
    """Piecewise-linear clock high between each (rise, fall) pair, with edge-long ramps."""
    points_time, points_level = [time[0]], [low]
    for rise, fall in highs:
        points_time += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_level += [low, high, high, low]
    points_time.append(time[-1])
    points_level.append(low)
    return np.interp(time, points_time, points_level)


def divided(stop, ratio=2, duty=0.5, first=1e-9):
    period = ratio * VCO_PERIOD
    rises = np.arange(first, stop - duty * period - 0.1e-9, period)
    return [(rise, rise + duty * period) for rise in rises]


def tank_and_clock(ratio=2, duty=0.5, stop=output.stop_after(2.0e9)):
    time = np.arange(0.0, stop, STEP)
    tank = 0.8 * np.sin(2 * np.pi * time / VCO_PERIOD)
    return time, tank, square(time, divided(stop, ratio, duty))


# edge counter

def test_two_vco_periods_per_output_period_gives_no_error():
    time, tank, clock = tank_and_clock()
    result = output.analyse_clock(time, tank, clock, SUPPLY)
    assert result["errors"] == 0
    assert result["mhz"] == pytest.approx(1200, rel=1e-3)
    assert result["vco_ghz"] == pytest.approx(2.4, rel=1e-3)
    assert result["duty"] == pytest.approx(0.5, abs=0.01)


def test_divide_by_four_is_caught_in_every_period():
    time, tank, clock = tank_and_clock(ratio=4, stop=output.START + 140e-9)
    assert output.analyse_clock(time, tank, clock, SUPPLY)["errors"] == 64


def test_divide_by_one_is_caught():
    time, tank, clock = tank_and_clock(ratio=1)
    assert output.analyse_clock(time, tank, clock, SUPPLY)["errors"] == 64


def test_missed_and_extra_edges_are_counted():
    vco = np.arange(200) * VCO_PERIOD + 0.1e-9
    out = vco[10::2]
    assert output.clock_errors(vco, out, start=0) == 0
    assert output.clock_errors(vco, np.delete(out, 20), start=0) == 1
    assert output.clock_errors(vco, np.sort(np.append(out, out[20] + VCO_PERIOD)), start=0) == 2


def test_swapped_inputs_are_not_a_pass():
    vco = np.arange(200) * VCO_PERIOD + 0.1e-9
    out = vco[10::2]
    assert output.clock_errors(out, vco[20:180], start=0) > 0


def test_dead_clock_counts_every_period():
    vco = np.arange(200) * VCO_PERIOD
    assert output.clock_errors(vco, [], start=0) == 64
    assert output.clock_errors(vco, vco[10:40:2], start=0) == 64 - 14


def test_missing_vco_edges_fail():
    with pytest.raises(MeasureError):
        output.clock_errors([], np.arange(100) * 2 * VCO_PERIOD, start=0)
    time, _, clock = tank_and_clock()
    with pytest.raises(MeasureError):
        output.analyse_clock(time, np.zeros_like(time), clock, SUPPLY)


def test_a_run_to_its_stop_holds_every_cycle_at_the_lowest_frequency():
    stop = output.stop_after(2.4e9)
    assert stop == pytest.approx(output.START + 66 / 1.2e9)
    for first in (0.1e-9, 0.5e-9, 0.8e-9):
        time = np.arange(0.0, stop, STEP)
        tank = 0.8 * np.sin(2 * np.pi * (time - first + VCO_PERIOD / 4) / VCO_PERIOD)
        clock = square(time, divided(stop, first=first))
        result = output.analyse_clock(time, tank, clock, SUPPLY)
        assert result["errors"] == 0 and "mhz" in result
    short = time < output.stop_after(2.6e9)
    assert output.analyse_clock(time[short], tank[short], clock[short], SUPPLY)["errors"] > 0


def test_vco_frequency_stops_at_the_end_given():
    time, _, clock = tank_and_clock(stop=120e-9)
    period = np.where(time < 70e-9, VCO_PERIOD, VCO_PERIOD / 1.1)
    tank = 0.8 * np.sin(2 * np.pi * np.cumsum(STEP / period))
    assert output.analyse_clock(time, tank, clock, SUPPLY, 70e-9)["vco_ghz"] == pytest.approx(2.4, rel=1e-3)
    assert output.analyse_clock(time, tank, clock, SUPPLY)["vco_ghz"] > 2.45


class ListedPath:
    """Stands in for the output session with a clean divided clock, gated by the enable toggles."""

    def __init__(self, clock_stops=None):
        self.runs = []
        self.clock_stops = clock_stops

    def run(self, name, band, vctrl, stop, end, toggles=None):
        self.runs.append((name, stop, end, toggles))
        time = np.arange(0.0, stop, STEP)
        tank = 0.8 * np.sin(2 * np.pi * time / VCO_PERIOD)
        changes = list(toggles) if toggles is not None else []
        offs = list(zip(changes[0::2], changes[1::2] + [stop]))
        if self.clock_stops is not None:
            offs = [(self.clock_stops, stop)]
        highs = [(rise, fall) for rise, fall in divided(stop)
                 if not any(begin + 0.5e-9 <= rise < finish + 0.5e-9 for begin, finish in offs)]
        enable = SUPPLY - square(time, offs) if changes else np.full_like(time, SUPPLY)
        return {"buffer_current": 1.5e-3, "path_current": 0.8e-3}, time, tank, square(time, highs), enable


def test_lock_run_gives_clock_and_enable_figures(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = ListedPath()
    end = output.stop_after(output.LOCK_SHORTFALL * 2.4e9)
    toggles = output.toggle_times(start=end)
    result = output.clock_run(path, "lock", 13, 0.87, end, toggles)
    assert (result["errors"], result["glitches"], result["misses"]) == (0, 0, 0)
    assert result["mhz"] == pytest.approx(1200, rel=1e-3)
    assert result["buffer_ma"] == pytest.approx(1.5) and result["path_ma"] == pytest.approx(0.8)
    assert path.runs[0][1] == pytest.approx(toggles[-1] + output.TOGGLE_SPACING[1])
    assert path.runs[0][2] == end
    assert toggles[0] > end + output.TOGGLE_SPACING[0] - 1e-15


def test_a_clock_that_stops_inside_the_window_is_counted(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = ListedPath(clock_stops=40e-9)
    result = output.clock_run(path, "high", 0, 1.25, output.stop_after(2.4e9))
    assert result["errors"] > 10
    assert "mhz" not in result


# levels and duty

def test_duty_tells_the_edges_apart():
    time, tank, clock = tank_and_clock(duty=0.3)
    assert output.analyse_clock(time, tank, clock, SUPPLY)["duty"] == pytest.approx(0.3, abs=0.01)
    assert output.analyse_clock(time, tank, SUPPLY - clock, SUPPLY)["duty"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("weak, shallow", [(3, 25), (25, 3)])
def test_swing_takes_the_weakest_period_either_way(weak, shallow):
    time = np.arange(0.0, 30e-9, STEP)
    highs = divided(30e-9)
    clock = square(time, highs, low=0.05, high=1.75)
    rise, fall = highs[weak]
    inside = (time > rise) & (time < fall)
    clock[inside] = np.minimum(clock[inside], 1.2)
    inside = (time > highs[shallow][1]) & (time < highs[shallow + 1][0])
    clock[inside] = np.maximum(clock[inside], 0.3)
    edges = output.crossings(time, clock, SUPPLY / 2, "rising")
    assert output.swing(time, clock, edges) == pytest.approx(1.2 - 0.3)


def test_swing_of_a_flat_clock_is_zero():
    time = np.arange(0.0, 10e-9, STEP)
    assert output.swing(time, np.full_like(time, 0.9), []) == 0.0


# enable

def gated(stops, restarts, stop=60e-9, chop=None):
    """A 1.2 GHz clock that skips every period starting inside an off interval."""
    time = np.arange(0.0, stop, STEP)
    highs = []
    for rise, fall in divided(stop):
        off = any(begin <= rise < end for begin, end in zip(stops, restarts))
        if not off:
            highs.append((rise, fall))
    if chop is not None:
        rise, fall = highs[chop]
        highs[chop] = (rise, rise + 0.2 * 2 * VCO_PERIOD)
    return time, square(time, highs)


def test_clean_gating_has_no_glitch_or_miss():
    stops, restarts = [20e-9, 40e-9], [30e-9, 50e-9]
    time, clock = gated(stops, restarts)
    enable = SUPPLY - square(time, list(zip(stops, restarts)))
    assert output.analyse_enable(time, clock, enable, SUPPLY, 20e-9, 60e-9) == (0, 0)


def test_a_chopped_high_phase_is_a_glitch():
    stops, restarts = [20e-9], [30e-9]
    time, clock = gated(stops, restarts, chop=20)
    enable = SUPPLY - square(time, list(zip(stops, restarts)))
    glitches, _ = output.analyse_enable(time, clock, enable, SUPPLY, 20e-9, 60e-9)
    assert glitches == 1


def test_a_pulse_short_of_the_rail_is_a_glitch():
    time = np.arange(0.0, 30e-9, STEP)
    highs = [(rise, fall) for rise, fall in divided(30e-9) if not 19e-9 < rise < 21.5e-9]
    clock = square(time, highs) + square(time, [(20e-9, 20.4e-9)], high=0.6)
    assert output.runts(time, clock, SUPPLY, 2 * VCO_PERIOD, start=0) == 1


def test_a_clock_that_ignores_enable_is_a_miss():
    time, clock = gated([], [])
    enable = SUPPLY - square(time, [(20e-9, 30e-9)])
    glitches, misses = output.analyse_enable(time, clock, enable, SUPPLY, 20e-9, 60e-9)
    assert (glitches, misses) == (0, 1)


def test_a_clock_that_never_restarts_is_a_miss():
    time, clock = gated([20e-9], [60e-9])
    enable = SUPPLY - square(time, [(20e-9, 30e-9)])
    _, misses = output.analyse_enable(time, clock, enable, SUPPLY, 20e-9, 60e-9)
    assert misses == 1


def test_enable_that_never_changes_fails():
    time, clock = gated([], [])
    with pytest.raises(MeasureError):
        output.analyse_enable(time, clock, np.full_like(time, SUPPLY), SUPPLY, 20e-9, 60e-9)


def test_toggles_are_fixed_and_far_enough_apart():
    first, second = output.toggle_times(), output.toggle_times()
    assert np.array_equal(first, second)
    assert np.all(np.diff(first) >= output.TOGGLE_SPACING[0])
    later = output.toggle_times(start=60e-9)
    assert later - 60e-9 == pytest.approx(first - output.START)


def test_enable_points_hold_high_or_toggle(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    points = output.enable_points(None, 70e-9)
    assert points == pytest.approx([0.0, 1.8, 70e-9, 1.8])
    points = output.enable_points([20e-9, 30e-9], 40e-9)
    assert points == pytest.approx([0.0, 1.8, 20e-9, 1.8, 20.1e-9, 0.0, 30e-9, 0.0, 30.1e-9, 1.8, 40e-9, 1.8])


# input files

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError):
        output.read_run(tmp_path / "lock.txt")


def test_waveform_with_a_vector_short_fails():
    with pytest.raises(SimulationError):
        output.read_run(CASES / "output_two_vectors.txt")


def test_garbled_samples_fail():
    time = np.arange(0.0, 10e-9, STEP)
    clock = square(time, divided(10e-9))
    clock[100] = np.nan
    with pytest.raises(MeasureError):
        output.runts(time, clock, SUPPLY, 2 * VCO_PERIOD)
