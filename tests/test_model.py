import json
import math
from pathlib import Path

import numpy as np
import pytest

from lysynth import logic
from model import linear, loop, noise
from model.modulator import FRACTIONAL, SPREAD, Ratios
from model.plant import Plant, PlantError

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "plant_typical.json"
OFFSETS = np.logspace(3, 8, 26)
SILENT_DBC = -300.0


def synthetic(icp=100e-6, gain=160e6, r1=10e3, c1=100e-12, c2=0.5e-12, r3=2e3, c3=0.5e-12, load=2e-12,
              reset=150e-12, vco_dbc=SILENT_DBC, buffer_dbc=SILENT_DBC, up_scale=1.0):
    """Plant with straight band lines 15 MHz apart (band 14 at 2400 MHz at 0.85 V), a flat pump and a flat load."""
    volts = np.round(np.arange(0.3, 1.401, 0.05), 2)
    pump_volts = np.round(np.arange(0.0, 1.801, 0.1), 2)
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27.0,
        "filter": {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3},
        "pump": {"vctrl": pump_volts.tolist(), "up": [icp * up_scale] * pump_volts.size,
                 "down": [icp] * pump_volts.size, "leakage": [0.0] * pump_volts.size,
                 "dc_up": [icp * up_scale] * pump_volts.size, "dc_down": [icp] * pump_volts.size,
                 "charge_vctrl": [0.85], "charge_ratio": [1.0]},
        "pulse": {"reset": reset, "skew": 0.0},
        "mismatch": {"benched": 0.0, "worst_sample": 0.0, "samples": [0.0]},
        "vco": {"vctrl": volts.tolist(),
                "frequency": [(2400e6 + (14 - band) * 15e6 + gain * (volts - 0.85)).tolist() for band in range(32)],
                "load": [load] * volts.size},
        "vhold": 0.85, "window": [0.45, 1.25], "divider_delay": 500e-12,
        "noise": {"offset": OFFSETS.tolist(), "vco_dbc": [vco_dbc] * OFFSETS.size, "pump_a2": [0.0] * OFFSETS.size,
                  "bias_a2": [0.0] * OFFSETS.size, "divider_s2": [0.0] * OFFSETS.size,
                  "buffer_dbc": [buffer_dbc] * OFFSETS.size},
        "reference": {"dbc_10k": SILENT_DBC, "dbc_floor": SILENT_DBC},
    }


@pytest.fixture(scope="module")
def typical():
    return Plant.load(TYPICAL)


# plant file

def test_typical_plant_reads_back(typical):
    again = Plant.from_dict(json.loads(json.dumps(typical.to_dict())))
    assert again.to_dict() == typical.to_dict()
    assert typical.band_near(2.4e9) == 14
    assert typical.frequency(14, 0.82) == pytest.approx(2.4e9, rel=1e-5)
    assert typical.gain(14, 0.82) == pytest.approx(162e6, rel=0.01)
    assert typical.tuning(14, 0.82)[1] == pytest.approx(typical.gain(14, 0.82))
    assert typical.pump_current(0.85) == pytest.approx(99e-6, rel=0.01)


def test_band_curve_extends_straight_beyond_its_grid():
    plant = Plant.from_dict(synthetic())
    assert plant.frequency(14, 1.6) == pytest.approx(2400e6 + 160e6 * 0.75, rel=1e-9)
    assert plant.frequency(14, 0.1) == pytest.approx(2400e6 - 160e6 * 0.75, rel=1e-9)


def test_missing_plant_file_fails(tmp_path):
    with pytest.raises(PlantError, match="cannot read"):
        Plant.load(tmp_path / "plant.json")


