from pathlib import Path

import numpy as np
import pytest

from lysynth import blocks, spice
from lysynth.measure import MeasureError
from lysynth.spice import SimulationError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


# pump tables and mismatch

def test_pump_table_reads_columns():
    table = blocks.read_table(CASES / "blocks_pump_up.txt", ["v-sweep", "i(vforce)"])
    assert table["v-sweep"] == pytest.approx([0.35, 0.40, 0.45])
    assert table["i(vforce)"] == pytest.approx([99.06e-6, 99.05e-6, 99.04e-6])


@pytest.mark.parametrize("name", ["blocks_pump_garbled.txt", "blocks_pump_nan.txt", "no_such_file.txt"])
def test_bad_pump_table_fails(name):
    with pytest.raises(MeasureError):
        blocks.read_table(CASES / name, ["v-sweep", "i(vforce)"])


def test_pump_table_with_other_columns_fails():
    with pytest.raises(MeasureError):
        blocks.read_table(CASES / "blocks_pump_up.txt", ["v-sweep", "i(vsense)"])


def test_mismatch_sign_and_size():
    assert blocks.mismatch_fraction(101e-6, 99e-6) == pytest.approx(0.02)
    assert blocks.mismatch_fraction(99e-6, 101e-6) == pytest.approx(-0.02)
    with pytest.raises(MeasureError):
        blocks.mismatch_fraction(100e-6, 0.0)


def test_worst_sample_in_both_orders():
    assert blocks.worst([0.012, -0.021, 0.005]) == pytest.approx(-0.021)
    assert blocks.worst([0.005, -0.021, 0.012]) == pytest.approx(-0.021)
    assert blocks.worst([-0.012, 0.021]) == pytest.approx(0.021)
    assert blocks.worst([0.021, -0.012]) == pytest.approx(0.021)
    with pytest.raises(MeasureError):
        blocks.worst([])


def test_sample_header_turns_mismatch_on_with_the_seed():
    text = (CASES / "blocks_header.spice").read_text()
    assert blocks.sample_header(text, 3) == (CASES / "blocks_header_sample.spice").read_text()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".param MC_MM_SWITCH=0\n", ""),
    lambda text: text.replace("seed=1 ", ""),
    lambda text: text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
])
def test_header_without_a_switch_or_seed_fails(edit):
    with pytest.raises(SimulationError):
        blocks.sample_header(edit((CASES / "blocks_header.spice").read_text()), 3)


# pfd timing and charge

def gate_waves(up_delay, up_width, down_width, period=10e-9, count=6, ramp=40e-12, step=2e-12):
    """The up switch's pmos gate (low while on) and the down switch's nmos gate (high while on)."""
    up_corners, up_levels, down_corners, down_levels = [0.0], [VDD], [0.0], [0.0]
    for index in range(count):
        start = 1e-9 + index * period
        up_corners += [start + up_delay - ramp / 2, start + up_delay + ramp / 2,
                       start + up_delay + up_width - ramp / 2, start + up_delay + up_width + ramp / 2]
        up_levels += [VDD, 0.0, 0.0, VDD]
        down_corners += [start - ramp / 2, start + ramp / 2, start + down_width - ramp / 2, start + down_width + ramp / 2]
        down_levels += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, count * period + 1e-9, step)
    return time, np.interp(time, up_corners, up_levels), np.interp(time, down_corners, down_levels)


@pytest.mark.parametrize("delay", [40e-12, -40e-12])
def test_switch_timing_from_known_gates(delay):
    time, up_gate, down_gate = gate_waves(delay, 180e-12, 185e-12)
    up, down, on, off = blocks.switch_timing(time, up_gate, down_gate, VDD / 2, 15e-9, 55e-9)
    assert up == pytest.approx(180e-12, abs=0.5e-12)
    assert down == pytest.approx(185e-12, abs=0.5e-12)
    assert on == pytest.approx(delay, abs=0.5e-12)
    assert off == pytest.approx(delay - 5e-12, abs=0.5e-12)


def test_switch_timing_without_pulses_fails():
    time, up_gate, down_gate = gate_waves(40e-12, 180e-12, 185e-12)
    with pytest.raises(MeasureError):
        blocks.switch_timing(time, up_gate, np.zeros_like(down_gate), VDD / 2, 15e-9, 55e-9)


def test_aligned_charge_from_known_pulses():
    period, step = 10e-9, 1e-12
    time = np.arange(0.0, 8 * period, step)
    phase = time % period
    current = np.where(phase < 200e-12, 100e-6, 0.0) - np.where((phase >= 10e-12) & (phase < 210e-12), 99e-6, 0.0)
    charge = blocks.aligned_charge(time, current, 2 * period, 6 * period, period)
    assert charge == pytest.approx(100e-6 * 200e-12 - 99e-6 * 200e-12, rel=0.01)


# filter

def filter_values(r1, c1, c2, r3, c3):
    values = {}
    for tag, hertz in (("lo", blocks.LOW_HZ), ("hi", blocks.HIGH_HZ)):
        omega = 2 * np.pi * hertz
        branch = 1 / complex(r1, -1 / (omega * c1))
        zero = 1 / (1 + 1j * omega * r1 * c1)
        values.update({f"{tag}r3": 1 / r3, f"{tag}ai": omega * c3, f"{tag}bre": branch.real,
                       f"{tag}bim": branch.imag + omega * c2, f"{tag}r3b": 1 / r3,
                       f"{tag}zre": (1 / zero - 1).real, f"{tag}zim": (1 / zero - 1).imag})
    return values


