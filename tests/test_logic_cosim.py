import os
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from lysynth import logic, measure, spice

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice"]
VDD = 1.8
PERIOD = 10e-9
CYCLES = 300
RESET_RELEASE = 5e-9
SAMPLE = 6e-9


def header():
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in MODELS:
        path = PDK / name
        if not path.is_file():
            pytest.fail(f"no PDK model file {path}")
        lines.append(f".include {path}")
    lines += [".temp 27", f".param vdd={VDD}"]
    return "\n".join(lines)


def cosim_deck(model, where):
    p = [f"p{bit}" for bit in range(4)]
    loads = "\n".join(f"cload{bit} p{bit} 0 5f" for bit in range(4))
    stop = RESET_RELEASE + (CYCLES + 1) * PERIOD
    return f"""* divider word logic in d_cosim
{header()}
{spice.stdcells("buf_2")}
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
vclock source 0 PULSE(0 {{vdd}} 2n 80p 80p {PERIOD / 2 - 80e-12:g} {PERIOD:g})
rclock source div 100
cdiv div 0 5f
vreset reset 0 PULSE(0 {{vdd}} {RESET_RELEASE:g} 80p 80p 1 2)
rreset reset rst_n 1k
{logic.instance(model, "div", "rst_n", p, mode="00", folder=where)}
{loads}
.options method=trap
.control
tran 50p {stop:g} 0 50p
wrdata {where / "cosim.txt"} v(div) v(rst_n) v(p0) v(p1) v(p2) v(p3)
.endc
.end
"""


def test_cosim_spread_words_and_delay(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    started = time.monotonic()
    model = logic.compile(tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    spice.run("cosim", cosim_deck(model, tmp_path), where=tmp_path)
    moment, (div, reset, *bits) = measure.waveforms(tmp_path / "cosim.txt", 6)

    released = measure.crossings(moment, reset, VDD / 2, "rising")
    assert released.size == 1
    edges = measure.crossings(moment, div, VDD / 2, "rising")
    edges = edges[edges > released[0]]
    assert edges.size >= CYCLES
    edges = edges[:CYCLES]

    ratios = 16 + measure.word_at(moment, bits, edges + SAMPLE, VDD / 2)
    expected = 16 + np.array(logic.words("00", CYCLES))
    assert np.array_equal(ratios, expected), f"first mismatch at cycle {np.argmax(ratios != expected)}"
    assert set(ratios[logic.INPUT_DELAY:]) == {23, 25}
    assert abs(ratios.mean() - 24) < 0.02

    changes = np.concatenate([measure.crossings(moment, bit, VDD / 2, edge)
                              for bit in bits for edge in ("rising", "falling")])
    delays = logic.word_delays(edges, changes, PERIOD / 2)
    assert delays.size > CYCLES // 4
    assert 0.5e-9 < delays.min() and delays.max() < 2e-9
    elapsed = time.monotonic() - started
    print(f"\ncosim tt: div to p delay {delays.min() * 1e9:.3f} to {delays.max() * 1e9:.3f} ns "
          f"over {delays.size} changes, {CYCLES} cycles in {elapsed:.1f} s")
