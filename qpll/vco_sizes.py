"""GA sizing of the VCO"""

import argparse
import dataclasses
import json
import sys
import time
from pathlib import Path

import numpy as np

from qpll import ga, pareto
from qpll.vco_design import CORNERS, Design, evaluate, load_fits

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m qpll.vco_sizes"
SEED = 7
POPULATION = 80
GENERATIONS = 100
SETTINGS = ga.Settings(population=POPULATION, generations=GENERATIONS, crossover=0.9, seed=SEED)

# Local search: the neighbours of this many designs a pass, until they stop changing
LOCAL_SEEDS = 12
PASSES = 30

# Objectives are phase noise (dBc/Hz), power (mW) and coverage margin (MHz, negated).
# A design within these of the front in every objective counts as near-optimal.
EPSILON = (0.3, 0.05, 10.0)

# Designs this far from meeting the typical constraints skip the slow and fast corners
SCREEN = 0.5

# Infeasible designs closer than this to feasible are drawn on the front plot
CLOSE = 0.1

UM = 1e-6
SPACE = {
    "n_finger": [1 * UM, 2 * UM, 3 * UM, 4 * UM],
    "n_fingers": list(range(4, 65, 2)),
    "n_length": [0.18 * UM, 0.25 * UM, 0.35 * UM, 0.5 * UM],
    "p_finger": [1 * UM, 2 * UM, 3 * UM, 4 * UM],
    "p_fingers": list(range(4, 129, 4)),
    "p_length": [0.18 * UM, 0.25 * UM, 0.35 * UM, 0.5 * UM],
    "tail_finger": [2 * UM, 3 * UM, 4 * UM, 5 * UM],
    "tail_ratio": list(range(32, 81, 2)),
    "tail_length": [0.25 * UM, 0.35 * UM, 0.5 * UM, 1.0 * UM],
    "varactor_length": [0.13 * UM, 0.25 * UM, 0.5 * UM, 1.0 * UM],
    "main_fingers": list(range(4, 129, 4)),
    "main_coupling": [x * UM for x in range(6, 41)],
    "fine_fingers": list(range(8, 257, 8)),
    "fine_coupling": [x * UM for x in range(6, 61)],
    "rvar_width": [0.5 * UM, 1 * UM, 2 * UM],
    "rvar_length": [1 * UM, 2 * UM, 4 * UM, 8 * UM, 16 * UM, 32 * UM],
    "bank_width": [x * UM for x in range(4, 17)],
    "bank_length": [x / 2 * UM for x in range(4, 25)],
    "switch_finger": [1 * UM, 2 * UM, 3 * UM, 4 * UM],
    "switch_fingers": [1, 2, 3, 4],
    "coil_turns": [1, 2, 3],
    "coil_outer": [x * UM for x in range(80, 301, 10)],
    "coil_width": [4 * UM, 6 * UM, 8 * UM, 10 * UM, 12 * UM, 15 * UM],
}
GENES = list(SPACE)
SIZES = [len(SPACE[name]) for name in GENES]
VARACTOR_FINGER = 2 * UM
DIODE_FINGERS = 2
COIL_SPACING = 2 * UM


def design_of(genes: tuple) -> Design:
    v = {name: SPACE[name][g] for name, g in zip(GENES, genes)}
    tail_fingers = v["tail_ratio"] * DIODE_FINGERS
    return Design(
        vco_wn=v["n_finger"] * v["n_fingers"], vco_ln=v["n_length"], vco_ngn=v["n_fingers"],
        vco_wp=v["p_finger"] * v["p_fingers"], vco_lp=v["p_length"], vco_ngp=v["p_fingers"],
        vco_wt=v["tail_finger"] * tail_fingers, vco_lt=v["tail_length"], vco_ngt=tail_fingers,
        vco_wd=v["tail_finger"] * DIODE_FINGERS, vco_ld=v["tail_length"], vco_ngd=DIODE_FINGERS,
        vco_wvm=VARACTOR_FINGER * v["main_fingers"], vco_lvm=v["varactor_length"], vco_ngvm=v["main_fingers"],
        vco_cvm_w=v["main_coupling"], vco_cvm_l=v["main_coupling"],
        vco_wvf=VARACTOR_FINGER * v["fine_fingers"], vco_lvf=v["varactor_length"], vco_ngvf=v["fine_fingers"],
        vco_cvf_w=v["fine_coupling"], vco_cvf_l=v["fine_coupling"],
        vco_rvar_w=v["rvar_width"], vco_rvar_l=v["rvar_length"],
        vco_cb_w=v["bank_width"], vco_cb_l=v["bank_length"],
        vco_wsw=v["switch_finger"] * v["switch_fingers"], vco_lsw=0.13 * UM, vco_ngsw=v["switch_fingers"],
        coil_turns=v["coil_turns"], coil_outer=v["coil_outer"], coil_width=v["coil_width"],
        coil_spacing=COIL_SPACING,
    )


