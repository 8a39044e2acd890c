import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lysynth import noise, spice
from lysynth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 2.4e9
Q_MAX = 2e-12
CHARGE = 0.01 * Q_MAX


def gamma(phase, amplitude=0.8, offset=-0.06, angle=0.3):
    return amplitude * np.cos(2 * np.pi * phase + angle) + offset


def kicked_record(isf=gamma, kicks=noise.KICKS, spacing=noise.KICK_SPACING, lead=noise.LEAD_CYCLES, drift=2e-16,
                  settling=0.3, slow=4e-17, stride=noise.KICK_STRIDE):
    """Rising crossings of an oscillator kicked once every spacing cycles, phases spread by stride.

    Each kick moves the phase by isf(phase) CHARGE / Q_MAX for good, adds a transient that dies
    within two cycles, and starts a slow frequency offset; the period itself drifts.
    """
    count = lead + kicks * spacing + 4
    index = np.arange(count)
    ideal = index * PERIOD + 0.5 * drift * index ** 2
    phases = ((np.arange(kicks) * stride) % kicks + 0.37) / kicks
    starts = lead + spacing * np.arange(kicks)
    kick_times = (starts + phases) * PERIOD + 0.5 * drift * starts ** 2
    lag = np.zeros(count)
    for time, phase in zip(kick_times, phases):
        after = index * PERIOD > time
        cycles = index[after] - index[after][0]
        shift = isf(phase) * CHARGE / Q_MAX
        lag[after] += -shift / (2 * np.pi) * PERIOD
        lag[after] += settling * shift / (2 * np.pi) * PERIOD * np.exp(-3.0 * cycles)
        lag[after] += slow * cycles
    return ideal + lag, kick_times, phases


# impulse sensitivity function from kicks

def test_isf_of_a_known_record():
    edges, kicks, planned = kicked_record()
    phases, shifts, _ = noise.kick_shifts(edges, kicks)
    assert np.allclose(phases, planned, atol=0.01)
    coefficients = noise.isf_fit(phases, shifts * Q_MAX / CHARGE)
    rms, dc = noise.isf_rms_dc(coefficients)
    assert rms == pytest.approx(math.sqrt(0.06 ** 2 + 0.8 ** 2 / 2), rel=0.03)
    assert dc == pytest.approx(-0.06, abs=0.006)
    grid = np.linspace(0, 1, 50, endpoint=False)
    assert np.allclose(noise.isf_at(coefficients, grid), gamma(grid), atol=0.03)


def test_isf_keeps_its_sign_and_scale():
    edges, kicks, _ = kicked_record(isf=lambda phase: -2 * gamma(phase))
    phases, shifts, _ = noise.kick_shifts(edges, kicks)
    coefficients = noise.isf_fit(phases, shifts * Q_MAX / CHARGE)
    rms, dc = noise.isf_rms_dc(coefficients)
    assert rms == pytest.approx(2 * math.sqrt(0.06 ** 2 + 0.8 ** 2 / 2), rel=0.03)
    assert dc == pytest.approx(0.12, abs=0.012)
    assert noise.isf_at(coefficients, [0.0])[0] == pytest.approx(-2 * gamma(0.0), rel=0.03)


def test_late_crossing_is_a_negative_shift():
    edges = np.arange(40) * PERIOD
    edges[20:] += 1e-13
    phases, shifts, drifts = noise.kick_shifts(edges, [19.25 * PERIOD])
    assert phases[0] == pytest.approx(0.25)
    assert shifts[0] == pytest.approx(-2 * np.pi * 1e-13 / PERIOD, rel=1e-6)
    assert drifts[0] == pytest.approx(0.0, abs=1e-9)


def test_kick_on_a_crossing_leaves_that_crossing_out():
    # the crossing inside the pulse moves by half the final lag and must not enter either line
    edges = np.arange(40) * PERIOD
    edges[20] += 0.5e-13
    edges[21:] += 1e-13
    phases, shifts, _ = noise.kick_shifts(edges, [20 * PERIOD + 0.2e-12])
    assert phases[0] == pytest.approx(0.2e-12 / PERIOD, abs=1e-6)
    assert shifts[0] == pytest.approx(-2 * np.pi * 1e-13 / PERIOD, rel=1e-3)


def test_slow_frequency_offset_after_each_kick():
    edges, kicks, _ = kicked_record(drift=0.0, settling=0.0)
    _, _, drifts = noise.kick_shifts(edges, kicks)
    assert np.allclose(drifts, -4e-17 / PERIOD, rtol=0.1)


