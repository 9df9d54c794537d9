"""Phase-step tests."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from qpll.model import fit as fitting
from qpll.model import step

CASE = Path(__file__).parent / "cases" / "model_fit_tt.json"
LAG_S = 120e-12
CYCLES = 120
AGREEMENT_PCT = 20


@pytest.fixture(scope="module")
def fit():
    return fitting.load(CASE)


def step_of(fit) -> np.ndarray:
    rest = fit.filter.rest_v
    return step.phase_step(fit, 5, 20, fit.lock_vint(5, rest), rest, LAG_S, CYCLES)


@pytest.fixture(scope="module")
def nominal(fit):
    return step_of(fit)


def test_nominal_against_itself(nominal):
    print(f"nominal step: {nominal.size} errors from {nominal[0] * 1e12:.1f} ps, lowest {nominal.min() * 1e12:.1f} ps")
    assert nominal.size == CYCLES
    assert nominal[0] == pytest.approx(LAG_S, abs=0.5e-12)
    assert step.step_error_pct(nominal, nominal) == 0


@pytest.mark.parametrize("slip", ["Kp doubled", "proportional current doubled"])
def test_doubled_gain_is_caught(fit, nominal, slip):
    if slip == "Kp doubled":
        oscillator = fit.oscillator
        changed = dataclasses.replace(fit, oscillator=dataclasses.replace(oscillator, fine_hz=2 * oscillator.fine_hz))
    else:
        pumps = fit.pumps
        changed = dataclasses.replace(fit, pumps=dataclasses.replace(
            pumps, prop_bit_up_a=2 * pumps.prop_bit_up_a, prop_bit_dn_a=2 * pumps.prop_bit_dn_a,
            prop_charge_c=2 * pumps.prop_charge_c))
    found = step.step_error_pct(step_of(changed), nominal)
    print(f"{slip}: step error {found:.1f}%")
    assert found > AGREEMENT_PCT


def test_step_error_known_answer():
    run = 100e-12 * np.exp(-np.arange(30) / 8)
    model = run.copy()
    model[5] += 7e-12
    print("step error of a 7 ps miss and of a swapped sign against a 100 ps step")
    assert step.step_error_pct(model, run) == pytest.approx(7.0)
    assert step.step_error_pct(-run, run) == pytest.approx(200.0)


@pytest.mark.parametrize("order", ["larger early", "larger late"])
def test_largest_miss_in_either_order(order):
    run = 100e-12 * np.exp(-np.arange(40) / 8)
    model = run.copy()
    early, late = (9e-12, 4e-12) if order == "larger early" else (4e-12, 9e-12)
    model[3] -= early
    model[30] += late
    print(f"misses of {early * 1e12:.0f} and {late * 1e12:.0f} ps")
    assert step.step_error_pct(model, run) == pytest.approx(9.0)


def test_unequal_lengths_use_the_common_cycles():
    run = 100e-12 * np.exp(-np.arange(40) / 8)
    model = np.concatenate([run[:25], [1e-9] * 5])
    print("model of 30 cycles against a run of 40, equal over 25 and far off after")
    assert step.step_error_pct(model[:25], run) == 0
    assert step.step_error_pct(model, run) > 100


@pytest.mark.parametrize("model, run, message", [
    ([], [1e-10] * 20, "empty"),
    ([1e-10] * 20, [], "empty"),
    ([1e-10] * 9, [1e-10] * 20, "only 9 common cycles"),
    ([1e-10] * 20, [0.0] + [1e-10] * 19, "first error is zero"),
    ([1e-10] * 19 + [float("nan")], [1e-10] * 20, "not finite"),
])
def test_bad_error_lists_fail(model, run, message):
    print(f"{len(model)} model and {len(run)} run errors: expect '{message}'")
    with pytest.raises(step.StepError, match=message):
        step.step_error_pct(model, run)


@pytest.mark.parametrize("error", [100e-12, -100e-12, 1000e-12, -1000e-12])
def test_step_from_either_end_of_the_start_range(fit, error):
    rest = fit.filter.rest_v
    errors = step.phase_step(fit, 5, 20, fit.lock_vint(5, rest), rest, error, CYCLES)
    late = np.max(np.abs(errors[-20:]))
    print(f"{error * 1e12:+.0f} ps step (div16 delay {fit.delays.divider_s * 1e12:.0f} ps): first "
          f"{errors[0] * 1e12:+.3f} ps, second {errors[1] * 1e12:+.1f} ps, largest of the last 20 {late * 1e12:.2f} ps")
    assert errors[0] == pytest.approx(error, abs=0.01e-12)
    assert abs(errors[1]) < abs(error) and np.sign(errors[1]) == np.sign(error)
    assert late < 0.1 * abs(error)


def test_step_beyond_half_a_period_fails(fit):
    print("a 3.5 ns step is more than half a reference period")
    with pytest.raises(ValueError, match="half a reference period"):
        step.phase_step(fit, 5, 20, 0.6, fit.filter.rest_v, 3.5e-9, 10)
