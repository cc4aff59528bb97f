"""model_error_pct of the lane bench: the worst sub-eye of |model - transistors| / transistors."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402


def test_known_answer():
    # sub-eye 1: |66 - 60| / 60 = 10 %; sub-eye 0: 2.5 %; sub-eye 2: 1.25 %
    assert lane.model_error_pct([0.082, 0.066, 0.081], [0.080, 0.060, 0.080]) == pytest.approx(10.0)


def test_worst_in_both_orders():
    # the larger error picked whichever sub-eye holds it, high or low
    a = lane.model_error_pct([0.090, 0.060, 0.080], [0.080, 0.060, 0.080])   # 12.5 % on sub-eye 0
    b = lane.model_error_pct([0.080, 0.060, 0.070], [0.080, 0.060, 0.080])   # 12.5 % on sub-eye 2
    assert a == pytest.approx(12.5) and b == pytest.approx(12.5)
    # relative to the transistor figure, not the model's: a factor of 2 shows as 100 %, not 50 %
    assert lane.model_error_pct([0.160, 0.060, 0.080], [0.080, 0.060, 0.080]) == pytest.approx(100.0)


def test_closed_transistor_eye_has_no_value():
    assert lane.model_error_pct([0.05, 0.05, 0.05], [0.08, -0.01, 0.08]) is None


@pytest.mark.parametrize("model_v, lane_v", [([0.1, 0.1], [0.1, 0.1, 0.1]),
                                             ([0.1, float("nan"), 0.1], [0.1, 0.1, 0.1]),
                                             ([0.1, 0.1, 0.1], [0.1, 0.1])])
def test_garbled_input_fails(model_v, lane_v):
    with pytest.raises(ValueError):
        lane.model_error_pct(model_v, lane_v)
