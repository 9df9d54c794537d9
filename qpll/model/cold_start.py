"""Controller cold start around the model"""

import contextlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from qpll.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[2]
TB = ROOT / "tb"
TOP = "qpll_ctrl"
TIMESCALE = ("1ns", "1ps")
TEST_MODULE = "test_cold_start"
CASE = "cold_start"
PROGRESS = re.compile(r"^[a-z][a-z0-9_]*: ")
POLL_S = 0.5

# Result file of the cold start: each figure and its type
FIGURES = {"fit": str, "stop_us": float, "lock_us": float, "band": int, "ptrim": int, "cal_error": bool,
           "locked": bool, "lock_losses": int, "final_error_ps": float}
# Figures that are null in a run that never locked
UNLOCKED_NULL = ("lock_us", "final_error_ps")


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on the PATH")
    return path


def sources() -> list[Path]:
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise SimulationError(f"rtl/{TOP}.sv is missing")
    return found


def follow(log: Path, stop: threading.Event) -> None:
    """Echo the cases' progress lines from the simulation log as they appear."""
    offset = 0
    pending = ""
    while True:
        finished = stop.is_set()
        if log.exists():
            with open(log, errors="replace") as stream:
                stream.seek(offset)
                pending += stream.read()
                offset = stream.tell()
            *lines, pending = pending.split("\n")
            for line in lines:
                if PROGRESS.match(line):
                    print(line, flush=True)
        if finished:
            return
        stop.wait(POLL_S)


def case_results(xml_path: Path) -> dict[str, str]:
    """Verdict of each case from the xUnit file: pass, or the failure's message."""
    try:
        tree = ElementTree.parse(xml_path)
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"cannot read {xml_path}: {error}") from error
    verdicts = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name", "")
        problem = next((child for child in testcase if child.tag in ("failure", "error", "skipped")), None)
        if problem is None:
            verdicts[name] = "pass"
        else:
            message = (problem.get("message") or problem.text or problem.tag).strip().splitlines()
            verdicts[name] = f"{problem.tag}: {message[0] if message else problem.tag}"
    return verdicts


