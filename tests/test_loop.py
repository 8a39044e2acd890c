import math
import re

import numpy as np
import pytest

from lysynth import logic, loop, measure
from lysynth import pump as pump_bench
from lysynth.measure import MeasureError
from lysynth.spice import ROOT

CASES = ROOT / "tests" / "cases"

VDD = 1.8
STEP = 1e-9
TAU = 0.3e-6
CYCLES = 450
GRID = 25e-12
FIRST = 40e-9


def square(time, rises, high, ramp=80e-12):
    corners, levels = [0.0], [0.0]
    for rise in rises:
        corners += [rise - ramp / 2, rise + ramp / 2, rise + high - ramp / 2, rise + high + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def divider_edges(errors, counted_wrong=None):
    """Ref and div edges with the given phase errors, and a tank whose cycles the divider counts as asked."""
    generator = np.random.default_rng(3)
    ref = FIRST + loop.PERIOD * np.arange(errors.size)
    div = ref + errors
    before = div[0] - loop.PERIOD * np.arange(4, 0, -1)
    div = np.concatenate((before, div))
    asked = np.where(generator.random(div.size - 1) < 0.5, 23, 25)
    counts = asked.copy()
    if counted_wrong is not None:
        counts[counted_wrong] = 24
    return ref, div, asked, counts


def transistor_columns(time, ref, div, asked, counts, vctrl, tank_offset=-0.01):
    # vco phase in cycles, with counts[k] whole cycles from div edge k to div edge k + 1
    phase = np.concatenate(([0.0], np.cumsum(counts))) + np.broadcast_to(tank_offset, div.shape)
    cycles = np.interp(time, div, phase, left=np.nan, right=np.nan)
    early, late = time < div[0], time > div[-1]
    cycles[early] = (time[early] - div[0]) * 2.4e9
    cycles[late] = phase[-1] + (time[late] - div[-1]) * 2.4e9
    index = np.clip(np.searchsorted(div[:-1] + 1e-9, time, side="right") - 1, 0, asked.size - 1)
    words = asked[index] - 16
    bits = [(words >> bit & 1) * VDD for bit in range(4)]
    return {
        "ref": square(time, ref, 5e-9), "div": square(time, div, 3e-9), "vctrl": vctrl,
        "tank": np.sin(2 * np.pi * cycles), "p0": bits[0], "p1": bits[1], "p2": bits[2], "p3": bits[3],
        "analog": np.full(time.size, 5e-3), "digital": np.full(time.size, 1e-3),
        "pumpout": vctrl, "zero": vctrl,
    }


def write(path, time, columns, names):
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time", *names]), comments="", fmt="%.9e")


def whole_run(folder, counted_wrong=None, tank_offset=-0.01):
    """A whole run with an exponential 1 ns phase step, spread-mode words and an exact divider."""
    ref0 = FIRST + loop.PERIOD * np.arange(CYCLES)
    errors = STEP * np.exp(-(ref0 - ref0[0]) / TAU)
    ref, div, asked, counts = divider_edges(errors, counted_wrong)
    time = np.arange(0.0, ref[-1] + 5e-9, GRID)
    if callable(tank_offset):
        tank_offset = tank_offset(div.size)
    columns = transistor_columns(time, ref, div, asked, counts, np.full(time.size, 0.84), tank_offset)
    write(folder / "whole.txt", time, columns, loop.VECTORS)
    return ref, div[4:]


def expected_lock(ref, div):
    spread = np.mean(np.exp(np.arange(measure.WINDOW) * loop.PERIOD / TAU))
    final = np.mean(div[-measure.WINDOW:] - ref[-measure.WINDOW:])
    threshold = ref[0] + TAU * math.log(STEP * spread / (measure.LOCK_TOLERANCE + final))
    return ref[np.searchsorted(ref, threshold)]


FIRST_NUMBER = 360


def resumed_run(folder, target=-40e-12, step=STEP, slope=1e5, gain_sign=1, wander=None, counted_wrong=None,
                word_slip=0):
    """A run in lock at target for IN_LOCK_CYCLES cycles, then a phase step that decays, with vctrl ramping after it.

    Its div edges carry the modulator's quantization phase and its words are the bit-true sequence
    from edge FIRST_NUMBER + word_slip on.
    """
    cycles = loop.IN_LOCK_CYCLES + loop.STEP_CYCLES + 1
    errors = np.full(cycles, target)
    late = np.arange(cycles) >= loop.IN_LOCK_CYCLES
    errors[late] += step * np.exp(-np.arange(np.count_nonzero(late)) * loop.PERIOD / TAU)
    if wander is not None:
        errors[:loop.IN_LOCK_CYCLES] += wander
    numbers = FIRST_NUMBER + word_slip + np.arange(-4, cycles)
    phase = loop.quantization_phase()[numbers]
    ratios, _ = logic.divider_sequence("00", numbers[-1] + 1)
    asked = ratios[numbers[:-1]]
    counts = asked.copy()
    if counted_wrong is not None:
        counts[counted_wrong] = 24

    ref = FIRST + loop.PERIOD * np.arange(cycles)
    div = np.concatenate((ref[0] - loop.PERIOD * np.arange(4, 0, -1), ref)) + phase
    div[4:] += errors
    time = np.arange(0.0, ref[-1] + 5e-9, GRID)
    step_time = ref[loop.IN_LOCK_CYCLES]
    vctrl = 0.84 + gain_sign * slope * np.clip(time - step_time, 0, None)
    write(folder / "transistor.txt", time, transistor_columns(time, ref, div, asked, counts, vctrl), loop.VECTORS)
    return ref


def settling_run(folder, offset=-30e-12, tail=0.0, start=0, extra=None):
    """A settling run whose div edges after the reset follow the quantization phase from edge start of
    the sequence on, over a decaying step, a tail of the given size with a 2 us time constant and any
    extra error per cycle."""
    ref = FIRST + loop.PERIOD * np.arange(CYCLES)
    errors = STEP * np.exp(-(ref - ref[0]) / TAU) + tail * np.exp(-(ref - ref[0]) / 2e-6) + offset
    if extra is not None:
        errors += extra
    before = ref[0] - loop.PERIOD * np.arange(3, 0, -1)
    div = np.concatenate((before, ref + errors))
    div += loop.quantization_phase()[start:start + div.size]
    time = np.arange(0.0, ref[-1] + 8e-9, GRID)
    columns = {
        "ref": square(time, ref, 5e-9), "div": square(time, div, 3e-9),
        "vctrl": 0.8 + 0.01 * time / time[-1], "pumpout": np.full(time.size, 0.81),
        "zero": np.full(time.size, 0.79), "analog": np.full(time.size, 1e-3),
    }
    write(folder / "settling.txt", time, columns, loop.SETTLING_VECTORS)
    return ref, div, errors


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


# whole run

def test_whole_run_of_a_known_loop(tmp_path, supply):
    ref, div = whole_run(tmp_path)
    result = loop.whole(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)
    assert result["initial_phase_ps"] == pytest.approx(1000, abs=1)
    assert result["lock_us"] == pytest.approx(expected_lock(ref, div) * 1e6, abs=1e-5)
    assert result["hold_to_end_us"] == pytest.approx((ref[-1] - expected_lock(ref, div)) * 1e6, abs=1e-5)
    assert result["count_errors"] == 0
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-6)
    assert result["vctrl_final"] == pytest.approx(0.84)


