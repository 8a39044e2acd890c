from pathlib import Path

import pytest

from lysynth import window

ROOT = Path(__file__).resolve().parent.parent
DESIGN = {"library": {"cells": ["mmd"]},
          "bench": [{"name": "divider", "cell": "mmd", "command": "python3 -m lysynth divider", "minutes": 25}]}
LIMITS = {"kind": "analog", "kit": "sky130",
          "corner": [{"name": "tt", "process": "tt"}, {"name": "slow", "process": "ss"}]}


def test_one_bench_a_lag_at_every_corner():
    text = window.configuration(DESIGN, LIMITS, [0.5, 1.25])
    assert 'name = "divider_lag_1p25"' in text and "--lag 1.25e-09" in text
    assert 'name = "divider_lag_0p50"' in text and "--lag 5e-10" in text
    assert text.count("[[corner]]") == 2


def test_configuration_refuses_a_missing_bench_or_a_negative_lag():
    with pytest.raises(SystemExit):
        window.configuration({"bench": []}, LIMITS, [1.0])
    with pytest.raises(SystemExit):
        window.configuration(DESIGN, LIMITS, [-0.25])


def test_window_spans_the_measured_lags_of_the_longest_passing_run():
    results = {0.0: (False, None, None), 0.5: (True, 0.3, 0.9), 1.0: (True, 0.8, 1.4),
               1.5: (True, 1.2, 1.9), 2.0: (False, None, None), 2.5: (True, 2.4, 2.6)}
    assert window.corner_window(results) == (0.3, 1.9)


def test_window_refuses_no_pass_or_two_equal_runs():
    with pytest.raises(SystemExit):
        window.corner_window({0.5: (False, None, None)})
    with pytest.raises(SystemExit):
        window.corner_window({0.5: (True, 0.4, 0.6), 1.0: (False, None, None), 1.5: (True, 1.4, 1.6)})


def write(folder, corner, lag, text):
    log = folder / "spec" / window.bench_name(lag) / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def corner_logs(folder, corner, early, late):
    write(folder, corner, 0.0, "ratio_errors = 3\ncycle_errors = 5\n")
    write(folder, corner, 1.0, f"ratio_errors = 0\ncycle_errors = 0\nword_lag_min_ns = {early}\nword_lag_max_ns = 1.2\n")
    write(folder, corner, 2.0, f"ratio_errors = 0\ncycle_errors = 0\nword_lag_min_ns = 1.8\nword_lag_max_ns = {late}\n")


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_common_window_is_the_latest_early_and_the_earliest_late(tmp_path, order):
    corner_logs(tmp_path, "tt", 0.6, 2.4)
    corner_logs(tmp_path, "slow", 0.9, 2.1)
    text, common = window.summary(tmp_path, list(order), [0.0, 1.0, 2.0])
    assert common == (0.9, 2.1)
    assert "| slow | 1 2 | 0.90 to 2.10 |" in text


def test_a_run_that_failed_counts_as_outside_the_window(tmp_path):
    corner_logs(tmp_path, "tt", 0.6, 2.4)
    write(tmp_path, "tt", 3.0, "simulation failed: div rose 24 times, 25 expected\n")
    _, common = window.summary(tmp_path, ["tt"], [0.0, 1.0, 2.0, 3.0])
    assert common == (0.6, 2.4)


def test_summary_refuses_a_missing_log_or_figure(tmp_path):
    corner_logs(tmp_path, "tt", 0.6, 2.4)
    with pytest.raises(SystemExit):
        window.summary(tmp_path, ["tt", "slow"], [0.0, 1.0, 2.0])
    write(tmp_path, "slow", 0.0, "output_delay_ps = 900\n")
    with pytest.raises(SystemExit):
        window.summary(tmp_path, ["slow"], [0.0])


def test_constrained_window_reads_the_two_output_delays():
    text = ("set_output_delay -max [expr 8.5 - 2.5] -clock word_clk [get_ports {p[*]}]\n"
            "set_output_delay -min -0.75 -clock word_clk [get_ports {p[*]}]\n")
    assert window.constrained_window(text) == (0.75, 2.5)
    with pytest.raises(ValueError):
        window.constrained_window(text.splitlines()[0])


def test_the_flow_holds_p_to_the_measured_window():
    sdc = (ROOT / "flow" / "constraints.sdc").read_text()
    assert window.constrained_window(sdc) == pytest.approx(window.measured_window())
