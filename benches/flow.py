#!/usr/bin/env python3
"""Controller flow bench"""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "qpll_ctrl" / "base"


class ReportError(Exception):
    pass


def work_folder() -> Path:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read(path: Path) -> str:
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def run_flow(run: Path, log: Path) -> None:
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "4"))
    with log.open("w") as out:
        process = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(run)], cwd=ROOT, env=env,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if line.startswith(("flow:", "Running ")):
                print(line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise ReportError(f"flow/run.sh exited {process.returncode}, see {log}:\n" + "\n".join(tail))


def own_figures(reports: Path) -> dict[str, float]:
    path = reports / "qpll_figures.rpt"
    found = {name: float(value) for name, value in re.findall(r"^(\w+) (-?[\d.]+)$", read(path), re.MULTILINE)}
    wanted = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")]
    missing = [name for name in wanted + ["cells", "area_um2", "core_area_um2"] if name not in found]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")
    return found


def route_figures(logs: Path, reports: Path) -> dict[str, int]:
    path = logs / "5_2_route.json"
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    keys = {"drc": "detailedroute__route__drc_errors", "antenna": "detailedroute__antenna__violating__nets"}
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")

    # Check the router's count against its own list of markers
    markers = read(reports / "5_route_drc.rpt").count("violation type:")
    drc = int(metrics[keys["drc"]])
    if markers != drc:
        raise ReportError(f"5_route_drc.rpt lists {markers} violations where {path} counts {drc}")

    # Take the antenna check after routing from its log too
    nets = re.findall(r"Found (\d+) net violations", read(logs / "5_2_route.log"))
    if not nets:
        raise ReportError(f"{logs / '5_2_route.log'} has no antenna check")
    antenna = max(int(metrics[keys["antenna"]]), int(nets[-1]))
    return {"drc": drc, "antenna": antenna}


def electrical_figures(reports: Path) -> dict[str, int]:
    path = reports / "6_finish.rpt"
    text = read(path)
    found = {}
    for kind in ("slew", "fanout", "cap"):
        match = re.search(rf"^max {kind} violation count (\d+)$", text, re.MULTILINE)
        if not match:
            raise ReportError(f"{path} has no max {kind} violation count")
        found[kind] = int(match[1])
    return found


def setup_warnings(reports: Path) -> list[str]:
    return [line for line in read(reports / "qpll_check_setup.rpt").splitlines() if line.startswith("Warning")]


def power(reports: Path) -> tuple[float, float]:
    path = reports / "qpll_power_typ.rpt"
    text = read(path)
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    activity = re.search(r"^Input activity (\S+)$", text, re.MULTILINE)
    if not total or not activity:
        raise ReportError(f"{path} has no total or no input activity")
    return float(total[1]) * 1e3, float(activity[1])


def worst(figures: dict[str, float], check: str) -> float:
    return min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)


def collect(run: Path) -> tuple[dict[str, float], list[str], float]:
    """The figures of a run folder of flow/run.sh, the timer's setup warnings and the input activity of the power."""
    logs = run / "logs" / STAGE
    reports = run / "reports" / STAGE
    figures = own_figures(reports)
    route = route_figures(logs, reports)
    warnings = setup_warnings(reports)
    power_mw, activity = power(reports)
    for check in ("setup", "hold"):
        figures[f"{check}_slack_ns"] = worst(figures, check)
    figures.update(route_violations=route["drc"] + route["antenna"], route_drc_violations=route["drc"],
                   route_antenna_violations=route["antenna"],
                   electrical_violations=sum(electrical_figures(reports).values()),
                   check_setup_warnings=len(warnings), power_typ_mw=power_mw)
    return figures, warnings, activity


def main() -> int:
    started = time.time()
    folder = work_folder()
    run = folder / "run"
    try:
        run_flow(run, folder / "flow.log")
        figures, warnings, activity = collect(run)
    except ReportError as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1

    wall_min = (time.time() - started) / 60
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (children.ru_utime + children.ru_stime) / 60

    # Print what the timer did not check
    for line in warnings:
        print(f"check_setup: {line}", flush=True)

    # Worst of both corners, then each corner
    for check in ("setup", "hold"):
        print(f"{check}_slack_ns = {figures[f'{check}_slack_ns']:.4f}")
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {figures[f'{check}_slack_{corner}_ns']:.4f}")

    for name in ("route_violations", "route_drc_violations", "route_antenna_violations", "electrical_violations",
                 "check_setup_warnings", "cells"):
        print(f"{name} = {int(figures[name])}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"power_typ_mw = {figures['power_typ_mw']:.3f} (estimate at typical from the routed layout, inputs "
          f"toggling {activity:g} times a clock cycle and propagated)")
    print(f"flow_wall_min = {wall_min:.1f}")
    print(f"cpu_s = {cpu_min * 60:.0f}")
    print(f"flow bench took {wall_min * 60:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