@pytest.mark.parametrize("kicks", [[0.5 * PERIOD], [38.5 * PERIOD], [10.5 * PERIOD, 11.5 * PERIOD], [float("nan")]])
def test_kicks_without_room_fail(kicks):
    with pytest.raises(MeasureError):
        noise.kick_shifts(np.arange(40) * PERIOD, kicks)


def test_too_few_samples_for_the_series_fail():
    with pytest.raises(MeasureError):
        noise.isf_fit(np.linspace(0, 1, 12, endpoint=False), np.ones(12), harmonics=5)


def test_charge_swing_of_the_coil_tank():
    # 2 nH at 2.4 GHz resonates 2.199 pF differential, and each node holds twice that at half the swing
    assert noise.charge_swing(1.0, 2.4e9) == pytest.approx(2.199e-12, rel=1e-3)


# Hajimiri-Lee

def flicker(offset, white=1e-22, corner=1e6):
    return white * corner / np.asarray(offset, dtype=float)


def test_hajimiri_by_hand():
    # a 1 MHz flicker corner: (0.25 * 1e-22 + 0.01 * 1e-22) / (2 * 1e-24 * (2 pi 1e6)^2) = 3.2929e-13
    assert noise.hajimiri(1e6, 0.5, 0.1, 1e-22, flicker(1e6), 1e-12) == pytest.approx(-124.824, abs=0.01)
    # at 100 kHz the flicker current is 1e-21: 3.5e-23 / 7.8957e-13 = 4.4328e-11
    assert noise.hajimiri(1e5, 0.5, 0.1, 1e-22, flicker(1e5), 1e-12) == pytest.approx(-103.533, abs=0.01)


def test_hajimiri_gives_the_tank_resistor_result():
    # a sinusoidal ISF (rms 1/sqrt 2) and the tank resistor's noise give kT / (R C^2 V^2 w^2)
    boltzmann, temperature, resistance, capacitance, volts, offset = 1.380649e-23, 300.0, 500.0, 4e-12, 0.5, 1e6
    expected = 10 * math.log10(boltzmann * temperature /
                               (resistance * capacitance ** 2 * volts ** 2 * (2 * math.pi * offset) ** 2))
    got = noise.hajimiri(offset, 1 / math.sqrt(2), 0.0, 4 * boltzmann * temperature / resistance, 0.0,
                         capacitance * volts)
    assert got == pytest.approx(expected, abs=1e-6)


def test_hajimiri_slopes():
    offsets = np.array([1e5, 1e6])
    white = noise.hajimiri(offsets, 0.7, 0.0, 1e-22, 0.0, 1e-12)
    assert white[0] - white[1] == pytest.approx(20.0)
    cubic = noise.hajimiri(offsets, 0.0, 0.1, 0.0, flicker(offsets), 1e-12)
    assert cubic[0] - cubic[1] == pytest.approx(30.0)


def test_hajimiri_rejects_negative_noise():
    with pytest.raises(MeasureError):
        noise.hajimiri(1e6, 0.5, 0.1, -1e-22, 0.0, 1e-12)


TAIL = "m.xvco.xmt.msky130_fd_pr__nfet_01v8"
PAIR = "m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt"
QUIET = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


def phase_points(white_p, white_n, white_sum, flicker_p, flicker_n, flicker_sum, count=16, tail=QUIET):
    """A pair device's and the tail's noise into outp, outn and both at every bias point; flicker given at 1 kHz."""
    frequency = np.logspace(3, 9.5, 27)

    def spectrum(*parts):
        devices, flickers = {}, {}
        for device, (white, flicker) in zip((PAIR, TAIL), parts):
            flickers[device] = flicker * 1e3 / frequency
            devices[device] = white + flickers[device]
        return frequency, devices, flickers

    return [{"sensep": spectrum((white_p, flicker_p), (tail[0], tail[3])),
             "sensen": spectrum((white_n, flicker_n), (tail[1], tail[4])),
             "sum": spectrum((white_sum, flicker_sum), (tail[2], tail[5]))} for _ in range(count)]


def test_vco_noise_weights_the_isf_over_the_cycle():
    # white noise into outp only, ISF cos: the cycle's mean of cos^2 is one half
    coefficients = np.array([0.0, 1.0, 0.0] + [0.0] * 8)
    points = phase_points(1e-22, 0.0, 1e-22, 0.0, 0.0, 0.0)
    dbc, _, _, extra = noise.vco_phase_noise(coefficients, 1e-12, points, 1e3)
    expected = noise.hajimiri(noise.OFFSETS, math.sqrt(0.5), 0.0, 1e-22, 0.0, 1e-12)
    assert np.allclose(dbc, expected, atol=1e-6)
    assert extra["gamma_rms_effective"] == pytest.approx(math.sqrt(0.5))