def test_garbled_plant_file_fails(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text(TYPICAL.read_text()[:5000])
    with pytest.raises(PlantError, match="not JSON"):
        Plant.load(path)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data.pop("pulse"), "no 'pulse'"),
    (lambda data: data["filter"].pop("r3"), "no 'r3'"),
    (lambda data: data.update(vdd=float("nan")), "vdd"),
    (lambda data: data["vco"]["frequency"].pop(), "32 bands"),
    (lambda data: data["pump"]["up"].pop(), "pump.up"),
    (lambda data: data.update(corner="nokit"), "corner"),
    (lambda data: data["noise"].update(vco_dbc="low"), "noise.vco_dbc"),
    (lambda data: data["vco"]["vctrl"].reverse(), "rising"),
])
def test_damaged_plant_fails(tmp_path, damage, message):
    data = json.loads(TYPICAL.read_text())
    damage(data)
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PlantError, match=message):
        Plant.load(path)


# the pump as the loop sees it

def dc_pump(data):
    """The pump of a plant file written with its dc currents alone."""
    for key in ("dc_up", "dc_down", "charge_vctrl", "charge_ratio"):
        data["pump"].pop(key)


def unscaled_pump(data):
    """The pump of a plant file that claims a charge ratio of 0.83 but carries its dc currents."""
    data["pump"]["charge_ratio"] = [0.83]


@pytest.mark.parametrize("damage, message", [
    (dc_pump, "never its dc currents"),
    (unscaled_pump, "not pump.dc_up scaled"),
    (lambda data: data["pump"].update(charge_ratio=[0.3]), "outside"),
    (lambda data: data["pump"].update(charge_ratio=[float("nan")]), "pump.charge_ratio"),
    (lambda data: data["pump"].update(charge_vctrl=[0.85, 0.45], charge_ratio=[1.0, 1.0]), "must rise"),
])
def test_a_plant_refuses_a_pump_not_scaled_to_its_charge_gain(damage, message):
    data = json.loads(TYPICAL.read_text())
    damage(data)
    with pytest.raises(PlantError, match=message):
        Plant.from_dict(data)


def test_a_lock_band_plant_refuses_dc_currents_too(typical):
    from model.plant import LockBand

    pump = {key: typical.pump[key] for key in ("vctrl", "up", "down", "leakage")}
    with pytest.raises(PlantError, match="never its dc currents"):
        LockBand(corner="tt", vdd=1.8, temp=27.0, filter=dict(typical.filter), pump=pump, pulse=dict(typical.pulse),
                 mismatch={}, vco=typical.vco, vhold=typical.vhold, window=typical.window, divider_delay=5e-10,
                 noise={}, lock_band=14)


def test_a_measured_charge_ratio_scales_the_loop(typical):
    # a pump at 0.8 of its dc current crosses over lower, by about that share
    data = typical.to_dict()
    data["pump"]["charge_ratio"] = [0.8]
    data["pump"]["up"] = [value * 0.8 for value in data["pump"]["dc_up"]]
    data["pump"]["down"] = [value * 0.8 for value in data["pump"]["dc_down"]]
    weaker = Plant.from_dict(data)
    assert weaker.pump_current(0.85) == pytest.approx(0.8 * typical.pump_current(0.85), rel=1e-9)
    full, _ = linear.phase_margin(typical, 100e6, 24, 14, 0.82)
    scaled, _ = linear.phase_margin(weaker, 100e6, 24, 14, 0.82)
    assert 0.75 < scaled / full < 0.9


def test_pump_changes_keep_the_charge_ratio(typical):
    for plant in (typical.scaled_pump(1.25), typical.with_mismatch(0.02)):
        again = plant.copy()
        assert np.allclose(again.pump["up"], again.pump["dc_up"])


def test_a_crossing_is_a_corner(tmp_path):
    data = json.loads(TYPICAL.read_text())
    data["corner"] = "slow_cold"
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    assert Plant.load(path).corner == "slow_cold"


def test_mismatch_replaces_the_benched_one(typical):
    for wanted in (0.02, -0.02):
        plant = typical.with_mismatch(wanted)
        up, down, _ = plant.pump_currents(plant.vhold)
        assert (up - down) / ((up + down) / 2) == pytest.approx(wanted, abs=1e-4)


# linear loop

