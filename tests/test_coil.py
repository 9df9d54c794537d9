"""Coil model"""

import math

import pytest

from qpll import coil


def test_wheeler_square_known_answer():
    # Square spiral, n = 2, d_out = 200 um, d_in = 100 um, with K1 = 2.34 and K2 = 2.75 from
    # Simple Accurate Expressions for Planar Spiral Inductances, Section II:
    # d_avg = 150 um, rho = 1/3, L = 2.34 mu0 4 150e-6 / (1 + 2.75/3) = 0.9206 nH
    print("modified Wheeler, square spiral")
    value = coil.wheeler_inductance(2, 200e-6, 100e-6, "square")
    assert value == pytest.approx(0.9206e-9, rel=1e-3)


def test_wheeler_coefficients_typed_in():
    assert coil.WHEELER["square"] == (2.34, 2.75)
    assert coil.WHEELER["hexagonal"] == (2.33, 3.82)
    assert coil.WHEELER["octagonal"] == (2.25, 3.55)


def test_inductance_scales_with_turns_squared():
    # Same d_avg and fill factor, twice the turns, four times the inductance
    one = coil.wheeler_inductance(1, 200e-6, 100e-6)
    two = coil.wheeler_inductance(2, 200e-6, 100e-6)
    assert two / one == pytest.approx(4.0)


def test_q_to_series_resistance():
    # 1 nH at 4.8 GHz with Q 10 is 3.016 ohm; half or double must fail
    resistance = coil.series_resistance(1e-9, 10.0, 4.8e9)
    assert resistance == pytest.approx(2 * math.pi * 4.8e9 * 1e-9 / 10, rel=1e-9)
    assert resistance == pytest.approx(3.016, rel=1e-3)
    assert 2 * math.pi * 4.8e9 * 1e-9 / resistance == pytest.approx(10.0)


def test_double_pi_shunts_scale_with_area():
    small = coil.Coil(2, 150e-6, 8e-6, 2e-6)
    wide = coil.Coil(2, 150e-6, 8e-6, 2e-6)
    wide.width = 16e-6
    assert wide.track_area > small.track_area
    assert small.oxide_capacitance == pytest.approx(coil.OXIDE_C_PER_AREA * small.track_area / 4)
    assert small.substrate_resistance * small.substrate_capacitance == pytest.approx(
        coil.SILICON_PERMITTIVITY * coil.EPS0 * coil.SUBSTRATE_RESISTIVITY)


@pytest.mark.parametrize("args", [(2, 100e-6, 150e-6), (0, 200e-6, 100e-6), (2, float("nan"), 100e-6)])
def test_garbled_geometry_raises(args):
    with pytest.raises(ValueError):
        coil.wheeler_inductance(*args)


def test_coil_without_hole_raises():
    with pytest.raises(ValueError):
        coil.Coil(3, 60e-6, 10e-6, 2e-6).inductance
    with pytest.raises(ValueError):
        coil.series_resistance(1e-9, 0.0)
