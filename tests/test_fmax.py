import pytest

from lysynth import fmax

DESIGN = {"library": {"cells": ["mmd"]}, "cell": [{"name": "pfd", "layout": ""}],
          "bench": [{"name": "divider", "cell": ["mmd"], "command": "python3 -m lysynth divider", "minutes": 15}]}
LIMITS = {"kind": "analog", "kit": "sky130", "corner": [{"name": "tt", "process": "tt"}, {"name": "slow", "process": "ss"}]}


def test_one_bench_a_frequency_at_slow_alone():
    text = fmax.configuration(DESIGN, LIMITS, [2.7, 3.1])
    assert 'command = "python3 -m lysynth divider --frequency 2.7e+09"' in text
    assert 'name = "divider_3p10"' in text and '--frequency 3.1e+09' in text
    assert text.count("[[corner]]") == 1 and 'process = "ss"' in text and '"tt"' not in text


@pytest.mark.parametrize("design, limits", [({"bench": []}, LIMITS), (DESIGN, {"kind": "analog", "kit": "sky130", "corner": []})])
def test_missing_bench_or_corner_fails(design, limits):
    with pytest.raises(SystemExit):
        fmax.configuration(design, limits, [2.7])


def write(folder, gigahertz, text):
    log = folder / "spec" / fmax.bench_name(gigahertz) / "slow" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_highest_stops_at_the_first_miss(tmp_path):
    write(tmp_path, 2.7, "ratio_errors = 0\noutput_delay_ps = 700\ndivider_ma = 2.2\n")
    write(tmp_path, 3.1, "ratio_errors = 3\n")
    write(tmp_path, 3.5, "ratio_errors = 0\n")
    text = fmax.summary(tmp_path, [3.5, 2.7, 3.1])
    assert text.endswith("2.7 GHz") and "| 3.1 | 3 | none | none |" in text


def test_summary_without_a_figure_fails(tmp_path):
    write(tmp_path, 2.7, "output_delay_ps = 700\n")
    with pytest.raises(SystemExit):
        fmax.summary(tmp_path, [2.7])
    with pytest.raises(SystemExit):
        fmax.summary(tmp_path, [2.9])