def test_whole_run_counts_a_wrong_cycle(tmp_path, supply):
    whole_run(tmp_path, counted_wrong=60)
    assert loop.whole(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)["count_errors"] == 1


def test_whole_run_counts_with_div_on_a_rising_tank_edge(tmp_path, supply):
    # div edges 2 ps either side of a rising tank crossing, as at the fast corner
    whole_run(tmp_path, tank_offset=lambda size: np.where(np.arange(size) % 2, 0.005, -0.005))
    assert loop.whole(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)["count_errors"] == 0
    whole_run(tmp_path, counted_wrong=60, tank_offset=lambda size: np.where(np.arange(size) % 2, 0.005, -0.005))
    assert loop.whole(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)["count_errors"] == 1


def test_whole_run_without_waveforms(tmp_path, supply):
    with pytest.raises(MeasureError):
        loop.whole(tmp_path, VDD / 2, 0.0)


def test_whole_run_truncated(tmp_path, supply):
    whole_run(tmp_path)
    path = tmp_path / "whole.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 10]) + "\n")
    with pytest.raises(MeasureError):
        loop.whole(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)


# settling run

def test_settling_run_gives_lock_and_final_state(tmp_path, supply):
    ref, div, errors = settling_run(tmp_path)
    result = loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)
    raw = np.mean((div[3:] - ref)[-measure.WINDOW:])
    assert result["static_phase_ps"] == pytest.approx(raw * 1e12, abs=0.5)
    assert result["corrected_phase_ps"] == pytest.approx(np.mean(errors[-measure.WINDOW:]) * 1e12, abs=0.5)
    assert result["state"] == pytest.approx({"vctrl": 0.81, "pumpout": 0.81, "xfilter.zero": 0.79}, abs=1e-6)
    assert result["divider_cycles"] == div.size
    assert result["resume_cycles"] == div.size
    assert result["first_reference"] == pytest.approx(ref[0], abs=1e-13)


def test_settling_run_corrects_in_both_signs(tmp_path, supply):
    for offset in (-30e-12, 45e-12):
        _, _, errors = settling_run(tmp_path, offset)
        result = loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)
        assert result["corrected_phase_ps"] == pytest.approx(np.mean(errors[-measure.WINDOW:]) * 1e12, abs=0.5)


