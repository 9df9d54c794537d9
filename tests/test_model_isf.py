"""Impulse sensitivity and phase noise tests"""

import math

import numpy as np
import pytest

from qpll.model import isf

PERIOD = 1 / 4.8e9
Q_MAX = 1e-12


def synthetic_runs(gamma, charge, settle_ratio=0.0, count=24, sign=1.0):
    """Reference and kicked zero crossings of a 4.8 GHz tank whose differential voltage is A cos(phase), kicked
    at isf.kick_times; each kick moves the phase by gamma(phase) charge / Q_MAX, part of it arriving over the
    following cycles with the given ratio per half cycle."""
    kicks = isf.kick_times(PERIOD, count=count)
    start = kicks[0] - 8 * PERIOD
    stop = kicks[-1] + (isf.KICK_SPACING_CYCLES + 1) * PERIOD
    reference = start + np.arange(int((stop - start) / (PERIOD / 2))) * PERIOD / 2
    rising = reference[::2]
    phases = isf.kick_phases(rising, kicks, PERIOD)
    steps = sign * gamma(phases) * charge / Q_MAX
    shift = np.zeros_like(reference)
    for kick, step in zip(kicks, steps):
        after = reference > kick
        half_cycles = np.floor((reference[after] - kick) / (PERIOD / 2))
        shift[after] += step * (1 - 0.6 * settle_ratio ** half_cycles)
    kicked = reference - shift / (2 * np.pi) * PERIOD
    return reference, kicked, rising, kicks, phases, steps


def extracted(gamma, charge, **options):
    reference, kicked, rising, kicks, _, _ = synthetic_runs(gamma, charge, **options)
    phases, values = isf.impulse_sensitivity(reference, kicked, rising, kicks, np.full(kicks.size, charge), Q_MAX,
                                             PERIOD)
    return phases, values, isf.fit_isf(phases, values)


def test_sine_isf_comes_back_with_its_amplitude_and_phase():
    print("extracting Gamma = 1.2 sin(phase + 0.7) from synthetic crossings")
    _, _, fit = extracted(lambda phase: 1.2 * np.sin(phase + 0.7), 10e-15)
    amplitude, angle = fit.harmonic(1)
    assert amplitude == pytest.approx(1.2, rel=1e-3)
    assert angle == pytest.approx(np.pi / 2 - 0.7, abs=1e-3)
    assert abs(fit.dc) < 1e-3
    assert fit.rms == pytest.approx(1.2 / math.sqrt(2), rel=1e-3)


def test_ideal_tank_gives_minus_sine():
    print("a kick into an ideal tank: Gamma = -sin(phase) with the voltage A cos(phase)")
    _, values, fit = extracted(lambda phase: -np.sin(phase), 10e-15)
    assert fit(np.array([np.pi / 2]))[0] == pytest.approx(-1, abs=1e-3)
    assert fit(np.array([3 * np.pi / 2]))[0] == pytest.approx(1, abs=1e-3)


def test_settling_shift_is_extrapolated():
    print("shift that settles over the cycles after each kick")
    _, _, fit = extracted(lambda phase: 0.9 * np.cos(phase) + 0.1, 10e-15, settle_ratio=0.6)
    assert fit.harmonic(1)[0] == pytest.approx(0.9, rel=1e-2)
    assert fit.dc == pytest.approx(0.1, abs=1e-2)


def test_kick_charge_does_not_change_gamma():
    print("twice the kick charge, the same Gamma")
    gamma = lambda phase: np.sin(phase + 0.3) + 0.2 * np.cos(2 * phase)  # noqa: E731
    _, single, _ = extracted(gamma, 5e-15)
    _, double, _ = extracted(gamma, 10e-15)
    np.testing.assert_allclose(single, double, rtol=1e-6, atol=1e-9)


def test_swapped_shift_swaps_gamma():
    print("a kick that delays the crossings gives the opposite Gamma")
    gamma = lambda phase: np.sin(phase + 0.3)  # noqa: E731
    _, forward, fit = extracted(gamma, 10e-15)
    _, backward, swapped = extracted(gamma, 10e-15, sign=-1.0)
    np.testing.assert_allclose(backward, -forward, atol=1e-9)
    assert swapped.harmonic(1)[1] == pytest.approx(np.angle(-np.exp(1j * fit.harmonic(1)[1])), abs=1e-6)


def test_crossings_earlier_mean_phase_advance():
    print("crossings 1 ps earlier after a kick: a positive phase step")
    reference = np.arange(200) * PERIOD / 2
    kicked = reference - np.where(reference > 20 * PERIOD, 1e-12, 0.0)
    steps = isf.phase_steps(reference, kicked, np.array([20 * PERIOD]), PERIOD)
    assert steps[0] == pytest.approx(2 * np.pi * 1e-12 / PERIOD, rel=1e-9)


