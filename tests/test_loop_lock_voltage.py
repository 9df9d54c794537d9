"""The loop bench's lock voltage on the fitted tuning curve."""

import pytest

from test_detector_drivers import load_loop_bench

TARGET_HZ = 4.8e9


def fit_through(slope_hz_per_v: float, curvature_hz_per_v3: float, middle_hz: float) -> dict:
    """A tuning fit whose integral cubic is slope * x - curvature * x^3 about the middle of vint, vfine flat."""
    return {"middle": middle_hz, "integral": [-curvature_hz_per_v3, 0.0, slope_hz_per_v, 0.0],
            "fine": [0.0, 0.0, 0.0, 0.0], "residual_hz": 0.0}


def test_monotone_curve_gives_the_linear_answer():
    loop = load_loop_bench()
    fit = fit_through(200e6, 0.0, 4.78e9)
    vint = loop.fitted_lock_voltage(fit, 0.6)
    print(f"linear curve of 200 MHz/V, 20 MHz below the target at 0.6 V: {vint:.5f} V", flush=True)
    assert vint == pytest.approx(0.7, abs=1e-5)


def test_curve_that_turns_over_takes_the_crossing_nearest_the_middle():
    loop = load_loop_bench()
    # Peaks at x = sqrt(200e6 / (3 * 1.6e9)) = 0.204 V above the middle and falls back through the target
    # between 0.75 and 0.9 V, as the cubic does above the varactor's steep part at ss and -40 C
    fit = fit_through(200e6, 1.6e9, 4.78e9)
    misses = [loop.fitted_frequency(fit, v, 0.6) - TARGET_HZ for v in loop.FIT_VINT]
    print("misses at the tuning points (MHz): " + ", ".join(f"{m / 1e6:.2f}" for m in misses), flush=True)
    assert misses[3] > 0 > misses[4]
    vint = loop.fitted_lock_voltage(fit, 0.6)
    print(f"rising crossing: {vint:.5f} V", flush=True)
    assert 0.6 < vint < 0.75
    assert loop.fitted_frequency(fit, vint, 0.6) == pytest.approx(TARGET_HZ, abs=1e3)


def test_curve_that_never_reaches_the_target_fails():
    loop = load_loop_bench()
    fit = fit_through(20e6, 0.0, 4.70e9)
    print("curve from 4.694 to 4.706 GHz", flush=True)
    with pytest.raises(ValueError, match="does not rise through"):
        loop.fitted_lock_voltage(fit, 0.6)


def test_falling_curve_fails():
    loop = load_loop_bench()
    fit = fit_through(-200e6, 0.0, 4.80e9)
    print("curve falling 200 MHz/V through the target at the middle", flush=True)
    with pytest.raises(ValueError, match="does not rise through"):
        loop.fitted_lock_voltage(fit, 0.6)