@pytest.mark.parametrize("tail", [300e-12, -300e-12])
def test_settling_run_on_a_slow_tail_withholds_lock(tmp_path, supply, capsys, tail):
    _, _, errors = settling_run(tmp_path, tail=tail)
    result = loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)
    assert not result["settled"]
    assert result["end_drift_ps"] == pytest.approx((np.mean(errors[-100:]) - np.mean(errors[-200:-100])) * 1e12, abs=0.5)
    loop.print_settling(result, "settling2")
    loop.print_worst([settled_result(1.0, 3.0), result, settled_result(1.2, 2.5)], loop.settling_names())
    printed = capsys.readouterr().out
    assert "settling2_lock_us and settling2_hold_us withheld" in printed
    assert "lock_us and hold_us withheld, because the means of the settling2 run's" in printed
    assert not re.search(r"^(settling2_)?(lock|hold)_us =", printed, re.M)


def test_settled_run_prints_lock(tmp_path, supply, capsys):
    settling_run(tmp_path)
    result = loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)
    assert result["settled"]
    loop.print_settling(result, "settling1")
    loop.print_worst([result], ["settling1"])
    printed = capsys.readouterr().out
    for name in ("settling1_lock_us", "settling1_hold_us", "lock_us", "hold_us"):
        key = name.split("_", 1)[1] if name.startswith("settling1") else name
        assert float(re.search(rf"^{name} = (\S+)$", printed, re.M)[1]) == pytest.approx(result[key], rel=1e-5)
    assert not re.search(r"^(lock_from_reset|hold_to_end)_us = ", printed, re.M)
    assert "withheld" not in printed


def test_whole_run_prints_the_earlier_definitions(tmp_path, supply, capsys):
    whole_run(tmp_path)
    result = loop.whole(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2)
    loop.print_lock(result, "whole")
    printed = capsys.readouterr().out
    assert float(re.search(r"^lock_from_reset_us = (\S+)$", printed, re.M)[1]) == pytest.approx(result["lock_us"], rel=1e-5)
    assert float(re.search(r"^hold_to_end_us = (\S+)$", printed, re.M)[1]) == pytest.approx(result["hold_to_end_us"],
                                                                                           rel=1e-5)
    assert not re.search(r"^(lock|hold)_us = ", printed, re.M)


# settling runs from running modulator states

def settled_result(lock_us, hold_us):
    return {"lock_us": lock_us, "hold_us": hold_us, "settled": True}


@pytest.mark.parametrize("start", loop.SETTLING_STARTS)
def test_settling_run_from_a_running_modulator(tmp_path, supply, start):
    ref, div, errors = settling_run(tmp_path, start=start)
    result = loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2, start)
    locked = measure.lock(ref, div[3:] - ref)[0]
    assert result["settled"]
    assert result["lock_us"] == pytest.approx(locked * 1e6, abs=1e-5)
    assert result["hold_us"] == pytest.approx((ref[-1] - locked) * 1e6, abs=1e-5)
    assert result["corrected_phase_ps"] == pytest.approx(np.mean(errors[-measure.WINDOW:]) * 1e12, abs=0.5)
    assert result["divider_cycles"] == div.size
    assert result["resume_cycles"] == start + div.size


@pytest.mark.parametrize("wrong", [-1, 1])
def test_settling_run_numbered_one_edge_off(tmp_path, supply, wrong):
    # the quantization phase of the neighbouring edge leaves a wander of hundreds of ps in every cycle
    start = loop.SETTLING_STARTS[1]
    settling_run(tmp_path, start=start)
    assert loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2, start)["hold_us"] > 3
    result = loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2, start + wrong)
    assert result["hold_us"] < 0.05


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_run_with_a_late_ring(tmp_path, supply, sign):
    # 150 ps from cycle 160 on, decaying by 0.8 a cycle and alternating, leaves lock and the end as they were
    cycles = np.arange(CYCLES)
    extra = np.where(cycles >= 160, sign * 150e-12 * (-0.8) ** np.clip(cycles - 160, 0, None), 0.0)
    ref, div, _ = settling_run(tmp_path, start=loop.SETTLING_STARTS[2], extra=extra)
    result = loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2, loop.SETTLING_STARTS[2])
    locked = measure.lock(ref, div[3:] - ref)[0]
    assert result["settled"]
    assert result["lock_us"] == pytest.approx(locked * 1e6, abs=1e-5)
    assert result["hold_us"] == pytest.approx((ref[160] - locked) * 1e6, abs=1e-5)
    assert result["hold_us"] < 1.0


def test_settling_run_with_a_div_edge_in_the_wind(tmp_path, supply):
    # the first div edge comes at 10 ns, while 2,300 wound cycles end at 10.3 ns
    settling_run(tmp_path, start=2300)
    assert loop.wind_end(2300) > FIRST - 3 * loop.PERIOD
    with pytest.raises(MeasureError):
        loop.settled(tmp_path, VDD / 2, FIRST - loop.PERIOD / 2, 2300)


