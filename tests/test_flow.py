import subprocess

import pytest

from lysynth import flow
from lysynth.spice import ROOT, SimulationError

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def test_slack_worst_corner_and_sign():
    setup, hold = flow.worst_slacks(text("flow_slack.txt"))
    assert setup == pytest.approx(-1.2345)
    assert hold == pytest.approx(0.0410)


def test_word_and_register_slacks_apart():
    word, registers = flow.worst_slacks(text("flow_slack.txt"), ("word", "registers"))
    assert word == pytest.approx(-1.4) and registers == pytest.approx(-0.25)
    swapped = text("flow_slack.txt").replace("slow word -1.4000", "slow word 0.9000").replace(
        "fast word 0.9000", "fast word -1.4000")
    assert flow.worst_slacks(swapped, ("word", "registers"))[0] == pytest.approx(-1.4)
    with pytest.raises(SimulationError):
        flow.worst_slacks(text("flow_slack.txt").replace("slack fast registers 1.7000", ""), ("word", "registers"))
    with pytest.raises(SimulationError):
        flow.worst_slacks(text("flow_slack.txt").replace("fast word 0.9000", "fast word NaN"), ("word", "registers"))


def test_slack_worst_corner_other_order():
    setup, hold = flow.worst_slacks(text("flow_slack_swapped.txt"))
    assert setup == pytest.approx(2.5)
    assert hold == pytest.approx(0.052)


def test_slack_corner_order_in_report():
    lines = text("flow_slack.txt").splitlines()
    assert flow.worst_slacks("\n".join(reversed(lines))) == flow.worst_slacks("\n".join(lines))


@pytest.mark.parametrize("case", ["flow_slack_missing.txt", "flow_slack_garbled.txt"])
def test_slack_bad_report_fails(case):
    with pytest.raises(SimulationError):
        flow.worst_slacks(text(case))


def test_slack_given_twice_fails():
    with pytest.raises(SimulationError):
        flow.worst_slacks(text("flow_slack.txt") + "slack fast hold 0.5\n")


def test_power_total_in_mw():
    assert flow.total_power_mw(text("flow_power.txt")) == pytest.approx(2.50002)


@pytest.mark.parametrize("case", ["flow_power_garbled.txt", "flow_power_truncated.txt"])
def test_power_bad_report_fails(case):
    with pytest.raises(SimulationError):
        flow.total_power_mw(text(case))


def test_power_empty_fails():
    with pytest.raises(SimulationError):
        flow.total_power_mw("")


def test_route_violations_last_pass():
    assert flow.route_violations(text("flow_route.log")) == 2


def test_route_violations_without_antenna_check_fails():
    with pytest.raises(SimulationError):
        flow.route_violations(text("flow_route_no_antenna.log"))


def test_route_violations_empty_fails():
    with pytest.raises(SimulationError):
        flow.route_violations("")


def test_activity_summary():
    summary = flow.activity_summary(text("flow_activity.log"))
    assert summary == {"lock_cycles": 2669, "window_cycles": 3174, "unknown_output_cycles": 0}


@pytest.mark.parametrize("case, reason", [
    ("flow_activity_no_lock.log", "no lock within 3200 cycles"),
    ("flow_activity_garbled.log", "unreadable lock_cycles"),
    ("flow_activity_truncated.log", "no window_cycles"),
    ("flow_activity_unknown.log", "unknown outputs in 12 cycles"),
    ("flow_activity_retried.log", "sequencer states 0 1 2 3 2 3 4"),
])
def test_activity_bad_log_fails(case, reason):
    with pytest.raises(SimulationError, match=reason):
        flow.activity_summary(text(case))


def test_activity_empty_fails():
    with pytest.raises(SimulationError):
        flow.activity_summary("")


def test_annotation_coverage():
    pins, registers = flow.annotation_coverage(text("flow_annotation.txt"))
    assert pins == pytest.approx(26540 / 26832)
    assert registers == pytest.approx(580 / 586)


@pytest.mark.parametrize("case", ["flow_annotation_registers.txt", "flow_annotation_half.txt",
                                  "flow_annotation_none.txt", "flow_annotation_garbled.txt",
                                  "flow_annotation_truncated.txt"])
def test_annotation_bad_report_fails(case):
    with pytest.raises(SimulationError):
        flow.annotation_coverage(text(case))


def test_annotation_empty_fails():
    with pytest.raises(SimulationError):
        flow.annotation_coverage("")


def test_power_simulated_and_default_in_mw():
    assert flow.total_power_mw(text("flow_power_activity.txt")) == pytest.approx(9.897441)
    assert flow.total_power_mw(text("flow_power_default.txt")) == pytest.approx(87.91637)


# the activity bench in Icarus, on the RTL and on a stand-in that fails in each way

def run_bench(tmp_path, sources, *plusargs):
    vvp = tmp_path / "bench.vvp"
    vcd = tmp_path / "activity.vcd"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources), str(flow.ACTIVITY_BENCH)],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+vcd={vcd}", *plusargs], capture_output=True, text=True)
    return result, vcd


def test_activity_bench_locks_on_rtl(tmp_path):
    result, vcd = run_bench(tmp_path, flow.rtl_files())
    assert result.returncode == 0, result.stdout
    summary = flow.activity_summary(result.stdout)

    # bias wait, six trials of the search with their decision cycles, the detector's fallback and four windows
    assert 200 + 6 * 281 + 512 + 4 * 64 <= summary["lock_cycles"] <= 200 + 6 * 281 + 512 + 4 * 64 + 40

    times = [int(line[1:]) for line in vcd.read_text().splitlines() if line.startswith("#")]
    assert (times[-1] - times[0]) * 1e-12 == pytest.approx(summary["window_cycles"] * 10e-9)


@pytest.mark.parametrize("plusarg, reason", [
    ("+never_lock", "no lock within"),
    ("+unknown_word", "unknown outputs in"),
    ("+lose_lock", "lock lost in the window"),
])
def test_activity_bench_fails(tmp_path, plusarg, reason):
    result, vcd = run_bench(tmp_path, [CASES / "flow_activity_stub.sv"], plusarg)
    assert result.returncode != 0
    with pytest.raises(SimulationError, match=reason):
        flow.activity_summary(result.stdout + result.stderr)