def test_common_mode_flicker_sees_the_dc_of_both_nodes():
    # equal flicker into both nodes, correlated as a tail's: the signed mean is 2 dc
    coefficients = np.array([0.05, 1.0, 0.0] + [0.0] * 8)
    flicker = 1e-20
    points = phase_points(1e-40, 1e-40, 4e-40, flicker, flicker, 4 * flicker)
    dbc, _, _, _ = noise.vco_phase_noise(coefficients, 1e-12, points, 1e3)
    expected = noise.hajimiri(noise.OFFSETS, 0.0, 2 * 0.05, 0.0, flicker * 1e3 / noise.OFFSETS, 1e-12)
    low = noise.OFFSETS <= 1e6
    assert np.allclose(dbc[low], expected[low], atol=0.01)
    # anticorrelated, as a pair device's, the dc cancels: no 1/f^3 part is left at low offsets
    points = phase_points(1e-40, 1e-40, 4e-40, flicker, flicker, 0.0)
    differential, _, _, _ = noise.vco_phase_noise(coefficients, 1e-12, points, 1e3)
    assert differential[0] - differential[5] == pytest.approx(20.0, abs=0.1)
    assert differential[0] < dbc[0] - 30


# tail-current pushing

def test_pushed_phase_noise_by_hand():
    # 1e-20 A^2/Hz through 1e9 Hz/A: (1e9)^2 1e-20 / (1e6)^2 = 1e-14 rad^2/Hz, half of it single-sideband
    assert noise.pushed_dbc(1e6, 1e-20, 1e9) == pytest.approx(-143.0103, abs=0.001)
    assert noise.pushed_dbc(1e6, 1e-20, -2e9) == pytest.approx(-143.0103 + 6.0206, abs=0.001)
    offsets = np.array([1e5, 1e6])
    assert np.diff(noise.pushed_dbc(offsets, 1e-20, 1e9))[0] == pytest.approx(-20.0)


@pytest.mark.parametrize("density, gain", [(-1e-20, 1e9), (float("nan"), 1e9), (1e-20, 0.0), (1e-20, float("inf"))])
def test_pushed_phase_noise_refuses_bad_input(density, gain):
    with pytest.raises(MeasureError):
        noise.pushed_dbc(1e6, density, gain)


PUSHING = {"supply_hz_per_v": 20e6, "tail_hz_per_pct": 30e3, "tail_amps": 3e-3, "hertz": 2.4e9}


def test_pushing_gain_per_amp():
    # 30 kHz for 1 % of 3 mA, 30 uA
    assert noise.pushing_gain(PUSHING) == pytest.approx(1e9)
    assert noise.pushing_gain(PUSHING | {"tail_hz_per_pct": -60e3, "tail_amps": 1.5e-3}) == pytest.approx(-4e9)


@pytest.mark.parametrize("damage", [{"tail_hz_per_pct": None}, {"tail_amps": 0.0}, {"tail_amps": -3e-3},
                                    {"tail_hz_per_pct": float("nan")}, {"tail_hz_per_pct": 0.0},
                                    {"hertz": "2.4 GHz"}, {"supply_hz_per_v": True}])
def test_garbled_pushing_fails(damage):
    figures = {key: value for key, value in (PUSHING | damage).items() if value is not None}
    with pytest.raises(MeasureError):
        noise.pushing_gain(figures)


def test_pushing_that_is_no_dict_fails():
    with pytest.raises(MeasureError):
        noise.pushing_gain([30e3, 3e-3])


def test_tail_path_devices():
    assert noise.tail_path("m.xvco.xmt.msky130_fd_pr__nfet_01v8")
    assert noise.tail_path("r.xvco.xrt.x0.rbody")
    assert noise.tail_path("m.xbias.xmn1.msky130_fd_pr__nfet_01v8")
    assert not noise.tail_path("m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt")
    assert not noise.tail_path("m.xcml.xm3.msky130_fd_pr__nfet_01v8")