def test_filter_from_known_network():
    known = {"r1": 9.6e3, "c1": 91e-12, "c2": 0.5e-12, "r3": 2.0e3, "c3": 0.7e-12}
    found = blocks.solve_filter(filter_values(**known))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_filter_with_a_lost_branch_fails():
    values = filter_values(9.6e3, 91e-12, 0.5e-12, 2.0e3, 0.7e-12)
    values["lobre"] = -values["lobre"]
    with pytest.raises(MeasureError):
        blocks.solve_filter(values)


def test_filter_tests_that_disagree_on_r3_fail():
    values = filter_values(9.6e3, 91e-12, 0.5e-12, 2.0e3, 0.7e-12)
    values["lor3b"] *= 2
    with pytest.raises(MeasureError):
        blocks.solve_filter(values)


# bank

def stepped_tank(hertz, ends, amplitude=0.8, step=5e-12):
    time = np.arange(0.0, ends[-1] + 1e-9, step)
    index = np.searchsorted(np.asarray(ends), time)
    frequency = np.asarray(hertz)[np.minimum(index, len(hertz) - 1)]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    return time, amplitude * np.sin(phase + 0.3)


def test_staircase_holds_each_level():
    control, ends = blocks.staircase([0.45, 0.65, 0.85], 50e-9, 20e-9)
    assert ends == pytest.approx([50e-9, 70e-9, 90e-9])
    assert control == "pwl(0 0.45 5e-08 0.45 5.01e-08 0.65 7e-08 0.65 7.01e-08 0.85)"


def test_frequency_of_each_level_from_a_known_tank():
    hertz = [2.30e9, 2.35e9, 2.60e9]
    ends = [20e-9, 30e-9, 40e-9]
    time, tank = stepped_tank(hertz, ends)
    found = blocks.readings(time, tank, ends)
    assert found == pytest.approx(hertz, rel=2e-4)


def test_a_dead_tank_fails():
    time, tank = stepped_tank([2.4e9, 2.4e9], [20e-9, 30e-9], amplitude=0.02)
    with pytest.raises(MeasureError):
        blocks.readings(time, tank, [20e-9, 30e-9])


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
    middles, found = blocks.step_loads(time, current, levels, ends)
    assert middles == pytest.approx([0.40, 0.50, 0.50])
    assert found == pytest.approx(loads, rel=0.01)


def test_load_with_the_wrong_sign_fails():
    levels, ends = [0.35, 0.45], [50e-9, 70e-9]
    time, current = staircase_current(levels, ends, [3.0e-12])
    with pytest.raises(MeasureError):
        blocks.step_loads(time, -current, levels, ends)


def test_loads_at_the_grid_and_a_short_staircase():
    middles = np.round(0.40 + 0.1 * np.arange(10), 2)
    loads = 3e-12 - 1e-12 * (middles - 0.40)
    assert blocks.grid_loads(middles, loads) == pytest.approx([2.95e-12, 2.75e-12, 2.55e-12, 2.35e-12, 2.15e-12])
    with pytest.raises(MeasureError):
        blocks.grid_loads(middles[:6], loads[:6])


def test_lock_band_is_nearest_the_target_at_vhold():
    frequencies = {code: np.array([0.0, 0.0, 2.70e9 - 17e6 * code, 0.0, 0.0]) for code in range(32)}
    assert blocks.lock_band(frequencies) == 18


def test_lock_vctrl_on_a_known_curve():
    volts = [0.45, 0.65, 0.85, 1.05]
    hertz = [2.34e9, 2.37e9, 2.40e9 + 10e6, 2.44e9]
    assert blocks.lock_vctrl(volts, hertz) == pytest.approx(0.65 + 0.2 * 30 / 40)
    with pytest.raises(MeasureError):
        blocks.lock_vctrl(volts, [2.5e9, 2.6e9, 2.7e9, 2.8e9])
    with pytest.raises(MeasureError):
        blocks.lock_vctrl(volts, hertz[::-1])


def test_start_state_between_probes():
    probe = {0: {"cm": 1.03, "tail": 0.37}, 30: {"cm": 1.06, "tail": 0.40}}
    assert blocks.start_state(probe, 10) == pytest.approx((1.04, 0.38))
    assert blocks.start_state({16: {"cm": 1.04, "tail": 0.39}}, 3) == pytest.approx((1.04, 0.39))


def test_switched_tank_takes_its_band_from_sources(monkeypatch):
    monkeypatch.setattr(spice, "divider_state", lambda: {"xmmd.clk3": 0.0})
    text = blocks.switched_tank((1.04, 0.39))
    assert "xvco0 vctrl0 band0 band1 band2 band3 band4 nbias" in text
    assert all(f"vband{bit} band{bit} 0 0" in text for bit in range(5))
    assert ".ic v(outp0)=1.04 v(outn0)=1.04 v(xvco0.tail)=0.39" in text
