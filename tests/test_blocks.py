import math

import pytest

from lysynth import blocks
from lysynth.spice import SimulationError


@pytest.mark.parametrize("jitters, end", [({"low": 1.52, "high": 1.41}, "low"), ({"low": 1.41, "high": 1.52}, "high")])
def test_worst_end_in_both_orders(jitters, end):
    assert blocks.worst_end(jitters) == (end, 1.52)


@pytest.mark.parametrize("jitters", [{}, {"low": math.nan, "high": 1.0}, {"low": 1.0, "high": None},
                                     {"low": -0.1, "high": 1.0}, {"low": math.inf, "high": 1.0}])
def test_worst_end_of_garbled_jitters_fails(jitters):
    with pytest.raises(SimulationError):
        blocks.worst_end(jitters)