def test_tail_noise_goes_through_the_pushing_alone():
    # the tail's flicker into both nodes together, correlated, with an ISF of mean 0.05: at 8e9 Hz/A the
    # pushing and the old mean-ISF path give about the same, so counting both would read 3 dB high
    coefficients = np.array([0.05, 1.0, 0.0] + [0.0] * 8)
    flicker, gain = 1e-18, 8e9
    points = phase_points(1e-40, 0.0, 1e-40, 0.0, 0.0, 0.0,
                          tail=(0.0, 0.0, 0.0, flicker, flicker, 4 * flicker))
    dbc, tail_dbc, shares, extra = noise.vco_phase_noise(coefficients, 1e-12, points, gain)
    expected = 10 * np.log10(gain ** 2 * 4 * flicker * 1e3 / noise.OFFSETS / noise.OFFSETS ** 2 / 2)
    assert np.allclose(tail_dbc, expected, atol=1e-3)
    assert np.allclose(dbc, expected, atol=0.01)
    old = noise.hajimiri(noise.OFFSETS, 0.0, 2 * 0.05, 0.0, flicker * 1e3 / noise.OFFSETS, 1e-12)
    assert np.all(np.abs(old - expected) < 1.0)
    assert shares[TAIL] == pytest.approx(1.0, abs=1e-6)
    assert extra["tail_share_1mhz"] == pytest.approx(1.0, abs=1e-6)
    assert extra["pushing_hz_per_amp"] == gain


def test_tail_white_noise_counts_at_the_offset_and_near_the_carrier():
    # white tail noise into outp: the ISF without its mean near the carrier, plus the pushing at the offset
    coefficients = np.array([0.3, 1.0, 0.0] + [0.0] * 8)
    white, gain = 1e-22, 1e10
    points = phase_points(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, tail=(white, 0.0, white, 0.0, 0.0, 0.0))
    dbc, tail_dbc, _, _ = noise.vco_phase_noise(coefficients, 1e-12, points, gain)
    near = noise.hajimiri(noise.OFFSETS, math.sqrt(0.5), 0.0, white, 0.0, 1e-12)
    pushed = noise.pushed_dbc(noise.OFFSETS, np.full(noise.OFFSETS.size, white), gain)
    assert np.allclose(tail_dbc, pushed, atol=1e-6)
    assert np.allclose(dbc, 10 * np.log10(10 ** (near / 10) + 10 ** (pushed / 10)), atol=1e-3)


@pytest.mark.parametrize("gain, leader", [(3e11, TAIL), (3e10, PAIR)])
def test_vco_shares_follow_the_larger_path(gain, leader):
    # the pair's white noise near the carrier, 1.27e-12 rad^2/Hz at 1 MHz, against the tail's 9e-12 or 9e-14
    # through the pushing
    coefficients = np.array([0.0, 1.0, 0.0] + [0.0] * 8)
    points = phase_points(1e-22, 0.0, 1e-22, 0.0, 0.0, 0.0, tail=(0.0, 0.0, 1e-22, 0.0, 0.0, 0.0))
    _, _, shares, _ = noise.vco_phase_noise(coefficients, 1e-12, points, gain)
    assert max(shares, key=shares.get) == leader
    assert sum(shares.values()) == pytest.approx(1.0)


def test_vco_noise_without_a_tail_device_fails():
    points = phase_points(1e-22, 0.0, 1e-22, 0.0, 0.0, 0.0)
    for point in points:
        for _, devices, flickers in point.values():
            devices.pop(TAIL)
            flickers.pop(TAIL)
    with pytest.raises(MeasureError):
        noise.vco_phase_noise(np.array([0.0, 1.0, 0.0] + [0.0] * 8), 1e-12, points, 1e9)


# timing noise of edges

def test_edge_timing_from_slew_and_noise_voltage():
    # 1 mV rms at 10 V/ns is 100 fs an edge; at 100 MHz edges, 2 (1e-13)^2 / 1e8 s^2/Hz
    timing = noise.edge_timing(1e-6, np.zeros(3), 1e10, 100e6)
    assert np.allclose(timing, 2e-34)
    assert np.allclose(noise.edge_timing(1e-6, np.zeros(3), 2e10, 100e6), 0.5e-34)
    assert np.allclose(noise.edge_timing(0.0, np.full(3, 1e-12), 1e10, 100e6), 1e-32)


def test_threshold_noise_from_the_node_current():
    # 1 mA at 10 V/ns charges 100 fF; 1e-22 A^2/Hz over 50 ps gives 0.5 mV rms
    volts2, slow = noise.threshold_noise(1e-22, np.array([1e-20]), 1e-3, 1e10, 50e-12)
    assert math.sqrt(volts2) == pytest.approx(0.5e-3, rel=1e-9)
    assert slow[0] == pytest.approx(1e-20 * (50e-12 / 100e-15) ** 2)


def test_timing_to_phase_noise():
    # (2 pi 1.2 GHz)^2 * 2e-34 / 2 = 5.685e-15
    assert noise.timing_dbc(2e-34, 1.2e9) == pytest.approx(-142.452, abs=0.01)


