"""Pareto fronts"""

import numpy as np
import pytest

from qpll import pareto

# Phase noise (dBc/Hz) and power (mW), both minimised
POINTS = np.array([
    [-120.0, 3.0],   # front
    [-118.0, 2.0],   # front
    [-121.5, 4.0],   # front
    [-119.5, 3.1],   # near the front, beaten by the first by 0.5 dB and 0.1 mW
    [-115.0, 3.5],   # far behind
])


def test_front_in_both_orders():
    print("non-dominated set, forward and reversed")
    assert pareto.non_dominated(POINTS).tolist() == [True, True, True, False, False]
    assert pareto.non_dominated(POINTS[::-1]).tolist() == [False, False, True, True, True]


def test_swapped_objective_columns_keep_the_front():
    assert pareto.non_dominated(POINTS[:, ::-1]).tolist() == [True, True, True, False, False]


def test_extended_front_keeps_near_optimal():
    extended = pareto.extended_front(POINTS, [1.0, 0.2])
    assert extended.tolist() == [True, True, True, True, False]
    assert pareto.extended_front(POINTS[::-1], [1.0, 0.2]).tolist() == [False, True, True, True, True]
    # With no tolerance the extended front is the front
    assert pareto.extended_front(POINTS, [0.0, 0.0]).tolist() == pareto.non_dominated(POINTS).tolist()


def test_ranks():
    assert pareto.pareto_ranks(POINTS).tolist() == [0, 0, 0, 1, 2]


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        pareto.non_dominated([[1.0, np.nan]])
    with pytest.raises(ValueError):
        pareto.extended_front(POINTS, [1.0])
    with pytest.raises(ValueError):
        pareto.non_dominated([])
