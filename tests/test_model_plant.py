"""Loop plant tests."""

import time
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from qpll.model import fit as fitting
from qpll.model.plant import CONTROLS, Plant, PlantError

CASE = Path(__file__).parent / "cases" / "model_fit_tt.json"
WINDOW = 256
CAL_CODE = 3
SETTLE_CYCLES = 40


@pytest.fixture(scope="module")
def fit():
    return fitting.load(CASE)


def controls(**levels) -> dict:
    values = dict.fromkeys(CONTROLS, 0)
    values.update(band=5, ptrim=20)
    values.update(levels)
    return values


def run(plant: Plant, cycles: int, **levels) -> dict:
    out = None
    for _ in range(cycles):
        out = plant.step(controls(**levels))
    return out


def biased_at_vmid(fit, band: int) -> Plant:
    """A plant after reset whose bias has settled, vint held at vmid."""
    plant = Plant(fit)
    run(plant, 2, band=band, pd=1)
    run(plant, round(fit.bias.settle_s * fit.reference_hz) + SETTLE_CYCLES, band=band, int_preset=1)
    return plant


def window_count(plant: Plant, **levels) -> int:
    """Output edges in one 256-cycle window, with the carries of the 7-bit count followed step by step."""
    run(plant, 1, mon_clr=1, **levels)
    carries, last = 0, 0
    for _ in range(WINDOW):
        count = plant.step(controls(mon_en=1, **levels))["mon_cnt"]
        carries += count < last
        last = count
    return 128 * carries + last


@pytest.mark.parametrize("band", [5, 9])
def test_monitor_counts_half_the_vco_cycles(fit, band):
    plant = biased_at_vmid(fit, band)
    frequency = fit.frequency_hz(band, fit.filter.mid_v, fit.filter.rest_v)
    count = window_count(plant, band=band, int_preset=1)
    expected = WINDOW * frequency / (2 * fit.reference_hz)
    print(f"band {band}: {frequency / 1e9:.5f} GHz gives {count} counts, expected {expected:.2f}")
    assert plant.frequency_hz == pytest.approx(frequency, abs=1e3)
    assert abs(count - expected) <= 1


def test_calibration_moves_the_frequency_by_kp_i_r(fit):
    plant = biased_at_vmid(fit, 5)
    resistance = fit.filter.r_ohm + fit.filter.rest_out_ohm
    kp = fit.kp_hz_per_v(5, fit.filter.rest_v)
    rest = window_count(plant, ptrim=CAL_CODE, int_preset=1)
    found = {}
    for name, sign in (("up", 1), ("dn", -1)):
        run(plant, SETTLE_CYCLES, ptrim=CAL_CODE, int_preset=1, **{f"cal_{name}": 1})
        current = fit.prop_current_a(CAL_CODE, name)
        vfine = fit.filter.rest_v + sign * current * resistance
        assert plant.vfine == pytest.approx(vfine, abs=1e-5)
        assert plant.frequency_hz == pytest.approx(fit.frequency_hz(5, fit.filter.mid_v, vfine), abs=1e3)
        found[name] = (window_count(plant, ptrim=CAL_CODE, int_preset=1, **{f"cal_{name}": 1}) - rest) \
            * 2 * fit.reference_hz / WINDOW
        estimate = sign * kp * current * resistance
        print(f"cal_{name} at code {CAL_CODE}: {found[name] / 1e6:+.1f} MHz from the counts, Kp I R "
              f"{estimate / 1e6:+.1f} MHz")
        assert found[name] == pytest.approx(estimate, rel=0.15)
    assert found["up"] > 20e6 and found["dn"] < -20e6


def test_phase_step_settles_with_the_right_sign(fit):
    rest = fit.filter.rest_v
    vint = fit.lock_vint(5, rest)
    plant = Plant.in_lock(fit, 5, 20, vint, rest, 120e-12)
    run(plant, 1, pump_en=1)
    first_vfine = plant.vfine
    run(plant, 129, pump_en=1)
    errors = np.array(plant.errors_s)
    print(f"120 ps lag: first errors {np.array2string(errors[:4] * 1e12, precision=1)} ps, largest after 100 cycles "
          f"{np.max(np.abs(errors[100:])) * 1e12:.2f} ps")
    assert errors.size == 130
    assert errors[0] == pytest.approx(120e-12, abs=0.5e-12)
    assert np.all(np.diff(errors[:15]) < 0)
    assert first_vfine > rest
    assert np.max(np.abs(errors[100:])) < 5e-12