@pytest.mark.parametrize("slew, rate", [(0.0, 100e6), (float("nan"), 100e6), (1e10, 0.0)])
def test_edge_timing_needs_a_slew_and_a_rate(slew, rate):
    with pytest.raises(MeasureError):
        noise.edge_timing(1e-6, np.zeros(3), slew, rate)


def test_threshold_noise_needs_a_charging_current():
    with pytest.raises(MeasureError):
        noise.threshold_noise(1e-22, np.zeros(3), -1e-3, 1e10, 50e-12)


def two_stages(lag=100e-12):
    """A 1 GHz differential sine and a 1.8 V stage whose 50 ps edges start lag after each of its zero crossings."""
    time = np.arange(0.0, 10e-9, 1e-12)
    sine = 0.5 * np.sin(2 * np.pi * 1e9 * time)
    corners, levels = [0.0], [0.0]
    for start in np.arange(2e-9, 9e-9, 1e-9):
        high = round(start / 1e-9) % 2 == 0
        corners += [start + lag, start + lag + 50e-12]
        levels += [0.0, 1.8] if high else [1.8, 0.0]
    return {"time": time, "v(ap)": 0.9 + sine, "v(an)": 0.9 - sine, "v(y)": np.interp(time, corners, levels)}


def test_edge_chain_walks_back_from_the_last_rising_edge():
    first, second = noise.edge_chain(two_stages(), [("pair", "ap", "an"), ("gate", "y", None)], 9e-9, 1e-9)
    assert second.instant == pytest.approx(8.125e-9, abs=1e-13)
    assert second.slew == pytest.approx(1.8 / 50e-12, rel=1e-6)
    assert second.window == pytest.approx(25e-12, rel=1e-3)
    assert first.instant == pytest.approx(8e-9, abs=1e-13)
    assert first.slew == pytest.approx(2 * np.pi * 1e9, rel=1e-3)
    assert first.window == pytest.approx(0.5 * 2.0 / (2 * np.pi * 1e9), rel=1e-3)


def test_edge_chain_refuses_a_stage_far_ahead():
    # the gate switches once, at 3 ns, so it cannot have driven the pair's edge at 8 ns
    vectors = two_stages()
    vectors["v(y)"] = np.interp(vectors["time"], [0.0, 3e-9, 3.05e-9, 1.0], [0.0, 0.0, 1.8, 1.8])
    with pytest.raises(MeasureError):
        noise.edge_chain(vectors, [("gate", "y", None), ("pair", "ap", "an")], 9e-9, 1e-9)


# pump duty

def test_pump_noise_is_duty_weighted():
    frequency = np.logspace(3, 9.5, 27)
    pump = {"on": (frequency, {"m.xcp.xus": np.full_like(frequency, 1e-22),
                               "m.xbias.xmo1": np.full_like(frequency, 1e-24)}, {}),
            "off": (frequency, {"m.xcp.xus": np.full_like(frequency, 1e-26)}, {})}
    total, bias, shares, _ = noise.duty_weighted(pump, 200e-12)
    assert np.allclose(total, 0.02 * (1e-22 + 1e-24) + 0.98 * 1e-26)
    assert np.allclose(bias, 0.02 * 1e-24)
    assert sum(shares.values()) == pytest.approx(1.0)


WIDE = np.logspace(3, 11, 41)
DUTY = 0.02


def test_white_noise_passes_a_window_as_its_duty():
    passed = noise.gated(WIDE, np.full(WIDE.size, 1e-22), DUTY)
    assert np.allclose(passed, DUTY * 1e-22, rtol=1e-9)


def test_slow_noise_passes_a_window_as_its_duty_squared():
    # 100 kHz wide, constant over a 200 ps pulse
    slow = 1e-22 / (1 + (WIDE / 1e5) ** 2)
    passed = noise.gated(WIDE, slow, DUTY)
    assert passed[0] == pytest.approx(DUTY ** 2 * 1e-22 / (1 + 0.01 ** 2), rel=0.01)
    assert passed[0] < 2 * DUTY ** 2 * 1e-22


def test_flicker_passes_a_window_as_its_duty_squared():
    flicker = 1e-20 * 1e3 / WIDE
    passed = noise.gated(WIDE, flicker, DUTY)
    low = noise.OFFSETS <= 1e5
    assert np.allclose(passed[low], DUTY ** 2 * 1e-20 * 1e3 / noise.OFFSETS[low], rtol=0.02)


def test_a_node_faster_than_the_pulse_passes_white():
    # a 100 GHz pole against a 200 ps pulse: nearly the duty
    fast = 1e-22 / (1 + (WIDE / 1e11) ** 2)
    assert noise.gated(WIDE, fast, DUTY)[0] == pytest.approx(DUTY * 1e-22, rel=0.03)


