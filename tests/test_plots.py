import numpy as np
import pytest

from lysynth import plots
from lysynth.spice import ROOT
from model.plant import PlantError

CASES = ROOT / "tests" / "cases"


def test_phase_noise_at_half_the_carrier():
    # 1e-10 rad^2/Hz single-sided at 2.4 GHz is -103 dBc/Hz there and 6 dB less at 1.2 GHz
    assert plots.phase_noise_dbc(1e-10) == pytest.approx(-103.0103 - 6.0206, abs=1e-3)


def test_plots_from_a_plant(tmp_path):
    (tmp_path / "plant.json").write_text((CASES / "plant_typical.json").read_text())
    plots.main(["--from", str(tmp_path), "--tuning", str(tmp_path / "tuning.png"), "--noise", str(tmp_path / "noise.png")])
    assert (tmp_path / "tuning.png").stat().st_size > 1000
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_plots_without_a_plant_fail(tmp_path):
    with pytest.raises(PlantError):
        plots.main(["--from", str(tmp_path)])