def test_lag_and_lead_move_the_loop_apart(fit):
    rest = fit.filter.rest_v
    vint = fit.lock_vint(5, rest)
    moved = {}
    for name, error in (("lag", 40e-12), ("lead", -40e-12)):
        plant = Plant.in_lock(fit, 5, 20, vint, rest, error)
        run(plant, 3, pump_en=1)
        moved[name] = (plant.vfine - rest, plant.vint - vint, plant.errors_s[0])
        print(f"{name}: first error {plant.errors_s[0] * 1e12:+.1f} ps, vfine {moved[name][0] * 1e3:+.2f} mV, "
              f"vint {moved[name][1] * 1e3:+.3f} mV after 3 cycles")
        assert plant.errors_s[0] == pytest.approx(error, abs=0.5e-12)
    assert moved["lag"][0] > 0 > moved["lead"][0]
    assert moved["lag"][1] > 0 > moved["lead"][1]


@pytest.mark.parametrize("start", [0.0, 0.85])
def test_int_preset_brings_vint_to_vmid(fit, start):
    plant = Plant.in_lock(fit, 5, 20, start, fit.filter.rest_v, 0.0)
    run(plant, 60, int_preset=1)
    print(f"int_preset from {start:.2f} V: vint {plant.vint:.5f} V, vmid {fit.filter.mid_v} V")
    assert plant.vint == pytest.approx(fit.filter.mid_v, abs=1e-4)


def test_pd_high_gives_no_counts(fit):
    plant = Plant(fit)
    out = run(plant, 300, pd=1, mon_en=1)
    print(f"pd high for 300 cycles: mon_cnt {out['mon_cnt']}, frequency {plant.frequency_hz} Hz")
    assert out["mon_cnt"] == 0
    assert plant.frequency_hz == 0
    assert out["vint_low"] == 1 and out["vint_high"] == 0

    # the oscillator stays silent until the bias has settled
    settle = round(fit.bias.settle_s * fit.reference_hz)
    out = run(plant, settle - 2, mon_en=1)
    assert out["mon_cnt"] == 0
    out = run(plant, 4, mon_en=1)
    assert out["mon_cnt"] > 0


def test_held_divider_gives_no_detector_cycles(fit):
    plant = Plant.in_lock(fit, 5, 20, fit.lock_vint(5, fit.filter.rest_v), fit.filter.rest_v, 0.0)
    run(plant, 3, div_rst=1)
    run(plant, 5, div_rst=1, pump_en=1)
    held = len(plant.errors_s)
    run(plant, 5, pump_en=1)
    print(f"divider held: {held} detector cycles; released: {len(plant.errors_s)} in five cycles")
    assert held == 0
    assert len(plant.errors_s) >= 3


@pytest.mark.parametrize("levels, message", [
    ({"pd": 2}, "pd must be 0 or 1"),
    ({"band": 16}, "band"),
    ({"ptrim": True}, "ptrim must be an int"),
    ({"lock": 1}, "unknown controls lock"),
])
def test_bad_controls_fail(fit, levels, message):
    print(f"controls with {levels}")
    with pytest.raises(PlantError, match=message):
        Plant(fit).step(controls(**levels))
    missing = controls()
    del missing["mon_clr"]
    with pytest.raises(PlantError, match="lack mon_clr"):
        Plant(fit).step(missing)


def test_cold_start_cpu(fit):
    rest = fit.filter.rest_v
    vint = brentq(lambda v: fit.frequency_hz(5, v, rest) - fit.target_hz - 10e6, 0.6, 0.9)
    plant = Plant.in_lock(fit, 5, 20, vint, rest, 0.0)
    started = time.process_time()
    run(plant, 6000, pump_en=1, mon_en=1)
    cpu = time.process_time() - started
    errors = np.array(plant.errors_s)
    print(f"6000 cycles from +10 MHz: {cpu:.1f} s CPU, final error {errors[-1] * 1e12:.2f} ps, "
          f"{errors.size} detector cycles")
    assert cpu < 60
    assert np.max(np.abs(errors[-1000:])) < 5e-12
    assert plant.frequency_hz == pytest.approx(fit.target_hz, abs=0.1e6)
