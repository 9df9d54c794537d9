"""EKV model and fit"""

import numpy as np
import pytest

from qpll import ekv

KNOWN = {"ispec_square": 4.0e-7, "vt0": 0.42, "slope": 1.25, "theta": 0.3, "lambda": 0.08, "sigma": 0.03}
WIDTH, LENGTH, TEMP = 4e-6, 0.25e-6, 27.0


def synthetic():
    gate, drain = np.meshgrid(np.arange(0.0, 1.21, 0.02), [0.05, 0.15, 0.3, 0.6, 1.2])
    current = ekv.drain_current(gate, drain, WIDTH, LENGTH, KNOWN, TEMP)
    return gate.ravel(), drain.ravel(), current.ravel()


def test_fit_recovers_known_parameters():
    print("fitting a synthetic EKV curve")
    params = ekv.fit(*synthetic(), WIDTH, LENGTH, TEMP)
    assert params["vt0"] == pytest.approx(KNOWN["vt0"], abs=5e-3)
    assert params["slope"] == pytest.approx(KNOWN["slope"], rel=0.02)
    assert params["ispec_square"] == pytest.approx(KNOWN["ispec_square"], rel=0.05)
    assert params["rms_log_error"] < 1e-3


def test_weak_inversion_slope_is_n_ut():
    # In weak inversion Id rises e-fold for every n Ut of VGS
    ut = ekv.thermal_voltage(TEMP)
    low = ekv.drain_current(0.10, 0.6, WIDTH, LENGTH, KNOWN, TEMP)
    high = ekv.drain_current(0.10 + KNOWN["slope"] * ut, 0.6, WIDTH, LENGTH, KNOWN, TEMP)
    assert high / low == pytest.approx(np.e, rel=0.02)


def test_scalar_and_vector_agree():
    vector = ekv.drain_current(0.7, 0.4, WIDTH, LENGTH, KNOWN, TEMP)
    scalar = ekv.drain_current_scalar(0.7, 0.4, WIDTH, LENGTH, KNOWN, TEMP)
    assert scalar == pytest.approx(float(vector), rel=1e-12)


def test_device_solves_its_gate_voltage():
    device = ekv.Device(KNOWN, WIDTH, LENGTH, TEMP)
    vgs = device.gate_voltage(100e-6)
    assert device.current(vgs, vgs) == pytest.approx(100e-6, rel=1e-5)
    assert device.gm(vgs, vgs) > 0


def test_nan_in_sweep_raises():
    gate, drain, current = synthetic()
    current[10] = np.nan
    with pytest.raises(ValueError):
        ekv.fit(gate, drain, current, WIDTH, LENGTH, TEMP)


def test_garbled_parameters_raise():
    with pytest.raises(ValueError):
        ekv.check_params({**KNOWN, "vt0": float("nan")})
    with pytest.raises(ValueError):
        ekv.check_params({k: v for k, v in KNOWN.items() if k != "slope"})
