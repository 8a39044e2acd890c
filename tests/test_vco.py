import numpy as np
import pytest

from lysynth import spice, vco
from lysynth.measure import MeasureError
from lysynth.spice import SimulationError

STEP = 8e-12


def tank(frequency, amplitude=0.5, stop=12e-9, phase=0.3):
    time = np.arange(0.0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# tank frequency

def test_sine_frequency():
    time, voltage = tank(2.4e9)
    assert vco.tank_frequency(time, voltage) == pytest.approx(2.4e9, rel=2e-4)


def test_half_frequency_is_not_mistaken():
    time, voltage = tank(1.2e9, stop=20e-9)
    assert vco.tank_frequency(time, voltage) == pytest.approx(1.2e9, rel=2e-4)


def test_inverted_tank_gives_the_same_frequency():
    time, voltage = tank(2.15e9)
    assert vco.tank_frequency(time, -voltage) == pytest.approx(2.15e9, rel=2e-4)


def test_cycles_before_start_are_ignored():
    time = np.arange(0.0, 12e-9, STEP)
    voltage = np.where(time < vco.SETTLE, np.sin(2 * np.pi * 1.0e9 * time), 0.5 * np.sin(2 * np.pi * 2.7e9 * time))
    assert vco.tank_frequency(time, voltage) == pytest.approx(2.7e9, rel=1e-3)


def test_flat_tank_fails():
    time = np.arange(0.0, 12e-9, STEP)
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, np.zeros_like(time))


def test_dying_tank_fails():
    time, voltage = tank(2.4e9, amplitude=0.02)
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, voltage)


def test_short_run_fails():
    time, voltage = tank(2.4e9, stop=6e-9)
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, voltage)


def test_missing_or_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        vco.tank_frequency([], [])
    time, voltage = tank(2.4e9)
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, voltage[:-5])
    voltage[700] = np.nan
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, voltage)


# band table

def test_overlap_of_adjacent_bands():
    low = np.array([2500.0, 2480.0, 2470.0])
    high = np.array([2620.0, 2600.0, 2490.0])
    assert vco.overlaps(low, high) == pytest.approx([100.0, 10.0])


def test_overlap_takes_either_slope_and_shows_a_gap():
    low = np.array([2620.0, 2450.0])
    high = np.array([2500.0, 2480.0])
    assert vco.overlaps(low, high) == pytest.approx([-20.0])
    assert vco.overlaps(high, low) == pytest.approx([-20.0])


def test_drift_margin_keeps_the_smaller_side():
    assert vco.drift_margin(2330e6, 2470e6) == pytest.approx(59.2e6)
    assert vco.drift_margin(2360e6, 2440e6) == pytest.approx(29.2e6)
    assert vco.drift_margin(2395e6, 2470e6) == pytest.approx(-5.8e6)
    assert vco.drift_margin(2330e6, 2390e6) == pytest.approx(-10e6)


def test_gain_is_the_slope_at_vhold():
    def curve(volts):
        return 2.4e9 + 150e6 * (volts - 0.85) - 40e6 * (volts - 0.85) ** 2 + 10e6 * (volts - 0.85) ** 3

    points = [curve(volts) for volts in (vco.WINDOW[0], vco.VHOLD, vco.GAIN_POINT, vco.WINDOW[1])]
    assert vco.band_gain(*points) == pytest.approx(150e6, rel=1e-6)
    assert vco.band_gain(*[-point for point in points]) == pytest.approx(-150e6, rel=1e-6)


# tank reading

def test_reading_of_a_known_tank():
    time, voltage = tank(2.4e9, amplitude=0.6)
    current = np.where(time < vco.SETTLE, 9e-3, 3e-3)
    frequency, swing, supply = vco.tank_reading(time, [voltage, current])
    assert frequency == pytest.approx(2.4e9, rel=2e-4)
    assert swing == pytest.approx(0.6, rel=1e-3)
    assert supply == pytest.approx(3e-3)


def test_reading_of_a_dead_tank_fails():
    time, voltage = tank(2.4e9, amplitude=0.01)
    with pytest.raises(MeasureError):
        vco.tank_reading(time, [voltage, np.full_like(time, 3e-3)])


# bank sweep

