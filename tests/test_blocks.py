import math

import pytest

from lysynth import blocks
from lysynth.spice import SimulationError


@pytest.mark.parametrize("jitters, end", [({"low": 1.52, "high": 1.41}, "low"), ({"low": 1.41, "high": 1.52}, "high")])
def test_worst_end_in_both_orders(jitters, end):
    assert blocks.worst_end(jitters) == (end, 1.52)


@pytest.mark.parametrize("jitters", [{}, {"low": math.nan, "high": 1.0}, {"low": 1.0, "high": None},
                                     {"low": -0.1, "high": 1.0}, {"low": math.inf, "high": 1.0}])
def test_worst_end_of_garbled_jitters_fails(jitters):
    with pytest.raises(SimulationError):
        blocks.worst_end(jitters)


def test_lock_range_jitter_takes_both_ends_and_the_worse(monkeypatch, capsys):
    # the end entries stand in for measure(): the low end's VCO 6 dB noisier than the high end's
    import json
    from pathlib import Path

    from lysynth import noise
    from model import linear
    from model import noise as model_noise
    from model.plant import Plant

    plant = json.loads((Path(__file__).parent / "cases" / "plant_typical.json").read_text())
    plant["noise"]["band"] = 12
    band, low, high, _ = linear.lock_range(Plant.from_dict(plant), 2.4e9)
    asked = []

    def stand_in(code, volts, pushing=None, nominal=None, name="noise"):
        asked.append((code, volts, name, nominal is plant["noise"]))
        entry = dict(plant["noise"])
        entry["vco_dbc"] = [level + (6.0 if volts == low else 0.0) for level in entry["vco_dbc"]]
        entry["vco_tail_dbc"] = [level - 10.0 for level in entry["vco_dbc"]]
        entry["pushing"] = {"supply_hz_per_v": -9e7, "tail_hz_per_pct": -3.5e5, "tail_amps": 2.8e-3, "hertz": 2.4e9,
                            "hz_per_amp": -1.25e10}
        return entry

    monkeypatch.setattr(noise, "measure", stand_in)
    entries = blocks.lock_range_jitter(plant)
    assert asked == [(band, low, "noise_low", True), (band, high, "noise_high", True)]
    assert set(entries) == {"low", "high"}
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {end: model_noise.jitter(Plant.from_dict(plant | {"noise": entries[end]}), band=band, vctrl=volts)[0]
                for end, volts in (("low", low), ("high", high))}
    assert expected["low"] > expected["high"]
    assert float(printed["jitter_lock_range_ps"]) == pytest.approx(expected["low"], rel=1e-5)
    assert float(printed["jitter_lock_range_v"]) == pytest.approx(low, rel=1e-5)
    assert float(printed["lock_range_low_v"]) < float(printed["lock_range_high_v"])
