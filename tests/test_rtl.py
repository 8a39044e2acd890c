import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lysynth import logic

RTL = Path(os.environ.get("LYSYNTH_RTL", logic.RTL))
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

MEAN_CYCLES = 8192
# |x1| stays under 0.045, so the mean of v over K cycles is within 0.09 / (a1 K) of u, twice that in N
MEAN_TOLERANCE = 2 * 0.09 / (logic.COEFFICIENTS[0] * MEAN_CYCLES)
POLE_TOLERANCE = 0.002
RAMP_PERIOD = 2 * (logic.RAMP_TOP - logic.RAMP_BOTTOM) * 2**logic.RAMP_FRACTION_BITS / logic.RAMP_STEP


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not installed")
    return found


def simulate(where, top, bench, args=()):
    """Compile the RTL with a testbench in Icarus, run it and return its printed lines."""
    bench_path = where / f"{top}.sv"
    bench_path.write_text(bench)
    binary = where / f"{top}.vvp"
    sources = [str(RTL / name) for name in logic.SOURCES]
    built = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(binary), *sources, str(bench_path)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run([tool("vvp"), "-n", str(binary), *args], capture_output=True, text=True, cwd=where)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAIL" not in done.stdout, done.stdout
    return [line.split() for line in done.stdout.splitlines() if line.startswith(("@", "widths"))]


CLOCK = """
    logic clk = 1'b0, rst_n = 1'b0;
    always #5 clk = ~clk;
    int cycles;
    initial if (!$value$plusargs("cycles=%d", cycles)) cycles = 100;
"""

MODULATOR_BENCH = """`timescale 1ns / 1ps
module modulator_bench;
""" + CLOCK + """
    logic [17:0] u;
    logic v;
    cifb_modulator dut (.clk, .rst_n, .enable(1'b1), .u, .v, .running());

    initial begin
        if (!$value$plusargs("u=%d", u)) u = 0;
        repeat (2) @(posedge clk);
        $display("widths %0d %0d %0d", $bits(dut.x1), $bits(dut.x2), $bits(dut.x3));
        @(negedge clk) rst_n = 1'b1;
        repeat (cycles) begin
            $display("@ %0d %0d %0d %0d", v, dut.x1, dut.x2, dut.x3);
            @(negedge clk);
        end
        $finish;
    end
endmodule
"""

TRIANGLE_BENCH = """`timescale 1ns / 1ps
module triangle_bench;
""" + CLOCK + """
    logic enable = 1'b0;
    logic [17:0] u;
    triangle dut (.clk, .rst_n, .enable, .top(18'd131072), .bottom(18'd116916), .step(12'd571), .u);

    initial begin
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) $display("@ parked %0d", u);
        enable = 1'b1;
        repeat (cycles) @(negedge clk) $display("@ run %0d", u);
        enable = 1'b0;
        repeat (3) @(negedge clk) $display("@ parked %0d", u);
        enable = 1'b1;
        repeat (3) @(negedge clk) $display("@ again %0d", u);
        $finish;
    end
endmodule
"""

WORD_BENCH = """`timescale 1ns / 1ps
module word_bench;
""" + CLOCK + """
    logic [1:0] mode;
    logic [3:0] word;
    lysynth_divctl dut (.controls({clk, rst_n, mode}), .word);

    // every change of p must fall on a rising edge of div_clk
    always @(word) if ($time > 0 && ($time % 10) != 5) $display("FAIL p changed at %0t", $time);

    initial begin
        if (!$value$plusargs("mode=%b", mode)) mode = 2'b00;
        repeat (3) @(negedge clk) $display("@ reset %b", word);
        rst_n = 1'b1;
        repeat (cycles) @(negedge clk) $display("@ run %b", word);
        $finish;
    end
endmodule
"""


def modulator_run(where, u, cycles):
    rows = simulate(where, "modulator_bench", MODULATOR_BENCH, [f"+u={u}", f"+cycles={cycles}"])
    widths = tuple(int(value) for value in rows[0][1:])
    assert rows[0][0] == "widths" and widths == logic.STATE_BITS
    assert len(rows) == cycles + 1
    return np.array([[int(value) for value in row[1:]] for row in rows[1:]])


