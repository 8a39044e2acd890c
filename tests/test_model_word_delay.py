import json
from pathlib import Path

import numpy as np
import pytest

from model import loop
from model.plant import Plant, PlantError
from test_model import synthetic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
FIT = {"bits": [0, 1], "reference": [0.5, 0.25], "coefficients": [[-20e-12, 8e-12], [-9e-12, -4e-12], [5e-12, -2e-12]]}


def with_fit(fit=FIT, **options):
    data = synthetic(**options)
    data["divider_word_delay"] = fit
    return Plant.from_dict(data)


def expected_delays(ratios, fit=FIT):
    """The fit's delay of every div edge, from p0 and p1 of each ratio and the two before it (the
    reference before the first), less its least value over all pins."""
    rows = fit["coefficients"]
    reference = fit["reference"]
    pins = [[0.0] * 2] * (len(rows) - 1)
    pins += [[((ratio - 16) & 1) - reference[0], ((ratio - 16) >> 1 & 1) - reference[1]] for ratio in ratios]
    least = sum(min(-c * m, c * (1 - m)) for row in rows for c, m in zip(row, reference))
    delays = []
    for n in range(len(ratios)):
        own = n + len(rows) - 1
        delays.append(sum(rows[k][b] * pins[own - k][b] for k in range(len(rows)) for b in range(2)) - least)
    return delays


# plant file

def test_plants_without_the_fit_read_as_before():
    plant = Plant.load(CASES / "plant_typical.json")
    assert plant.word_delay is None
    assert "divider_word_delay" not in plant.to_dict()


def test_the_typical_plant_carries_its_fit():
    plant = Plant.load(ROOT / "model" / "typical.json")
    assert plant.word_delay is not None and plant.word_delay["bits"] == [0, 1]
    assert "divider_word_delay" in plant.to_dict()


def test_fit_reads_back_through_a_copy():
    plant = with_fit()
    assert plant.word_delay["bits"] == [0, 1]
    assert list(plant.word_delay["reference"]) == [0.5, 0.25]
    again = plant.copy()
    assert np.array_equal(again.word_delay["coefficients"], np.array(FIT["coefficients"]))
    assert json.loads(json.dumps(again.to_dict()))["divider_word_delay"] == FIT


@pytest.mark.parametrize("fit, message", [
    ({"reference": [0.5], "coefficients": [[1e-12]]}, "bits"),
    ({"bits": [0], "coefficients": [[1e-12]]}, "reference"),
    ({"bits": [0], "reference": [0.5]}, "coefficients"),
    ({"bits": [0, 0], "reference": [0.5, 0.5], "coefficients": [[1e-12, 1e-12]]}, "distinct"),
    ({"bits": [4], "reference": [0.5], "coefficients": [[1e-12]]}, "distinct"),
    ({"bits": [True], "reference": [0.5], "coefficients": [[1e-12]]}, "distinct"),
    ({"bits": [0], "reference": [1.5], "coefficients": [[1e-12]]}, "from 0 to 1"),
    ({"bits": [0, 1], "reference": [0.5], "coefficients": [[1e-12, 1e-12]]}, "2 expected"),
    ({"bits": [0], "reference": [0.5], "coefficients": []}, "1 to 64"),
    ({"bits": [0], "reference": [0.5], "coefficients": [[1e-12]] * 65}, "1 to 64"),
    ({"bits": [0], "reference": [0.5], "coefficients": [[1e-12, 2e-12]]}, "1 expected"),
    ({"bits": [0], "reference": [0.5], "coefficients": [[float("nan")]]}, "finite"),
    ({"bits": [0], "reference": [0.5], "coefficients": [[2e-9]]}, "1 ns"),
    ([0, 1], "not an object"),
])
def test_damaged_fit_fails(fit, message):
    data = synthetic()
    data["divider_word_delay"] = fit
    with pytest.raises(PlantError, match=message):
        Plant.from_dict(data)


# loop

def test_every_div_edge_moves_by_exactly_the_fit():
    ratios = [int(value) for value in np.random.default_rng(3).integers(16, 32, 60)]
    plain, fitted = Plant.from_dict(synthetic()), with_fit()
    loops = [loop.Loop(plant, 100e6, 14) for plant in (plain, fitted)]
    for each in loops:
        each.hold(True)
    moved = []
    for ratio in ratios:
        errors = [each.step(ratio) for each in loops]
        # the pending div edge splits the held count into two segments, which rounds differently
        assert loops[1].time == pytest.approx(loops[0].time, rel=1e-15)
        moved.append(loops[1].last_div - loops[0].last_div)
        assert errors[1] - errors[0] == pytest.approx(moved[-1], abs=1e-20)
    assert moved == pytest.approx(expected_delays(ratios), abs=1e-20)
    assert min(moved) >= 0
    assert max(moved) - min(moved) > 40e-12


def expected_delays_pins(bits, ratios, fit):
    """Delay of the last edge of a steady ratio, by hand for one cycle of history."""
    (row,) = fit["coefficients"]
    ratio = ratios[-1] - 16
    total = sum(c * ((ratio >> bit & 1) - m) for c, bit, m in zip(row, bits, fit["reference"]))
    return total - sum(min(-c * m, c * (1 - m)) for c, m in zip(row, fit["reference"]))


def test_a_steady_word_delay_moves_the_vco_edges_and_not_the_phase_error():
    fit = {"bits": [2, 3], "reference": [0.5, 0.5], "coefficients": [[30e-12, -50e-12]]}
    delay = expected_delays_pins([2, 3], [20], fit)
    assert delay == pytest.approx(80e-12)
    runs = []
    for plant in (Plant.from_dict(synthetic()), with_fit(fit)):
        each = loop.Loop(plant, 120e6, 14)
        for _ in range(2500):
            each.step(20)
        runs.append(each)
    assert runs[0].time - runs[1].time == pytest.approx(delay, rel=1e-3)
    assert runs[1].last_error == pytest.approx(runs[0].last_error, abs=1e-14)


def test_a_loop_without_the_fit_runs_as_before():
    plant = Plant.load(CASES / "plant_typical.json")
    # the saved run keeps the ratios that the modulator gave then, its third column
    before = np.loadtxt(CASES / "loop_fractional_before_word_delay.txt")
    ratios = [int(ratio) for ratio in before[:, 2]]
    errors, volts, _ = loop.simulate(plant, 90e6, plant.band_near(2400e6), ratios)
    # the saved run came from another Python build, whose floating point differs in the last bits
    assert np.allclose(errors, before[:, 0], rtol=0, atol=1e-18)
    assert np.allclose(volts, before[:, 1], rtol=0, atol=1e-12)


def test_an_edge_due_across_a_whole_cycle_fails():
    fitted = with_fit({"bits": [0], "reference": [0.0], "coefficients": [[9e-10]] * 16})
    each = loop.Loop(fitted, 100e6, 14)
    with pytest.raises(PlantError, match="whole cycle"):
        for _ in range(20):
            each.step(31)
