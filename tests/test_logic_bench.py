import json
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from lysynth import logic, logic_bench as bench
from lysynth.spice import ROOT, SimulationError

PERIOD = 10e-9
CASES = ROOT / "tests" / "cases"


def record(cycles, **signals):
    """A passing record of a locked integer-mode run; keyword arguments replace whole columns."""
    trace = {
        "time": (np.arange(cycles) * PERIOD).tolist(),
        "lock": [1] * cycles,
        "out_enable": [1] * cycles,
        "state": [bench.LOCKED] * cycles,
        "band": [14] * cycles,
        "hold": [0] * cycles,
        "cp_enable": [1] * cycles,
        "pd": [0] * cycles,
        "irq": [0] * cycles,
        "output_hz": [1200e6] * cycles,
        "vctrl": [0.82] * cycles,
    }
    trace.update({name: list(values) for name, values in signals.items()})
    plant = bench.load_plant(bench.TEST_PLANT)
    return {"case": "lock_integer", "trace": trace, "accesses": [], "marks": {"start": 0.0}, "error": None,
            "info": {"mode": "10", "band_hz": [plant.frequency(code, plant.vhold) for code in range(32)],
                     "search_target_hz": bench.search_target("10")}}


def read(data, address, value, moment):
    data["accesses"].append({"time": moment, "write": False, "address": address, "data": value, "error": 0})


def write(data, address, value, moment, error):
    data["accesses"].append({"time": moment, "write": True, "address": address, "data": value, "error": error})


# output gate

def test_output_gate_passes_a_clean_lock():
    assert bench.output_gated(bench.Run(record(200))) == []


def test_output_gate_flags_a_step_after_exactly_the_mean_length():
    # a step to 1180 MHz at cycle 100 pulls the 64-cycle mean under 1194.0 MHz after 20 cycles
    output = [1200e6] * 100 + [1180e6] * 100
    problems = bench.output_gated(bench.Run(record(200, output_hz=output)))
    assert len(problems) == 1
    assert "in 81 cycles" in problems[0] and "first at 1.19 us" in problems[0]
    assert bench.output_gated(bench.Run(record(200, output_hz=output, out_enable=[1] * 119 + [0] * 81))) == []
    assert bench.output_gated(bench.Run(record(200, output_hz=output, out_enable=[1] * 120 + [0] * 80))) != []


@pytest.mark.parametrize("hz", [1193.0e6, 1201.0e6])
def test_output_gate_catches_either_side(hz):
    assert bench.output_gated(bench.Run(record(200, output_hz=[hz] * 200)))
    assert bench.output_gated(bench.Run(record(200, output_hz=[hz] * 200, out_enable=[0] * 200))) == []


def test_output_gate_counts_an_enabled_output_with_no_oscillator():
    output = [math.nan] * 10 + [1200e6] * 190
    assert bench.output_gated(bench.Run(record(200, output_hz=output)))
    assert bench.output_gated(bench.Run(record(200, output_hz=output, out_enable=[0] * 10 + [1] * 190))) == []


def test_output_gate_leaves_out_the_excluded_cycles():
    output = [1200e6] * 50 + [1300e6] * 10 + [1200e6] * 140
    enabled = [1] * 60 + [0] * 140
    run = bench.Run(record(200, output_hz=output, out_enable=enabled))
    assert bench.output_gated(run)
    assert bench.output_gated(run, exclude=(50, 59)) == []


# lock and loss

def test_lock_time_against_the_cold_start_limit():
    lock = [0] * 3000 + [1] * 100
    assert bench.locked_in(bench.Run(record(3100, lock=lock))) == []
    lock = [0] * 4100 + [1] * 100
    assert bench.locked_in(bench.Run(record(4200, lock=lock)))
    assert bench.locked_in(bench.Run(record(100, lock=[0] * 100))) == ["lock never asserted"]


def dropped_record(drop, sticky=True, irq=True):
    cycles = 1000
    lock = [1] * drop + [0] * (cycles - drop)
    data = record(cycles, lock=lock, out_enable=lock, irq=[0] * drop + [int(irq)] * (cycles - drop))
    data["marks"]["event"] = 100 * PERIOD
    read(data, bench.STATUS, bench.STATUS_LOCK_LOST if sticky else 0, (drop + 3) * PERIOD)
    read(data, bench.STATUS, 0, (drop + 50) * PERIOD)
    return bench.Run(data)


def test_drop_within_its_windows():
    assert bench.dropped(dropped_record(130), 64) == []
    assert bench.dropped(dropped_record(200), 64)
    assert bench.dropped(dropped_record(130, sticky=False), 64)
    assert bench.dropped(dropped_record(130, irq=False), 64)


