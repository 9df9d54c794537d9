"""Model fit file tests."""

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from qpll.model import fit as fitting

CASE = Path(__file__).parent / "cases" / "model_fit_tt.json"
VINT_POINTS = {0.30: 4.7457e9, 0.45: 4.7609e9, 0.60: 4.7980e9, 0.75: 4.8314e9, 0.90: 4.8450e9}
VFINE_POINTS = {0.40: 4.6915e9, 0.50: 4.7305e9, 0.60: 4.7980e9, 0.70: 4.8600e9, 0.80: 4.8997e9}
CUBIC_RESIDUAL_HZ = 3e6


@pytest.fixture(scope="module")
def case():
    return fitting.load(CASE)


@pytest.fixture
def raw():
    return json.loads(CASE.read_text())


def written(tmp_path, data) -> Path:
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    return path


def test_case_loads_with_its_notes(case):
    print(f"case file: {case.corner}, {case.source}, {len(case.noise)} noise sources")
    assert case.corner == "tt"
    assert case.divide == 32
    assert case.target_hz == pytest.approx(4.8e9)
    assert "test case" in case.note
    assert case.generated_by


def test_frequency_meets_the_tuning_points(case):
    print("fit band 5 against its ten tuning points")
    for vint, frequency in VINT_POINTS.items():
        assert case.frequency_hz(5, vint, 0.6) == pytest.approx(frequency, abs=CUBIC_RESIDUAL_HZ)
    for vfine, frequency in VFINE_POINTS.items():
        assert case.frequency_hz(5, 0.6, vfine) == pytest.approx(frequency, abs=CUBIC_RESIDUAL_HZ)
    assert case.frequency_hz(5, 0.6, 0.6) == pytest.approx(4.798e9, abs=1)


def test_change_scales_with_the_cube_of_the_band_frequency(case):
    print("band 12 against band 5, cube scaling")
    centres = case.oscillator.band_centre_hz
    change_fit_band = case.frequency_hz(5, 0.75, 0.7) - centres[5]
    change = case.frequency_hz(12, 0.75, 0.7) - centres[12]
    ratio = centres[12] / centres[5]
    assert change == pytest.approx(change_fit_band * ratio ** 3, rel=1e-12)
    assert change != pytest.approx(change_fit_band * ratio ** 2, rel=1e-3)
    assert case.kp_hz_per_v(12, 0.6) == pytest.approx(case.kp_hz_per_v(5, 0.6) * ratio ** 3, rel=1e-12)


def test_controls_are_clamped_fifty_millivolts_outside_the_fit(case):
    print("clamping of vint and vfine")
    assert case.frequency_hz(5, 1.2, 0.6) == case.frequency_hz(5, 0.95, 0.6)
    assert case.frequency_hz(5, 0.0, 0.6) == case.frequency_hz(5, 0.25, 0.6)
    assert case.frequency_hz(5, 0.6, 0.1) == case.frequency_hz(5, 0.6, 0.35)
    assert case.frequency_hz(5, 0.6, 0.84) != case.frequency_hz(5, 0.6, 0.85)


@pytest.mark.parametrize("band, voltage", [(5, 0.55), (9, 0.7)])
def test_gains_are_the_derivatives(case, band, voltage):
    print(f"Kp and Ki of band {band} at {voltage} V against a numerical derivative")
    step = 1e-5
    kp = (case.frequency_hz(band, 0.6, voltage + step) - case.frequency_hz(band, 0.6, voltage - step)) / (2 * step)
    ki = (case.frequency_hz(band, voltage + step, 0.6) - case.frequency_hz(band, voltage - step, 0.6)) / (2 * step)
    assert case.kp_hz_per_v(band, voltage) == pytest.approx(kp, rel=1e-6)
    assert case.ki_hz_per_v(band, voltage) == pytest.approx(ki, rel=1e-6)
    assert 5e8 < case.kp_hz_per_v(5, 0.6) < 9e8
    assert 1.5e8 < case.ki_hz_per_v(5, 0.6) < 3.5e8


def test_proportional_current_sums_the_set_bits(case):
    print("ptrim codes 0, 1, 20 and 31, up and down")
    assert case.prop_current_a(0, "up") == 0
    assert case.prop_current_a(1, "up") == pytest.approx(7.04e-6)
    assert case.prop_current_a(20, "up") == pytest.approx(28.1e-6 + 112.6e-6)
    assert case.prop_current_a(20, "dn") == pytest.approx(28.12e-6 + 112.65e-6)
    assert case.prop_current_a(31, "dn") == pytest.approx(sum(case.pumps.prop_bit_dn_a))
    with pytest.raises(ValueError, match="direction"):
        case.prop_current_a(20, "down")
    with pytest.raises(ValueError, match="ptrim"):
        case.prop_current_a(32, "up")


def test_varactor_capacitance_is_interpolated_and_clamped(case):
    print("varactor tables between and beyond their points")
    assert case.fine_capacitance_f(0.65) == pytest.approx((2047e-15 + 1193e-15) / 2)
    assert case.fine_capacitance_f(0.1) == pytest.approx(2839e-15)
    assert case.fine_capacitance_f(1.1) == pytest.approx(981e-15)
    assert case.int_capacitance_f(0.55) == pytest.approx((751e-15 + 607e-15) / 2)


