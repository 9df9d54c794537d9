"""Drift measurement tests"""

import math

import pytest

from qpll import drift


def line(slope, offset):
    """An oscillator that is linear in vint, counting its calls."""
    calls = []

    def measure(vint):
        calls.append(vint)
        return offset + slope * vint
    return measure, calls


def banded(step, bottom):
    return lambda band: bottom + step * band


# Control voltage estimate
def test_estimate_interpolates_inside():
    points = {0.4: 4.70e9, 0.6: 4.76e9, 0.8: 4.86e9}
    assert drift.estimate_vint(points, 4.81e9, 1e8) == pytest.approx(0.7)
    assert drift.estimate_vint(points, 4.73e9, 1e8) == pytest.approx(0.5)


def test_estimate_extrapolates_from_the_end_points():
    points = {0.3: 4.60e9, 0.6: 4.66e9, 0.9: 4.72e9}
    assert drift.estimate_vint(points, 4.78e9, 1e8) == pytest.approx(1.2)
    assert drift.estimate_vint(points, 4.57e9, 1e8) == pytest.approx(0.15)


def test_estimate_from_one_point_uses_the_gain_guess():
    assert drift.estimate_vint({0.6: 4.78e9}, 4.8e9, 2e8) == pytest.approx(0.7)
    assert drift.estimate_vint({0.6: 4.82e9}, 4.8e9, 2e8) == pytest.approx(0.5)


@pytest.mark.parametrize("points", [{}, {0.3: 4.8e9, 0.6: 4.7e9}, {0.3: math.nan, 0.6: 4.7e9}])
def test_estimate_rejects_garbled_points(points):
    with pytest.raises(ValueError):
        drift.estimate_vint(points, 4.8e9, 1e8)


# Frequency at a control voltage
def test_frequency_at_inside_and_outside():
    points = {0.3: 4.70e9, 0.6: 4.76e9}
    assert drift.frequency_at(points, 0.45) == pytest.approx(4.73e9)
    assert drift.frequency_at(points, 0.9) == pytest.approx(4.82e9)
    with pytest.raises(ValueError):
        drift.frequency_at({0.3: 4.7e9}, 0.45)


# Secant search in vint
def test_solve_finds_a_linear_target_in_few_runs():
    measure, calls = line(150e6, 4.7e9)
    vint, inside, points = drift.solve_vint(measure, 4.8e9)
    assert vint == pytest.approx(2 / 3, abs=1e-6)
    assert inside
    assert len(calls) <= 3


def test_solve_follows_a_curved_response():
    def measure(vint):
        return 4.7e9 + 2e8 * math.tanh(3 * (vint - 0.6))
    vint, inside, _ = drift.solve_vint(measure, 4.75e9)
    assert measure(vint) == pytest.approx(4.75e9, abs=1e6)
    assert inside


def test_solve_extrapolates_beyond_the_top():
    measure, _ = line(100e6, 4.6e9)
    vint, inside, points = drift.solve_vint(measure, 4.8e9)
    assert vint == pytest.approx(2.0)
    assert not inside
    assert 0.9 in points


def test_solve_extrapolates_below_the_bottom():
    measure, _ = line(100e6, 4.8e9)
    vint, inside, points = drift.solve_vint(measure, 4.86e9)
    assert vint == pytest.approx(0.6)
    assert inside
    vint, inside, points = drift.solve_vint(measure, 4.79e9)
    assert vint == pytest.approx(-0.1)
    assert not inside
    assert 0.3 in points


def test_solve_reuses_known_points():
    measure, calls = line(150e6, 4.7e9)
    known = {vint: measure(vint) for vint in (0.6, 0.666, 0.7)}
    calls.clear()
    vint, _, _ = drift.solve_vint(measure, 4.8e9, known=known)
    assert vint == pytest.approx(2 / 3, abs=1e-6)
    assert calls == []


# Band search
@pytest.mark.parametrize("bottom, expected", [(4.45e9, 8), (4.43e9, 8), (4.41e9, 9), (4.60e9, 4)])
def test_search_picks_the_nearest_band(bottom, expected):
    measure = banded(45e6, bottom)
    band, seen = drift.search_band(measure)
    assert band == expected
    assert abs(measure(band) - 4.8e9) <= 22.5e6
    assert len(seen) <= 5


def test_search_picks_the_nearer_of_two_unequal_bands_either_way():
    frequencies = {6: 4.70e9, 7: 4.79e9, 8: 4.83e9, 9: 4.90e9}
    band, _ = drift.search_band(lambda b: frequencies.get(b, 4.45e9 + 45e6 * b), start=6)
    assert band == 7
    frequencies = {6: 4.70e9, 7: 4.77e9, 8: 4.81e9, 9: 4.90e9}
    band, _ = drift.search_band(lambda b: frequencies.get(b, 4.45e9 + 45e6 * b), start=6)
    assert band == 8


def test_search_stops_at_the_ends():
    assert drift.search_band(banded(10e6, 4.5e9))[0] == 15
    assert drift.search_band(banded(10e6, 4.9e9))[0] == 0


def test_search_rejects_a_falling_band_code():
    with pytest.raises(ValueError):
        drift.search_band(banded(-45e6, 5.1e9))


# Window margin and drift
def test_margin_takes_the_nearest_edge():
    assert drift.window_margin_mv([0.6, 0.5, 0.8]) == pytest.approx(50)
    assert drift.window_margin_mv([0.8, 0.4]) == pytest.approx(50)
    assert drift.window_margin_mv([0.6, 0.38]) == pytest.approx(30)
    assert drift.window_margin_mv([0.38, 0.6]) == pytest.approx(30)


def test_margin_is_negative_outside():
    assert drift.window_margin_mv([0.6, 0.95]) == pytest.approx(-100)
    assert drift.window_margin_mv([0.25, 0.6]) == pytest.approx(-100)


@pytest.mark.parametrize("values", [[], [0.6, math.nan], ["x"]])
def test_margin_rejects_garbled_values(values):
    with pytest.raises(ValueError):
        drift.window_margin_mv(values)


def test_drift_sign_and_scale():
    assert drift.drift_per_degree(4.7e9, 4.8e9, 125, -40) == pytest.approx(-100e6 / 165)
    assert drift.drift_per_degree(4.9e9, 4.8e9, 125, -40) == pytest.approx(100e6 / 165)
    with pytest.raises(ValueError):
        drift.drift_per_degree(4.7e9, 4.8e9, -40, 125)
    with pytest.raises(ValueError):
        drift.drift_per_degree(math.nan, 4.8e9, 125, -40)
