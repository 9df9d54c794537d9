"""Discrete genetic algorithm"""

import numpy as np
import pytest

from qpll import ga

VALUES = np.linspace(0.0, 3.0, 31)


def bowl(genes):
    x, y = VALUES[genes[0]], VALUES[genes[1]]
    return [(x - 1.7) ** 2 + (y - 0.4) ** 2], 0.0, {}


def constrained(genes):
    # Minimise x + y with x y >= 2: on this grid the optimum is 2.9, at 1.4 and 1.5
    x, y = VALUES[genes[0]], VALUES[genes[1]]
    return [x + y], max(0.0, 2.0 - x * y), {}


def test_finds_known_optimum():
    print("GA on a two-gene bowl")
    settings = ga.Settings(population=20, generations=25, seed=3)
    population, _ = ga.run([31, 31], bowl, settings)
    best = min(population, key=lambda x: x.objectives[0])
    assert best.genes == (17, 4)


def test_reproducible_from_seed():
    settings = ga.Settings(population=12, generations=8, seed=11)
    first, _ = ga.run([31, 31], bowl, settings)
    second, _ = ga.run([31, 31], bowl, settings)
    assert [x.genes for x in first] == [x.genes for x in second]
    other, _ = ga.run([31, 31], bowl, ga.Settings(population=12, generations=8, seed=12))
    assert [x.genes for x in other] != [x.genes for x in first]


def test_constraint_handling():
    settings = ga.Settings(population=30, generations=30, seed=5)
    population, _ = ga.run([31, 31], constrained, settings)
    best = min((x for x in population if x.violation <= 0), key=lambda x: x.objectives[0])
    assert best.objectives[0] == pytest.approx(2.9, abs=1e-9)
    assert VALUES[best.genes[0]] * VALUES[best.genes[1]] >= 2.0


def test_feasible_beats_infeasible_in_order():
    good = ga.Individual((0,), np.array([5.0]), 0.0)
    bad = ga.Individual((1,), np.array([1.0]), 0.3)
    worse = ga.Individual((2,), np.array([0.0]), 0.9)
    assert ga.constrained_order([worse, bad, good]) == [2, 1, 0]
    assert ga.constrained_order([good, bad, worse]) == [0, 1, 2]


def test_nan_objective_raises():
    with pytest.raises(ValueError):
        ga.run([4], lambda genes: ([float("nan")], 0.0, {}), ga.Settings(population=4, generations=1))
    with pytest.raises(ValueError):
        ga.run([], bowl, ga.Settings())