def test_run_length_holds_the_reading():
    assert vco.run_length(2.0e9) == pytest.approx(vco.STOP)
    assert vco.run_length(2.5e9) == pytest.approx(vco.SETTLE + 9.5 / 2.5e9)
    assert vco.run_length(1.0e9) == vco.STOP
    time, voltage = tank(2.5e9, stop=vco.run_length(2.5e9))
    assert vco.tank_frequency(time, voltage) == pytest.approx(2.5e9, rel=2e-4)


class ListedTank:
    def __init__(self, bank):
        self.bank = bank
        self.calls = []

    def point(self, code, volts, lowest_hz=vco.LOWEST_HZ):
        self.calls.append((code, volts, lowest_hz))
        return self.bank(code, volts), 0.5, 3e-3


def test_sweep_bounds_each_point_by_the_one_before():
    tank = ListedTank(lambda code, volts: 2.7e9 - 15e6 * code + 150e6 * (volts - 0.85))
    table = vco.bank_sweep(tank, [0.45, 0.85])
    assert len(table) == 2 * vco.BANDS
    assert [call[:2] for call in tank.calls[:2]] == [(31, 0.45), (30, 0.45)]
    assert tank.calls[0][2] == vco.LOWEST_HZ
    for (code, volts, lowest), (_, _, following) in zip(tank.calls, tank.calls[1:]):
        if code > 0:
            assert following == pytest.approx(table[code, volts][0])
    assert tank.calls[vco.BANDS][:2] == (31, 0.85)
    assert tank.calls[vco.BANDS][2] == pytest.approx(table[31, 0.45][0])
    assert all(lowest <= table[code, volts][0] for code, volts, lowest in tank.calls)


def test_point_runs_again_to_the_end_when_its_bound_was_too_high():
    tank = object.__new__(vco.Tank)
    tank.name, tank.found, stops = "bank", {}, []

    def run(code, volts, stop):
        stops.append(stop)
        time, voltage = tank_wave(2.2e9, stop)
        return vco.tank_reading(time, [voltage, np.full_like(time, 3e-3)])

    tank.run = run
    assert tank.point(20, 0.85, 2.6e9)[0] == pytest.approx(2.2e9, rel=2e-4)
    assert stops == [pytest.approx(vco.run_length(2.6e9)), vco.STOP]
    assert tank.point(20, 0.85, 2.6e9)[0] == pytest.approx(2.2e9, rel=2e-4)
    assert len(stops) == 2


def test_point_of_a_dead_tank_fails_after_its_full_run():
    tank = object.__new__(vco.Tank)
    tank.name, tank.found, stops = "bank", {}, []

    def run(code, volts, stop):
        stops.append(stop)
        time, voltage = tank_wave(2.4e9, stop, amplitude=0.01)
        return vco.tank_reading(time, [voltage, np.full_like(time, 3e-3)])

    tank.run = run
    with pytest.raises(SimulationError):
        tank.point(3, 0.45, 2.6e9)
    assert stops[-1] == vco.STOP


