from pathlib import Path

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


# netlists for the stress check

CASES = Path(__file__).parent / "cases"


def stress_cells():
    return vco.subcircuits((CASES / "vco_stress_cells.spice").read_text(), "cells")


def stress_deck():
    return (CASES / "vco_stress_deck.spice").read_text()


def test_netlist_lines_join_continuations_and_drop_comments():
    cells = stress_cells()
    ports, elements = cells["vco"]
    assert ports == ["vctrl", "nbias", "quiet", "outp", "outn", "vdd", "vss"]
    assert ("xmn1", ["outp", "outn", "tail", "vss"], "sky130_fd_pr__nfet_01v8_lvt") in elements
    assert ("xmp1", ["outp", "outn", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8_lvt") in elements
    assert ("xmt", ["tail", "ngate", "vss", "vss"], "sky130_fd_pr__nfet_01v8") in elements
    assert ("ctail", ["tail", "vss"], None) in elements


def test_garbled_or_unknown_netlist_lines_fail():
    with pytest.raises(MeasureError, match=":4"):
        vco.subcircuits((CASES / "vco_stress_garbled.spice").read_text(), "garbled")
    with pytest.raises(MeasureError):
        vco.subcircuits(".subckt vco a b\nxm1 a b a b sky130_fd_pr__nfet_01v8 w=1\n")
    with pytest.raises(MeasureError):
        vco.subcircuits("+ w=1\n")
    with pytest.raises(MeasureError):
        vco.subcircuits(".subckt vco a b\n.model foo nmos\n.ends\n")
    cells = vco.subcircuits((CASES / "vco_stress_unknown.spice").read_text(), "unknown")
    with pytest.raises(MeasureError, match="crosspair"):
        vco.leaves(cells, "vco", "xvco0", ["vctrl0", "nbias", "vdd", "outp0", "outn0", "supply0", "0"])
    with pytest.raises(MeasureError):
        vco.leaves(stress_cells(), "vco", "xvco0", ["vctrl0", "nbias"])


def test_devices_are_named_and_mapped_as_ngspice_names_them():
    devices = {name: (model, nets) for name, model, nets in vco.stressed_devices(stress_deck(), stress_cells())}
    assert devices["xvco0.xmp1"] == ("sky130_fd_pr__pfet_01v8_lvt", {"d": "outp0", "g": "outn0", "s": "supply0", "b": "supply0"})
    assert devices["xvco0.xmt"][1] == {"d": "xvco0.tail", "g": "xvco0.ngate", "s": "0", "b": "0"}
    assert devices["xvco0.xby"][1] == {"d": "nbias", "g": "vdd", "s": "xvco0.ngate", "b": "0"}
    assert devices["xdiv0.x1.xc2"][1] == {"d": "xdiv0.out1p", "g": "xdiv0.clk1n", "s": "xdiv0.x1.s", "b": "0"}


def test_stress_takes_the_vco_the_buffer_and_the_divider_input_cell():
    names = {name for name, _, _ in vco.stressed_devices(stress_deck(), stress_cells())}
    assert names == {"xvco0.xmp1", "xvco0.xmn1", "xvco0.xmt", "xvco0.xby", "xbuf0.xm1", "xbuf0.xm2", "xbuf0.xm3",
                     "xdiv0.x1.xc1", "xdiv0.x1.xc2", "xdiv0.x1.xt"}


def test_a_divider_out_of_the_tank_reach_fails():
    cells = stress_cells()
    ports, elements = cells["mmd"]
    cells["mmd"] = (ports, [element for element in elements if element[0] not in ("xci1", "xci2")])
    with pytest.raises(MeasureError):
        vco.stressed_devices(stress_deck(), cells)


def test_tail_device_is_found_from_the_cell():
    assert vco.tail_device(stress_cells()) == "@m.xvco0.xmt.msky130_fd_pr__nfet_01v8"
    cells = stress_cells()
    ports, elements = cells["vco"]
    cells["vco"] = (ports, elements + [("xmt2", ["vss", "ngate", "tail", "vss"], "sky130_fd_pr__nfet_01v8")])
    with pytest.raises(MeasureError):
        vco.tail_device(cells)
    cells["vco"] = (ports, [element for element in elements if element[0] != "xmt"])
    with pytest.raises(MeasureError):
        vco.tail_device(cells)


# device stress and tail margin

def two_devices():
    first = ("xa", "sky130_fd_pr__nfet_01v8", {"d": "p", "g": "q", "s": "0", "b": "0"})
    second = ("xb", "sky130_fd_pr__pfet_01v8", {"d": "r", "g": "p", "s": "vdd", "b": "vdd"})
    return first, second


def test_stress_picks_the_worst_device_and_pair_in_either_order():
    first, second = two_devices()
    vectors = {"p": np.array([0.4, 1.6, 0.9]), "q": np.array([0.5, 0.5, 0.5]),
               "r": np.array([0.0, 0.1, 0.0]), "vdd": np.full(3, 1.8)}
    assert vco.device_stress([first, second], vectors) == (pytest.approx(1.8), "xb", "d-s")
    assert vco.device_stress([second, first], vectors) == (pytest.approx(1.8), "xb", "d-s")
    vectors["r"] = np.array([1.7, 1.7, 1.7])
    volts, device, pair = vco.device_stress([second, first], vectors)
    assert (volts, device, pair) == (pytest.approx(1.6), "xa", "d-s")
    assert vco.device_stress([first, second], vectors)[:2] == (pytest.approx(1.6), "xa")


def test_stress_names_the_pair_that_carries_it():
    device = ("xa", "sky130_fd_pr__nfet_01v8", {"d": "p", "g": "q", "s": "r", "b": "0"})
    vectors = {"p": np.array([0.9]), "q": np.array([2.1]), "r": np.array([0.3])}
    assert vco.device_stress([device], vectors) == (pytest.approx(2.1), "xa", "g-b")
    vectors["r"] = np.array([-0.2])
    assert vco.device_stress([device], vectors) == (pytest.approx(2.3), "xa", "g-s")
    vectors = {"p": np.array([0.9]), "q": np.array([0.3]), "r": np.array([-1.5])}
    assert vco.device_stress([device], vectors) == (pytest.approx(2.4), "xa", "d-s")


def test_stress_without_a_vector_or_a_device_fails():
    first, second = two_devices()
    with pytest.raises(MeasureError, match="vdd"):
        vco.device_stress([first, second], {"p": np.zeros(3), "q": np.zeros(3), "r": np.zeros(3)})
    with pytest.raises(MeasureError):
        vco.device_stress([first], {"p": np.zeros(3), "q": np.array([0.0, np.nan, 0.0])})
    with pytest.raises(MeasureError):
        vco.device_stress([], {"p": np.zeros(3)})


def test_last_cycles_span_whole_periods_at_the_end():
    time, voltage = tank(2.5e9, stop=10e-9, phase=0.0)
    inside = vco.last_cycles(time, voltage, 4)
    span = time[inside][-1] - time[inside][0]
    assert span == pytest.approx(4 / 2.5e9, abs=2 * STEP)
    assert time[inside][-1] > 10e-9 - 1 / 2.5e9 - STEP
    with pytest.raises(MeasureError):
        vco.last_cycles(time[:100], voltage[:100], 4)


def test_tail_margin_is_the_mean_over_the_cycles():
    time, voltage = tank(2.5e9, stop=10e-9, phase=0.0)
    margin = 0.06 + 0.03 * np.sin(2 * np.pi * 5e9 * time) + np.where(time < 5e-9, -0.2, 0.0)
    inside = vco.last_cycles(time, voltage, 4)
    assert vco.cycle_mean(time, margin, inside) == pytest.approx(0.06, abs=5e-4)


# pushing

def pushed_wave(hertz, amps, step=STEP):
    """A tank whose frequency and tail current take the given values before the tail step, before the
    supply step and to the end."""
    tail, supply, stop = vco.push_times()
    time = np.arange(vco.PUSH_SETTLE - 2e-9, stop + 1e-9, step)
    index = np.searchsorted([tail, supply], time)
    frequency = np.asarray(hertz)[index]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    return time, 0.8 * np.sin(phase + 0.3), np.asarray(amps)[index]


def test_pushing_from_known_steps():
    hertz = [2400.0e6, 2399.4e6, 2396.0e6]
    time, tank_voltage, tail = pushed_wave(hertz, [3.0e-3, 2.99e-3, 2.99e-3])
    found = vco.push_reading(time, tank_voltage, tail, 0.07e-3, 0.036)
    assert found["hertz"] == pytest.approx(2400.0e6, abs=2e3)
    assert found["tail_amps"] == pytest.approx(3.0e-3)
    assert found["tail_hz_per_pct"] == pytest.approx(-0.6e6 / 2.0, rel=2e-3)
    assert found["supply_hz_per_v"] == pytest.approx(-3.4e6 / 0.036, rel=2e-3)
    assert set(found) == {"supply_hz_per_v", "tail_hz_per_pct", "tail_amps", "hertz"}


def test_pushing_keeps_the_signs_of_the_steps():
    time, tank_voltage, tail = pushed_wave([2400.0e6, 2401.0e6, 2400.5e6], [3.0e-3, 3.0e-3, 3.0e-3])
    found = vco.push_reading(time, tank_voltage, tail, 0.06e-3, 0.036)
    assert found["tail_hz_per_pct"] == pytest.approx(0.5e6, rel=2e-3)
    assert found["supply_hz_per_v"] == pytest.approx(-0.5e6 / 0.036, rel=5e-3)


def test_pushing_of_a_short_run_or_a_dead_tank_fails():
    time, tank_voltage, tail = pushed_wave([2400e6, 2399e6, 2396e6], [3e-3, 3e-3, 3e-3])
    end = time < vco.push_times()[2] - 10e-9
    with pytest.raises(MeasureError):
        vco.push_reading(time[end], tank_voltage[end], tail[end], 0.06e-3, 0.036)
    with pytest.raises(MeasureError):
        vco.push_reading(time, 0.01 * tank_voltage, tail, 0.06e-3, 0.036)
    with pytest.raises(MeasureError):
        vco.push_reading(time, tank_voltage, np.zeros_like(tail), 0.06e-3, 0.036)
    with pytest.raises(MeasureError):
        vco.push_reading(time, tank_voltage, tail, 0.0, 0.036)


def test_pushed_tank_steps_the_meter_and_the_tail(monkeypatch):
    monkeypatch.setattr(spice, "divider_state", lambda: {"xmmd.clk3": 0.0})
    monkeypatch.setattr(vco, "vdd", lambda: 1.8)
    tail, supply, stop = vco.push_times()
    text = vco.pushed_tank(13, 0.86, 0.036)
    assert f"vmeter0 vdd supply0 dc 0 pulse(0 -0.036 {supply:g} " in text
    assert f"itail0 xvco0.tail 0 dc 0 pulse(0 0 {tail:g} " in text
    assert "vmeter0 vdd supply0 0\n" not in text
    assert "vctrl0 source0 0 0.86" in text
    assert [f"vband{bit} bandsource{bit} 0 {level}" in text for bit, level in enumerate(("1.8", "0", "1.8", "1.8", "0"))] == [True] * 5


# first count after power-up

def test_first_count_error_from_a_recovering_tail():
    start = vco.POWER_FALL + vco.COUNT_DELAY
    time = np.linspace(0.0, start + vco.COUNT_LENGTH + 10e-9, 20001)
    tau = 1e-6
    tail = 3e-3 * (1 - 0.02 * np.exp(-(time - vco.POWER_FALL) / tau))
    expected = -2.0 * tau / vco.COUNT_LENGTH * (np.exp(-vco.COUNT_DELAY / tau) - np.exp(-(vco.COUNT_DELAY + vco.COUNT_LENGTH) / tau))
    error, percent = vco.first_count_error(time, tail, 3e-3, -0.3e6)
    assert percent == pytest.approx(expected, rel=1e-3)
    assert error == pytest.approx(-0.3e6 * expected, rel=1e-3)
    assert vco.first_count_error(time, 2 * 3e-3 - tail, 3e-3, -0.3e6)[1] == pytest.approx(-expected, rel=1e-3)


def test_first_count_of_a_short_run_or_no_current_fails():
    time = np.linspace(0.0, 3e-6, 1001)
    with pytest.raises(MeasureError):
        vco.first_count_error(time, np.full_like(time, 3e-3), 3e-3, -0.3e6)
    time = np.linspace(0.0, 5e-6, 1001)
    with pytest.raises(MeasureError):
        vco.first_count_error(time, np.full_like(time, 3e-3), 0.0, -0.3e6)


def test_power_up_run_must_keep_the_tank_still():
    time = np.linspace(0.0, 5e-6, 1001)
    vco.still_tank(time, 1e-3 * np.sin(time * 1e7))
    with pytest.raises(MeasureError):
        vco.still_tank(time, 0.2 * np.sin(time * 1e7))


def test_powered_tank_has_quiet_low_no_kick_and_pd_falling(monkeypatch):
    monkeypatch.setattr(spice, "divider_state", lambda: {"xmmd.out1p": 1.8})
    monkeypatch.setattr(vco, "vdd", lambda: 1.8)
    text = vco.powered_tank(13)
    assert "ikick0" not in text and "xdiv0" not in text and "cdiv0" not in text
    assert "xvco0 vctrl0 vdd 0 vdd vdd 0 nbias 0 outp0" in text
    assert f"vpd pdsource 0 dc 0 pulse(1.8 0 {vco.POWER_FALL:g} " in text
    assert "vctrl0 source0 0 0.85" in text
