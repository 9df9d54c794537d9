"""Quadrature spacing of four clock phases."""

import numpy as np

PHASES = ("ck0", "ck90", "ck180", "ck270")


def _rising_edges(edges, name):
    times = np.asarray(edges, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise ValueError(f"{name} needs at least two rising edges")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} edge times must be finite and increasing")
    return times


def spacings_deg(ck0, ck90, ck180, ck270):
    """Mean spacing ck0->ck90, ck90->ck180, ck180->ck270 and ck270->ck0, in degrees of the ck0 period.

    Each argument holds the rising-edge times of one phase. Every ck0 edge that is followed by a
    full chain of the other three phases and a next ck0 edge counts as one cycle.
    """
    phases = [_rising_edges(edges, name) for edges, name in zip((ck0, ck90, ck180, ck270), PHASES)]
    reference = phases[0]
    period = float(np.mean(np.diff(reference)))

    totals = np.zeros(4)
    cycles = 0
    for start, next_start in zip(reference[:-1], reference[1:]):

        # follow the chain ck0 -> ck90 -> ck180 -> ck270 -> ck0
        chain = [start]
        for times in phases[1:]:
            later = times[times > chain[-1]]
            if later.size == 0:
                break
            chain.append(later[0])
        if len(chain) < 4:
            break
        chain.append(next_start)

        # reject a chain that runs past the next ck0 edge, which means swapped phases
        if chain[3] >= next_start:
            raise ValueError(f"phases out of order in the cycle starting at {start:.4g} s")
        totals += np.diff(chain)
        cycles += 1

    if cycles == 0:
        raise ValueError("no complete cycle of the four phases")
    return 360.0 * totals / cycles / period


def spacing_errors_deg(ck0, ck90, ck180, ck270):
    """Deviation of each of the four spacings from 90 degrees."""
    return spacings_deg(ck0, ck90, ck180, ck270) - 90.0


def spacing_error_deg(ck0, ck90, ck180, ck270):
    """Largest absolute deviation of the four spacings from 90 degrees."""
    return float(np.max(np.abs(spacing_errors_deg(ck0, ck90, ck180, ck270))))