def score(genes: tuple, fits: dict):
    try:
        result = evaluate(design_of(genes), fits, screen=SCREEN)
    except ValueError:
        # Sizes the model cannot bias (no tail current, no coil hole) rank below every real design
        return [0.0, 100.0, 1000.0], 100.0, {}
    spread = result["spread"] if np.isfinite(result["spread"]) else 1e3
    shortfall = {name: round(value, 4) for name, value in result["violations"].items() if value > 0}
    return result["objectives"], result["violation"], {"spread": spread, "shortfall": shortfall}


def search(fits: dict, settings: ga.Settings = SETTINGS, verbose: bool = True, tag: str = "vco_sizes"):
    start = time.time()

    def progress(generation, population):
        if not verbose:
            return
        feasible = [x for x in population if x.violation <= 0]
        best = min(x.violation for x in population)
        line = f"{tag}: generation {generation + 1}/{settings.generations} feasible {len(feasible)}"
        if feasible:
            line += f" best phase noise {min(x.objectives[0] for x in feasible):.1f} dBc/Hz"
        else:
            line += f" least shortfall {best:.3f}"
        print(line + f" ({time.time() - start:.0f} s)", flush=True)

    return ga.run(SIZES, lambda genes: score(genes, fits), settings, progress)


def refine(archive: list[ga.Individual], fits: dict, passes: int = PASSES, seeds: int = LOCAL_SEEDS) -> list[ga.Individual]:
    """Local search after the GA: evaluate the one- and two-step neighbours of the designs nearest to
    feasible (or, once some are feasible, of the near-optimal ones with the steadiest gains) until the
    seeds stop changing. This fills out the extended front around the GA's result."""
    known = {x.genes: x for x in archive}
    previous = None
    for _ in range(passes):
        feasible = sorted((x for x in known.values() if x.violation <= 0), key=lambda x: x.genes)
        if feasible:
            points = np.array([x.objectives for x in feasible])
            near = pareto.extended_front(points, EPSILON)
            pool = [x for x, keep in zip(feasible, near) if keep]
            chosen = sorted(pool, key=lambda x: (x.extra["spread"], x.genes))[:seeds]
        else:
            chosen = sorted(known.values(), key=lambda x: (x.violation, x.genes))[:seeds]
        current = [x.genes for x in chosen]
        if current == previous:
            break
        previous = current
        for individual in chosen:
            for k, size in enumerate(SIZES):
                for step in (-2, -1, 1, 2):
                    value = individual.genes[k] + step
                    if not 0 <= value < size:
                        continue
                    genes = individual.genes[:k] + (value,) + individual.genes[k + 1:]
                    if genes not in known:
                        objectives, violation, extra = score(genes, fits)
                        known[genes] = ga.Individual(genes, np.asarray(objectives, dtype=float), violation, extra)
    return list(known.values())