def second_order(zeta):
    icp, gain, n, c1 = 100e-6, 160e6, 24, 100e-12
    natural = math.sqrt(icp * gain / (n * c1))
    r1 = 2 * zeta * natural * n / (icp * gain)
    return Plant.from_dict(synthetic(icp=icp, gain=gain, r1=r1, c1=c1, c2=1e-18, r3=1e-3, c3=1e-18, load=1e-18))


@pytest.mark.parametrize("zeta", [0.5, 0.9])
def test_second_order_peaking_and_margin(zeta):
    plant = second_order(zeta)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))
    # the PFD's half-period delay is negligible at a 1 PHz reference
    assert linear.peaking_db(plant, 1e15, 24, 14, 0.85) == pytest.approx(peak, abs=0.01)

    natural = math.sqrt(100e-6 * 160e6 / (24 * 100e-12))
    ratio = math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    crossover, margin = linear.phase_margin(plant, 1e15, 24, 14, 0.85)
    assert crossover == pytest.approx(ratio * natural / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(2 * zeta * ratio)), abs=0.01)


@pytest.mark.parametrize("target", [-30.0, -5.0])
def test_a_delay_past_minus_180_reads_a_negative_margin(target):
    # a slow reference's half-period delay takes more phase than the loop's margin
    plant = second_order(0.7)
    crossover, margin = linear.phase_margin(plant, 1e15, 24, 14, 0.85)
    reference_hz = 360 * crossover / (2 * (margin - target))
    _, delayed = linear.phase_margin(plant, reference_hz, 24, 14, 0.85)
    assert delayed == pytest.approx(target, abs=0.01)


def test_pfd_delay_costs_its_phase():
    plant = second_order(0.7)
    crossover, margin = linear.phase_margin(plant, 1e15, 24, 14, 0.85)
    _, delayed = linear.phase_margin(plant, 100e6, 24, 14, 0.85)
    # the magnitude is unchanged, so the crossover stays and the margin falls by 360 fc T/2
    assert margin - delayed == pytest.approx(360 * crossover * 0.5e-8, rel=1e-3)


def doc_peaking(plant, vctrl, extra):
    """Peaking from the loop filter's equations as written for the design, independent of model.linear."""
    f = np.logspace(4, 8, 40001)
    s = 2j * np.pi * f
    v = plant.filter
    c3 = v["c3"] + plant.load_at(vctrl) + extra
    z = 1 / (s * v["c2"] + 1 / (v["r1"] + 1 / (s * v["c1"])) + 1 / (v["r3"] + 1 / (s * c3)))
    h3 = 1 / (1 + s * v["r3"] * c3)
    g = plant.pump_current(vctrl) * plant.gain(14, vctrl) * z * h3 * np.exp(-s * 5e-9) / (24 * s)
    return 20 * np.log10(np.max(np.abs(g / (1 + g))))


def test_one_picofarad_on_vctrl_moves_peaking_as_computed(typical):
    volts = typical.lock_vctrl(14, 2.4e9)
    base = linear.peaking_db(typical, 100e6, 24, 14, volts)
    loaded = linear.peaking_db(typical.with_load(1e-12), 100e6, 24, 14, volts)
    expected = doc_peaking(typical, volts, 1e-12) - doc_peaking(typical, volts, 0.0)
    assert expected > 0.05
    assert loaded - base == pytest.approx(expected, abs=0.005)
    assert linear.peaking_db(typical, 100e6, 24, 14, volts, extra_load=1e-12) == pytest.approx(loaded, abs=1e-6)


@pytest.mark.parametrize("slope", [1.5e-12, -1.5e-12])
def test_worst_peaking_takes_the_heavier_end(slope):
    data = synthetic()
    volts = np.array(data["vco"]["vctrl"])
    data["vco"]["load"] = (2e-12 + slope * (volts - 0.85)).tolist()
    plant = Plant.from_dict(data)
    peaking, chosen, band = linear.worst_peaking(plant, 100e6, 24)
    _, low, high, _ = linear.lock_range(plant, 2.4e9)
    heavier = high if slope > 0 else low
    assert band == 14
    assert chosen == pytest.approx(heavier)
    assert peaking > linear.peaking_db(plant, 100e6, 24, 14, low + high - heavier)