def test_lock_vint_meets_the_target_or_fails(case):
    print("lock vint in bands 4, 5 and 6; band 0 cannot reach")
    for band, vfine in ((4, 0.7), (5, case.filter.rest_v), (6, 0.5)):
        vint = case.lock_vint(band, vfine)
        assert case.frequency_hz(band, vint, vfine) == pytest.approx(case.target_hz, abs=1)
    assert case.lock_vint(4, 0.7) < case.lock_vint(5, 0.6) < case.lock_vint(6, 0.5)
    with pytest.raises(fitting.TuningError, match="band 0"):
        case.lock_vint(0, 0.6)


def test_missing_file_and_bad_json(tmp_path):
    print("missing file and bad JSON")
    with pytest.raises(fitting.FitError, match="cannot read"):
        fitting.load(tmp_path / "absent.json")
    path = tmp_path / "bad.json"
    path.write_text('{"corner": "tt",')
    with pytest.raises(fitting.FitError, match="not JSON"):
        fitting.load(path)


def remove(data, path):
    *parents, last = path
    for key in parents:
        data = data[key]
    del data[last]


def put(data, path, value):
    *parents, last = path
    for key in parents:
        data = data[key]
    data[last] = value


@pytest.mark.parametrize("path", [("corner",), ("divide",), ("oscillator", "fine_hz"), ("pumps", "int_dn_a"),
                                  ("filter", "fine_varactor", "farad"), ("noise", 0, "psd"), ("bias", "settle_s")])
def test_missing_key_is_named(tmp_path, raw, path):
    print(f"missing {'.'.join(map(str, path))}")
    remove(raw, path)
    with pytest.raises(fitting.FitError, match=f"missing key .*{path[-1]}"):
        fitting.load(written(tmp_path, raw))


@pytest.mark.parametrize("path", [("comment",), ("filter", "r2_ohm")])
def test_unknown_key_is_named(tmp_path, raw, path):
    print(f"unknown key {'.'.join(path)}")
    put(raw, path, 1.0)
    with pytest.raises(fitting.FitError, match=f"unknown key .*{path[-1]}"):
        fitting.load(written(tmp_path, raw))


@pytest.mark.parametrize("path, value, message", [
    (("filter", "r_ohm"), -4000.0, "r_ohm must be positive"),
    (("filter", "c_f"), 0.0, "c_f must be positive"),
    (("pumps", "int_up_a"), float("nan"), "int_up_a is not finite"),
    (("delays", "divider_s"), float("inf"), "divider_s is not finite"),
    (("reference_hz",), "150e6", "reference_hz must be a number"),
    (("pfd", "reset_pulse_s"), True, "reset_pulse_s must be a number"),
    (("oscillator", "fit_band"), 16, "fit_band must be an integer"),
    (("oscillator", "band_centre_hz", 3), 4.5e9, "band_centre_hz must rise"),
    (("pumps", "prop_bit_dn_a", 2), -28e-6, r"prop_bit_dn_a\[2\] must be positive"),
    (("window", "high_v"), 0.3, "high_v"),
    (("noise", 1, "kind"), "vco_jitter", "kind must be one of"),
    (("noise", 1, "psd", 2), -1e-20, r"psd\[2\] must be non-negative"),
    (("pumps", "prop_charge_c", 4), -30e-15, "prop_charge_c must rise with the error"),
    (("pumps", "charge_error_s", 0), 10e-12, "charge_error_s must"),
])
def test_bad_value_is_named(tmp_path, raw, path, value, message):
    print(f"{'.'.join(map(str, path))} = {value!r}")
    put(raw, path, value)
    with pytest.raises(fitting.FitError, match=message):
        fitting.load(written(tmp_path, raw))


@pytest.mark.parametrize("path, value, message", [
    (("oscillator", "integral_hz"), [1.0, 2.0, 3.0], "integral_hz must hold 4"),
    (("pumps", "prop_bit_up_a"), [7e-6] * 4, "prop_bit_up_a must hold 5"),
    (("oscillator", "band_centre_hz"), list(np.linspace(4.5e9, 5.2e9, 15)), "band_centre_hz must hold 16"),
    (("filter", "int_varactor", "volts"), [0.3, 0.6, 0.9], "int_varactor has 3 volts and 7 farad"),
    (("noise", 0, "freq_hz"), [1e3], "freq_hz must hold at least 2"),
    (("noise", 2, "psd"), [1e-24, 1e-24, 1e-24], "3 psd values"),
    (("pumps", "int_charge_c"), [-1e-15, 0.0, 1e-15], "int_charge_c must hold 7"),
    (("pumps", "charge_error_s"), [0.0, 20e-12, 60e-12], "both sides of zero"),
])
def test_unequal_or_short_arrays_are_named(tmp_path, raw, path, value, message):
    print(f"{'.'.join(map(str, path))} with {len(value)} values")
    put(raw, path, value)
    with pytest.raises(fitting.FitError, match=message):
        fitting.load(written(tmp_path, raw))


def test_same_source_name_twice_fails(tmp_path, raw):
    print("two noise sources of one name")
    raw["noise"].append(copy.deepcopy(raw["noise"][0]))
    with pytest.raises(fitting.FitError, match="same name"):
        fitting.load(written(tmp_path, raw))
