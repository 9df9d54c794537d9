"""Frequency monitor decoding."""

import numbers

import numpy as np

COUNTER_BITS = 7
CARRY_WEIGHT = 2 ** COUNTER_BITS


class MonitorError(ValueError):
    pass


def _whole_number(value, name: str) -> int:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise MonitorError(f"{name} must be an integer, got {value!r}")
    return int(value)


# count = 128 x carries + cnt[6:0], carries being the falling edges of cnt6
def decode_count(carries, residual) -> int:
    carries = _whole_number(carries, "carries")
    residual = _whole_number(residual, "residual")
    if carries < 0:
        raise MonitorError(f"carries must not be negative, got {carries}")
    if not 0 <= residual < CARRY_WEIGHT:
        raise MonitorError(f"residual must lie in 0..{CARRY_WEIGHT - 1}, got {residual}")
    return CARRY_WEIGHT * carries + residual


def count_falling_edges(samples) -> int:
    if samples is None:
        raise MonitorError("no samples of cnt6")
    bits = list(samples)
    if len(bits) < 2:
        raise MonitorError(f"need at least two samples of cnt6, got {len(bits)}")
    for bit in bits:
        if isinstance(bit, (bool, np.bool_)) or not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise MonitorError(f"cnt6 samples must be 0 or 1, got {bit!r}")
    return sum(1 for before, after in zip(bits, bits[1:]) if before == 1 and after == 0)


def carry_bits(time, voltage, threshold) -> np.ndarray:
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MonitorError(f"time and voltage must be 1-D and of equal length, got {time.shape} and {voltage.shape}")
    if time.size < 2:
        raise MonitorError("need at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.isfinite(threshold)):
        raise MonitorError("time, voltage and threshold must be finite")
    if np.any(np.diff(time) <= 0):
        raise MonitorError("time must increase strictly")

    # A carry bit that never crosses means a dead counter or a wrong probe, since every window holds
    # at least 128 counts.
    high = voltage > threshold
    if high.all() or not high.any():
        raise MonitorError(f"cnt6 never crosses {threshold} V")
    return high.astype(int)


def decode_waveform(time, voltage, threshold, residual) -> int:
    return decode_count(count_falling_edges(carry_bits(time, voltage, threshold)), residual)
