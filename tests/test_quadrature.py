"""Known-answer tests of the quadrature spacing."""

import numpy as np
import pytest

from qpll.quadrature import spacing_error_deg, spacing_errors_deg

PERIOD = 1 / 2.4e9
CYCLES = 8


def edges(offsets_deg, cycles=CYCLES):
    """Rising edges of four phases with the given offsets from ck0, in degrees."""
    base = np.arange(cycles) * PERIOD + 1e-9
    return [base + PERIOD * offset / 360.0 for offset in offsets_deg]


def test_equal_spacing_gives_zero():
    print("equal spacing")
    assert spacing_error_deg(*edges([0, 90, 180, 270])) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("phase", [1, 2, 3])
def test_one_degree_shift_gives_one(phase):
    print(f"phase {phase} one degree late")
    offsets = [0, 90, 180, 270]
    offsets[phase] += 1.0
    errors = spacing_errors_deg(*edges(offsets))
    assert spacing_error_deg(*edges(offsets)) == pytest.approx(1.0, abs=1e-6)
    assert errors[phase - 1] == pytest.approx(1.0, abs=1e-6)
    assert errors[phase] == pytest.approx(-1.0, abs=1e-6)


def test_worst_is_picked_in_either_order():
    print("unequal errors in both orders")
    assert spacing_error_deg(*edges([0, 92, 180, 271])) == pytest.approx(2.0, abs=1e-6)
    assert spacing_error_deg(*edges([0, 91, 180, 272])) == pytest.approx(2.0, abs=1e-6)


def test_early_phase_gives_negative_error():
    print("ck90 early")
    errors = spacing_errors_deg(*edges([0, 87, 180, 270]))
    assert errors[0] == pytest.approx(-3.0, abs=1e-6)
    assert errors[1] == pytest.approx(3.0, abs=1e-6)


def test_degrees_follow_the_measured_period():
    print("1.2 GHz clock")
    base = np.arange(CYCLES) * 2 * PERIOD
    phases = [base + 2 * PERIOD * offset / 360.0 for offset in (0, 95, 180, 270)]
    assert spacing_error_deg(*phases) == pytest.approx(5.0, abs=1e-6)


def test_swapped_phases_raise():
    print("ck90 and ck270 swapped")
    ck0, ck90, ck180, ck270 = edges([0, 90, 180, 270])
    with pytest.raises(ValueError, match="out of order"):
        spacing_error_deg(ck0, ck270, ck180, ck90)


def test_swapped_neighbours_raise():
    print("ck90 and ck180 swapped")
    ck0, ck90, ck180, ck270 = edges([0, 90, 180, 270])
    with pytest.raises(ValueError, match="out of order"):
        spacing_error_deg(ck0, ck180, ck90, ck270)


def test_missing_phase_raises():
    print("ck180 has no edges")
    ck0, ck90, _, ck270 = edges([0, 90, 180, 270])
    with pytest.raises(ValueError):
        spacing_error_deg(ck0, ck90, [], ck270)


def test_single_reference_edge_raises():
    print("ck0 has one edge")
    ck0, ck90, ck180, ck270 = edges([0, 90, 180, 270])
    with pytest.raises(ValueError):
        spacing_error_deg(ck0[:1], ck90, ck180, ck270)


def test_edges_missing_after_the_first_cycle_raise():
    print("ck270 stops after ck0's first edge")
    ck0, ck90, ck180, ck270 = edges([0, 90, 180, 270])
    late = ck270[:1] - PERIOD
    with pytest.raises(ValueError):
        spacing_error_deg(ck0, ck90, ck180, late)


def test_garbled_times_raise():
    print("edge times not increasing")
    ck0, ck90, ck180, ck270 = edges([0, 90, 180, 270])
    with pytest.raises(ValueError):
        spacing_error_deg(ck0[::-1], ck90, ck180, ck270)
    with pytest.raises(ValueError):
        spacing_error_deg(ck0, np.full(CYCLES, np.nan), ck180, ck270)