def test_starts_leave_their_wind_before_the_first_div_edge():
    assert len(set(loop.SETTLING_STARTS)) == len(loop.SETTLING_STARTS) == 3
    assert all(loop.wind_end(start) + loop.WIND_CLEARANCE < 10e-9 for start in loop.SETTLING_STARTS)
    # the transistor run's numbers stay inside the quantization phase's horizon
    assert max(loop.SETTLING_STARTS) + 2 * CYCLES < loop.QUANTIZATION_HORIZON


def test_triangle_turns_where_its_ramp_reverses():
    assert loop.triangle_turns(4000)[-2:] == [1591, 3177]


def test_no_settling_run_holds_a_turn():
    loop.check_turns(loop.SETTLING_STARTS, 454)


@pytest.mark.parametrize("start", [1150, 1591 - 454, 3000])
def test_a_run_across_a_turn_is_refused(start):
    with pytest.raises(MeasureError, match="turn of the triangle"):
        loop.check_turns((300, start), 454)


def test_start_frequency_follows_the_triangle():
    assert loop.start_hertz(0) == pytest.approx(2.4e9, rel=1e-12)
    ratios, means = logic.divider_sequence("00", 1201)
    assert loop.start_hertz(1200) == pytest.approx(means[1200] * 1e8, rel=1e-12)
    assert 2.389e9 < loop.start_hertz(1200) < 2.395e9


@pytest.mark.parametrize("first, second, expected", [
    ((1.2, 3.0), (0.8, 2.5), (1.2, 2.5)),
    ((0.8, 2.5), (1.2, 3.0), (1.2, 2.5)),
    ((0.8, 3.0), (1.2, 2.5), (1.2, 2.5)),
    ((1.2, 2.5), (0.8, 3.0), (1.2, 2.5)),
])
def test_worst_takes_the_latest_lock_and_the_shortest_hold(first, second, expected):
    results = [settled_result(*first), settled_result(*second)]
    assert loop.worst(results) == pytest.approx(expected)
    assert loop.worst(results[::-1]) == pytest.approx(expected)
    assert loop.worst(results + [settled_result(0.5, 4.0)]) == pytest.approx(expected)


def test_worst_of_three_printed(capsys):
    results = [settled_result(0.9, 3.1), settled_result(1.7, 2.2), settled_result(1.1, 1.9)]
    loop.print_worst(results, loop.settling_names())
    printed = capsys.readouterr().out
    assert re.search(r"^lock_us = 1\.7$", printed, re.M) and re.search(r"^hold_us = 1\.9$", printed, re.M)


def test_settling_run_with_a_wrong_column(tmp_path, supply):
    settling_run(tmp_path)
    path = tmp_path / "settling.txt"
    text = path.read_text().replace("zero", "node", 1)
    path.write_text(text)
    with pytest.raises(MeasureError):
        loop.settled(tmp_path, VDD / 2, 0.0)


def test_quantization_phase_is_bounded_and_centred():
    phase = loop.quantization_phase()
    assert abs(np.mean(phase)) < 1e-15
    # the spread-mode sequence moves the div edge by at most two VCO periods either way
    assert 100e-12 < np.max(np.abs(phase)) < 2 * loop.PERIOD / 24
    ratios, means = logic.divider_sequence("00", 3)
    assert np.diff(phase[:3]) == pytest.approx((ratios[:2] - means[:2]) * loop.PERIOD / np.mean(
        logic.divider_sequence("00", loop.QUANTIZATION_HORIZON)[1]), rel=1e-9)


# transistor run started in lock

def resumed(folder, target=-40e-12, gain=160e6):
    return loop.resumed(folder, VDD / 2, FIRST - loop.PERIOD / 2, target, gain, FIRST_NUMBER)


@pytest.mark.parametrize("gain_sign, right", [(1, 1), (-1, 0)])
def test_resumed_run_in_lock_with_its_correction(tmp_path, supply, gain_sign, right):
    resumed_run(tmp_path, gain_sign=gain_sign)
    result = resumed(tmp_path)
    assert result["in_lock_error_ps"] == pytest.approx(0, abs=0.5)
    assert result["word_errors"] == 0
    assert result["step_ps"] == pytest.approx(1000, abs=1)
    assert result["right_sign"] == right
    assert result["count_errors"] == 0
    assert result["cycles"] == loop.IN_LOCK_CYCLES + loop.STEP_CYCLES + 1
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-6)

    # the 8 cycles after the step ramp for 4 periods on average, those before not at all
    expected = gain_sign * 1e5 * (loop.MEAN_CYCLES / 2) * loop.PERIOD
    assert result["vctrl_change_mv"] == pytest.approx(expected * 1e3, rel=0.02)


@pytest.mark.parametrize("gain, right", [(160e6, 1), (-160e6, 0)])
def test_resumed_run_with_a_negative_step(tmp_path, supply, gain, right):
    # a step that makes div early needs a slower VCO: vctrl falls for a rising gain
    resumed_run(tmp_path, step=-STEP, gain_sign=-1)
    result = resumed(tmp_path, gain=gain)
    assert result["step_ps"] == pytest.approx(-1000, abs=1)
    assert result["right_sign"] == right


