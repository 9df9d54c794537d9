#!/usr/bin/env python3
"""Wall and CPU time of each bench run in a signoff run folder"""

import re
import statistics
import sys
from pathlib import Path

CPU_FIGURE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)
NGSPICE_CPU = re.compile(r"^ngspice cpu time ([0-9.]+) s$", re.M)


class RunTimeError(ValueError):
    pass


def run_times(run: Path) -> dict:
    """Wall time of one run folder from its oldest to its newest file, and its CPU time where known.

    A command bench prints its ngspice children's CPU as cpu_s; a deck run by signoff is one
    single-threaded ngspice, so its CPU is taken as its wall time and marked so. A command bench's
    ngspice runs are counted.
    """
    stamps = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise RunTimeError(f"{run} holds {len(stamps)} files, too few to time")
    wall = max(stamps) - min(stamps)
    command = run / "command.log"
    if command.exists():
        texts = [log.read_text(errors="replace") for log in run.rglob("*.log") if log != command]
        logs = [float(value) for text in texts for value in NGSPICE_CPU.findall(text)]
        counts = {"ran": len(logs)}
        found = CPU_FIGURE.findall(command.read_text(errors="replace"))
        if not found:
            # a bench that failed before its last line gives the sum of its own ngspice runs
            return {"wall_s": wall, "cpu_s": sum(logs), "cpu_from": "ngspice logs", **counts}
        return {"wall_s": wall, "cpu_s": float(found[-1]), "cpu_from": "cpu_s", **counts}
    return {"wall_s": wall, "cpu_s": wall, "cpu_from": "wall", "ran": 1}


def bench_runs(check: Path) -> dict[str, dict[str, list[dict]]]:
    """{bench: {corner: [runs]}} under a spec folder, whose runs are BENCH/CORNER or BENCH/CORNER_sample_N."""
    table: dict[str, dict[str, list[dict]]] = {}
    for bench in sorted(path for path in check.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = re.sub(r"_sample_\d+$", "", run.name)
            table.setdefault(bench.name, {}).setdefault(corner, []).append(run_times(run))
    if not table:
        raise RunTimeError(f"no bench runs under {check}")
    return table


def markdown(table: dict[str, dict[str, list[dict]]], title: str) -> str:
    lines = [f"| {title} | corner | runs | wall each (min) | CPU (min) | CPU from | ngspice runs |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for bench, corners in table.items():
        for corner, runs in corners.items():
            walls = [run["wall_s"] / 60 for run in runs]
            cpu = sum(run["cpu_s"] for run in runs) / 60
            total += cpu
            each = f"{walls[0]:.1f}" if len(walls) == 1 else f"{min(walls):.1f} to {max(walls):.1f} (median {statistics.median(walls):.1f})"
            sources = ", ".join(sorted({run["cpu_from"] for run in runs}))
            ran = sum(run["ran"] for run in runs)
            lines.append(f"| {bench} | {corner} | {len(runs)} | {each} | {cpu:.1f} | {sources} | {ran} |")
    lines.append(f"| all | | | | {total:.1f} | | |")
    return "\n".join(lines)


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: run_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    top = Path(sys.argv[1])
    spec = top / "spec"
    if not spec.is_dir():
        print(f"no spec folder under {top}", file=sys.stderr)
        return 1
    try:
        print(markdown(bench_runs(spec), "bench"))
        faults = top / "faults"
        if faults.is_dir():
            for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
                inner = [path for path in fault.rglob("spec") if path.is_dir()]
                if inner:
                    print()
                    print(markdown(bench_runs(inner[0]), f"fault {fault.name}"))
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
