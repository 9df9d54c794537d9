"""Discrete genetic algorithm"""

from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from qpll.pareto import crowding_distance, pareto_ranks


@dataclass
class Individual:
    genes: tuple
    objectives: np.ndarray
    violation: float
    extra: dict = field(default_factory=dict)


@dataclass
class Settings:
    population: int = 40
    generations: int = 30
    crossover: float = 0.9
    mutation: float | None = None
    seed: int = 1


def constrained_order(individuals: list[Individual]) -> list[int]:
    """Feasible designs first by Pareto rank and crowding, then infeasible ones by shortfall."""
    feasible = [i for i, x in enumerate(individuals) if x.violation <= 0]
    infeasible = [i for i, x in enumerate(individuals) if x.violation > 0]
    order = []
    if feasible:
        points = np.array([individuals[i].objectives for i in feasible])
        ranks = pareto_ranks(points)
        crowd = np.zeros(len(feasible))
        for rank in np.unique(ranks):
            members = np.flatnonzero(ranks == rank)
            crowd[members] = crowding_distance(points[members])
        order += [feasible[k] for k in sorted(range(len(feasible)), key=lambda k: (ranks[k], -crowd[k], k))]
    order += sorted(infeasible, key=lambda i: (individuals[i].violation, i))
    return order


def tournament(positions: np.ndarray, rng: np.random.Generator) -> int:
    """Binary tournament on positions in the constrained order (lower wins)."""
    a, b = rng.integers(0, len(positions), size=2)
    return a if positions[a] < positions[b] else b


def crossover(first: tuple, second: tuple, rate: float, rng: np.random.Generator) -> tuple:
    if rng.random() >= rate:
        return tuple(first)
    mask = rng.random(len(first)) < 0.5
    return tuple(int(a) if m else int(b) for a, b, m in zip(first, second, mask))


def mutate(genes: tuple, sizes: list[int], rate: float, rng: np.random.Generator) -> tuple:
    """Each gene moves a few steps either way or, less often, jumps to any allowed value."""
    out = list(genes)
    for k, size in enumerate(sizes):
        if size < 2 or rng.random() >= rate:
            continue
        if rng.random() < 0.7:
            reach = max(1, size // 8)
            step = int(rng.integers(1, reach + 1)) * int(rng.choice((-1, 1)))
            out[k] = int(np.clip(out[k] + step, 0, size - 1))
        else:
            out[k] = int(rng.integers(0, size))
    return tuple(out)


def run(sizes: list[int], evaluate: Callable[[tuple], tuple], settings: Settings,
        progress: Callable[[int, list[Individual]], None] | None = None,
        initial: list[tuple] | None = None):
    """NSGA-II style search over genes that index discrete value lists.

    evaluate(genes) returns (objectives to minimise, total constraint shortfall, extra dict).
    Returns the final population and every distinct design evaluated.
    """
    if not sizes or any(s < 1 for s in sizes):
        raise ValueError("every gene needs at least one allowed value")
    rng = np.random.default_rng(settings.seed)
    mutation = settings.mutation if settings.mutation is not None else 2.0 / len(sizes)
    archive: dict[tuple, Individual] = {}

    def judge(genes: tuple) -> Individual:
        if genes not in archive:
            objectives, violation, extra = evaluate(genes)
            objectives = np.asarray(objectives, dtype=float)
            if not np.all(np.isfinite(objectives)) or not np.isfinite(violation):
                raise ValueError(f"evaluation of {genes} returned a non-finite value")
            archive[genes] = Individual(genes, objectives, float(violation), extra)
        return archive[genes]

    # Draw the first population
    starts = [tuple(int(g) for g in genes) for genes in (initial or [])]
    while len(starts) < settings.population:
        starts.append(tuple(int(rng.integers(0, s)) for s in sizes))
    population = [judge(genes) for genes in starts[:settings.population]]

    for generation in range(settings.generations):
        order = constrained_order(population)
        positions = np.empty(len(population), dtype=int)
        positions[order] = np.arange(len(population))

        # Breed a generation of children
        children = []
        while len(children) < settings.population:
            first = population[tournament(positions, rng)]
            second = population[tournament(positions, rng)]
            genes = crossover(first.genes, second.genes, settings.crossover, rng)
            children.append(judge(mutate(genes, sizes, mutation, rng)))

        # Keep the best of parents and children, one copy of each design
        pool = list({x.genes: x for x in population + children}.values())
        population = [pool[i] for i in constrained_order(pool)[:settings.population]]
        if progress:
            progress(generation, population)

    return population, list(archive.values())