def test_resumed_run_out_of_lock(tmp_path, supply):
    wander = np.zeros(loop.IN_LOCK_CYCLES)
    wander[2:5] = 400e-12
    resumed_run(tmp_path, wander=wander)
    # three cycles of 400 ps in one 8-cycle window
    assert resumed(tmp_path)["in_lock_error_ps"] == pytest.approx(150, abs=0.5)


def test_resumed_run_measured_against_its_target(tmp_path, supply):
    resumed_run(tmp_path, target=-40e-12)
    assert resumed(tmp_path, target=80e-12)["in_lock_error_ps"] == pytest.approx(120, abs=0.5)


def test_resumed_run_with_the_wrong_edge_number(tmp_path, supply):
    # one resumed cycle too many: the words no longer follow the bit-true sequence
    resumed_run(tmp_path, word_slip=1)
    assert resumed(tmp_path)["word_errors"] > 10


def test_resumed_run_counts_a_wrong_cycle(tmp_path, supply):
    resumed_run(tmp_path, counted_wrong=30)
    assert resumed(tmp_path)["count_errors"] == 1


def test_resumed_run_without_waveforms(tmp_path, supply):
    with pytest.raises(MeasureError):
        resumed(tmp_path)


def test_resumed_run_too_short(tmp_path, supply):
    resumed_run(tmp_path)
    with pytest.raises(MeasureError):
        loop.resumed(tmp_path, VDD / 2, FIRST + 60 * loop.PERIOD, -40e-12, 160e6, FIRST_NUMBER)


# oscillator fit

@pytest.mark.parametrize("volts", [0.1, -0.2])
def test_step_capacitance_of_a_known_load(volts):
    # 2.5 pF charged through 1 kohm, over a steady 3 uA of leakage
    capacitance, resistance, leakage, step = 2.5e-12, 1e3, 3e-6, 100e-9
    time = np.linspace(0, 300e-9, 30001)
    charging = np.where(time >= step, -volts / resistance * np.exp(-(time - step) / (resistance * capacitance)), 0.0)
    current = leakage + charging
    found = loop.step_capacitance(time, current, step, 200e-9, volts, 40e-9)
    assert found == pytest.approx(capacitance, rel=1e-3)


def test_step_capacitance_refuses_no_step():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        loop.step_capacitance(time, np.zeros(11), 0.5e-6, 0.8e-6, 0.0, 0.1e-6)


def test_curve_root_and_gain():
    volts = np.array([0.7, 0.8, 0.9])
    hertz = 2.4e9 + 160e6 * (volts - 0.82) + 50e6 * (volts - 0.82) ** 2
    oscillator = loop.Oscillator(14, volts, hertz, 2e-12, 500e-12)
    assert oscillator.lock_volts() == pytest.approx(0.82, abs=1e-6)
    assert oscillator.gain(0.82) == pytest.approx(160e6, rel=1e-6)
    table_volts, table_hertz = oscillator.table()
    assert table_volts[0] == pytest.approx(0.7) and table_volts[-1] == pytest.approx(0.9)
    assert table_hertz == pytest.approx(2.4e9 + 160e6 * (table_volts - 0.82) + 50e6 * (table_volts - 0.82) ** 2)


def test_curve_root_of_a_falling_curve():
    volts = np.array([0.6, 0.7, 0.8])
    hertz = 2.5e9 - 150e6 * volts
    oscillator = loop.Oscillator(3, volts, hertz, 2e-12, 500e-12)
    assert oscillator.lock_volts() == pytest.approx(2 / 3, abs=1e-6)
    assert oscillator.gain(0.5) == pytest.approx(-150e6, rel=1e-6)


def test_curve_root_out_of_reach():
    volts = np.array([0.7, 0.8, 0.9])
    oscillator = loop.Oscillator(0, volts, 2.5e9 + 1e8 * volts, 2e-12, 500e-12)
    with pytest.raises(MeasureError):
        oscillator.lock_volts()


# reference source and options

def test_reference_edges_cross_at_the_given_times(supply):
    edges = np.array([100e-9, 110e-9, 119e-9])
    line = loop.reference(edges).replace("{vdd}", str(VDD))
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    time, level = np.array(numbers[0::2]), np.array(numbers[1::2])
    grid = np.linspace(0, 130e-9, 130001)
    assert measure.crossings(grid, np.interp(grid, time, level), VDD / 2) == pytest.approx(edges, abs=1e-12)


def test_reference_held_low():
    assert loop.reference(None) == "vrefsource refsource 0 0"


def test_options(monkeypatch):
    monkeypatch.delenv("LYSYNTH_LOOP", raising=False)
    assert loop.options([]).cycles == loop.SETTLING_CYCLES
    assert not loop.options([]).whole
    chosen = loop.options(["--whole"])
    assert chosen.whole and chosen.cycles == loop.WHOLE_CYCLES
    monkeypatch.setenv("LYSYNTH_LOOP", "--whole --cycles 600")
    assert loop.options([]).cycles == 600


