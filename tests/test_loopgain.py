from pathlib import Path

import numpy as np
import pytest

from lysynth import loopgain, vco
from lysynth.measure import MeasureError
from model import linear
from model.plant import LockBand, Plant, PlantError

from test_vco import staircase_current, stepped_tank

CASES = Path(__file__).parent / "cases"
BAND = 13
GAIN = 150e6
LOADS = [3.0e-12, 2.8e-12, 2.5e-12, 2.2e-12, 1.8e-12]


def band_hertz(volts, band=BAND):
    return 2.4e9 + GAIN * (np.asarray(volts) - 0.85) - 15e6 * (band - BAND)


def staircase_run(name, plateaus, start=vco.GAIN_START, plateau=vco.GAIN_PLATEAU, dead_after=None):
    """Waveforms of a tank whose frequency follows each plateau's band and control voltage, and a control
    source that charges the given loads at each step of the control voltage."""
    ends = [start + index * plateau for index in range(len(plateaus))]
    hertz = [float(band_hertz(volts, code)) for code, volts in plateaus]
    time, tank = stepped_tank(hertz, ends)
    levels = [volts for _, volts in plateaus]
    steps = vco.GAIN_LEVELS
    loads = LOADS + [0.0] * (len(levels) - len(steps))
    current_time, current = staircase_current(levels, ends, loads)
    if dead_after is not None:
        tank[time > dead_after] *= 0.01
    return time, {"tank0": tank, "source0": np.interp(time, current_time, current)}, ends


def test_bank_of_a_known_tank(monkeypatch):
    monkeypatch.setattr(vco, "plateau_run", staircase_run)
    found = loopgain.bank(BAND)
    assert found["hertz"] == pytest.approx(band_hertz(vco.GAIN_LEVELS), rel=2e-5)
    assert found["middles"] == pytest.approx(vco.GRID)
    assert found["loads"] == pytest.approx(LOADS, rel=0.01)
    assert found["centres"] == pytest.approx({code: float(band_hertz(vco.VHOLD, code)) for code in (12, 13, 14)},
                                             rel=2e-5)


def test_bank_of_the_top_band_has_one_neighbour(monkeypatch):
    monkeypatch.setattr(vco, "plateau_run", staircase_run)
    assert sorted(loopgain.bank(31)["centres"]) == [30, 31]


def test_bank_of_a_tank_that_dies_fails(monkeypatch):
    monkeypatch.setattr(vco, "plateau_run", lambda *args: staircase_run(*args, dead_after=100e-9))
    with pytest.raises(MeasureError):
        loopgain.bank(BAND)


def lock_band_plant(centres=None, band=BAND):
    typical = Plant.load(CASES / "plant_typical.json")
    volts = np.array(vco.GAIN_LEVELS)
    frequency = np.full((32, volts.size), np.nan)
    frequency[band] = band_hertz(volts, band)
    if centres is None:
        centres = {code: float(band_hertz(typical.vhold, code)) for code in (band - 1, band, band + 1)}
    return LockBand(corner="tt", vdd=1.8, temp=27.0, filter=dict(typical.filter), pump=typical.pump,
                    pulse=dict(typical.pulse), mismatch={}, vco={"vctrl": volts, "frequency": frequency,
                                                             "load": np.full(volts.size, 2.5e-12)},
                    vhold=typical.vhold, window=(0.45, 1.25), divider_delay=float("nan"), noise={},
                    lock_band=band, centres=centres)


def test_lock_band_reach_from_its_neighbours():
    plant = lock_band_plant()
    assert plant.band_near(2.4e9) == BAND
    assert plant.band_near(2.4e9 + 14e6) == BAND - 1
    assert plant.band_step(BAND) == pytest.approx(15e6)
    band, low, high, residual = linear.lock_range(plant, 2.4e9)
    assert band == BAND
    assert residual == pytest.approx(7.5e6 + 2.4e9 / 256)
    centre = band_hertz(plant.vhold)
    assert low == pytest.approx(plant.vhold - residual / GAIN, abs=1e-4)
    assert high == pytest.approx(plant.vhold + residual / GAIN, abs=1e-4)
    assert linear.worst_peaking(plant, 100e6, 24)[2] == BAND
    assert centre == pytest.approx(2.4e9 + GAIN * (plant.vhold - 0.85))


def test_lock_band_takes_the_larger_step_in_either_order():
    centres = {12: 2.412e9, 13: 2.400e9, 14: 2.383e9}
    assert lock_band_plant(centres).band_step(BAND) == pytest.approx(17e6)
    centres = {12: 2.417e9, 13: 2.400e9, 14: 2.388e9}
    assert lock_band_plant(centres).band_step(BAND) == pytest.approx(17e6)


def test_lock_band_refuses_what_it_does_not_hold():
    plant = lock_band_plant()
    with pytest.raises(PlantError):
        plant.frequency(BAND + 1, 0.85)
    with pytest.raises(PlantError):
        plant.band_near(2.4e9, vctrl=0.6)
    with pytest.raises(PlantError):
        lock_band_plant({13: 2.4e9}).band_step(BAND)
    with pytest.raises(PlantError):
        lock_band_plant({12: 2.41e9, 14: 2.39e9}).band_near(2.4e9)


# band taken from the settled staircase

class Nearest:
    def __init__(self, band):
        self.band = band

    def band_near(self, target_hz):
        return self.band


def staircases(nearest):
    """A staircase stand-in whose plant puts nearest[band] nearest the target, and the bands it was asked for."""
    asked = []

    def staircase(band):
        asked.append(band)
        return {"band": band}, Nearest(nearest[band])

    return staircase, asked


def test_settled_band_keeps_the_search_where_the_staircase_agrees():
    staircase, asked = staircases({19: 19})
    band, found, _ = loopgain.settled_band(19, staircase)
    assert (band, found["band"], asked) == (19, 19, [19])


def test_settled_band_moves_to_a_neighbour_in_either_direction():
    for searched, chosen in ((19, 20), (20, 19)):
        staircase, asked = staircases({searched: chosen, chosen: chosen})
        band, found, _ = loopgain.settled_band(searched, staircase)
        assert (band, found["band"], asked) == (chosen, chosen, [searched, chosen])


def test_settled_band_refuses_a_far_band_or_two_staircases_that_disagree():
    staircase, _ = staircases({19: 21})
    with pytest.raises(MeasureError, match="band 21 lies nearer"):
        loopgain.settled_band(19, staircase)
    staircase, _ = staircases({19: 20, 20: 19})
    with pytest.raises(MeasureError, match="each put the other nearer"):
        loopgain.settled_band(19, staircase)
