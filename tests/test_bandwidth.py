import json
import math

import numpy as np
import pytest

from model import bandwidth, linear
from model.bandwidth import restore_margin, scaled, with_c1
from model.plant import Plant
from test_model import TYPICAL, synthetic

FREQUENCIES = np.logspace(4, 8, 41)
SCALES = (0.5, 0.3, 0.25, 0.125)


@pytest.fixture(scope="module")
def typical():
    return Plant.load(TYPICAL)


def loop_gain(plant, frequency):
    """Icp Kvco Zv / s at the fractional lock point, without the PFD's delay."""
    band, volts = bandwidth.lock_point(plant, 90e6, 80 / 3)
    impedance = linear.node_impedances(plant, frequency, volts)["to_vctrl"]
    return plant.pump_current(volts) * plant.gain(band, volts) * impedance / (2j * np.pi * frequency)


def shape_error(plant, narrow, k):
    """Largest relative difference of the narrow loop's gain at k f from the plant's own at f."""
    return float(np.max(np.abs(loop_gain(narrow, k * FREQUENCIES) / loop_gain(plant, FREQUENCIES) - 1)))


# scaling

@pytest.mark.parametrize("k", (*SCALES, 2.0))
def test_scaled_loop_is_the_plant_loop_at_k_times_the_frequency(typical, k):
    narrow = scaled(typical, k)
    assert shape_error(typical, narrow, k) < 1e-9
    for key in ("c1", "c2", "c3"):
        assert narrow.filter[key] == pytest.approx(typical.filter[key] / k, rel=1e-12)
    for key in ("r1", "r3"):
        assert narrow.filter[key] == typical.filter[key]
    assert np.allclose(narrow.vco["load"], typical.vco["load"] / k, rtol=1e-12, atol=0)
    for key in ("up", "down", "dc_up", "dc_down"):
        assert np.allclose(narrow.pump[key], typical.pump[key] * k, rtol=1e-12, atol=0)
    assert np.array_equal(narrow.pump["charge_ratio"], typical.pump["charge_ratio"])


def unscaled_load(plant, narrow, k):
    return narrow.with_load(plant.vco["load"] - narrow.vco["load"])


def filter_value(key, factor):
    def damage(plant, narrow, k):
        data = narrow.to_dict()
        data["filter"][key] *= factor
        return Plant.from_dict(data)
    return damage


@pytest.mark.parametrize("damage", [
    unscaled_load,
    filter_value("c1", 2.0),
    filter_value("c2", 2.0),
    filter_value("c3", 2.0),
    lambda plant, narrow, k: narrow.with_load(narrow.vco["load"]),
    lambda plant, narrow, k: narrow.scaled_pump(2.0),
    lambda plant, narrow, k: narrow.scaled_pump(k),
])
def test_a_scaling_off_by_a_factor_is_caught(typical, damage):
    k = 0.5
    narrow = scaled(typical, k)
    assert shape_error(typical, damage(typical, narrow, k), k) > 0.05


@pytest.mark.parametrize("k", SCALES)
def test_crossover_follows_k_and_the_margin_holds(k):
    plant = Plant.from_dict(synthetic())
    own = bandwidth.margins(plant)
    narrow = bandwidth.margins(scaled(plant, k))
    for name, (crossover, margin) in own.items():
        assert narrow[name][0] / crossover == pytest.approx(k, rel=0.03)
        # the PFD's delay does not scale, so a narrower loop gains the degree or so that it cost
        assert 0 <= narrow[name][1] - margin < 2.0


def test_unit_scale_gives_the_plant_own_figures(typical):
    same = scaled(typical, 1)
    assert same.to_dict() == typical.to_dict()
    assert bandwidth.loop_figures(same) == bandwidth.loop_figures(typical)
    assert restore_margin(same)[1] == 1.0


@pytest.mark.parametrize("k", (0, 0.0, -0.5, math.nan, math.inf, True, "0.5", None))
def test_a_scale_that_is_not_finite_and_positive_fails(typical, k):
    with pytest.raises(ValueError, match="bandwidth scale"):
        scaled(typical, k)


# margin

def test_a_low_margin_is_restored_by_c1_alone():
    plant = Plant.from_dict(synthetic(c1=20e-12))
    assert bandwidth.least_margin(plant) < 55
    restored, factor = restore_margin(plant)
    assert factor > 1
    assert 60 <= bandwidth.least_margin(restored) < 60.2
    assert restored.filter["c1"] == pytest.approx(20e-12 * factor, rel=1e-12)
    assert {key: restored.filter[key] for key in ("r1", "c2", "r3", "c3")} == \
        {key: plant.filter[key] for key in ("r1", "c2", "r3", "c3")}
    # no smaller step of the printed factor is enough
    assert bandwidth.least_margin(with_c1(plant, factor - 0.001)) < 60


@pytest.mark.parametrize("values", [{"c2": 50e-12}, {"c3": 500e-12}])
def test_a_margin_that_c1_cannot_restore_fails(values):
    # a C2 of half C1 keeps the filter's pole near its zero, and 500 pF on C3 puts the R3 pole
    # under the crossover, where the loop's phase passes -180 degrees
    plant = Plant.from_dict(synthetic(**values))
    assert bandwidth.least_margin(plant) < 30
    with pytest.raises(ValueError, match="degrees of margin"):
        restore_margin(plant)


# quantization share

def test_half_bandwidth_share_of_one_short_run(typical):
    # the full run gives 3.76 ps at half bandwidth and 11.24 ps at the plant's own
    values = bandwidth.shares(scaled(typical, 0.5), records=2, cycles=4096, modulators=("cifb",))["cifb"]
    assert 2.8 < values["first"] < 5.0
    assert values["least"] <= values["first"] <= values["largest"]
    assert 2.8 < values["whole"] < 5.0
    assert 0 < values["whole_low_band"] < values["whole"]


@pytest.mark.parametrize("records", (0, -1, 1.5, True))
def test_a_record_count_that_is_not_positive_fails(typical, records):
    with pytest.raises(ValueError, match="record count"):
        bandwidth.shares(typical, records=records)


# command line

def test_command_refuses_bad_input(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(TYPICAL.read_text()[:400])
    dc_only = tmp_path / "dc.json"
    data = json.loads(TYPICAL.read_text())
    for key in ("dc_up", "dc_down", "charge_vctrl", "charge_ratio"):
        data["pump"].pop(key)
    dc_only.write_text(json.dumps(data))
    for argv in ([str(tmp_path / "missing.json")], [str(garbled)], [str(dc_only)],
                 [str(TYPICAL), "--scales", "1", "0"], [str(TYPICAL), "--scales", "nan"],
                 [str(TYPICAL), "--scales", "-0.25"], [str(TYPICAL), "--records", "0"]):
        assert bandwidth.main(argv) == 1
    assert capsys.readouterr().out == ""
