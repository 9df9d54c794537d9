"""Pareto fronts"""

import numpy as np


def _points(points) -> np.ndarray:
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or len(points) == 0:
        raise ValueError("points must be a non-empty 2-D array, one row a design")
    if not np.all(np.isfinite(points)):
        raise ValueError("points contain NaN or infinite values")
    return points


def dominates(a, b) -> bool:
    """a is no worse than b in every objective and better in one (all minimised)."""
    return bool(np.all(a <= b) and np.any(a < b))


def non_dominated(points) -> np.ndarray:
    points = _points(points)
    keep = np.ones(len(points), dtype=bool)
    for i, p in enumerate(points):
        worse_or_equal = np.all(points <= p, axis=1)
        strictly = np.any(points < p, axis=1)
        keep[i] = not np.any(worse_or_equal & strictly)
    return keep


def pareto_ranks(points) -> np.ndarray:
    """Front number of each design, 0 for the non-dominated set."""
    points = _points(points)
    ranks = np.full(len(points), -1)
    remaining = np.arange(len(points))
    rank = 0
    while len(remaining):
        front = non_dominated(points[remaining])
        ranks[remaining[front]] = rank
        remaining = remaining[~front]
        rank += 1
    return ranks


def crowding_distance(points) -> np.ndarray:
    points = _points(points)
    count, objectives = points.shape
    distance = np.zeros(count)
    if count <= 2:
        return np.full(count, np.inf)
    for k in range(objectives):
        order = np.argsort(points[:, k], kind="stable")
        span = points[order[-1], k] - points[order[0], k]
        distance[order[0]] = distance[order[-1]] = np.inf
        if span > 0:
            distance[order[1:-1]] += (points[order[2:], k] - points[order[:-2], k]) / span
    return distance


def extended_front(points, epsilon) -> np.ndarray:
    """Optimal and near-optimal designs.

    A design stays when no other design beats it by more than epsilon in every objective, that is
    when it is non-dominated after its objectives are improved by epsilon.
    """
    points = _points(points)
    epsilon = np.asarray(epsilon, dtype=float)
    if epsilon.shape != (points.shape[1],) or np.any(epsilon < 0) or not np.all(np.isfinite(epsilon)):
        raise ValueError("epsilon needs one finite, non-negative value an objective")
    keep = np.ones(len(points), dtype=bool)
    for i, p in enumerate(points):
        shifted = p - epsilon
        better = np.all(points <= shifted, axis=1) & np.any(points < shifted, axis=1)
        keep[i] = not np.any(better)
    return keep