@contextlib.contextmanager
def simulator_environment(variables: dict[str, str]):
    """Put the bench's variables in os.environ and the test modules on sys.path while the simulator starts.

    The runner copies os.environ over its extra_env and builds PYTHONPATH from sys.path, so an outer
    variable of the same name would win over extra_env; both are set here and restored afterwards.
    """
    saved_environment = {name: os.environ.get(name) for name in variables}
    saved_path = list(sys.path)
    os.environ.update(variables)
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        yield
    finally:
        sys.path[:] = saved_path
        for name, value in saved_environment.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def built_runner(folder: Path):
    """Icarus runner with the RTL compiled into folder/sim_build."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb_tools is not importable: {error}") from error
    tool("iverilog")
    tool("vvp")

    folder.mkdir(parents=True, exist_ok=True)
    files = sources()
    runner = get_runner("icarus")
    try:
        runner.build(sources=files, hdl_toplevel=TOP, build_dir=folder / "sim_build", build_args=["-g2012"],
                     timescale=TIMESCALE, always=True, log_file=folder / "build.log")
    except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        raise SimulationError(f"RTL build failed ({error}), see {folder / 'build.log'}") from error
    print(f"built {TOP} from {len(files)} files", flush=True)
    return runner


def child_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(runner, folder: Path, test_module: str, name: str, variables: dict[str, str]) -> tuple[dict, float]:
    """Run a cocotb test module on the built RTL; return each case's verdict and the simulator's CPU time."""
    results_xml = folder / f"{name}.xml"
    log = folder / f"{name}.log"
    for stale in (results_xml, log):
        stale.unlink(missing_ok=True)

    stop = threading.Event()
    echo = threading.Thread(target=follow, args=(log, stop), daemon=True)
    echo.start()
    before = child_cpu_s()
    try:
        with simulator_environment(variables):
            runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                        test_dir=folder, results_xml=str(results_xml), timescale=TIMESCALE, log_file=log)
    except SystemExit:
        # Under pytest the runner exits on a failed case; the results file still holds each verdict
        pass
    except (RuntimeError, subprocess.CalledProcessError) as error:
        raise SimulationError(f"simulation failed ({error}), see {log}") from error
    finally:
        cpu_s = child_cpu_s() - before
        stop.set()
        echo.join()
    return case_results(results_xml), cpu_s


def cold_start_figures(path: Path) -> dict:
    """The cold start's result file, every figure present and of its type."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise SimulationError(f"no cold start result {path}: {error.strerror or error}") from error
    except json.JSONDecodeError as error:
        raise SimulationError(f"cold start result {path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise SimulationError(f"cold start result {path} is not an object")
    figures = {}
    for key, kind in FIGURES.items():
        if key not in data:
            raise SimulationError(f"cold start result {path} lacks {key}")
        value = data[key]
        if value is None and key in UNLOCKED_NULL:
            figures[key] = None
            continue
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if type(value) is not kind or (kind is float and not math.isfinite(value)):
            raise SimulationError(f"cold start result {path}: {key} is {value!r}, not a finite {kind.__name__}")
        figures[key] = value
    return figures


def run(fit_path: Path, folder: Path, stop_us: float = 40.0, require_lock: bool = True) -> dict:
    """Build the RTL, start it cold around the plant on fit_path, and return the cold start's figures.

    Without require_lock a run in which locked never rose returns its figures with lock_us None.
    """
    if not (isinstance(stop_us, (int, float)) and math.isfinite(stop_us) and stop_us > 0):
        raise ValueError(f"stop_us must be a positive number, got {stop_us!r}")
    fit_path = Path(fit_path).absolute()
    folder = Path(folder).absolute()
    runner = built_runner(folder)
    result = folder / f"{CASE}.json"
    result.unlink(missing_ok=True)

    # Run the cold start, timed by the simulator's CPU
    print(f"cold start on {fit_path} for {stop_us:g} us from reset release", flush=True)
    variables = {"QPLL_FIT": str(fit_path), "QPLL_STOP_US": repr(float(stop_us)),
                 "QPLL_COLD_START_RESULTS": str(result)}
    verdicts, cpu_s = simulate(runner, folder, TEST_MODULE, CASE, variables)
    log = folder / f"{CASE}.log"
    if CASE not in verdicts:
        raise SimulationError(f"no verdict for {CASE} in {folder / (CASE + '.xml')}, see {log}")
    if verdicts[CASE] != "pass":
        raise SimulationError(f"cold start on {fit_path} failed, {verdicts[CASE]}, see {log}")

    figures = cold_start_figures(result)
    if figures["fit"] != str(fit_path):
        raise SimulationError(f"cold start result {result} is of {figures['fit']}, not {fit_path}")
    figures["cpu_s"] = cpu_s
    if figures["lock_us"] is None:
        if require_lock:
            raise SimulationError(f"cold start on {fit_path}: locked rising not within {stop_us:g} us, see {log}")
        print(f"cold start: locked never rose within {stop_us:g} us, cal_error {int(figures['cal_error'])}, "
              f"{cpu_s:.1f} s of simulator CPU", flush=True)
        return figures
    if figures["final_error_ps"] is None:
        raise SimulationError(f"cold start result {result}: locked with no PFD error recorded")
    print(f"cold start: locked {figures['lock_us']:.3f} us after reset release in band {figures['band']} at "
          f"k {figures['ptrim']}, {figures['lock_losses']} losses of lock, locked at the end "
          f"{int(figures['locked'])}, last PFD error {figures['final_error_ps']:+.2f} ps, "
          f"{cpu_s:.1f} s of simulator CPU", flush=True)
    return figures