def test_lock_range_is_half_a_step_and_a_count():
    plant = Plant.from_dict(synthetic())
    band, low, high, residual = linear.lock_range(plant, 2.4e9)
    assert residual == pytest.approx(7.5e6 + 2.4e9 / 256)
    assert (band, low, high) == (14, pytest.approx(0.85 - residual / 160e6), pytest.approx(0.85 + residual / 160e6))


# jitter

def test_flat_buffer_noise_integrates_to_its_closed_form():
    plant = Plant.from_dict(synthetic(buffer_dbc=-150.0))
    total, shares = noise.jitter(plant)
    expected = math.sqrt(2 * 1e-15 * (20e6 - 10e3)) / (2 * math.pi * 1.2e9) * 1e12
    assert shares["buffer"] == pytest.approx(expected, rel=1e-3)
    assert total > shares["buffer"]


def test_flat_vco_noise_outside_a_slow_loop_integrates_to_its_closed_form():
    plant = Plant.from_dict(synthetic(icp=1e-15, vco_dbc=-120.0))
    _, shares = noise.jitter(plant)
    expected = math.sqrt(2 * 1e-12 * (20e6 - 10e3)) / (2 * math.pi * 2.4e9) * 1e12
    assert shares["vco"] == pytest.approx(expected, rel=1e-3)


def test_filter_resistor_noise_follows_temperature_and_value():
    cold = Plant.from_dict(dict(synthetic(), temp=-40.0))
    hot = Plant.from_dict(dict(synthetic(), temp=125.0))
    ratio = noise.jitter(hot)[1]["filter_r1"] / noise.jitter(cold)[1]["filter_r1"]
    assert ratio == pytest.approx(math.sqrt((125 + 273.15) / (-40 + 273.15)), rel=1e-6)


def test_typical_jitter_shares_add_up(typical):
    # the hand-written plant leaves the tail's part in the VCO's whole
    total, shares = noise.jitter(typical)
    assert set(shares) == set(noise.SOURCES)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in shares.values())))
    assert all(value > 0 for name, value in shares.items() if name != "vco_tail")
    assert shares["vco_tail"] < 1e-9


def measured(vco_dbc=-120.0, tail_dbc=-126.0206):
    """A synthetic plant whose noise section is a measured one, with the tail's part of the VCO."""
    data = synthetic(icp=1e-15, vco_dbc=vco_dbc)
    data["noise"] |= {"vco_tail_dbc": [tail_dbc] * OFFSETS.size,
                      "pushing": {"supply_hz_per_v": 20e6, "tail_hz_per_pct": 30e3, "tail_amps": 3e-3,
                                  "hertz": 2.4e9, "hz_per_amp": 1e9}}
    return data


@pytest.mark.parametrize("tail_dbc, fraction", [(-126.0206, 0.25), (-121.2494, 0.75)])
def test_vco_tail_is_split_from_the_vco(tail_dbc, fraction):
    # flat VCO noise outside a slow loop, a quarter or three quarters of it through the tail
    plant = Plant.from_dict(measured(tail_dbc=tail_dbc))
    total, shares = noise.jitter(plant)
    whole = math.sqrt(2 * 1e-12 * (20e6 - 10e3)) / (2 * math.pi * 2.4e9) * 1e12
    assert shares["vco_tail"] == pytest.approx(whole * math.sqrt(fraction), rel=2e-3)
    assert shares["vco"] == pytest.approx(whole * math.sqrt(1 - fraction), rel=2e-3)
    assert math.hypot(shares["vco"], shares["vco_tail"]) == pytest.approx(whole, rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda noise_section: noise_section.pop("vco_tail_dbc"), "no 'vco_tail_dbc'"),
    (lambda noise_section: noise_section["vco_tail_dbc"].pop(), "noise.vco_tail_dbc holds"),
    (lambda noise_section: noise_section["vco_tail_dbc"].__setitem__(3, "low"), "noise.vco_tail_dbc"),
    (lambda noise_section: noise_section["vco_tail_dbc"].__setitem__(3, float("inf")), "noise.vco_tail_dbc"),
    (lambda noise_section: noise_section["vco_tail_dbc"].__setitem__(3, -119.0), "exceeds"),
    (lambda noise_section: noise_section.pop("pushing"), "no 'pushing'"),
    (lambda noise_section: noise_section["pushing"].pop("hz_per_amp"), "no 'hz_per_amp'"),
    (lambda noise_section: noise_section["pushing"].update(tail_amps=0.0), "positive tail current"),
    (lambda noise_section: noise_section["pushing"].update(hz_per_amp=float("nan")), "noise.pushing.hz_per_amp"),
    (lambda noise_section: noise_section.update(pushing=[1e9]), "noise.pushing is not an object"),
])
def test_damaged_vco_tail_fails(tmp_path, damage, message):
    data = measured()
    damage(data["noise"])
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PlantError, match=message):
        Plant.load(path)