def test_drop_needs_a_lock_before_the_event():
    data = record(1000, lock=[0] * 1000, out_enable=[0] * 1000)
    data["marks"]["event"] = 100 * PERIOD
    assert bench.dropped(bench.Run(data), 64) == ["not locked when the event came"]


def single_slip(before, after, expected):
    data = record(400)
    data["case"] = "slip_late"
    data["trace"]["lock"] = [1] * 200 + [0] * 200
    data["trace"]["out_enable"] = data["trace"]["lock"]
    data["trace"]["irq"] = [0] * 200 + [1] * 200
    data["marks"]["event"] = 190 * PERIOD
    data["info"]["slip"] = expected
    read(data, bench.BAND, (before << 20) | 14, 180 * PERIOD)
    read(data, bench.BAND, (after << 20) | 14, 203 * PERIOD)
    read(data, bench.STATUS, bench.STATUS_LOCK_LOST, 206 * PERIOD)
    return bench.Run(data)


@pytest.mark.parametrize("before, after", [(0, 1023), (5, 4), (0, 1)])
def test_single_slip_direction(before, after):
    change = -1 if after == (before - 1) % 1024 else +1
    assert bench.check_single_slip(single_slip(before, after, change)) == []
    assert bench.check_single_slip(single_slip(before, after, -change))


def test_band_residual_both_ways():
    plant = bench.load_plant(bench.TEST_PLANT)
    best = plant.band_near(bench.search_target("10"))
    assert bench.band_residual(bench.Run(record(10, band=[best] * 10))) == []
    assert bench.band_residual(bench.Run(record(10, band=[best + 2] * 10)))
    assert bench.band_residual(bench.Run(record(10, band=[best - 2] * 10)))


def test_cal_fail_check():
    state = [bench.SEARCH] * 2000 + [bench.CAL_FAIL] * 200
    data = record(2200, state=state, lock=[0] * 2200, out_enable=[0] * 2200)
    read(data, bench.STATUS, bench.STATUS_CAL_FAIL | (bench.CAL_FAIL << 4), 2100 * PERIOD)
    assert bench.check_unreachable(bench.Run(data)) == ["search ended at band 14, not at an end of the bank"]
    data["trace"]["band"] = [31] * 2200
    assert bench.check_unreachable(bench.Run(data)) == []
    assert bench.ends_in_cal_fail(bench.Run(data), 10e-6)
    data["trace"]["out_enable"][500] = 1
    assert bench.check_unreachable(bench.Run(data))


def test_write_answers():
    data = record(10)
    write(data, bench.CONTROL, 0xFA, 0.0, 1)
    run = bench.Run(data)
    assert bench.answered(run, bench.CONTROL, 0xFA, True) == []
    assert bench.answered(run, bench.CONTROL, 0xFA, False)
    assert bench.answered(run, bench.CONTROL, 0xF8, True)


# results and lists

def test_missing_or_garbled_results_fail(tmp_path):
    case = bench.CASES[0]
    problems, _ = bench.judge(case, tmp_path / "none.json")
    assert problems and "unusable" in problems[0]
    for name in ("logic_result_garbled.json", "logic_result_short.json"):
        assert "unusable" in bench.judge(case, CASES / name)[0][0]
    good = record(3000, lock=[0] * 2500 + [1] * 500, out_enable=[0] * 2500 + [1] * 500)
    read(good, bench.STATUS, 0x43, 2990 * PERIOD)
    (tmp_path / "good.json").write_text(json.dumps(good))
    assert bench.judge(case, tmp_path / "good.json")[0] == []
    other = dict(good, case="dead_pump")
    (tmp_path / "other.json").write_text(json.dumps(other))
    assert "unusable" in bench.judge(case, tmp_path / "other.json")[0][0]
    raised = dict(good, error="Traceback: AssertionError")
    (tmp_path / "raised.json").write_text(json.dumps(raised))
    assert bench.judge(case, tmp_path / "raised.json")[0][0].startswith("case raised")


@pytest.mark.parametrize("change", ["short", "nan", "order", "missing"])
def test_broken_traces_are_refused(change):
    data = record(20)
    if change == "short":
        data["trace"]["lock"] = data["trace"]["lock"][:-1]
    elif change == "nan":
        data["trace"]["lock"][3] = math.nan
    elif change == "order":
        data["trace"]["time"][5] = data["trace"]["time"][4]
    else:
        del data["trace"]["band"]
    with pytest.raises(bench.ResultError):
        bench.Run(data)


