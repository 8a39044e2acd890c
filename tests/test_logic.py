import numpy as np
import pytest

from lysynth import logic
from lysynth.spice import SimulationError


def test_word_delays_known_answer():
    div = [0.0, 10e-9, 20e-9, 30e-9]
    word = [1.2e-9, 1.25e-9, 21.3e-9, 38e-9]
    delays = logic.word_delays(div, word, 5e-9)
    assert np.allclose(delays, [1.2e-9, 1.3e-9])


def test_word_delays_measure_from_the_edge_given():
    rising = [0.0, 10e-9]
    falling = [5e-9, 15e-9]
    word = [1e-9, 11e-9]
    assert np.allclose(logic.word_delays(rising, word, 5e-9), [1e-9, 1e-9])
    with pytest.raises(SimulationError):
        logic.word_delays(falling, word, 5e-9)


@pytest.mark.parametrize("div, word", [([], [1e-9]), ([0.0], []), ([0.0, np.nan], [1e-9]),
                                       ([10e-9, 0.0], [1e-9]), ([0.0], [np.inf])])
def test_word_delays_refuse_bad_input(div, word):
    with pytest.raises(SimulationError):
        logic.word_delays(div, word, 5e-9)


def test_compile_fails_loudly_on_broken_source(tmp_path, monkeypatch):
    broken = tmp_path / "rtl"
    broken.mkdir()
    for name in logic.SOURCES:
        (broken / name).write_text((logic.RTL / name).read_text())
    (broken / "triangle.sv").write_text("module triangle (input logic clk; endmodule\n")
    monkeypatch.setattr(logic, "RTL", broken)
    with pytest.raises(SimulationError, match="iverilog failed"):
        logic.compile(tmp_path / "build")
    (broken / "triangle.sv").unlink()
    with pytest.raises(SimulationError, match="missing RTL source"):
        logic.compile(tmp_path / "build")


def test_instance_lines(tmp_path):
    model = logic.compile(tmp_path)
    text = logic.instance(model, "div", "rst_n", ["n0", "n1", "n2", "n3"], mode="01", digital_supply="vd")
    assert f'sim_args=["{model.resolve()}"]' in text
    assert "adivctl_mode1 divctl_mode1 divctl_low" in text
    assert "adivctl_mode0 divctl_mode0 divctl_high" in text
    assert "[divctl_clk divctl_rst_n divctl_mode1 divctl_mode0] [divctl_p3 divctl_p2 divctl_p1 divctl_p0]" in text
    assert "xdivctl_buf0 divctl_pa0 0 0 vd vd n0 sky130_fd_sc_hd__buf_2" in text
    assert "xdivctl_buf3 divctl_pa3 0 0 vd vd n3 sky130_fd_sc_hd__buf_2" in text
    for model_name in ("adc_bridge", "dac_bridge", "d_cosim"):
        line = next(line for line in text.splitlines() if model_name in line)
        assert ("delay" in line or "t_rise" in line)
    with pytest.raises(ValueError):
        logic.instance(model, "div", "rst_n", ["n0", "n1", "n2"])
    with pytest.raises(ValueError):
        logic.instance(model, "div", "rst_n", ["n0", "n1", "n2", "n3"], mode="3")
    with pytest.raises(SimulationError):
        logic.instance(tmp_path / "none.vvp", "div", "rst_n", ["n0", "n1", "n2", "n3"])


def test_instance_path_that_ngspice_would_lowercase(tmp_path):
    model = logic.compile(tmp_path / "RunE")
    with pytest.raises(SimulationError, match="lowercase"):
        logic.instance(model, "div", "rst_n", ["n0", "n1", "n2", "n3"])
    text = logic.instance(model, "div", "rst_n", ["n0", "n1", "n2", "n3"], folder=tmp_path / "RunE")
    assert f'sim_args=["{model.name}"]' in text