def test_measured_plant_keeps_its_tail_through_a_copy():
    plant = Plant.from_dict(measured())
    assert np.allclose(plant.copy().noise["vco_tail_dbc"], -126.0206)
    assert noise.jitter(plant.copy()) == noise.jitter(plant)


def test_plant_written_before_the_tail_path_reads_whole():
    # neither tail key: the VCO noise counts whole
    data = measured()
    for key in ("vco_tail_dbc", "pushing"):
        data["noise"].pop(key)
    _, shares = noise.jitter(Plant.from_dict(data))
    whole = math.sqrt(2 * 1e-12 * (20e6 - 10e3)) / (2 * math.pi * 2.4e9) * 1e12
    assert shares["vco"] == pytest.approx(whole, rel=1e-3)
    assert shares["vco_tail"] < 1e-9


# time-domain loop

def test_phase_step_gives_its_error_and_a_correction_of_its_sign(typical):
    state = loop.locked_state(typical, 14, 2.4e9)
    for step in (1e-9, -1e-9):
        errors, volts, _ = loop.simulate(typical, 100e6, 14, [24] * 20, state, phase_step=step)
        assert errors[0] == pytest.approx(step, abs=5e-12)
        assert math.copysign(1, volts[5] - state.vctrl) == math.copysign(1, step)
        assert abs(errors[19]) < abs(step) * 0.8


def test_frequency_step_settles_with_the_charge_it_needs():
    plant = Plant.from_dict(synthetic())
    state = loop.locked_state(plant, 14, 2.4e9)
    step = 200e3
    errors, volts, frequency = loop.simulate(plant, 100e6, 14, [24] * 3000, state, frequency_step=step)
    assert frequency[-1] == pytest.approx(24 * (100e6 + step), abs=50.0)
    assert volts[-1] - state.vctrl == pytest.approx(24 * step / 160e6, rel=1e-3)
    # a balanced pump moves I e of charge a cycle, which must fill every capacitor by dV
    capacitance = 100e-12 + 0.5e-12 + 0.5e-12 + 2e-12
    charge = 100e-6 * errors.sum()
    assert charge == pytest.approx(capacitance * 24 * step / 160e6, rel=0.01)


def test_phase_step_settles_without_net_charge():
    plant = Plant.from_dict(synthetic())
    state = loop.locked_state(plant, 14, 2.4e9)
    errors, volts, _ = loop.simulate(plant, 100e6, 14, [24] * 3000, state, phase_step=1e-9)
    assert abs(errors.sum()) < 1e-3 * 1e-9 * 3000
    assert volts[-1] == pytest.approx(state.vctrl, abs=1e-5)