def choose(archive: list[ga.Individual]):
    """Extended front of the feasible designs and the one whose gains move least over corners."""
    feasible = [x for x in archive if x.violation <= 0]
    if not feasible:
        nearest = min(archive, key=lambda x: (x.violation, x.genes))
        raise RuntimeError(f"the GA found no design that meets every constraint; nearest {nearest.genes} "
                           f"short by {nearest.extra.get('shortfall')}")
    points = np.array([x.objectives for x in feasible])
    front = pareto.non_dominated(points)
    extended = pareto.extended_front(points, EPSILON)
    candidates = [i for i in np.flatnonzero(extended)]
    chosen = min(candidates, key=lambda i: (feasible[i].extra["spread"], feasible[i].genes))
    return feasible, front, extended, chosen


def spice_value(value) -> str:
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def sizes_text(design: Design, figures: dict) -> str:
    coil = design.coil
    d = design.as_dict()
    lines = [f"* generated by {COMMAND} (GA seed {SEED}); do not edit",
             "",
             "* NMOS and PMOS cross pairs",
             f".param vco_wn={spice_value(d['vco_wn'])} vco_ln={spice_value(d['vco_ln'])} vco_ngn={d['vco_ngn']}",
             f".param vco_wp={spice_value(d['vco_wp'])} vco_lp={spice_value(d['vco_lp'])} vco_ngp={d['vco_ngp']}",
             "",
             "* tail and its mirror diode",
             f".param vco_wt={spice_value(d['vco_wt'])} vco_lt={spice_value(d['vco_lt'])} vco_ngt={d['vco_ngt']}",
             f".param vco_wd={spice_value(d['vco_wd'])} vco_ld={spice_value(d['vco_ld'])} vco_ngd={d['vco_ngd']}",
             "",
             "* main and fine varactors, coupling MIMs and bias resistor",
             f".param vco_wvm={spice_value(d['vco_wvm'])} vco_lvm={spice_value(d['vco_lvm'])} vco_ngvm={d['vco_ngvm']}",
             f".param vco_cvm_w={spice_value(d['vco_cvm_w'])} vco_cvm_l={spice_value(d['vco_cvm_l'])}",
             f".param vco_wvf={spice_value(d['vco_wvf'])} vco_lvf={spice_value(d['vco_lvf'])} vco_ngvf={d['vco_ngvf']}",
             f".param vco_cvf_w={spice_value(d['vco_cvf_w'])} vco_cvf_l={spice_value(d['vco_cvf_l'])}",
             f".param vco_rvar_w={spice_value(d['vco_rvar_w'])} vco_rvar_l={spice_value(d['vco_rvar_l'])}",
             "",
             "* bank LSB",
             f".param vco_cb_w={spice_value(d['vco_cb_w'])} vco_cb_l={spice_value(d['vco_cb_l'])}",
             f".param vco_wsw={spice_value(d['vco_wsw'])} vco_lsw={spice_value(d['vco_lsw'])} vco_ngsw={d['vco_ngsw']}",
             "",
             f"* coil, octagonal, {design.coil_turns} turns, d_out {design.coil_outer * 1e6:.0f} um, "
             f"track {design.coil_width * 1e6:.0f} um, spacing {design.coil_spacing * 1e6:.0f} um",
             f".param coil_l={spice_value(float(coil.inductance))}",
             f".param coil_cox={spice_value(float(coil.oxide_capacitance))} "
             f"coil_csub={spice_value(float(coil.substrate_capacitance))} "
             f"coil_rsub={spice_value(float(coil.substrate_resistance))}",
             f".param coil_cp={spice_value(float(coil.winding_capacitance))}",
             ""]
    return "\n".join(lines)


def summary(individual: ga.Individual, fits: dict) -> dict:
    result = evaluate(design_of(individual.genes), fits)
    figures = result["figures"]
    row = {"genes": list(individual.genes), "phase_noise_dbc": result["objectives"][0],
           "power_mw": result["objectives"][1], "cover_margin_mhz": -result["objectives"][2],
           "spread": result["spread"], "violation": result["violation"],
           "misses": sorted(name for name, value in result["violations"].items() if value > 0)}
    for corner in CORNERS:
        fig = figures[corner]
        row[f"kp_{corner}_ghz_per_v"] = fig["kp"] / 1e9
        row[f"trim_{corner}"] = fig["trim"]
        row[f"ki_mean_{corner}_mhz_per_v"] = fig["ki_mean"] / 1e6
        row[f"ki_peak_{corner}_mhz_per_v"] = fig["ki_peak"] / 1e6
        row[f"held_margin_{corner}_mhz"] = fig["held_margin"] / 1e6
        row[f"swing_{corner}_v"] = fig["amplitude"]
    return row