def tank_wave(frequency, stop, amplitude=0.5):
    time = np.arange(0.0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


# lock point against a model of the bank

def model_bank(monkeypatch, top=2.70e9, step=18e6, gain=140e6, curve=0.0):
    calls = []

    class ModelTank:
        def __init__(self, name, temp=None):
            pass

        def __enter__(self):
            return self

        def __exit__(self, kind, value, trace):
            return False

        def frequency(self, code, volts):
            calls.append((code, volts))
            return top - step * code + gain * (volts - vco.VHOLD) + curve * (volts - vco.VHOLD) ** 2

    monkeypatch.setattr(vco, "Tank", ModelTank)
    return calls


def test_lock_point_finds_band_and_voltage(monkeypatch):
    calls = model_bank(monkeypatch)
    band, vctrl, gain, frequencies = vco.lock_point(2.4e9)
    assert band == 17
    assert vctrl == pytest.approx(0.85 + (2.4e9 - (2.70e9 - 17 * 18e6)) / 140e6, abs=1e-6)
    assert gain == pytest.approx(140e6, rel=1e-6)
    assert frequencies[vco.VHOLD] == pytest.approx(2.70e9 - 17 * 18e6)
    assert len(calls) == len(set(calls)) <= 6


def test_lock_point_on_a_curved_band():
    def bank(code, volts):
        return 2.70e9 - 18e6 * code + 160e6 * (volts - 0.85) - 60e6 * (volts - 0.85) ** 2

    band, vctrl, gain, _ = vco.find_lock(bank, 2.4e9)
    assert band == 17
    assert bank(band, vctrl) == pytest.approx(2.4e9, abs=1e6)
    assert gain == pytest.approx(160e6 - 120e6 * (vctrl - 0.85), rel=0.01)


def test_lock_point_picks_the_nearer_neighbour(monkeypatch):
    model_bank(monkeypatch, top=2.71e9)
    assert vco.lock_point(2.4e9)[0] == 17
    model_bank(monkeypatch, top=2.701e9)
    assert vco.lock_point(2.4e9)[0] == 17
    model_bank(monkeypatch, top=2.716e9)
    assert vco.lock_point(2.4e9)[0] == 18


def test_lock_point_with_a_gain_far_from_its_guess(monkeypatch):
    model_bank(monkeypatch, top=2.713e9, gain=20e6)
    band, vctrl, gain, frequencies = vco.lock_point(2.4e9)
    assert band == 17
    assert vctrl == pytest.approx(0.85 - 7e6 / 20e6, abs=1e-6)
    assert gain == pytest.approx(20e6, rel=1e-6)
    assert set(vco.WINDOW) <= set(frequencies)


def test_lock_point_fails_out_of_reach(monkeypatch):
    model_bank(monkeypatch, top=2.20e9)
    with pytest.raises(SimulationError):
        vco.lock_point(2.4e9)
    model_bank(monkeypatch, top=3.40e9)
    with pytest.raises(SimulationError):
        vco.lock_point(2.4e9)


@pytest.mark.parametrize("step", [6e6, 15e6, 40e6])
@pytest.mark.parametrize("top", [2.45e9, 2.62e9, 2.75e9, 2.9e9])
def test_search_finds_the_highest_band_above_the_target(step, top):
    runs = []

    def bank(code, volts):
        runs.append(code)
        return 1 / np.sqrt(1 / top ** 2 + code * step * 2 / top ** 3)

    expected = max([code for code in range(vco.BANDS) if bank(code, vco.VHOLD) >= 2.4e9], default=-1)
    runs.clear()
    assert vco.highest_reaching(bank, 2.4e9) == expected
    assert len(runs) == len(set(runs)) <= 6


def test_search_at_either_end_of_the_bank():
    assert vco.highest_reaching(lambda code, volts: 2.3e9 - 1e6 * code, 2.4e9) == -1
    assert vco.highest_reaching(lambda code, volts: 2.9e9 - 1e6 * code, 2.4e9) == vco.BANDS - 1


# bank for the loop model

def stepped_tank(hertz, ends, amplitude=0.8, step=5e-12):
    time = np.arange(0.0, ends[-1] + 1e-9, step)
    index = np.searchsorted(np.asarray(ends), time)
    frequency = np.asarray(hertz)[np.minimum(index, len(hertz) - 1)]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    return time, amplitude * np.sin(phase + 0.3)


def test_staircase_holds_each_level():
    control, ends = vco.staircase([0.45, 0.65, 0.85], 50e-9, 20e-9)
    assert ends == pytest.approx([50e-9, 70e-9, 90e-9])
    assert control == "pwl(0 0.45 5e-08 0.45 5.01e-08 0.65 7e-08 0.65 7.01e-08 0.85)"


def test_frequency_of_each_level_from_a_known_tank():
    hertz = [2.30e9, 2.35e9, 2.60e9]
    ends = [20e-9, 30e-9, 40e-9]
    time, tank = stepped_tank(hertz, ends)
    found = vco.readings(time, tank, ends)
    assert found == pytest.approx(hertz, rel=2e-4)


def test_a_dead_tank_fails():
    time, tank = stepped_tank([2.4e9, 2.4e9], [20e-9, 30e-9], amplitude=0.02)
    with pytest.raises(MeasureError):
        vco.readings(time, tank, [20e-9, 30e-9])


def staircase_current(levels, ends, loads, tau=2e-9, ripple=5e-6, step=5e-12):
    time = np.arange(0.0, ends[-1] + 1e-9, step)
    current = ripple * np.sin(2 * np.pi * 2.4e9 * time)
    for index in range(1, len(levels)):
        charge = loads[index - 1] * (levels[index] - levels[index - 1])
        after = time >= ends[index - 1]
        current[after] -= charge / tau * np.exp(-(time[after] - ends[index - 1]) / tau)
    return time, current


def test_load_from_known_steps():
    levels = [0.35, 0.45, 0.55, 0.45]
    ends = [50e-9, 70e-9, 90e-9, 110e-9]
    loads = [3.0e-12, 2.5e-12, 2.8e-12]
    time, current = staircase_current(levels, ends, loads)
    middles, found = vco.step_loads(time, current, levels, ends)
    assert middles == pytest.approx([0.40, 0.50, 0.50])
    assert found == pytest.approx(loads, rel=0.01)


def test_load_with_the_wrong_sign_fails():
    levels, ends = [0.35, 0.45], [50e-9, 70e-9]
    time, current = staircase_current(levels, ends, [3.0e-12])
    with pytest.raises(MeasureError):
        vco.step_loads(time, -current, levels, ends)


def test_loads_at_the_grid_and_a_short_staircase():
    middles = np.round(0.40 + 0.1 * np.arange(10), 2)
    loads = 3e-12 - 1e-12 * (middles - 0.40)
    assert vco.grid_loads(middles, loads) == pytest.approx([2.95e-12, 2.75e-12, 2.55e-12, 2.35e-12, 2.15e-12])
    with pytest.raises(MeasureError):
        vco.grid_loads(middles[:6], loads[:6])


def test_lock_band_is_nearest_the_target_at_vhold():
    frequencies = {code: np.array([0.0, 0.0, 2.70e9 - 17e6 * code, 0.0, 0.0]) for code in range(32)}
    assert vco.lock_band(frequencies) == 18


def test_lock_vctrl_on_the_model_spline():
    # a not-a-knot spline through five readings of a cubic is that cubic
    roots = np.roots([-90e6, 60e6, 150e6, 2.32e9 - 2.4e9])
    expected = 0.35 + float(np.real(roots[(np.abs(np.imag(roots)) < 1e-9) & (np.real(roots) > 0.1) & (np.real(roots) < 0.9)])[0])
    assert vco.lock_vctrl(vco.GRID, bent_band(vco.GRID)) == pytest.approx(expected, abs=1e-6)
    assert vco.lock_vctrl(vco.GRID, bent_band(vco.GRID) + 5e6) < expected - 0.02
    assert vco.lock_vctrl(vco.GRID, bent_band(vco.GRID) - 5e6) > expected + 0.02


def test_lock_vctrl_fails_off_the_band():
    hertz = bent_band(vco.GRID)
    with pytest.raises(MeasureError):
        vco.lock_vctrl(vco.GRID, hertz + 200e6)
    with pytest.raises(MeasureError):
        vco.lock_vctrl(vco.GRID, hertz[::-1])
    with pytest.raises(MeasureError):
        vco.lock_vctrl(vco.GRID, np.where(np.array(vco.GRID) == 1.05, np.nan, hertz))
    with pytest.raises(MeasureError):
        vco.lock_vctrl(vco.GRID[:-1], hertz)


def test_start_state_between_probes():
    probe = {0: {"cm": 1.03, "tail": 0.37}, 30: {"cm": 1.06, "tail": 0.40}}
    assert vco.start_state(probe, 10) == pytest.approx((1.04, 0.38))
    assert vco.start_state({16: {"cm": 1.04, "tail": 0.39}}, 3) == pytest.approx((1.04, 0.39))


def test_switched_tank_takes_its_band_from_sources(monkeypatch):
    monkeypatch.setattr(spice, "divider_state", lambda: {"xmmd.clk3": 0.0})
    text = vco.switched_tank((1.04, 0.39))
    assert "xvco0 vctrl0 band0 band1 band2 band3 band4 nbias" in text
    assert all(f"vband{bit} bandsource{bit} 0 0\nrband{bit} bandsource{bit} band{bit} 10" in text for bit in range(5))
    assert ".ic v(outp0)=1.04 v(outn0)=1.04 v(xvco0.tail)=0.39" in text
    assert vco.bank_nodeset("xvco0") in text


def test_early_readings_take_four_neighbouring_bands_a_session(monkeypatch):
    calls = []

    def early_deck(name, codes, levels, probe):
        calls.append((name, list(codes)))
        return {(code, volts): 2.7e9 - 17e6 * code + 150e6 * volts for code in codes for volts in levels}

    monkeypatch.setattr(vco, "early_deck", early_deck)
    found = vco.early_readings("early", list(range(vco.BANDS)), vco.GRID, {})
    assert calls == [(f"early{first:02d}", list(range(first, first + 4))) for first in range(0, 32, 4)]
    assert len(found) == vco.BANDS * len(vco.GRID)
    assert found[13, 0.65] == pytest.approx(2.7e9 - 17e6 * 13 + 150e6 * 0.65)
    calls.clear()
    vco.early_readings("dense", [13, 14, 15, 16, 17, 18], vco.GRID, {})
    assert calls == [("dense00", [13, 14, 15, 16]), ("dense04", [17, 18])]


def bent_band(volts):
    volts = np.asarray(volts, dtype=float) - 0.35
    return 2.32e9 + 150e6 * volts + 60e6 * volts ** 2 - 90e6 * volts ** 3


def test_stair_run_reads_the_lock_band_and_its_load_at_the_grid(monkeypatch):
    loads = [2.8e-12, 2.5e-12, 2.2e-12, 1.9e-12, 1.6e-12]
    probe = {0: {"cm": 1.03, "tail": 0.37}, 20: {"cm": 1.05, "tail": 0.39}}
    seen = {}

    def run_tank_deck(name, controls, stop, states=None):
        seen.update(name=name, controls=controls, stop=stop, states=states)
        ends = [vco.STAIR_START + index * vco.STAIR_PLATEAU for index in range(len(vco.GAIN_LEVELS))]
        time, tank = stepped_tank(bent_band(vco.GAIN_LEVELS), ends)
        _, current = staircase_current(vco.GAIN_LEVELS, ends, loads)
        return time, {"tank0": tank, "source0": current[:time.size]}

    monkeypatch.setattr(vco, "run_tank_deck", run_tank_deck)
    found = vco.stair_run(10, probe)
    control, ends = vco.staircase(vco.GAIN_LEVELS, vco.STAIR_START, vco.STAIR_PLATEAU)
    assert seen["controls"] == [(10, control)]
    assert seen["stop"] == pytest.approx(ends[-1] + vco.EDGE)
    assert seen["states"] == [pytest.approx((1.04, 0.38))]
    assert found["hertz"] == pytest.approx(bent_band(vco.GAIN_LEVELS), rel=2e-4)
    assert found["middles"] == pytest.approx(vco.GRID)
    assert found["loads"] == pytest.approx(loads, rel=0.01)
    assert vco.grid_loads(found["middles"], found["loads"]) == pytest.approx(loads, rel=0.01)


def test_early_errors_on_the_model_spline():
    grid = np.array(vco.GRID)
    levels = np.array(vco.GAIN_LEVELS)
    inside, errors = vco.early_errors(grid, bent_band(grid) + 1e6, levels, bent_band(levels))
    assert inside == pytest.approx([0.55, 0.75, 0.95, 1.15])
    assert errors == pytest.approx([1e6] * 4, abs=1e3)
    _, errors = vco.early_errors(grid, bent_band(grid), levels, bent_band(levels) + 2e6 * levels)
    assert errors == pytest.approx(-2e6 * inside, abs=1e3)


def test_early_errors_need_whole_readings():
    grid = np.array(vco.GRID)
    levels = np.array(vco.GAIN_LEVELS)
    early, settled = bent_band(grid), bent_band(levels)
    with pytest.raises(MeasureError):
        vco.early_errors(grid, np.where(grid == 0.85, np.nan, early), levels, settled)
    with pytest.raises(MeasureError):
        vco.early_errors(grid, early, levels, settled[:-1])
    with pytest.raises(MeasureError):
        vco.early_errors(grid[::-1], early, levels, settled)
    with pytest.raises(MeasureError):
        vco.early_errors(grid, early, [0.35, 1.35], [2.3e9, 2.45e9])


def test_bank_nodeset_starts_every_switch_node_from_zero():
    text = vco.bank_nodeset("xvco3")
    assert text.startswith(".nodeset ") and text.endswith("\n")
    values = dict(item.split("=") for item in text.split()[1:])
    expected = {f"v(xvco3.{name}{bit}{side})" for bit in range(5) for name, side in (("bb", ""), ("s", "p"), ("s", "n"))}
    assert set(values) == expected
    assert all(float(value) == 0 for value in values.values())