def linear_step_response(plant, cycles, step):
    """Phase error at each reference edge after a phase step, from G(s) with a first-order Pade delay."""
    from scipy import signal

    v = plant.filter
    r1, c1, c2, r3 = v["r1"], v["c1"], v["c2"], v["r3"]
    c3 = v["c3"] + plant.load_at(0.85)
    # determinant of the node equations times (1 + s R1 C1), and the transfer to vctrl
    y11 = np.polyadd(np.polyadd(np.polymul([c2, 0], [r1 * c1, 1]), [c1, 0]), np.array([r1 * c1, 1]) / r3)
    y22 = np.array([c3, 1 / r3])
    det = np.polysub(np.polymul(y11, y22), np.array([r1 * c1, 1]) / r3 ** 2)
    numerator = 100e-6 * 160e6 * np.array([r1 * c1, 1]) / r3
    half = 5e-9
    pade_num, pade_den = [-half / 2, 1], [half / 2, 1]
    open_num = np.polymul(numerator, pade_num)
    open_den = np.polymul(np.polymul(det, pade_den), [24, 0])
    error = signal.lti(open_den, np.polyadd(open_den, open_num))
    times = np.arange(1, cycles + 1) * 1e-8
    _, response = signal.step(error, T=np.concatenate(([0.0], times)))
    return step * response[1:]


def test_phase_step_follows_the_linear_loop():
    plant = Plant.from_dict(synthetic(reset=1e-12))
    state = loop.locked_state(plant, 14, 2.4e9)
    errors, _, _ = loop.simulate(plant, 100e6, 14, [24] * 200, state, phase_step=0.1e-9)
    expected = linear_step_response(plant, 200, 0.1e-9)
    assert loop.agreement(errors, expected) < 8.0


def test_hold_keeps_vctrl_and_counts_the_held_frequency():
    plant = Plant.from_dict(synthetic())
    model = loop.Loop(plant, 100e6, 13, loop.State(0.0, 0.6, 0.6, 0.6))
    model.pump(False)
    model.hold(True)
    edges = 0
    while model.time < 256e-8:
        model.step(24)
        edges += 1
    assert model.vctrl == 0.85
    assert edges == math.ceil(256e-8 * 2415e6 / 24)


# agreement

def test_agreement_known_answer_and_order():
    settling = 1e-9 * np.exp(-np.arange(64) / 20.0)
    assert loop.agreement(1.1 * settling, settling) == pytest.approx(10.0)
    assert loop.agreement(settling, 1.1 * settling) == pytest.approx(100 * 0.1 / 1.1)


@pytest.mark.parametrize("model_errors, transistor_errors", [
    (np.ones(16), np.ones(15)),
    (np.ones(7), np.ones(7)),
    (np.ones(16), np.full(16, np.nan)),
    (np.ones(16), np.zeros(16)),
])
def test_agreement_refuses_what_it_cannot_compare(model_errors, transistor_errors):
    with pytest.raises(ValueError):
        loop.agreement(model_errors, transistor_errors)


def test_half_gain_loop_fails_agreement_and_the_same_loop_passes(typical):
    state = loop.locked_state(typical, 14, 2.4e9)
    ratios = [24] * 64
    model, _, _ = loop.simulate(typical, 100e6, 14, ratios, state, phase_step=1e-9)
    same, _, _ = loop.simulate(typical, 100e6, 14, ratios, state, phase_step=1e-9)
    half, _, _ = loop.simulate(typical.scaled_pump(0.5), 100e6, 14, ratios, state, phase_step=1e-9)
    assert loop.agreement(model, same) < 0.1
    assert loop.agreement(model, half) > 20.0


# divider words from the project's logic

def test_fractional_ratios_average_to_the_word():
    ratios = np.array(Ratios(FRACTIONAL).take(30000))[logic.INPUT_DELAY:]
    assert set(ratios) == {26, 28}
    assert ratios.mean() == pytest.approx(26 + 2 * logic.FRACTION / 2**18, abs=2e-4)


def test_parked_spread_ratios_average_to_the_middle():
    ratios = np.array(Ratios(SPREAD, parked=True).take(30000))[logic.INPUT_DELAY:]
    assert set(ratios) == {23, 25}
    assert ratios.mean() == pytest.approx(23 + 2 * logic.RAMP_MIDDLE / 2**18, abs=2e-4)
