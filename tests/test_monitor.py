"""Monitor decoding tests."""

import numpy as np
import pytest

from qpll.monitor import MonitorError, carry_bits, count_falling_edges, decode_count, decode_waveform


def ripple_count(edges: int, bits: int = 7):
    """Count edges bit by bit as the ripple counter does; return the cnt6 trace and cnt[6:0]."""
    state = [0] * bits
    trace = [0]
    for _ in range(edges):
        # toggle bit 0, and each next bit when the one below it falls
        for i in range(bits):
            state[i] ^= 1
            if state[i] == 1:
                break
        trace.append(state[bits - 1])
    residual = sum(bit << i for i, bit in enumerate(state))
    return trace, residual


def rising_edges(trace) -> int:
    return sum(1 for before, after in zip(trace, trace[1:]) if before == 0 and after == 1)


@pytest.mark.parametrize("edges", [4095, 4096, 4097, 4160, 4164])
def test_known_counts(edges):
    trace, residual = ripple_count(edges)
    count = decode_count(count_falling_edges(trace), residual)
    print(f"{edges} edges: residual {residual}, decoded {count}")
    assert count == edges


@pytest.mark.parametrize("edges, residual", [(4095, 127), (4096, 0), (4097, 1), (4160, 64), (4164, 68)])
def test_residuals(edges, residual):
    assert ripple_count(edges)[1] == residual


@pytest.mark.parametrize("edges", [4095, 4160, 4164])
def test_rising_edges_read_high(edges):
    trace, residual = ripple_count(edges)
    wrong = 128 * rising_edges(trace) + residual
    right = decode_count(count_falling_edges(trace), residual)
    print(f"{edges} edges: rising-edge decode {wrong}, falling-edge decode {right}")
    assert residual >= 64
    assert wrong == edges + 128
    assert right == edges


@pytest.mark.parametrize("edges", [4096, 4097])
def test_rising_edges_agree_below_64(edges):
    trace, residual = ripple_count(edges)
    assert 128 * rising_edges(trace) + residual == decode_count(count_falling_edges(trace), residual) == edges


def test_decode_is_not_swapped():
    assert decode_count(32, 1) == 4097
    assert decode_count(1, 32) == 160


def test_waveform_decode():
    trace, residual = ripple_count(4164)
    time = np.arange(len(trace)) * 416.667e-12
    voltage = 1.2 * np.array(trace, dtype=float)
    print(f"waveform of {len(trace)} samples, residual {residual}")
    assert decode_waveform(time, voltage, 0.6, residual) == 4164
    assert list(carry_bits(time, voltage, 0.6)) == trace


def test_waveform_threshold_is_respected():
    time = np.arange(6) * 1e-9
    voltage = np.array([0.0, 0.7, 0.0, 0.7, 0.0, 0.7])
    assert count_falling_edges(carry_bits(time, voltage, 0.6)) == 2
    with pytest.raises(MonitorError):
        carry_bits(time, voltage, 0.8)


@pytest.mark.parametrize("carries, residual", [
    (1, 128), (1, -1), (-1, 5), (1.0, 5), (1, 5.0), (1, 5.5), ("1", 5), (1, None), (True, 5), (1, np.float64(3)),
])
def test_garbled_counts_raise(carries, residual):
    with pytest.raises(MonitorError):
        decode_count(carries, residual)


def test_numpy_integers_accepted():
    assert decode_count(np.int64(32), np.int32(127)) == 4223


@pytest.mark.parametrize("samples", [None, [], [1], [0, 2, 0], [1, 0.5, 0], [1, -1], [True, False], ["1", "0"]])
def test_garbled_samples_raise(samples):
    with pytest.raises(MonitorError):
        count_falling_edges(samples)


@pytest.mark.parametrize("time, voltage, threshold", [
    ([0, 1, 2], [1.2, 1.2, 1.2], 0.6),
    ([0, 1, 2], [0.0, 0.1, 0.0], 0.6),
    ([0, 1, 2], [0.0, 1.2], 0.6),
    ([0, 2, 1], [0.0, 1.2, 0.0], 0.6),
    ([0, 1, 1], [0.0, 1.2, 0.0], 0.6),
    ([0, 1, 2], [0.0, np.nan, 0.0], 0.6),
    ([0, 1, 2], [0.0, 1.2, 0.0], np.nan),
    ([0], [1.2], 0.6),
])
def test_garbled_waveforms_raise(time, voltage, threshold):
    with pytest.raises(MonitorError):
        carry_bits(time, voltage, threshold)