def value_text(name: str, index: int) -> str:
    value = SPACE[name][index]
    return f"{value * 1e6:g}" if isinstance(value, float) else str(value)


def difference(genes: list, reference: list) -> str:
    changed = [f"{name} {value_text(name, b)}" for name, a, b in zip(GENES, reference, genes) if a != b]
    return ", ".join(changed) if changed else "chosen"


def design_table(rows: list[dict], reference: list) -> str:
    """Markdown table of designs, each named by the genes in which it differs from the reference."""
    lines = ["| Design | PN (dBc/Hz) | Power (mW) | Margin (MHz) | Kp tt/slow/fast (GHz/V) | k tt/slow/fast "
             "| Ki mean tt/slow/fast (MHz/V) | Ki peak, most (MHz/V) | Held margin, least (MHz) | Spread | Misses |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        kp = "/".join(f"{row[f'kp_{c}_ghz_per_v']:.3f}" for c in CORNERS)
        trim = "/".join(f"{row[f'trim_{c}']:.1f}" for c in CORNERS)
        ki = "/".join(f"{row[f'ki_mean_{c}_mhz_per_v']:.0f}" for c in CORNERS)
        peak = max(row[f"ki_peak_{c}_mhz_per_v"] for c in CORNERS)
        held = min(row[f"held_margin_{c}_mhz"] for c in CORNERS)
        lines.append(f"| {difference(row['genes'], reference)} | {row['phase_noise_dbc']:.2f} | {row['power_mw']:.3f} "
                     f"| {row['cover_margin_mhz']:.0f} | {kp} | {trim} | {ki} | {peak:.0f} | {held:.1f} "
                     f"| {row['spread']:.4f} | {', '.join(row['misses']) or 'nothing'} |")
    return "\n".join(lines) + "\n"


def size(fits: dict, seed: int = SEED, verbose: bool = True, tag: str = "vco_sizes") -> dict:
    """The GA from one seed, the local search and the choice, with their counts and times."""
    start = time.time()
    _, archive = search(fits, dataclasses.replace(SETTINGS, seed=seed), verbose, tag)
    searched = time.time() - start
    found = sum(x.violation <= 0 for x in archive)
    if verbose:
        print(f"{tag}: GA done, {len(archive)} designs, {found} feasible ({searched:.0f} s)", flush=True)
    archive = refine(archive, fits)
    outcome = {"seed": seed, "archive": archive, "ga_feasible": found, "ga_seconds": searched}
    try:
        outcome["feasible"], outcome["front"], outcome["extended"], outcome["chosen"] = choose(archive)
    except RuntimeError as error:
        outcome["error"] = str(error)
    outcome["seconds"] = time.time() - start
    return outcome


def plot(path: Path, points: np.ndarray, front: np.ndarray, extended: np.ndarray, chosen: int,
         close: np.ndarray) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.6), dpi=90)
    if len(close):
        axis.scatter(close[:, 1], close[:, 0], s=4, c="0.85", label=f"short by under {CLOSE}")
    axis.scatter(points[:, 1], points[:, 0], s=6, c="0.5", label="feasible")
    axis.scatter(points[extended, 1], points[extended, 0], s=12, c="tab:blue", label="near-optimal")
    axis.scatter(points[front, 1], points[front, 0], s=14, c="tab:orange", label="front")
    axis.scatter(points[chosen, 1], points[chosen, 0], s=60, facecolors="none", edgecolors="k", label="chosen")
    axis.set_xlabel("power at tt (mW)")
    axis.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axis.set_title(f"VCO GA, model ({COMMAND})", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT, help="root under which spice/ and doc/ are written")
    parser.add_argument("--fits", type=Path, default=None, help="folder of the device fits")
    args = parser.parse_args(argv)

    # Load the fits and run the search
    fits = load_fits(args.fits) if args.fits else load_fits()
    print(f"vco_sizes: GA seed {SEED}, {POPULATION} x {GENERATIONS}", flush=True)
    outcome = size(fits)
    if "error" in outcome:
        raise RuntimeError(outcome["error"])
    archive, feasible = outcome["archive"], outcome["feasible"]
    front, extended, chosen = outcome["front"], outcome["extended"], outcome["chosen"]
    print(f"vco_sizes: local search done, {len(archive)} designs, {len(feasible)} feasible, front "
          f"{int(front.sum())}, near-optimal {int(extended.sum())} ({outcome['seconds']:.0f} s)", flush=True)

    # Write the sizes file
    best = feasible[chosen]
    design = design_of(best.genes)
    result = evaluate(design, fits)
    (args.out / "spice").mkdir(parents=True, exist_ok=True)
    (args.out / "spice" / "qpll_vco_sizes.spice").write_text(sizes_text(design, result["figures"]))

    # Tabulate the ten near-optimal designs with the steadiest gains
    near = sorted((feasible[i] for i in np.flatnonzero(extended)), key=lambda x: (x.extra["spread"], x.genes))
    rows = [summary(x, fits) for x in near[:10]]
    table = (f"{len(near)} near-optimal designs of {len(feasible)} feasible, {len(archive)} evaluated "
             f"(model, {COMMAND}, GA seed {SEED}); the ten with the least spread:\n\n"
             + design_table(rows, list(best.genes)))

    # Tabulate the closest one-step neighbours that miss a constraint
    steps = [x for x in archive if sum(a != b for a, b in zip(x.genes, best.genes)) == 1 and x.violation > 0]
    steps.sort(key=lambda x: (x.violation, x.genes))
    neighbours = design_table([rows[0]] + [summary(x, fits) for x in steps[:8]], list(best.genes))

    report = {"generated_by": COMMAND, "seed": SEED, "epsilon": EPSILON, "design": design.as_dict(),
              "chosen_genes": list(best.genes), "figures": result["figures"],
              "near_optimal": [{"genes": list(x.genes), "objectives": list(map(float, x.objectives)),
                                "spread": x.extra["spread"]} for x in near],
              "evaluated": len(archive), "feasible": len(feasible), "ga_feasible": outcome["ga_feasible"],
              "seconds": outcome["seconds"]}
    folder = args.out / "build" / "vco_sizes"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "front.json").write_text(json.dumps(report, indent=1) + "\n")
    (folder / "near_optimal.md").write_text(table)
    (folder / "neighbours.md").write_text(neighbours)
    (args.out / "doc").mkdir(parents=True, exist_ok=True)
    points = np.array([x.objectives for x in feasible])
    close = np.array([x.objectives for x in archive if 0 < x.violation < CLOSE]).reshape(-1, 3)
    plot(args.out / "doc" / "vco_pareto.png", points, front, extended, chosen, close)

    # Print the chosen design's figures
    for corner in CORNERS:
        fig = result["figures"][corner]
        print(f"vco_sizes: {corner} model: f band0 {fig['band_freq'][0] / 1e9:.3f} GHz, band15 "
              f"{fig['band_freq'][15] / 1e9:.3f} GHz, Kp {fig['kp'] / 1e9:.3f} GHz/V, k {fig['trim']:.1f}, Ki peak "
              f"{fig['ki_peak'] / 1e6:.0f} MHz/V, Ki mean {fig['ki_mean'] / 1e6:.0f} MHz/V, tail "
              f"{fig['tail_current'] * 1e3:.2f} mA, swing {fig['amplitude']:.2f} V, start-up "
              f"{fig['startup_ratio']:.2f}, phase noise {fig['phase_noise']:.1f} dBc/Hz, held drift "
              f"{fig['held_drift'] / 1e6:.1f} MHz, held margin {fig['held_margin'] / 1e6:.1f} MHz", flush=True)
    print(f"vco_sizes: wrote spice/qpll_vco_sizes.spice under {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