def test_options_refuse_a_short_run(monkeypatch):
    monkeypatch.delenv("LYSYNTH_LOOP", raising=False)
    with pytest.raises(SystemExit):
        loop.options(["--cycles", "440"])


# edge numbering of a resumed run

def word_waveforms(first_number, count, garble=None):
    ratios, _ = logic.divider_sequence("00", first_number + count)
    edges = 45e-9 + loop.PERIOD * np.arange(count)
    words = ratios[first_number:first_number + count] - 16
    if garble is not None:
        words[garble] ^= 2
    time = np.arange(0.0, edges[-1] + 10e-9, GRID)
    index = np.clip(np.searchsorted(edges + 1e-9, time, side="right") - 1, 0, count - 1)
    bits = [(words[index] >> bit & 1) * VDD for bit in range(4)]
    return time, edges, bits


@pytest.mark.parametrize("first, guess", [(361, 372), (361, 376), (1200, 1212), (1200, 1215)])
def test_edge_number_from_the_words(supply, first, guess):
    time, edges, bits = word_waveforms(first, 14)
    assert loop.edge_number(time, edges, bits, edges[-1], loop.WORDS_FROM, guess) == first + 13


def test_edge_number_of_an_earlier_edge(supply):
    time, edges, bits = word_waveforms(1200, 14)
    assert loop.edge_number(time, edges, bits, edges[11], loop.WORDS_FROM, 1210) == 1200 + 11


def test_edge_number_refuses_words_that_match_nowhere(supply):
    time, edges, bits = word_waveforms(361, 14, garble=5)
    with pytest.raises(MeasureError):
        loop.edge_number(time, edges, bits, edges[-1], loop.WORDS_FROM, 360)


def test_edge_number_needs_enough_words(supply):
    time, edges, bits = word_waveforms(361, 14)
    with pytest.raises(MeasureError):
        loop.edge_number(time, edges, bits, edges[5], loop.WORDS_FROM, 360)


# oscillator fit from a staircase run

def staircase_run(folder, centre=0.82, frequencies=(2.40e9, 2.385e9, 2.415e9), load=2.5e-12, delay=500e-12):
    levels, starts, stop = loop.staircase(centre)
    time = np.arange(0.0, stop + 1e-12, 2e-12)
    index = np.searchsorted(starts, time, side="right") - 1
    cycles = np.cumsum(np.asarray(frequencies)[index]) * 2e-12
    shifted = {name: np.interp(time - lag, time, cycles) for name, lag in
               (("first", 50e-12), ("clock3", 150e-12), ("third", 300e-12), ("div", delay))}

    # the source charges the load through 400 ohm after each step, over 2 uA of leakage
    current = np.full(time.size, 2e-6)
    for start, level, previous in zip(starts[1:], levels[1:], levels[:-1]):
        after = time >= start
        current[after] -= (level - previous) / 400 * np.exp(-(time[after] - start) / (400 * load))
    columns = {
        "tank": np.sin(2 * np.pi * cycles), "source": current,
        "first": np.sin(2 * np.pi * shifted["first"]),
        "clock3": VDD / 2 * (1 + np.sin(2 * np.pi * shifted["clock3"])),
        "third": VDD / 2 * (1 + np.sin(2 * np.pi * shifted["third"])),
        "div": VDD / 2 * (1 + np.sin(2 * np.pi * shifted["div"])),
    }
    data = np.column_stack([time] + [columns[name] for name in loop.FIT_VECTORS])
    np.savetxt(folder / "fit.txt", data, header=" ".join(["time", *loop.FIT_VECTORS]), comments="", fmt="%.12e")
    return levels, starts, stop


def test_fit_of_a_known_oscillator(tmp_path, supply):
    levels, starts, stop = staircase_run(tmp_path)
    oscillator = loop.read_fit(tmp_path / "fit.txt", 14, levels, starts, stop)
    assert oscillator.band == 14
    assert oscillator.volts == pytest.approx([0.72, 0.82, 0.92])
    assert oscillator.hertz == pytest.approx([2.385e9, 2.40e9, 2.415e9], rel=1e-6)
    assert oscillator.load == pytest.approx(2.5e-12, rel=1e-3)
    assert oscillator.delay == pytest.approx(500e-12, abs=1e-12)
    assert oscillator.lock_volts() == pytest.approx(0.82, abs=1e-4)
    assert oscillator.gain(0.82) == pytest.approx(150e6, rel=1e-3)


def test_fit_of_a_falling_oscillator(tmp_path, supply):
    levels, starts, stop = staircase_run(tmp_path, frequencies=(2.39e9, 2.41e9, 2.37e9))
    oscillator = loop.read_fit(tmp_path / "fit.txt", 3, levels, starts, stop)
    assert oscillator.hertz == pytest.approx([2.41e9, 2.39e9, 2.37e9], rel=1e-6)
    assert oscillator.gain(0.82) == pytest.approx(-200e6, rel=1e-3)
    assert oscillator.lock_volts() == pytest.approx(0.77, abs=1e-4)


