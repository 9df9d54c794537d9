#!/usr/bin/env python3
"""Logic bench"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qpll.model.cold_start import TB, SimulationError, built_runner, simulate, sources, tool  # noqa: E402

TEST_MODULE = "test_qpll_ctrl"
RESET_TOP = "qpll_ctrl_reset_tb"
RESET_STATES = 22
CORNERS = ("tt", "slow", "fast")
CASES = ("band_edge_low", "band_edge_high", "between_bands", "gain_above_minimum", "gain_below_minimum",
         "gain_zero", "gain_negative", "out_of_range", "loss_by_count", "loss_by_vint", "registers",
         "monitor_decoding", "garbled_search_start", "garbled_search_step", "garbled_gain_search_band",
         "garbled_gain_neighbour", "garbled_track", "lock_timeout", "timeout_retry_locks",
         "search_repeats_exhausted", "selftest_rerun", "selftest_window_outside", "selftest_band_off",
         "selftest_off_target")


class ResetTestFailure(SimulationError):
    pass


def work_folder() -> Path:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def expected_cases() -> list[str]:
    return [f"lock_{corner}" for corner in CORNERS] + list(CASES)


def run_cases(folder: Path) -> tuple[dict[str, str], list[dict]]:
    runner = built_runner(folder)
    figures_file = folder / "cases.jsonl"
    figures_file.unlink(missing_ok=True)
    verdicts, cpu_s = simulate(runner, folder, TEST_MODULE, "cases", {"QPLL_LOGIC_RESULTS": str(figures_file)})
    print(f"cases took {cpu_s:.1f} s of simulator CPU", flush=True)

    missing = [name for name in expected_cases() if name not in verdicts]
    if missing:
        raise SimulationError(f"no result for {', '.join(missing)} in {folder / 'cases.xml'}, "
                              f"see {folder / 'cases.log'}")
    figures = []
    if figures_file.exists():
        for number, line in enumerate(figures_file.read_text().splitlines(), 1):
            try:
                figures.append(json.loads(line))
            except json.JSONDecodeError as error:
                raise SimulationError(f"{figures_file} line {number} is not JSON: {error}") from error
    return verdicts, figures


def run_reset_test(folder: Path) -> int:
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = folder / "reset_tb.vvp"
    build = subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", RESET_TOP, *map(str, sources()),
                            str(TB / f"{RESET_TOP}.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError(f"reset test build failed:\n{build.stderr}")
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "ERROR" in run.stdout:
        errors = [line for line in run.stdout.splitlines() if line.startswith("ERROR")]
        raise ResetTestFailure(f"{errors[0] if errors else f'exit {run.returncode}'}, see {folder / 'reset.log'}")

    found = dict(re.findall(r"^(reset_\w+) = (\d+)$", run.stdout, re.MULTILINE))
    if "reset_unknowns" not in found or "reset_states" not in found:
        raise SimulationError(f"reset test printed no result, see {folder / 'reset.log'}")
    if int(found["reset_states"]) != RESET_STATES:
        raise ResetTestFailure(f"reset test reached {found['reset_states']} of {RESET_STATES} states")
    resets = run.stdout.count("reset during ")
    print(f"reset test: {resets} resets, {RESET_STATES} of them in chosen states, "
          f"{found['reset_unknowns']} output bits unknown", flush=True)
    return int(found["reset_unknowns"])


def main() -> int:
    started = time.time()
    folder = work_folder()
    try:
        # Run the cases after a reset test that failed, and count that test as one failure
        try:
            unknowns = run_reset_test(folder)
        except ResetTestFailure as error:
            unknowns = None
            print(f"reset test failed: {error}", flush=True)
        verdicts, figures = run_cases(folder)
    except SimulationError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    # One line per case, with its lock time where it has one
    lock_times = {entry["case"]: entry["lock_us"] for entry in figures if "lock_us" in entry}
    for name, verdict in verdicts.items():
        extra = f", lock {lock_times[name]:.2f} us" if name in lock_times else ""
        print(f"case {name}: {verdict}{extra}", flush=True)
    selftests = {entry["case"]: entry for entry in figures if "selftest_count" in entry}
    for corner in CORNERS:
        if f"lock_{corner}" in lock_times:
            print(f"lock_time_{corner}_us = {lock_times[f'lock_{corner}']:.3f}")
        if f"lock_{corner}" in selftests:
            print(f"selftest_count_{corner} = {selftests[f'lock_{corner}']['selftest_count']}")
    failures = sum(verdict != "pass" for verdict in verdicts.values()) + (unknowns is None)
    print(f"failures = {failures}")
    print(f"cases = {len(verdicts)}")
    # A reset test that fails on the design is one of the failures above, not a broken run, so the bench exits
    # 0 with no reset_unknowns figure, and the row that needs it has no value
    if unknowns is None:
        print("the reset test failed, so reset_unknowns has no figure", flush=True)
        return 0
    print(f"reset_unknowns = {unknowns}")
    print(f"logic bench took {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
