import tomllib
from pathlib import Path

import pytest

from lysynth import crossings

ROOT = Path(__file__).resolve().parent.parent


def configurations():
    return (tomllib.loads((ROOT / "signoff" / name).read_text()) for name in ("lysynth.toml", "lysynth.limits.toml"))


def test_crossings_change_one_or_two_settings_of_each_corner():
    slow = {"name": "slow", "vdd": 1.71, "temp": 125.0, "res": "high", "cap": "high"}
    fast = {"name": "fast", "vdd": 1.89, "temp": -40.0, "res": "low", "cap": "low"}
    found = {corner["name"]: corner for corner in crossings.crossings({"slow": slow, "fast": fast})}
    assert found["slow_cold"] == dict(slow, name="slow_cold", temp=-40.0)
    assert found["fast_hot"] == dict(fast, name="fast_hot", vdd=1.71, temp=125.0)
    assert found["slow_rc_low"] == dict(slow, name="slow_rc_low", res="low", cap="low")
    assert found["fast_rc_high"] == dict(fast, name="fast_rc_high", res="high", cap="high")


def test_named_benches_alone_run_at_the_crossings():
    design, limits = configurations()
    text = crossings.configuration(design, limits, ("blocks",))
    scratch = tomllib.loads(text)
    assert [bench["name"] for bench in scratch["bench"]] == ["blocks"]
    assert [corner["name"] for corner in scratch["corner"]] == ["slow_cold", "fast_hot", "slow_rc_low", "fast_rc_high"]
    assert "spec" not in scratch


def test_short_benches_are_the_default():
    design, limits = configurations()
    scratch = tomllib.loads(crossings.configuration(design, limits))
    assert [bench["name"] for bench in scratch["bench"]] == list(crossings.BENCHES)


def test_an_unknown_bench_is_refused():
    design, limits = configurations()
    with pytest.raises(SystemExit, match="no bench nothing"):
        crossings.configuration(design, limits, ("nothing",))


def test_a_log_without_figures_is_refused(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("noise: a line of text\njitter_ps = not a number\n")
    with pytest.raises(SystemExit, match="no figures"):
        crossings.figures(log)
    log.write_text("jitter_ps = 0.661\nnoise: text\njitter_share_vco_ps = 4e-1\n")
    assert crossings.figures(log) == {"jitter_ps": 0.661, "jitter_share_vco_ps": 0.4}