def test_fit_without_its_file(tmp_path, supply):
    with pytest.raises(MeasureError):
        loop.read_fit(tmp_path / "fit.txt", 14, *loop.staircase(0.82))


# the model on the transistors' phase step

def model_step_run(plant, step=loop.IN_LOCK_CYCLES, cycles=loop.IN_LOCK_CYCLES + loop.STEP_CYCLES, start_error=-20e-12):
    """Div and ref edges and filter nodes at each div edge of a loop that the model itself runs,
    with a 1 ns step at cycle step, as a stand-in for the transistors."""
    from model.loop import Loop, State

    numbers = FIRST_NUMBER + np.arange(cycles + 1)
    ratios, _ = logic.divider_sequence("00", numbers[-1] + 1)
    volts = plant.lock_vctrl(plant.lock_band, 2.4e9)
    model = Loop(plant, 1 / loop.PERIOD, plant.lock_band, State(start_error, volts, volts, volts))
    times, errors, nodes = [0.0], [start_error], [list(model.nodes)]
    for k in range(1, cycles + 1):
        if k == step:
            model.shift_reference(loop.PHASE_STEP)
        errors.append(model.step(ratios[numbers[k - 1]]))
        times.append(model.time)
        nodes.append(list(model.nodes))
    times, errors, nodes = np.array(times), np.array(errors), np.array(nodes)
    vectors = {"pumpout": nodes[:, 0], "zero": nodes[:, 1], "vctrl": nodes[:, 2]}
    return times, vectors, times - errors, errors, numbers


def pump_parts(pump, ratio=1.0, volts=0.82):
    """Model parts whose pump gain into the filter is ratio times its mean dc current at volts."""
    current = 0.5 * (np.interp(volts, pump["vctrl"], pump["up"]) + np.interp(volts, pump["vctrl"], pump["down"]))
    return {"pump": pump_bench.plant_pump(pump, {"vctrl": [volts], "gain": [ratio * current]})}


def fitted_plant(pump_scale=1.0, shift=0.0, ratio=1.0):
    from model.plant import Plant

    typical = Plant.load(CASES / "plant_typical.json")
    volts = np.linspace(0.72, 0.92, 3)
    oscillator = loop.Oscillator(14, volts, typical.frequency(14, volts) + shift, 2.4e-12, 500e-12)
    pump = {"vctrl": typical.pump["vctrl"], "leakage": typical.pump["leakage"] * pump_scale,
            "up": typical.pump["dc_up"] * pump_scale, "down": typical.pump["dc_down"] * pump_scale}
    parts = {"filter": typical.filter, "pulse": typical.pulse, "vhold": typical.vhold} | pump_parts(pump, ratio)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_VDD", "1.8")
        patch.setenv("SIGNOFF_CORNER", "tt")
        patch.setenv("SIGNOFF_TEMP", "27")
        return loop.lock_band_plant(oscillator, parts)


def test_model_error_same_loop_agrees():
    plant = fitted_plant()
    time, vectors, cycle_times, errors, numbers = model_step_run(plant)
    result = loop.model_error(plant, time, vectors, cycle_times, errors, numbers)
    assert result["model_error_pct"] < 3
    assert abs(result["model_offset_mhz"]) < 0.5


def test_model_error_takes_up_a_fit_offset():
    plant = fitted_plant()
    time, vectors, cycle_times, errors, numbers = model_step_run(fitted_plant(shift=2e6))
    result = loop.model_error(plant, time, vectors, cycle_times, errors, numbers)
    assert result["model_offset_mhz"] == pytest.approx(2.0, abs=0.3)
    assert result["model_error_pct"] < 5


def test_model_error_half_gain_fails_the_limit():
    plant = fitted_plant()
    time, vectors, cycle_times, errors, numbers = model_step_run(fitted_plant(pump_scale=0.5))
    assert loop.model_error(plant, time, vectors, cycle_times, errors, numbers)["model_error_pct"] > 20


def test_model_error_other_band_refused():
    from model.plant import PlantError

    plant = fitted_plant()
    with pytest.raises(PlantError):
        plant.frequency(13, 0.8)


def test_model_error_short_run_fails():
    plant = fitted_plant()
    time, vectors, cycle_times, errors, numbers = model_step_run(plant, cycles=14)
    with pytest.raises(measure.MeasureError):
        loop.model_error(plant, time, vectors, cycle_times, errors, numbers)


def test_lock_band_plant_needs_the_corner_settings(monkeypatch):
    from model.plant import Plant
    from lysynth.spice import SimulationError

    typical = Plant.load(CASES / "plant_typical.json")
    volts = np.linspace(0.72, 0.92, 3)
    oscillator = loop.Oscillator(14, volts, typical.frequency(14, volts), 2.4e-12, 500e-12)
    parts = {"filter": typical.filter, "pulse": typical.pulse, "vhold": typical.vhold} | pump_parts(typical.pump)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_CORNER"):
        loop.lock_band_plant(oscillator, parts)


