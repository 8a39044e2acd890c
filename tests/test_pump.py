import math
from pathlib import Path

import numpy as np
import pytest

from lysynth import measure, pump
from lysynth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
REFERENCE = 100e6
GAIN = 161e6


def ripple(amplitude, stop=400e-9, step=5e-12, drift=2e-3, offset=0.83):
    time = np.arange(0.0, stop, step)
    return time, offset + drift * time / stop + amplitude * np.sin(2 * np.pi * REFERENCE * time + 0.7)


def pulses(width, period=10e-9, count=40, ramp=40e-12, step=5e-12, high=1.8, delay=0.0, skip=()):
    corners, levels = [0.0], [0.0]
    for index in range(count):
        if index in skip:
            continue
        start = 1e-9 + delay + index * period
        corners += [start - ramp / 2, start + ramp / 2, start + width - ramp / 2, start + width + ramp / 2]
        levels += [0.0, high, high, 0.0]
    time = np.arange(0.0, count * period + 1e-9, step)
    return time, np.interp(time, corners, levels)


# spur from a known tone

def test_tone_amplitude_of_a_sine_on_a_ramp():
    time, signal = ripple(1e-3)
    assert pump.tone_amplitude(time, signal, REFERENCE, 20) == pytest.approx(1e-3, rel=1e-3)


def test_spur_of_one_millivolt():
    time, signal = ripple(1e-3)
    amplitude = pump.tone_amplitude(time, signal, REFERENCE, 20)
    expected = 20 * math.log10(GAIN * 1e-3 / (2 * REFERENCE)) - 20 * math.log10(2)
    assert pump.reference_spur(amplitude, GAIN) == pytest.approx(expected, abs=0.02)
    assert pump.reference_spur(amplitude, GAIN) == pytest.approx(-67.91, abs=0.02)


def test_spur_doubles_with_amplitude():
    small = pump.reference_spur(pump.tone_amplitude(*ripple(1e-3), REFERENCE, 20), GAIN)
    large = pump.reference_spur(pump.tone_amplitude(*ripple(2e-3), REFERENCE, 20), GAIN)
    assert large - small == pytest.approx(6.02, abs=0.02)


def test_harmonics_are_ignored():
    time = np.arange(0.0, 400e-9, 5e-12)
    signal = 0.83 + 1e-3 * np.sin(2 * np.pi * 2 * REFERENCE * time) + 1e-3 * np.cos(2 * np.pi * 4.8e9 * time)
    signal += 1e-5 * np.sin(2 * np.pi * REFERENCE * time)
    assert pump.tone_amplitude(time, signal, REFERENCE, 20) == pytest.approx(1e-5, rel=1e-2)


def test_tone_from_the_wrdata_case():
    time, (signal,) = measure.waveforms(CASES / "pump_vctrl.txt", 1)
    assert pump.tone_amplitude(time, signal, REFERENCE, 20) == pytest.approx(5e-4, rel=1e-2)


def test_tone_over_the_bench_cycles_ignores_the_settling_start():
    stop = pump.CYCLES / REFERENCE + 1e-9
    time, signal = ripple(1e-3, stop=stop)
    signal = signal + 5e-3 * np.exp(-time / 20e-9) * np.sin(2 * np.pi * REFERENCE * time)
    assert pump.tone_amplitude(time, signal, REFERENCE, pump.SPUR_CYCLES) == pytest.approx(1e-3, rel=0.01)
    assert pump.tone_amplitude(time, signal, REFERENCE, pump.CYCLES) > 1.3e-3


@pytest.mark.parametrize("time, signal", [
    ([], []),
    ([0.0, 1e-9], [0.8]),
    (np.arange(0.0, 400e-9, 5e-12), np.full(80000, np.nan)),
])
def test_garbled_waveform_fails(time, signal):
    with pytest.raises(MeasureError):
        pump.tone_amplitude(time, signal, REFERENCE, 20)


def test_short_record_fails():
    time, signal = ripple(1e-3, stop=100e-9)
    with pytest.raises(MeasureError):
        pump.tone_amplitude(time, signal, REFERENCE, 20)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.waveforms(tmp_path / "lock.txt", 4)


@pytest.mark.parametrize("amplitude, gain", [(0.0, GAIN), (float("nan"), GAIN), (1e-3, 0.0), (1e-3, -GAIN)])
def test_spur_without_tone_or_gain_fails(amplitude, gain):
    with pytest.raises(MeasureError):
        pump.reference_spur(amplitude, gain)


# mismatch

def test_mismatch_sign():
    assert pump.mismatch(102e-6, 98e-6) == pytest.approx(4.0)
    assert pump.mismatch(98e-6, 102e-6) == pytest.approx(-4.0)


def test_mismatch_needs_both_currents():
    with pytest.raises(MeasureError):
        pump.mismatch(100e-6, 0.0)