@pytest.mark.parametrize("duty, frequency, psd", [(0.0, WIDE, np.ones(WIDE.size)), (1.0, WIDE, np.ones(WIDE.size)),
                                                  (DUTY, WIDE, -np.ones(WIDE.size)),
                                                  (DUTY, WIDE, np.full(WIDE.size, np.nan)),
                                                  (DUTY, np.logspace(3, 8, 26), np.ones(26))])
def test_window_with_bad_input_fails(duty, frequency, psd):
    with pytest.raises(MeasureError):
        noise.gated(frequency, psd, duty)


def test_pump_weights_each_kind_of_noise():
    # the switch's channel noise is white and passes as d; the reference's thermal noise, band-limited by
    # its mirror node, and every flicker noise pass as d^2
    slow = 1 / (1 + (WIDE / 1e6) ** 2)
    flicker = 1e-21 * 1e3 / WIDE
    pump = {"on": (WIDE, {"m.xcp.xusw": np.full(WIDE.size, 1e-22) + flicker, "m.xcp.xnr": 1e-22 * slow},
                   {"m.xcp.xusw": flicker, "m.xcp.xnr": np.zeros(WIDE.size)}),
            "off": (WIDE, {"m.xcp.xusw": np.full(WIDE.size, 1e-30)}, {})}
    total, _, shares, weights = noise.duty_weighted(pump, DUTY / noise.REFERENCE_HZ)
    at = noise.OFFSETS == 1e4
    expected = DUTY * 1e-22 + DUTY ** 2 * (1e-21 * 1e3 / 1e4 + 1e-22 / (1 + 0.01 ** 2)) + (1 - DUTY) * 1e-30
    assert total[at][0] == pytest.approx(expected, rel=0.01)
    assert weights["m.xcp.xusw"] == pytest.approx(1.0, rel=0.01)
    assert weights["m.xcp.xnr"] == pytest.approx(DUTY, rel=0.05)
    assert sum(shares.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(1e-22, 1e-24), (1e-24, 1e-22)])
def test_pump_dominant_device_in_both_orders(first, second):
    pump = {"on": (WIDE, {"m.xcp.xus": np.full(WIDE.size, first), "m.xcp.xds": np.full(WIDE.size, second)}, {}),
            "off": (WIDE, {"m.xcp.xus": np.full(WIDE.size, 1e-30)}, {})}
    _, _, shares, _ = noise.duty_weighted(pump, DUTY / noise.REFERENCE_HZ)
    assert noise.ranked(shares, 1)[0][0] == ("xcp.xus" if first > second else "xcp.xds")


def test_pump_duty_outside_a_cycle_fails():
    frequency = np.logspace(3, 9.5, 27)
    pump = {state: (frequency, {"m.xcp.xus": np.ones_like(frequency)}, {}) for state in ("on", "off")}
    with pytest.raises(MeasureError):
        noise.duty_weighted(pump, 20e-9)


# ngspice output

@pytest.mark.parametrize("name", ["noise_inverter_binary.dat", "noise_inverter_ascii.dat"])
def test_noise_spectrum_per_device(name):
    vectors = noise.read_raw(CASES / name)
    frequency, total, flicker = noise.noise_sources(vectors)
    assert sorted(total) == ["m1", "m2"]
    assert np.allclose(sum(total.values()), vectors["onoise_spectrum"] ** 2, rtol=1e-6)
    assert np.all(flicker["m1"] <= total["m1"])
    assert flicker["m1"][0] / flicker["m1"][1] == pytest.approx(10.0, rel=1e-3)


def test_binary_and_ascii_agree():
    binary = noise.read_raw(CASES / "noise_inverter_binary.dat")
    ascii = noise.read_raw(CASES / "noise_inverter_ascii.dat")
    assert binary.keys() == ascii.keys()
    assert all(np.allclose(binary[name], ascii[name], rtol=1e-12) for name in binary)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "vco00sum.raw")


@pytest.mark.parametrize("name", ["noise_garbled.dat", "noise_truncated.dat", "noise_nan.dat"])
def test_garbled_raw_fails(name):
    with pytest.raises(MeasureError):
        noise.read_raw(CASES / name)


def test_spectrum_without_devices_fails(tmp_path):
    vectors = noise.read_raw(CASES / "noise_inverter_binary.dat")
    with pytest.raises(MeasureError):
        noise.noise_sources({name: value for name, value in vectors.items() if not name.startswith("onoise_m")})


def test_empty_raw_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError):
        noise.read_raw(path)