# alignment of a piped run at its stop

TANK_PERIOD = loop.PERIOD / 24.05


def start_waveforms(first_number, count, stop_after, garble=None):
    """div and word waveforms of a settled tank: edge k comes ratios[first_number + k - 1] tank periods after
    edge k - 1, and the data end stop_after seconds after the last edge."""
    ratios, _ = logic.divider_sequence("00", first_number + count + 1)
    numbers = first_number + np.arange(count)
    edges = 8e-9 + np.concatenate(([0.0], np.cumsum(ratios[numbers[:-1]]) * TANK_PERIOD))
    words = ratios[numbers] - 16
    if garble is not None:
        words[garble] ^= 2
    time = np.arange(0.0, edges[-1] + stop_after, GRID)
    index = np.clip(np.searchsorted(edges + 1e-9, time, side="right") - 1, 0, count - 1)
    bits = [(words[index] >> bit & 1) * VDD for bit in range(4)]
    return time, square(time, edges, 3e-9), bits, edges, ratios


@pytest.mark.parametrize("target", [-48e-12, 300e-12, -300e-12])
def test_alignment_predicts_the_next_edge(supply, target):
    first_number, count = 361, 15
    time, div, bits, edges, ratios = start_waveforms(first_number, count, 3e-9)
    placed = loop.alignment(time, div, bits, first_number, target, 80e-12)
    ahead = placed["number"] - (first_number + count - 1)
    assert ahead >= 1
    expected = edges[-1] + np.sum(ratios[first_number + count - 1:placed["number"]]) * TANK_PERIOD
    assert placed["edge"] == pytest.approx(expected, abs=1e-14)
    assert placed["period"] == pytest.approx(TANK_PERIOD, rel=1e-6)
    phase = loop.quantization_phase(placed["number"] + 1)[placed["number"]]
    assert placed["first"] == pytest.approx(placed["edge"] - target - phase - 80e-12, abs=1e-15)
    assert placed["first"] - loop.ENABLE_LEAD >= time[-1] + loop.RESUME_LEAD
    # one edge earlier would not have left room for the enable
    if ahead > 1:
        earlier = placed["edge"] - ratios[placed["number"] - 1] * TANK_PERIOD
        before = earlier - target - loop.quantization_phase(placed["number"])[placed["number"] - 1] - 80e-12
        assert before - loop.ENABLE_LEAD < time[-1] + loop.RESUME_LEAD


def test_alignment_numbers_an_edge_after_the_last_word(supply):
    # the last edge came 2 ns before the stop, so its word is not read yet and it is numbered from the one before
    first_number, count = 1200, 15
    time, div, bits, edges, ratios = start_waveforms(first_number, count, 2e-9)
    placed = loop.alignment(time, div, bits, first_number, -48e-12, 80e-12)
    expected = edges[-1] + np.sum(ratios[first_number + count - 1:placed["number"]]) * TANK_PERIOD
    assert placed["edge"] == pytest.approx(expected, abs=1e-14)


def test_alignment_refuses_garbled_words(supply):
    time, div, bits, _, _ = start_waveforms(361, 15, 3e-9, garble=10)
    with pytest.raises(MeasureError):
        loop.alignment(time, div, bits, 361, -48e-12, 80e-12)


def test_alignment_needs_enough_edges(supply):
    time, div, bits, _, _ = start_waveforms(361, 6, 3e-9)
    with pytest.raises(MeasureError):
        loop.alignment(time, div, bits, 361, -48e-12, 80e-12)


# the pump's charge gain into the filter

def test_lock_band_plant_scales_the_pump_to_its_gain():
    from model.plant import Plant

    typical = Plant.load(CASES / "plant_typical.json")
    plant = fitted_plant(ratio=0.83)
    assert plant.pump["up"] == pytest.approx(np.asarray(typical.pump["dc_up"]) * 0.83, rel=1e-9)
    assert plant.pump["down"] == pytest.approx(np.asarray(typical.pump["dc_down"]) * 0.83, rel=1e-9)
    assert plant.pump["leakage"] == pytest.approx(np.asarray(typical.pump["leakage"]), rel=1e-12)


def test_model_error_with_the_pump_gain_into_the_filter():
    # transistors whose pump gives 83 % of its dc current: the plant that takes that gain agrees
    time, vectors, cycle_times, errors, numbers = model_step_run(fitted_plant(pump_scale=0.83))
    fitted = loop.model_error(fitted_plant(ratio=0.83), time, vectors, cycle_times, errors, numbers)
    direct = loop.model_error(fitted_plant(), time, vectors, cycle_times, errors, numbers)
    assert fitted["model_error_pct"] < 3
    assert direct["model_error_pct"] > 3 * fitted["model_error_pct"] + 5
