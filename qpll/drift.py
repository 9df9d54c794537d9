"""Temperature drift of the locked oscillator"""

import math

import numpy as np

from qpll import tuning

WINDOW_LOW = 0.35
WINDOW_HIGH = 0.85
VINT_LOW = 0.3
VINT_HIGH = 0.9
NOT_FOUND = -999.0


def _checked(pairs: dict[float, float]) -> tuple[np.ndarray, np.ndarray]:
    if not pairs:
        raise ValueError("no points")
    keys = np.array(sorted(pairs), dtype=float)
    values = np.array([pairs[key] for key in sorted(pairs)], dtype=float)
    if not (np.all(np.isfinite(keys)) and np.all(np.isfinite(values))):
        raise ValueError("points must be finite numbers")
    if keys.size > 1 and np.any(np.diff(values) <= 0):
        raise ValueError("frequency must rise with the control")
    return keys, values


def estimate_vint(points: dict[float, float], target: float, gain_guess: float) -> float:
    """Control voltage for the target, interpolated inside the points and extrapolated outside them."""
    voltages, frequencies = _checked(points)
    if voltages.size == 1:
        if gain_guess <= 0:
            raise ValueError("the gain guess must be positive")
        return float(voltages[0] + (target - frequencies[0]) / gain_guess)

    # Extrapolate from the two end points on the side of the target
    if target < frequencies[0]:
        pair = slice(0, 2)
    elif target > frequencies[-1]:
        pair = slice(-2, None)
    else:
        return float(np.interp(target, frequencies, voltages))
    (v0, v1), (f0, f1) = voltages[pair], frequencies[pair]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def frequency_at(points: dict[float, float], vint: float) -> float:
    """Frequency at one control voltage, linear between the points and beyond them."""
    voltages, frequencies = _checked(points)
    if voltages.size < 2:
        raise ValueError("need two or more points")
    if vint < voltages[0]:
        pair = slice(0, 2)
    elif vint > voltages[-1]:
        pair = slice(-2, None)
    else:
        return float(np.interp(vint, voltages, frequencies))
    (v0, v1), (f0, f1) = voltages[pair], frequencies[pair]
    return float(f0 + (vint - v0) * (f1 - f0) / (v1 - v0))


def solve_vint(measure, target: float = tuning.TARGET_HZ, known: dict[float, float] | None = None,
               start: float = tuning.VINT_MID, gain_guess: float = 180e6, low: float = VINT_LOW,
               high: float = VINT_HIGH, tolerance: float = 0.003, most: int = 4):
    """Control voltage for the target by secant steps inside low to high.

    Returns the voltage, whether it lies inside low to high, and every point measured.
    """
    points = dict(known or {})
    if start not in points:
        points[start] = measure(start)
    for _ in range(most):
        guess = min(max(estimate_vint(points, target, gain_guess), low), high)
        if min(abs(guess - voltage) for voltage in points) < tolerance:
            break
        points[round(guess, 4)] = measure(round(guess, 4))

    # A target beyond both ends needs the end points for the extrapolation
    vint = estimate_vint(points, target, gain_guess)
    for end in (low, high):
        if (vint - end) * (end - tuning.VINT_MID) > 0 and end not in points:
            points[end] = measure(end)
            vint = estimate_vint(points, target, gain_guess)
    return vint, low <= vint <= high, points


def search_band(measure, target: float = tuning.TARGET_HZ, start: int = 8, step_guess: float = 45e6,
                bands: int = tuning.BANDS):
    """Band at mid-range vint nearest the target, among the two bands either side of it.

    Returns the band and the mid-range frequency of every band measured.
    """
    if not 0 <= start < bands or step_guess <= 0:
        raise ValueError("start band or step guess out of range")
    seen: dict[int, float] = {}
    band = start
    for _ in range(bands):
        seen[band] = measure(band)
        _checked({float(b): f for b, f in seen.items()})
        below = [b for b, f in seen.items() if f <= target]
        above = [b for b, f in seen.items() if f > target]
        if below and above and max(below) + 1 == min(above):
            pair = {b: {tuning.VINT_MID: seen[b]} for b in (max(below), min(above))}
            return tuning.choose_band(pair, target), seen
        if not above and max(below) == bands - 1:
            return bands - 1, seen
        if not below and min(above) == 0:
            return 0, seen

        # Next band from the step seen so far, kept inside the open bracket
        ordered = sorted(seen)
        step = ((seen[ordered[-1]] - seen[ordered[0]]) / (ordered[-1] - ordered[0])
                if len(ordered) > 1 else step_guess)
        nearest = min(seen, key=lambda b: abs(seen[b] - target))
        guess = round(nearest + (target - seen[nearest]) / step)
        lowest = max(below) + 1 if below else 0
        highest = min(above) - 1 if above else bands - 1
        band = min(max(guess, lowest), highest)
    raise ValueError("band search did not converge")


def window_margin_mv(values, low: float = WINDOW_LOW, high: float = WINDOW_HIGH) -> float:
    """Least distance of any control voltage inside the window, negative outside it."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("need one or more finite control voltages")
    if not low < high:
        raise ValueError("window low must lie below window high")
    return min(min(value - low, high - value) for value in values) * 1e3


def drift_per_degree(frequency_hot: float, frequency_cold: float, hot: float, cold: float) -> float:
    """Frequency change per degree from the cold to the hot temperature."""
    if not all(math.isfinite(x) for x in (frequency_hot, frequency_cold, hot, cold)):
        raise ValueError("drift inputs must be finite")
    if hot <= cold:
        raise ValueError("the hot temperature must lie above the cold one")
    return (frequency_hot - frequency_cold) / (hot - cold)