def test_missing_crossings_raise():
    print("a kicked run without crossings near the reference's")
    reference = np.arange(100) * PERIOD / 2
    with pytest.raises(isf.IsfError):
        isf.crossing_offsets(reference, reference + PERIOD / 3, PERIOD)
    with pytest.raises(isf.IsfError):
        isf.phase_steps(reference[:10], reference[:10], np.array([2 * PERIOD, 2.5 * PERIOD]), PERIOD)
    with pytest.raises(isf.IsfError):
        isf.fit_isf(np.linspace(0, 6, 5), np.zeros(5))


def test_phase_noise_of_a_flat_current():
    print("Hajimiri and Lee section IV for a flat noise current and Gamma = sin")
    count = 64
    phases = 2 * np.pi * np.arange(count) / count
    noise = 4e-22
    offsets = np.array([1e6, 10e6])
    psd = isf.phase_noise_psd(offsets, np.sin(phases), np.full((1, count), noise), None, Q_MAX)
    # Gamma_rms^2 = 1/2: S_phi = 0.5 * 4e-22 / (1e-12 * 2 pi 1e6)^2 = 5.066e-12 rad^2/Hz, -116.0 dBc/Hz
    assert psd[0] == pytest.approx(5.0661e-12, rel=1e-4)
    assert isf.dbc_per_hz(psd[0]) == pytest.approx(-115.96, abs=0.01)
    assert psd[1] == pytest.approx(psd[0] / 100, rel=1e-12)


def test_white_noise_where_gamma_is_zero_does_not_count():
    print("noise only where Gamma vanishes")
    count = 64
    phases = 2 * np.pi * np.arange(count) / count
    gamma = np.sin(phases)
    noise = np.where(np.abs(gamma) < 1e-9, 1e-20, 0.0)[None, :]
    assert isf.phase_noise_psd(np.array([1e6]), gamma, noise, None, Q_MAX)[0] == pytest.approx(0, abs=1e-30)


def test_flicker_reaches_the_phase_through_the_mean_of_gamma():
    print("flicker current under a Gamma with a mean")
    count = 32
    phases = 2 * np.pi * np.arange(count) / count
    gamma = 0.1 + np.sin(phases)
    offsets = np.array([1e3, 1e4])
    flicker = np.broadcast_to(1e-18 * 1e3 / offsets, (1, count, 2))
    psd = isf.phase_noise_psd(offsets, gamma, np.zeros((1, count)), flicker, Q_MAX)
    expected = 0.1 ** 2 * 1e-18 * 1e3 / offsets / (Q_MAX * 2 * np.pi * offsets) ** 2
    np.testing.assert_allclose(psd, expected, rtol=1e-9)
    assert psd[0] / psd[1] == pytest.approx(1000, rel=1e-9)


def test_two_devices_on_opposite_halves_do_not_cancel():
    print("flicker of two devices, each on for half the cycle")
    count = 32
    phases = 2 * np.pi * np.arange(count) / count
    gamma = np.sin(phases)
    first = np.where(np.sin(phases) > 0, 1e-20, 0.0)
    second = np.where(np.sin(phases) < 0, 1e-20, 0.0)
    flicker = np.stack([first, second])[:, :, None]
    psd = isf.phase_noise_psd(np.array([1e3]), gamma, np.zeros((2, count)), flicker, Q_MAX)
    single = np.mean(gamma * np.sqrt(first)) ** 2
    assert psd[0] == pytest.approx(2 * single / (Q_MAX * 2 * np.pi * 1e3) ** 2, rel=1e-9)


def test_harmonic_noise_weights():
    print("a stationary source near the carrier's harmonics")
    fit = isf.Isf(np.array([0.0, 0.0, 0.5]), np.array([0.0, 1.0, 0.0]))
    psd = isf.harmonic_noise_psd(np.array([1e6]), fit, np.array([2e-22, 8e-22]), Q_MAX)
    expected = (0.5 * 2e-22 + 0.125 * 8e-22) / (Q_MAX * 2 * np.pi * 1e6) ** 2
    assert psd[0] == pytest.approx(expected, rel=1e-12)


def test_pushing_phase_noise():
    print("a line moving the frequency by 2 GHz/V with 10 nV/rtHz on it")
    psd = isf.pushing_phase_psd(np.array([1e6, 2e6]), 2e9, np.array([1e-16, 1e-16]))
    assert psd[0] == pytest.approx(4e-10, rel=1e-12)
    assert psd[1] == pytest.approx(1e-10, rel=1e-12)


def test_cycle_points_follow_the_cosine():
    print("hold points of a cosine cycle")
    time = np.linspace(0, PERIOD, 401)
    phase = np.mod(-np.pi / 2 + 2 * np.pi * time / PERIOD, 2 * np.pi)
    cycle = {"phase": phase, "p": 0.6 + 0.3 * np.cos(phase), "n": 0.6 - 0.3 * np.cos(phase)}
    phases, p, n = isf.cycle_points(cycle, 8)
    np.testing.assert_allclose(p - n, 0.6 * np.cos(phases), atol=1e-4)
