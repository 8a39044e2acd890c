from pathlib import Path

import pytest

from lysynth import divider, vco
from lysynth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NETS = ["clk", "div", "in", "vdd_mmd", "xmmd.mid", "xmmd.x1.foot", "xmmd.x2.foot"]


def devices():
    cells = vco.subcircuits((CASES / "divider_stress_cells.spice").read_text(), "cells")
    return divider.divider_devices((CASES / "divider_stress_deck.spice").read_text(), cells)


def table(tmp_path, change=None):
    """The stress table of tests/cases, with one sample of one net changed."""
    lines = (CASES / "divider_stress.txt").read_text().splitlines()
    if change:
        row, column, value = change
        fields = lines[row + 1].split()
        fields[column + 1] = f"{value:.6e}"
        lines[row + 1] = " ".join(fields)
    path = tmp_path / "stress.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_devices_are_every_mosfet_under_the_divider():
    found = {name: terminals for name, _, terminals in devices()}
    assert sorted(found) == sorted(f"xmmd.{cell}.{device}" for cell in ("x1", "x2") for device in ("xp", "xn", "xf"))
    assert found["xmmd.x1.xn"] == {"d": "xmmd.mid", "g": "in", "s": "xmmd.x1.foot", "b": "0"}
    assert found["xmmd.x2.xp"] == {"d": "div", "g": "xmmd.mid", "s": "vdd_mmd", "b": "vdd_mmd"}
    assert divider.stress_nets(devices()) == NETS


def test_control_writes_every_net_once():
    lines = divider.stress_control(NETS).splitlines()
    assert lines[0] == "let net0 = v(clk)"
    assert lines[4] == "let net4 = v(xmmd.mid)"
    assert lines[-1] == "wrdata stress.txt " + " ".join(f"net{index}" for index in range(len(NETS)))


def test_known_worst_inside_the_window(tmp_path):
    path = table(tmp_path)
    volts, device, pair = divider.window_stress(path, devices(), NETS, 1e-9, 4e-9)
    assert (volts, device, pair) == (pytest.approx(2.3), "xmmd.x1.xn", "g-s")

    # the spikes at 0 and 5 ns lie outside the cycles
    assert divider.window_stress(path, devices(), NETS, 0.0, 4e-9)[:2] == (pytest.approx(2.8), "xmmd.x2.xn")


def test_worst_follows_the_larger_in_either_order(tmp_path):
    path = table(tmp_path, (3, 6, -1.2))
    for order in (devices(), devices()[::-1]):
        assert divider.window_stress(path, order, NETS, 1e-9, 4e-9) == (pytest.approx(2.4), "xmmd.x2.xn", "g-s")
    path = table(tmp_path, (3, 6, -0.4))
    for order in (devices(), devices()[::-1]):
        assert divider.window_stress(path, order, NETS, 1e-9, 4e-9) == (pytest.approx(2.3), "xmmd.x1.xn", "g-s")


def test_missing_or_garbled_net_fails(tmp_path):
    path = table(tmp_path)
    with pytest.raises(MeasureError):
        divider.window_stress(path, devices(), NETS + ["xmmd.x3.foot"], 1e-9, 4e-9)
    with pytest.raises(MeasureError):
        divider.window_stress(table(tmp_path, (2, 5, float("nan"))), devices(), NETS, 1e-9, 4e-9)
    with pytest.raises(MeasureError):
        divider.window_stress(path, devices(), NETS, 4.5e-9, 4.9e-9)
    with pytest.raises(MeasureError):
        divider.window_stress(tmp_path / "none.txt", devices(), NETS, 1e-9, 4e-9)