@pytest.mark.parametrize("values, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert pump.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        pump.worst([])


# pulses and charge

def test_pulse_widths():
    time, signal = pulses(200e-12)
    widths = pump.pulse_widths(time, signal, 0.9, 200e-9)
    assert widths.size == 20
    assert np.allclose(widths, 200e-12, atol=1e-13)


def test_inverted_pulses_give_the_complement():
    time, signal = pulses(200e-12)
    widths = pump.pulse_widths(time, 1.8 - signal, 0.9, 200e-9)
    assert np.allclose(widths, 10e-9 - 200e-12, atol=1e-13)


def test_flat_signal_has_no_pulse():
    time = np.arange(0.0, 400e-9, 5e-12)
    with pytest.raises(MeasureError):
        pump.pulse_widths(time, np.zeros_like(time), 0.9, 200e-9)


def test_charge_per_cycle():
    time, signal = pulses(200e-12, high=100e-6)
    charge = pump.charge_per_cycle(time, signal, REFERENCE, 20)
    assert charge == pytest.approx(100e-6 * 200e-12, rel=2e-3)
    assert pump.charge_per_cycle(time, -signal, REFERENCE, 20) == pytest.approx(-charge)


# switch-gate skew, up (active low) minus down (active high)

SKEW_START = 195.5e-9
SKEW_STOP = 396e-9


def gates(up_delay=0.0, up_width=200e-12, down_delay=0.0, down_width=200e-12, skip=()):
    time, up = pulses(up_width, delay=up_delay)
    _, down = pulses(down_width, delay=down_delay, skip=skip)
    return time, 1.8 - up, down


@pytest.mark.parametrize("up_delay, down_delay, expected", [(30e-12, 0.0, 30e-12), (0.0, 30e-12, -30e-12)])
def test_gate_skew_in_both_orders(up_delay, down_delay, expected):
    time, up, down = gates(up_delay=up_delay, down_delay=down_delay)
    on, off = pump.gate_skew(time, up, down, 0.9, SKEW_START, SKEW_STOP, 1e-9)
    assert on == pytest.approx(expected, abs=1e-13)
    assert off == pytest.approx(expected, abs=1e-13)


def test_gate_skew_keeps_the_edges_apart():
    time, up, down = gates(up_delay=20e-12, down_width=230e-12)
    on, off = pump.gate_skew(time, up, down, 0.9, SKEW_START, SKEW_STOP, 1e-9)
    assert on == pytest.approx(20e-12, abs=1e-13)
    assert off == pytest.approx(-10e-12, abs=1e-13)


def test_aligned_gates_have_no_skew():
    time, up, down = gates()
    assert pump.gate_skew(time, up, down, 0.9, SKEW_START, SKEW_STOP, 1e-9) == pytest.approx((0.0, 0.0), abs=1e-13)


def test_missing_down_edge_fails():
    time, up, down = gates(skip=(30,))
    with pytest.raises(MeasureError):
        pump.gate_skew(time, up, down, 0.9, SKEW_START, SKEW_STOP, 1e-9)


def test_flat_gate_fails():
    time, up, down = gates()
    with pytest.raises(MeasureError):
        pump.gate_skew(time, up, np.zeros_like(down), 0.9, SKEW_START, SKEW_STOP, 1e-9)


def test_edges_beyond_tolerance_fail():
    time, up, down = gates(up_delay=2e-9)
    with pytest.raises(MeasureError):
        pump.gate_skew(time, up, down, 0.9, SKEW_START, SKEW_STOP, 1e-9)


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
    up, down, on, off = pump.switch_timing(time, up_gate, down_gate, VDD / 2, 15e-9, 55e-9)
    assert up == pytest.approx(180e-12, abs=0.5e-12)
    assert down == pytest.approx(185e-12, abs=0.5e-12)
    assert on == pytest.approx(delay, abs=0.5e-12)
    assert off == pytest.approx(delay - 5e-12, abs=0.5e-12)


def test_switch_timing_without_pulses_fails():
    time, up_gate, down_gate = gate_waves(40e-12, 180e-12, 185e-12)
    with pytest.raises(MeasureError):
        pump.switch_timing(time, up_gate, np.zeros_like(down_gate), VDD / 2, 15e-9, 55e-9)


def test_aligned_charge_from_known_pulses():
    period, step = 10e-9, 1e-12
    time = np.arange(0.0, 8 * period, step)
    phase = time % period
    current = np.where(phase < 200e-12, 100e-6, 0.0) - np.where((phase >= 10e-12) & (phase < 210e-12), 99e-6, 0.0)
    charge = pump.aligned_charge(time, current, 2 * period, 6 * period, period)
    assert charge == pytest.approx(100e-6 * 200e-12 - 99e-6 * 200e-12, rel=0.01)



# filter

def filter_values(r1, c1, c2, r3, c3):
    values = {}
    for tag, hertz in (("lo", pump.LOW_HZ), ("hi", pump.HIGH_HZ)):
        omega = 2 * np.pi * hertz
        branch = 1 / complex(r1, -1 / (omega * c1))
        zero = 1 / (1 + 1j * omega * r1 * c1)
        values.update({f"{tag}r3": 1 / r3, f"{tag}ai": omega * c3, f"{tag}bre": branch.real,
                       f"{tag}bim": branch.imag + omega * c2, f"{tag}r3b": 1 / r3,
                       f"{tag}zre": (1 / zero - 1).real, f"{tag}zim": (1 / zero - 1).imag})
    return values


def test_filter_from_known_network():
    known = {"r1": 9.6e3, "c1": 91e-12, "c2": 0.5e-12, "r3": 2.0e3, "c3": 0.7e-12}
    found = pump.solve_filter(filter_values(**known))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_filter_with_a_lost_branch_fails():
    values = filter_values(9.6e3, 91e-12, 0.5e-12, 2.0e3, 0.7e-12)
    values["lobre"] = -values["lobre"]
    with pytest.raises(MeasureError):
        pump.solve_filter(values)


def test_filter_tests_that_disagree_on_r3_fail():
    values = filter_values(9.6e3, 91e-12, 0.5e-12, 2.0e3, 0.7e-12)
    values["lor3b"] *= 2
    with pytest.raises(MeasureError):
        pump.solve_filter(values)


# charge gain into the filter

def test_charge_gain_of_a_known_pump():
    # 82 uA over 4 cycles each way, on top of 2 fC a cycle at aligned inputs
    static = 4 * 2e-15
    late, early = 4 * 82e-6 * 500e-12 + static, -4 * 82e-6 * 500e-12 + static
    assert pump.charge_gain(late, early) == pytest.approx(82e-6, rel=1e-9)
    assert pump.charge_gain(late, early, offset=250e-12) == pytest.approx(164e-6, rel=1e-9)


def test_charge_gain_refuses_a_crossed_pump():
    with pytest.raises(MeasureError):
        pump.charge_gain(-1.6e-13, 1.6e-13)


@pytest.mark.parametrize("late, early, offset", [(float("nan"), -1.6e-13, 500e-12), (1.6e-13, -1.6e-13, 0.0),
                                                 (1.6e-13, float("inf"), 500e-12)])
def test_charge_gain_refuses_garbled_charges(late, early, offset):
    with pytest.raises(MeasureError):
        pump.charge_gain(late, early, offset=offset)


def flat_pump(up=100e-6, down=98e-6):
    volts = np.round(np.arange(0.35, 1.3501, 0.05), 6)
    return {"vctrl": volts.tolist(), "up": [up] * volts.size, "down": [down] * volts.size,
            "leakage": [1e-9] * volts.size}


@pytest.mark.parametrize("up, down", [(100e-6, 98e-6), (98e-6, 100e-6)])
def test_plant_pump_scales_to_a_known_gain(up, down):
    scaled = pump.plant_pump(flat_pump(up, down), {"vctrl": [0.86], "gain": [82.17e-6]})
    assert scaled["charge_ratio"] == pytest.approx([0.83], rel=1e-9)
    assert scaled["up"] == pytest.approx([up * 0.83] * 21, rel=1e-9)
    assert scaled["down"] == pytest.approx([down * 0.83] * 21, rel=1e-9)
    assert scaled["dc_up"] == pytest.approx([up] * 21, rel=1e-12)
    assert scaled["leakage"] == pytest.approx([1e-9] * 21, rel=1e-12)


def test_plant_pump_interpolates_between_points_and_holds_beyond():
    scaled = pump.plant_pump(flat_pump(100e-6, 100e-6), {"vctrl": [0.45, 1.25], "gain": [80e-6, 90e-6]})
    volts = np.asarray(scaled["vctrl"])
    ratio = np.asarray(scaled["up"]) / 100e-6
    assert ratio[np.isclose(volts, 0.85)] == pytest.approx(0.85, rel=1e-9)
    assert ratio[np.isclose(volts, 0.35)] == pytest.approx(0.80, rel=1e-9)
    assert ratio[np.isclose(volts, 1.35)] == pytest.approx(0.90, rel=1e-9)


@pytest.mark.parametrize("charge", [{"vctrl": [0.86], "gain": [30e-6]}, {"vctrl": [0.86], "gain": [130e-6]},
                                    {"vctrl": [0.86], "gain": [58e-6]}, {"vctrl": [0.86], "gain": [107e-6]},
                                    {"vctrl": [0.86], "gain": [float("nan")]},
                                    {"vctrl": [0.85, 0.45], "gain": [82e-6, 82e-6]},
                                    {"vctrl": [0.45, 0.85], "gain": [82e-6]}, {"vctrl": [], "gain": []}])
def test_plant_pump_refuses_a_gain_no_pump_gives(charge):
    with pytest.raises(MeasureError):
        pump.plant_pump(flat_pump(), charge)


def test_charge_deck_pairs_late_and_early_at_every_point():
    body = pump.charge_body((0.45, 0.85))
    assert body.count("xpfd") == 4 and body.count("meas tran charge_") == 4
    late = [line for line in body.splitlines() if line.startswith("vdivlate0 ")][0]
    early = [line for line in body.splitlines() if line.startswith("vdivearly0 ")][0]
    assert " 2.5e-09 " in late and " 1.5e-09 " in early
    assert "v(vctrllate1)=0.85" in body