def test_misses_list(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# comment\n\ndead_pump: a reason\n")
    assert bench.read_misses(listed) == {"dead_pump": "a reason"}
    for text in ("dead_pump a reason\n", "nonexistent: reason\n", "dead_pump:\n"):
        listed.write_text(text)
        with pytest.raises(SimulationError):
            bench.read_misses(listed)
    with pytest.raises(SimulationError):
        bench.read_misses(tmp_path / "none.txt")
    assert set(bench.read_misses()) <= {case.name for case in bench.CASES}


def test_reset_log_parsing():
    text = "unknown lock\nunknown p\nchecks = 2069\nreset_unknown_outputs = 2\n"
    assert bench.parse_reset_log(text) == (2, ["lock", "p"])
    for broken in ("checks = 2069\n", "checks = 5\nreset_unknown_outputs = 0\n",
                   "unknown lock\nchecks = 2069\nreset_unknown_outputs = 0\n", "checks = x\nreset_unknown_outputs = 0\n"):
        with pytest.raises(SimulationError):
            bench.parse_reset_log(broken)
    with pytest.raises(SimulationError):
        bench.parse_reset_log("checks = 2069\nreset_unknown_outputs = 0\n", returncode=1)


# plant

def test_analog_held_cycles_follow_the_band():
    plant = bench.load_plant(bench.TEST_PLANT)
    analog = bench.Analog(plant, 3e-9)
    first = analog.start(1e-6, 100e6, 14, hold=True, pump=False)
    assert first == pytest.approx(1e-6 + 3e-9)
    edges = [first] + [analog.step(24) for _ in range(5)]
    assert np.allclose(np.diff(edges), 24 / plant.frequency(14, plant.vhold), rtol=1e-9)
    analog.apply(15, True, False)
    assert analog.step(24) - edges[-1] == pytest.approx(24 / plant.frequency(15, plant.vhold), rel=1e-9)
    assert analog.output_hz == pytest.approx(plant.frequency(15, plant.vhold) / 2, rel=1e-9)


def test_plant_changes():
    plant = bench.load_plant(bench.TEST_PLANT)
    flat = bench.railed(plant, 14, 2407.2e6)
    assert flat.frequency(14, 0.5) == pytest.approx(2407.2e6) and flat.frequency(14, 1.2) == pytest.approx(2407.2e6)
    assert flat.frequency(13, 0.85) == pytest.approx(plant.frequency(13, 0.85))
    dead = bench.dead_pump(plant, "10", 5e6)
    band = plant.band_near(bench.search_target("10"))
    assert dead.frequency(band, dead.vhold) == pytest.approx(bench.TARGET_HZ + 5e6)
    assert dead.pump_currents(0.85) == (0.0, 0.0, 0.0)
    fast = bench.scaled_bank(plant, 1.05)
    assert fast.frequency(3, 0.85) == pytest.approx(1.05 * plant.frequency(3, 0.85))
    assert bench.search_target("00") == pytest.approx(2394.6e6, rel=1e-4)
    assert bench.search_target("01") == pytest.approx(2400e6, rel=1e-6)


# simulations

def test_reset_bench_finds_an_unreset_output(tmp_path, monkeypatch):
    assert bench.reset_unknowns(tmp_path / "good", cycles=200)[0] == 0
    broken = tmp_path / "rtl"
    shutil.copytree(logic.RTL, broken)
    text = (broken / "sequencer.sv").read_text()
    text = text.replace("            lock <= 1'b0;\n", "").replace("            lock <= output_on && locked_next;\n",
                                                                "            lock <= lock;\n")
    assert "lock <= lock;" in text and "lock <= 1'b0" not in text
    (broken / "sequencer.sv").write_text(text)
    monkeypatch.setattr(logic, "RTL", broken)
    # the lock bit is also read back through prdata
    assert bench.reset_unknowns(tmp_path / "broken", cycles=200) == (2, ["prdata", "lock"])


def test_bench_runs_the_register_case(tmp_path):
    done = subprocess.run([sys.executable, "-m", "lysynth", "logic", "--out", str(tmp_path), "--case", "registers"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert "case registers: pass" in done.stdout, done.stdout
    assert "failures = 0" in lines and "cases = 1" in lines
    assert "reset_unknown_outputs = 0" in lines
    assert any(line.startswith("plant: ") for line in lines)


def test_bench_fails_when_no_case_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CASE_MODULE", "no_such_cases")
    with pytest.raises(SimulationError):
        bench.main(["--out", str(tmp_path), "--case", "registers"])
