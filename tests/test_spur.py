"""Spur measurement tests"""

import numpy as np
import pytest

from qpll import spur

F_REF = 150e6


def uneven_time(stop, steps=4000, seed=1):
    """A rising time axis with uneven steps, as a transient run writes it."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, steps)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


def locked_ripple(time, amplitude=1e-3, phase=0.7):
    """0.6 V with a fundamental at F_REF among its harmonics and a slower tone."""
    w = 2 * np.pi * F_REF
    return (0.6 + amplitude * np.cos(w * time + phase) + 3e-3 * np.cos(2 * w * time + 0.2)
            + 2e-3 * np.sin(3 * w * time) + 1e-3 * np.cos(5 * w * time - 1.0))


def test_fundamental_among_harmonics():
    print("reading 1 mV at 150 MHz beside 3, 2 and 1 mV harmonics")
    time = uneven_time(20 / F_REF, steps=20000)
    measured = spur.tone_amplitude(time, locked_ripple(time), F_REF)
    assert measured == pytest.approx(1e-3, rel=0.01)


def test_amplitude_scales_and_keeps_phase():
    print("checking that twice the tone reads twice, at its own phase")
    time = uneven_time(12 / F_REF, steps=12000)
    small = spur.tone(time, locked_ripple(time, 0.5e-3, phase=1.1), F_REF)
    large = spur.tone(time, locked_ripple(time, 1e-3, phase=1.1), F_REF)
    assert abs(small) == pytest.approx(0.5e-3, rel=0.01)
    assert abs(large) == pytest.approx(2 * abs(small), rel=0.01)
    assert np.angle(large) == pytest.approx(1.1, abs=0.02)


def test_partial_period_is_dropped():
    print("reading 2.6 periods, of which two are used")
    time = uneven_time(2.6 / F_REF, steps=6000)
    measured = spur.tone_amplitude(time, locked_ripple(time), F_REF)
    assert measured == pytest.approx(1e-3, rel=0.01)


def test_start_skips_the_settling():
    print("skipping a large step before the settled part")
    time = uneven_time(10 / F_REF, steps=10000)
    signal = locked_ripple(time) + np.where(time < 2.5 / F_REF, 0.2, 0.0)
    measured = spur.tone_amplitude(time, signal, F_REF, start=3 / F_REF)
    assert measured == pytest.approx(1e-3, rel=0.01)


def test_drift_does_not_leak():
    print("reading the tone on vint drifting by 2 mV over the record")
    time = uneven_time(20 / F_REF, steps=20000)
    drift = 2e-3 * time / time[-1]
    measured = spur.tone_amplitude(time, locked_ripple(time, 20e-6) + drift, F_REF)
    assert measured == pytest.approx(20e-6, rel=0.02)


def test_record_without_a_whole_period_raises():
    print("refusing 0.9 of a period")
    time = uneven_time(0.9 / F_REF, steps=500)
    with pytest.raises(ValueError):
        spur.tone_amplitude(time, locked_ripple(time), F_REF)
    with pytest.raises(ValueError):
        spur.tone_amplitude(uneven_time(5 / F_REF), locked_ripple(uneven_time(5 / F_REF)), F_REF,
                            start=4.5 / F_REF)


def test_garbled_records_raise():
    print("refusing unequal, unsorted and empty records")
    time = uneven_time(4 / F_REF, steps=400)
    with pytest.raises(ValueError):
        spur.tone_amplitude(time, locked_ripple(time)[:-1], F_REF)
    with pytest.raises(ValueError):
        spur.tone_amplitude(time[::-1], locked_ripple(time), F_REF)
    with pytest.raises(ValueError):
        spur.tone_amplitude([], [], F_REF)
    signal = locked_ripple(time)
    signal[10] = np.nan
    with pytest.raises(ValueError):
        spur.tone_amplitude(time, signal, F_REF)


def test_sideband_known_answer():
    print("1 GHz/V and 1 mV at 150 MHz give beta 6.67e-3, sideband -49.54 dBc")
    assert spur.sideband_dbc(1e9, 1e-3, F_REF) == pytest.approx(-49.542, abs=0.01)
    assert spur.sideband_dbc(1e9, 2e-3, F_REF) == pytest.approx(-49.542 + 6.021, abs=0.01)
    assert spur.sideband_dbc(200e6, 1e-3, F_REF) == pytest.approx(-63.522, abs=0.01)


def test_paths_add_in_either_order():
    print("adding the fine and the integral path in both orders")
    fine, integral = (1e9, 1e-3), (200e6, 0.5e-3)
    expected = 20 * np.log10((1e6 + 1e5) / (2 * F_REF))
    assert spur.ref_spur_dbc([fine, integral], F_REF) == pytest.approx(expected, abs=1e-6)
    assert spur.ref_spur_dbc([integral, fine], F_REF) == pytest.approx(expected, abs=1e-6)
    assert spur.ref_spur_dbc([fine], F_REF) == pytest.approx(spur.sideband_dbc(*fine, F_REF))


def test_spur_without_modulation_raises():
    print("refusing a zero deviation and a missing path")
    with pytest.raises(ValueError):
        spur.ref_spur_dbc([(1e9, 0.0), (2e8, 0.0)], F_REF)
    with pytest.raises(ValueError):
        spur.ref_spur_dbc([], F_REF)
    with pytest.raises(ValueError):
        spur.sideband_dbc(1e9, 1e-3, 0)
