"""Phase-step response of the model."""

import numpy as np

from qpll.model.fit import Fit
from qpll.model.plant import CONTROLS, Plant

MINIMUM_COMMON_CYCLES = 10
SPARE_CYCLES = 10
START_ITERATIONS = 8
START_TOLERANCE_S = 1e-15


class StepError(ValueError):
    pass


def phase_step(fit: Fit, band: int, ptrim: int, vint: float, vfine: float, initial_error_s: float,
               cycles: int) -> np.ndarray:
    """PFD error (s, fb minus ref) of each reference cycle after a phase step from frequency lock, the pumps
    on and the codes held."""
    if cycles < 1:
        raise StepError(f"cycles must be at least 1, got {cycles}")
    controls = dict.fromkeys(CONTROLS, 0)
    controls.update(band=band, ptrim=ptrim, pump_en=1)

    # move the start until the first recorded error is the one asked for
    start = initial_error_s
    for _ in range(START_ITERATIONS):
        plant = Plant.in_lock(fit, band, ptrim, vint, vfine, start)
        plant.step(controls)
        if not plant.errors_s:
            raise StepError(f"no detector cycle in the first period from {start * 1e12:.1f} ps")
        miss = plant.errors_s[0] - initial_error_s
        if abs(miss) <= START_TOLERANCE_S:
            break
        start -= miss
    else:
        raise StepError(f"the first error stays {miss * 1e12:.3f} ps from {initial_error_s * 1e12:.1f} ps")
    while len(plant.errors_s) < cycles:
        if plant.cycle >= cycles + SPARE_CYCLES:
            raise StepError(f"{len(plant.errors_s)} detector cycles in {plant.cycle} reference cycles: the loop "
                            f"slipped")
        plant.step(controls)
    return np.array(plant.errors_s[:cycles])


def step_error_pct(model_errors, run_errors) -> float:
    """100 max |model - run| / |run[0]| over the cycles both hold."""
    model = np.asarray(model_errors, dtype=float)
    run = np.asarray(run_errors, dtype=float)
    if model.ndim != 1 or run.ndim != 1:
        raise StepError("errors must be vectors")
    if model.size == 0 or run.size == 0:
        raise StepError(f"an empty error list ({model.size} model, {run.size} run)")
    common = min(model.size, run.size)
    if common < MINIMUM_COMMON_CYCLES:
        raise StepError(f"only {common} common cycles ({model.size} model, {run.size} run), "
                        f"{MINIMUM_COMMON_CYCLES} needed")
    model, run = model[:common], run[:common]
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(run))):
        raise StepError("an error is not finite")
    if run[0] == 0:
        raise StepError("the run's first error is zero, so there is no step to scale by")
    return float(100 * np.max(np.abs(model - run)) / abs(run[0]))
