"""MOS varactor model and fit"""

import numpy as np
import pytest

from qpll import varactor

KNOWN = {"cmin_per_m": 1.3e-9, "cmax_per_m": 3.5e-9, "v0": 0.45, "vslope": 0.12, "body": 0.1}


def synthetic():
    gate_channel, channel = np.meshgrid(np.arange(-0.6, 1.21, 0.05), [0.3, 0.6, 0.9])
    capacitance = varactor.capacitance_per_width(gate_channel, channel, KNOWN)
    return gate_channel.ravel(), channel.ravel(), capacitance.ravel()


def test_fit_recovers_known_curve():
    print("fitting a synthetic C-V curve")
    params = varactor.fit(*synthetic())
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=0.01, abs=1e-3 * abs(value) + 1e-4)


def test_capacitance_rises_with_gate_voltage():
    low = varactor.capacitance_per_width(0.0, 0.6, KNOWN)
    high = varactor.capacitance_per_width(0.9, 0.6, KNOWN)
    assert low < high
    assert varactor.capacitance_per_width(KNOWN["v0"], 0.6, KNOWN) == pytest.approx(
        (KNOWN["cmin_per_m"] + KNOWN["cmax_per_m"]) / 2)


def test_large_swing_flattens_the_curve():
    # At the steep point a swing averages the two plateaus, at a plateau it changes little
    centre = varactor.large_signal_capacitance_per_width(KNOWN["v0"] + 0.1, 0.6, 0.5, KNOWN)
    small = varactor.capacitance_per_width(KNOWN["v0"] + 0.1, 0.6, KNOWN)
    assert centre < small
    plateau = varactor.large_signal_capacitance_per_width(-0.5, 0.6, 0.1, KNOWN)
    assert plateau == pytest.approx(KNOWN["cmin_per_m"], rel=0.01)


def test_nan_in_data_raises():
    gate_channel, channel, capacitance = synthetic()
    capacitance[3] = np.nan
    with pytest.raises(ValueError):
        varactor.fit(gate_channel, channel, capacitance)


def test_swapped_plateaus_raise():
    with pytest.raises(ValueError):
        varactor.check_params({**KNOWN, "cmin_per_m": KNOWN["cmax_per_m"], "cmax_per_m": KNOWN["cmin_per_m"]})
