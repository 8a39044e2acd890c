import numpy as np
import pytest

from lysynth import divider
from lysynth.divider import capture_edges, hand_back_margins, modulus_margins
from lysynth.measure import MeasureError

PERIOD = 1e-9
STEP = 1e-12


def square(time, edges, low, high):
    """A waveform that toggles at each edge, starting low, with 5 ps ramps."""
    wave = np.full_like(time, low)
    for index, edge in enumerate(edges):
        level = high if index % 2 == 0 else low
        ramp = np.clip((time - edge) / 5e-12 + 0.5, 0, 1)
        wave = np.where(time >= edge - 2.5e-12, wave * (1 - ramp) + level * ramp, wave)
    return wave


def divide_by_two(cycles=20, lag=0.1e-9):
    """A clock rising at whole periods and an output that rises lag after every odd edge and falls
    lag after every even one."""
    time = np.arange(0, cycles * PERIOD, STEP)
    clock = np.sin(2 * np.pi * time / PERIOD - np.pi / 2 + 1e-6)
    output_edges = [k * PERIOD + lag for k in range(1, cycles)]
    return time, clock, square(time, output_edges, -0.2, 0.2)


def test_captures_are_the_edges_with_the_output_high():
    time, clock, output = divide_by_two()
    captures = capture_edges(time, clock, output, 0.0, 0.0)
    # the clock is -cos, so it rises a quarter period after each whole period, and the output is
    # high at the falling edge before every even rising edge from the second on
    expected = (np.arange(2, 20, 2) + 0.25) * PERIOD
    assert captures == pytest.approx(expected, abs=2e-12)


def test_captures_follow_the_output_not_the_clock_polarity():
    time, clock, output = divide_by_two()
    swapped = capture_edges(time, -clock, output, 0.0, 0.0)
    straight = capture_edges(time, clock, output, 0.0, 0.0)
    assert straight.size == 9 and swapped.size == 10
    assert np.all(np.abs(swapped[:, None] - straight[None, :]) > 0.4 * PERIOD)


def test_margin_takes_the_nearer_capture_edge():
    captures = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9
    margins = modulus_margins(captures, [2.2e-9, 4.9e-9, 5.05e-9, 6.5e-9], 1e-9, 7e-9)
    assert margins == pytest.approx([0.8e-9, 0.1e-9, 0.05e-9, 0.5e-9])


def test_margin_leaves_out_edges_outside_the_window():
    captures = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9
    margins = modulus_margins(captures, [1.01e-9, 4.0e-9], 2e-9, 7e-9)
    assert margins == pytest.approx([1e-9])


def test_margin_needs_edges_and_captures_on_both_sides():
    captures = np.array([1.0, 3.0, 5.0]) * 1e-9
    with pytest.raises(MeasureError):
        modulus_margins(captures, [2.0e-9], 2.5e-9, 4e-9)
    with pytest.raises(MeasureError):
        modulus_margins(captures, [0.5e-9, 2e-9], 0, 4e-9)
    with pytest.raises(MeasureError):
        modulus_margins(captures[::-1], [2e-9], 0, 4e-9)
    with pytest.raises(MeasureError):
        modulus_margins([np.nan, 3e-9], [2e-9], 0, 4e-9)


def write_table(path, margins, supply=1.8, cycles=24, after=False):
    """A hand-back file whose modulus edges lie the given margins before every other capture edge of
    each cell, or after it."""
    time = np.arange(0, cycles * PERIOD, STEP)
    columns = {"time": time}
    for cell, margin in margins.items():
        differential = cell in divider.DIFFERENTIAL
        low, high = (-0.3, 0.3) if differential else (0.0, supply)
        clock = np.sin(2 * np.pi * time / PERIOD - np.pi / 2 + 1e-6)
        clock = clock * 0.3 if differential else (clock + 1) * supply / 2
        output = square(time, [k * PERIOD + 0.1e-9 for k in range(1, cycles)], low, high)
        captures = (np.arange(2, cycles, 2) + 0.25) * PERIOD
        edges = captures[1::2] + margin if after else captures[1::2] - margin
        columns[f"{cell}_clock"], columns[f"{cell}_out"] = clock, output
        columns[f"{cell}_mod"] = square(time, edges, low, high)
    names = ["time", *divider.hand_back_names()]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


def test_hand_back_margins_known(tmp_path):
    path = write_table(tmp_path / "handback.txt", {"cell1": 150e-12, "cell2": 60e-12, "cell3": 400e-12})
    margins = hand_back_margins(path, 1.8, 2e-9, 22e-9)
    assert margins["cell1"] == pytest.approx(150e-12, abs=2e-12)
    assert margins["cell2"] == pytest.approx(60e-12, abs=2e-12)
    assert margins["cell3"] == pytest.approx(400e-12, abs=2e-12)


def test_hand_back_margins_other_order(tmp_path):
    path = write_table(tmp_path / "handback.txt", {"cell1": 60e-12, "cell2": 400e-12, "cell3": 150e-12})
    margins = hand_back_margins(path, 1.8, 2e-9, 22e-9)
    assert min(margins, key=margins.get) == "cell1"
    assert margins["cell3"] == pytest.approx(150e-12, abs=2e-12)


def test_hand_back_margins_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        hand_back_margins(tmp_path / "handback.txt", 1.8, 2e-9, 22e-9)
    path = write_table(tmp_path / "handback.txt", {"cell1": 150e-12, "cell2": 60e-12, "cell3": 400e-12})
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("cell2_mod", "cell2_modulus")] + lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        hand_back_margins(path, 1.8, 2e-9, 22e-9)


def test_hand_back_margins_need_a_moving_modulus(tmp_path):
    path = write_table(tmp_path / "handback.txt", {"cell1": 150e-12, "cell2": 60e-12, "cell3": 400e-12})
    data = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0]
    data[:, 1 + divider.hand_back_names().index("cell3_mod")] = 0.0
    np.savetxt(path, data, header=header, comments="")
    with pytest.raises(MeasureError):
        hand_back_margins(path, 1.8, 2e-9, 22e-9)


def test_hand_back_margins_after_the_capture_edge(tmp_path):
    path = write_table(tmp_path / "handback.txt", {"cell1": 150e-12, "cell2": 60e-12, "cell3": 400e-12}, after=True)
    margins = hand_back_margins(path, 1.8, 2e-9, 22e-9)
    assert margins["cell1"] == pytest.approx(150e-12, abs=2e-12)
    assert margins["cell2"] == pytest.approx(60e-12, abs=2e-12)
    assert margins["cell3"] == pytest.approx(400e-12, abs=2e-12)