def reference_run(u, cycles, fixed=logic.FIXED):
    modulator = logic.Modulator(fixed)
    rows = []
    for _ in range(cycles):
        rows.append([modulator.v, *modulator.states])
        modulator.clock(u)
    return np.array(rows), modulator


def rtl_constants(text):
    values = {}
    for name in ("COEFF_BITS", "A1", "A2", "A3"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        assert match, f"no integer localparam {name} in the modulator's sources"
        values[name] = int(match[1])
    return values


def pole_errors(poles, targets=logic.POLES):
    """Distance from each target to its nearest pole, and from each pole to its nearest target."""
    poles = np.asarray(poles, dtype=complex)
    if poles.size != len(targets) or not np.all(np.isfinite(poles)):
        raise ValueError(f"expected {len(targets)} finite poles, got {poles}")
    forward = [min(abs(target - pole) for pole in poles) for target in targets]
    backward = [min(abs(target - pole) for target in targets) for pole in poles]
    return max(forward + backward)


# modulator

@pytest.mark.parametrize("u", [87381, 131072, 116916, 52429, 209715])
def test_modulator_mean_follows_word(tmp_path, u):
    # the mean is taken over the cycles in which the integrators run
    rows = modulator_run(tmp_path, u, logic.INPUT_DELAY + MEAN_CYCLES)[logic.INPUT_DELAY:]
    base = 26 if u == logic.FRACTION else 23
    ratio = base + 2 * rows[:, 0]
    assert set(np.unique(ratio)) == {base, base + 2}
    assert abs(ratio.mean() - (base + 2 * u / 2**18)) < MEAN_TOLERANCE


@pytest.mark.parametrize("u", [87381, 131072, 116916])
def test_modulator_is_bit_true_to_reference(tmp_path, u):
    rows = modulator_run(tmp_path, u, 4000)
    expected, _ = reference_run(u, 4000)
    mismatch = np.nonzero(np.any(rows != expected, axis=1))[0]
    assert mismatch.size == 0, f"first mismatch at cycle {mismatch[0]}: {rows[mismatch[0]]} against {expected[mismatch[0]]}"


def test_mean_tolerance_catches_a_biased_input_coefficient():
    # b1 one LSB above a1 moves the mean of v by u / A1
    target = 2 * logic.FRACTION / 2**18
    for inputs, inside in ((logic.FIXED, True), ((logic.FIXED[0] + 1, *logic.FIXED[1:]), False)):
        modulator = logic.Modulator(inputs=inputs)
        for _ in range(logic.INPUT_DELAY):
            modulator.clock(logic.FRACTION)
        ones = 0
        for _ in range(MEAN_CYCLES):
            ones += modulator.v
            modulator.clock(logic.FRACTION)
        assert (abs(2 * ones / MEAN_CYCLES - target) < MEAN_TOLERANCE) == inside


def test_rtl_coefficients_place_the_poles():
    constants = rtl_constants((RTL / "cifb_modulator.sv").read_text() + (RTL / "cifb_products.sv").read_text())
    fixed = (constants["A1"], constants["A2"], constants["A3"])
    poles = logic.realised_poles(fixed, constants["COEFF_BITS"])
    assert pole_errors(poles) < POLE_TOLERANCE
    assert np.all(np.abs(poles) < 1)
    assert constants["COEFF_BITS"] == logic.COEFF_BITS and fixed == logic.FIXED


def test_pole_check_rejects_the_unrevised_factor():
    # z^2 - 1.531 z + 0.6639 puts the complex pair 0.0025 off
    w_poles = np.roots([1, 2 - 1.531, 1 - 1.531 + 0.6639])
    a1 = 0.3306 * np.prod(w_poles).real
    a2 = 0.3306 * (2 - 1.531) + np.prod(w_poles).real
    fixed = (round(a1 * 4096), round(a2 * 4096), logic.FIXED[2])
    assert pole_errors(logic.realised_poles(fixed, 12)) > POLE_TOLERANCE
    with pytest.raises(ValueError):
        pole_errors([0.67, 0.76 + 0.27j])


def test_integrators_do_not_wrap_from_02_to_08(tmp_path):
    modulator_run(tmp_path, logic.FRACTION, 1)
    for fraction in np.linspace(0.2, 0.8, 13):
        _, modulator = reference_run(int(round(fraction * 2**18)), 3000)
        for peak, bits in zip(modulator.peaks, logic.STATE_BITS):
            assert peak < 2**(bits - 2), f"u = {fraction:.2f}: a state reaches {peak}, over half of {bits} bits"


def dithered_sequence(u, cycles, amplitude, monkeypatch):
    monkeypatch.setattr(logic, "DITHER", amplitude)
    modulator = logic.Modulator()
    bits = []
    for _ in range(cycles):
        bits.append(modulator.v)
        modulator.clock(u)
    return np.array(bits)


def test_dither_acts_at_the_fractional_word(monkeypatch):
    # one input-word LSB moves the sequence within 100 cycles, one state LSB did not within 900
    quiet = dithered_sequence(logic.FRACTION, 1000, 0, monkeypatch)
    word = dithered_sequence(logic.FRACTION, 1000, 2**logic.COEFF_BITS, monkeypatch)
    state = dithered_sequence(logic.FRACTION, 1000, 1, monkeypatch)
    assert np.argmax(word != quiet) < 100 and np.any(word != quiet)
    assert not np.any(state[:900] != quiet[:900])


def test_dither_breaks_the_limit_cycle_at_one_half(monkeypatch):
    def period(bits):
        tail = bits[-2000:]
        return next((lag for lag in range(1, 1000) if np.array_equal(tail[lag:], tail[:-lag])), None)

    # undithered, with the later integrators at 2^-12, the sequence at one half repeats every 356 cycles
    assert period(dithered_sequence(131072, 6000, 0, monkeypatch)) == 356
    assert period(dithered_sequence(131072, 6000, 2**logic.COEFF_BITS, monkeypatch)) is None


def test_reference_dither_is_one_input_lsb():
    # states carry WORD_BITS + COEFF_BITS fractional bits
    assert logic.DITHER * 2**logic.WORD_BITS == 2**(logic.WORD_BITS + logic.COEFF_BITS)
    text = (RTL / "cifb_modulator.sv").read_text()
    assert re.search(r"localparam\s+int\s+DITHER\s*=\s*1\s*<<\s*COEFF_BITS\s*;", text)


# triangle

def test_triangle_ends_step_and_period(tmp_path):
    cycles = 4 * 3174 + 100
    rows = simulate(tmp_path, "triangle_bench", TRIANGLE_BENCH, [f"+cycles={cycles}"])
    parked = [int(row[2]) for row in rows if row[1] == "parked"]
    ramp = np.array([int(row[2]) for row in rows if row[1] == "run"])
    again = [int(row[2]) for row in rows if row[1] == "again"]

    assert parked == [logic.RAMP_MIDDLE] * 4
    assert ramp[0] == logic.RAMP_TOP and ramp[1] < ramp[0]
    assert again[0] == logic.RAMP_TOP and again[1] < again[0]
    assert ramp.max() == logic.RAMP_TOP
    assert logic.RAMP_BOTTOM <= ramp.min() < logic.RAMP_BOTTOM + 9

    # the first falling ramp, over 1500 cycles
    slope = (ramp[0] - ramp[1500]) / 1500
    assert abs(slope - logic.RAMP_STEP / 64) < 1 / 1500

    tops = [index for index in range(1, len(ramp) - 1) if ramp[index] >= ramp[index - 1] and ramp[index] > ramp[index + 1]]
    assert len(tops) == 4
    spacing = np.diff([0] + tops)
    assert set(spacing) <= {3173, 3174}
    assert abs(tops[-1] / 4 - RAMP_PERIOD) < 0.5
    assert round(100e6 / RAMP_PERIOD / 1e3, 2) == 31.51

    reference = logic.Triangle()
    expected = []
    for _ in range(cycles):
        reference.clock()
        expected.append(reference.u)
    assert np.array_equal(ramp, expected)


# word register

@pytest.mark.parametrize("mode", ["00", "01"])
def test_word_register_follows_the_model_over_a_long_run(tmp_path, mode):
    from model.modulator import Ratios

    cycles = 100_000
    rows = simulate(tmp_path, "word_bench", WORD_BENCH, [f"+mode={mode}", f"+cycles={cycles}"])
    ratios = [16 + int(row[2], 2) for row in rows if row[1] == "run"]
    expected = Ratios(mode).take(cycles)
    assert len(ratios) == cycles
    mismatch = [number for number, (got, want) in enumerate(zip(ratios, expected)) if got != want]
    assert not mismatch, f"{len(mismatch)} cycles differ, first {mismatch[0]}"


@pytest.mark.parametrize("mode", ["00", "01", "10", "11"])
def test_word_register_in_every_mode(tmp_path, mode):
    cycles = 10000
    rows = simulate(tmp_path, "word_bench", WORD_BENCH, [f"+mode={mode}", f"+cycles={cycles}"])
    assert all(re.fullmatch("[01]{4}", row[2]) for row in rows), "p holds x or z"
    during_reset = [16 + int(row[2], 2) for row in rows if row[1] == "reset"]
    ratios = np.array([16 + int(row[2], 2) for row in rows if row[1] == "run"])
    assert during_reset == [24, 24, 24]
    assert len(ratios) == cycles

    expected = np.array(logic.words(mode, cycles)) + 16
    assert np.array_equal(ratios, expected)

    # the integer ratio stands until the modulator's integrators run
    assert list(ratios[:logic.INPUT_DELAY]) == [24] * logic.INPUT_DELAY
    ratios = ratios[logic.INPUT_DELAY:]
    if mode[0] == "1":
        assert set(ratios) == {24}
    elif mode == "01":
        assert set(ratios) == {26, 28}
        assert abs(ratios.mean() - (26 + 2 * logic.FRACTION / 2**18)) < MEAN_TOLERANCE * MEAN_CYCLES / cycles
    else:
        assert set(ratios) == {23, 25}
        ramp = logic.Triangle()
        levels = []
        for _ in range(cycles):
            levels.append(ramp.u)
            ramp.clock()
        assert abs(ratios.mean() - (23 + 2 * np.mean(levels[:-1]) / 2**18)) < MEAN_TOLERANCE * MEAN_CYCLES / cycles


def test_reference_words_follow_the_modes():
    assert logic.words("1x", 5) == [8] * 5
    assert logic.words("01", 200)[:logic.INPUT_DELAY] == [8] * logic.INPUT_DELAY
    assert set(logic.words("01", 200)[logic.INPUT_DELAY:]) == {10, 12}
    assert set(logic.words("00", 200)[logic.INPUT_DELAY:]) == {7, 9}
    with pytest.raises(ValueError):
        logic.words("2", 3)


# synthesis

@pytest.mark.parametrize("top, names, flops", [
    # states, LFSR, products in three stages and their enable, triangle with its registered ends, and word:
    # 329 registers after yosys drops the constant and repeated bits of the products
    (logic.TOP, logic.SOURCES, (320, 335)),
    # the divider word above, registers, both synchronisers, sequencer, search and lock detection
    (logic.LOGIC_TOP, logic.LOGIC_SOURCES, (935, 950)),
])
def test_yosys_maps_to_sky130_without_latches(tmp_path, top, names, flops):
    yosys = tool("yosys")
    if not LIBERTY.is_file():
        pytest.fail(f"no Liberty file {LIBERTY}")
    sources = " ".join(str(RTL / name) for name in names)
    script = (f"read_liberty -lib {LIBERTY}; read_slang {sources} --top {top}; "
              f"synth -flatten -top {top}; select -assert-none t:$*latch* t:$_DLATCH*; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY} -dont_use *lpflow*; opt_clean; "
              f"check -assert; tee -q -o {tmp_path / 'stat.txt'} stat -liberty {LIBERTY}")
    done = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    stat = (tmp_path / "stat.txt").read_text()
    cells = re.findall(r"^\s*(\d+)\s+\S+\s+sky130_fd_sc_hd__(\w+)", stat, re.M)
    assert cells, "no mapped cells in the statistics"
    assert not [name for _, name in cells if name.startswith("dl") or "latch" in name], "latches in the netlist"
    count = sum(int(number) for number, name in cells if name.startswith("df"))
    assert flops[0] <= count <= flops[1]
