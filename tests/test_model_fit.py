"""Model bench knee fit tests"""

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "benches"))

from model_bench import KNEE_GRID, KNEE_START, V_LOW, V_MID, fit_knee, fold, minimum  # noqa: E402

R_OUT = {0: 2.0e8, 1: 5.0e7}
TOP = {0: 10.0e-6, 1: 40.0e-6}


def sweeps(knees, order):
    """Array sweeps that follow the model's own fold exactly."""
    result = {}
    for range_bit, knee in knees.items():
        grid = [KNEE_START + KNEE_GRID * index for index in range(int(round((V_LOW - KNEE_START) / KNEE_GRID)) + 1)]
        rows = [(vout, (TOP[range_bit] + (vout - V_MID) / R_OUT[range_bit]) * fold(vout / knee, order))
                for vout in grid]
        result[range_bit] = rows + [(V_MID, TOP[range_bit])]
    return result


# Known answers
def test_minimum_finds_vertex():
    assert minimum(lambda x: (x - 0.37) ** 2, 0.0, 1.0) == pytest.approx(0.37, abs=1e-5)


def test_fold_is_continuous_at_the_origin():
    assert fold(1e-3, 1.5) == pytest.approx(1e-3)
    assert fold(1.0001e-3, 1.5) == pytest.approx(1.0001e-3, rel=1e-6)
    assert fold(-0.2, 1.5) == -0.2


def test_fold_reaches_one_above_the_knee():
    assert fold(0.55 / 0.12, 1.2) == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("knees, order", [({0: 0.118, 1: 0.118}, 1.23), ({0: 0.11, 1: 0.125}, 2.4)])
def test_fit_recovers_the_fold(knees, order):
    fitted_knees, fitted_order = fit_knee(sweeps(knees, order), R_OUT)
    assert fitted_order == pytest.approx(order, abs=0.01)
    for range_bit, knee in knees.items():
        assert fitted_knees[range_bit] == pytest.approx(knee, abs=5e-4)
