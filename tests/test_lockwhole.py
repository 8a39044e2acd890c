import tomllib

import pytest

from lysynth import lockwhole

DESIGN = {"library": {"cells": ["vco"]},
          "bench": [{"name": "loop", "cell": ["vco"], "command": "python3 -m lysynth loop", "minutes": 45},
                    {"name": "vco", "cell": ["vco"], "command": "python3 -m lysynth vco", "minutes": 10}],
          "spec": [{"name": "loop_count", "figure": "loop.count_errors", "max": 0},
                   {"name": "loop_correction", "figure": "loop.right_sign", "min": 1}]}
LIMITS = {"kind": "models", "kit": "sky130", "corner": [{"name": "tt", "process": "tt"}, {"name": "slow", "process": "ss"}],
          "spec": [{"name": name, "figure": f"loop.{name}", "max": 1} for name in lockwhole.ROWS if name != "loop_count"]
          + [{"name": "model_agreement", "figure": "loop.model_error_pct", "max": 20}]}


def test_whole_run_with_its_own_rows_alone():
    text = lockwhole.configuration(DESIGN, LIMITS)
    parsed = tomllib.loads(text)
    assert [bench["name"] for bench in parsed["bench"]] == ["loop"]
    assert parsed["bench"][0]["command"] == "python3 -m lysynth loop --whole"
    assert parsed["bench"][0]["minutes"] == lockwhole.MINUTES
    assert [row["name"] for row in parsed["spec"]] == list(lockwhole.ROWS)
    assert [corner["name"] for corner in parsed["corner"]] == ["tt", "slow"]


@pytest.mark.parametrize("design, limits", [
    ({"bench": []}, LIMITS),
    (DESIGN, dict(LIMITS, corner=[])),
    ({**DESIGN, "spec": []}, LIMITS),
])
def test_missing_bench_row_or_corner_fails(design, limits):
    with pytest.raises(SystemExit):
        lockwhole.configuration(design, limits)