def test_divider_probes_follow_a_flat_extracted_divider(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt mmd inp inn\n.ends\n.subckt bias a\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt mmd inp inn\n.ends\n.subckt cml2cmos a\n.ends\n")
    probes = dict((name, first) for name, first, _ in noise.divider_stages(flat))
    assert probes["shifter"] == "xmmd.x12_tb" and probes["cell3"] == "xmmd.out3"
    probes = dict((name, first) for name, first, _ in noise.divider_stages(nested))
    assert probes["shifter"] == "xmmd.x12.tb"
    with pytest.raises(noise.SimulationError):
        noise.divider_stages(tmp_path / "absent.spice")


# pushing inside measure()

def test_measure_refuses_garbled_pushing_before_any_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        noise.measure(14, 0.83, pushing=lambda band, vctrl: {"tail_hz_per_pct": 30e3})


def test_measure_takes_the_vco_bench_pushing(monkeypatch):
    asked = []

    def stand_in(band, vctrl):
        asked.append((band, vctrl))
        return PUSHING | {"tail_amps": 0.0}

    monkeypatch.setattr(noise.vco, "pushing", stand_in, raising=False)
    with pytest.raises(MeasureError):
        noise.measure(14, 0.83)
    assert asked == [(14, 0.83)]


def test_tail_path_holds_every_device_of_the_vco_on_the_tail_bias():
    from lysynth import vco
    text = (Path(__file__).resolve().parent.parent / "cells" / "vco.spice").read_text()
    ports, elements = vco.subcircuits(text)["vco"]
    bias_nets = {"tail", "ngate", "ndiode", "pmirror", "quietb"}
    pairs = {"xmn1", "xmn2"}
    found = {f"xvco.{name}" for name, nodes, model in elements
             if model is not None and name not in pairs and bias_nets & set(nodes) and not model.startswith("sky130_fd_pr__cap")}
    assert found and found <= noise.TAIL_DEVICES
    assert noise.tail_path("m.xvco.xmd.msky130_fd_pr__nfet_01v8")
    assert not noise.tail_path("m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt")


# the tail filter resistor's body noise

SILENT = """
.subckt silent a b sub
r1 a b 100k noisy=0
.ends silent
"""


def test_filter_resistor_from_the_vco_cell():
    text = (Path(__file__).resolve().parent.parent / "cells" / "vco.spice").read_text()
    model, parameters, nets = noise.filter_resistor(text, "vco.spice")
    assert model == "sky130_fd_pr__res_xhigh_po_0p35"
    assert parameters == ["l=20"]
    assert nets == ["xvco.ndiode", "xvco.ngate"]


@pytest.mark.parametrize("line", ["xrt outp ngate vss sky130_fd_pr__res_xhigh_po_0p35 l=20",
                                  "xrt ndiode ngate vdd sky130_fd_pr__res_xhigh_po_0p35 l=20",
                                  "xrs ndiode ngate vss sky130_fd_pr__res_xhigh_po_0p35 l=20"])
def test_filter_resistor_on_a_port_or_absent_fails(line):
    text = f".subckt vco vctrl outp outn vdd vss\n{line}\n.ends vco\n"
    with pytest.raises(MeasureError):
        noise.filter_resistor(text)


@pytest.mark.parametrize("celsius", [27.0, 125.0])
def test_body_noise_gives_a_silent_resistor_its_thermal_noise(tmp_path, celsius):
    # 100 kohm behind 10 pF: 4kTR (1.657e-15 V^2/Hz at 27 C) on the capacitor well below the 159 kHz pole,
    # which the silent resistor alone does not give; at 125 C the plain resistor must take the circuit's
    # temperature, not its nominal one
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    lines, control = noise.body_noise(("silent", [], ["x", "y"]), 0.65)
    decks = {}
    for name, extra, steps in (("with", lines, control), ("without", "", "")):
        decks[name] = f"""* body noise
.temp {celsius:g}
{SILENT}
vx x 0 0.65
xrt x y 0 silent
cy y 0 10p
{extra}
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1k
.control
{steps}noise v(y) vprobe dec 10 100 1meg 1
setplot noise1
write {name}.raw
let finished = 1
print finished
.endc
.end
"""
    values = spice.run("with", decks["with"], ("finished", "filter_ohms", "body_ohms"), where=tmp_path)
    assert noise.body_resistance(values) == pytest.approx(100e3, rel=1e-4)
    frequency, total, _ = noise.noise_sources(noise.read_raw(tmp_path / "with.raw"))
    assert noise.short_name(noise.BODY_NOISE) == "xvco.xrt" and noise.tail_path(noise.BODY_NOISE)
    kt4r = 4 * 1.380649e-23 * (celsius + 273.15) * 100e3
    assert noise.at_frequency(frequency, total[noise.BODY_NOISE], 1e3) == pytest.approx(kt4r, rel=0.01)
    assert noise.at_frequency(frequency, total[noise.BODY_NOISE], 159.15e3) == pytest.approx(kt4r / 2, rel=0.02)
    spice.run("without", decks["without"], ("finished",), where=tmp_path)
    frequency, total, _ = noise.noise_sources(noise.read_raw(tmp_path / "without.raw"))
    assert sum(psd[0] for psd in total.values()) < 1e-3 * kt4r


@pytest.mark.parametrize("values", [{}, {"filter_ohms": 1e5}, {"filter_ohms": -1e5, "body_ohms": -1e5},
                                    {"filter_ohms": 1e5, "body_ohms": 1e6}, {"filter_ohms": math.nan, "body_ohms": 1e5}])
def test_garbled_body_resistance_fails(values):
    with pytest.raises(MeasureError):
        noise.body_resistance(values)


NOMINAL = {"band": 13, "vctrl": 0.85, "reset": 200e-12, "divider_s2": list(np.full(noise.OFFSETS.size, 1e-32)),
           "buffer_dbc": list(np.full(noise.OFFSETS.size, -140.0)),
           "isf": {"coefficients": [0.0, 0.8, 0.0] + [0.0] * 8, "residual": 0.005, "slow_hz_per_coulomb": 5e17},
           "dominant": {"divider": [["shifter", 0.4]], "buffer": [["tspc_input", 0.5]]}}


@pytest.mark.parametrize("damage", [{"band": 11}, {"band": 15}, {"isf": None}, {"reset": None}])
def test_measure_refuses_a_nominal_entry_of_another_band_or_garbled(monkeypatch, damage):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    nominal = {key: value for key, value in (NOMINAL | damage).items() if value is not None}
    with pytest.raises(MeasureError):
        noise.measure(13, 0.78, pushing=lambda band, vctrl: PUSHING, nominal=nominal)


def test_measure_at_an_end_reruns_the_tank_and_pump_and_keeps_the_rest(monkeypatch, tmp_path):
    # a neighbouring band's lock point: the tank, its .noise and the pump's noise come from this point,
    # the ISF's shape, the reset pulse and the edge noise from the lock point, and no kick, PFD or edge run starts
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(Path(__file__).resolve().parent.parent / "cells" / "vco.spice"))
    asked = []
    state = {"xvco.ndiode": 0.70}
    monkeypatch.setattr(noise, "settle", lambda band, vctrl, where: asked.append(("settle", band, vctrl))
                        or noise.Settled(state, {}, 1 / 2.4e9, 0.95, [state] * 16, list(state)))

    def held(band, vctrl, settled, where, resistor):
        asked.append(("held", band, vctrl, resistor[0]))
        return phase_points(1e-22, 1e-22, 2e-22, 0.0, 0.0, 0.0, tail=(0.0, 0.0, 1e-22, 0.0, 0.0, 1e-21)), 1.25e5

    frequency = np.logspace(3, 11, 41)
    pump = {state: (frequency, {"m.xcp.xus": np.full_like(frequency, 1e-22)}, {}) for state in ("on", "off")}
    monkeypatch.setattr(noise, "vco_noise", held)
    monkeypatch.setattr(noise, "pump_noise", lambda vctrl, where: asked.append(("pump", vctrl)) or pump)
    for name in ("kick_run", "pfd_run", "edge_noise_run", "edge_chain"):
        monkeypatch.setattr(noise, name, lambda *args, name=name, **kwargs: pytest.fail(f"{name} ran at an end"))
    entry = noise.measure(12, 0.78, pushing=lambda band, vctrl: asked.append(("pushing", band, vctrl)) or PUSHING,
                          nominal=NOMINAL, name="noise_low")
    assert asked == [("pushing", 12, 0.78), ("settle", 12, 0.78), ("held", 12, 0.78, "sky130_fd_pr__res_xhigh_po_0p35"),
                     ("pump", 0.78)]
    assert entry["divider_s2"] == NOMINAL["divider_s2"] and entry["buffer_dbc"] == NOMINAL["buffer_dbc"]
    assert entry["reset"] == NOMINAL["reset"] and entry["filter_ohms"] == 1.25e5
    assert entry["isf"]["from_band"] == 13 and entry["isf"]["from_vctrl"] == 0.85
    assert entry["isf"]["gamma_rms"] == pytest.approx(0.8 / math.sqrt(2))
    assert entry["band"] == 12 and entry["vctrl"] == 0.78
    assert (tmp_path / "noise_low").is_dir()
