"""Running ngspice decks from the command benches."""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.I | re.M)
PRINTED = re.compile(r"^\s*print\b[^>\n]*>\s*(\S+)", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_models() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def write_spiceinit(folder: Path) -> None:
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).exists():
            raise SimulationError(f"missing kit model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{kit_models() / 'models'}' )")
    # Runs share a folder from several threads; ngspice reads .spiceinit as it starts, so the
    # file is replaced whole and never seen truncated (a truncated one loads no device models)
    text = "\n".join(lines) + "\n"
    target = folder / ".spiceinit"
    if target.exists() and target.read_text() == text:
        return
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(text)
    os.replace(temporary, target)


def signoff_includes() -> str:
    """The corner header and cell netlist that signoff hands a command bench."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).exists():
            raise SimulationError(f"{variable} is not set or missing; run this bench through signoff")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def work_folder(default: str = "build/work") -> Path:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / default))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _simulate(path: Path, log: Path) -> tuple[int, float]:
    # Reap the run with wait4, whose resource usage is this run's alone, for the benches' CPU tables
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            raise
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run(deck: str, folder: Path, name: str) -> str:
    """Run one deck in batch mode in its folder and return what it printed. Every call simulates: nothing is
    kept for another run or read from one."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    outputs = []
    for written in dict.fromkeys(OUTPUT.findall(deck) + PRINTED.findall(deck)):
        target = (folder / written).resolve()
        if not target.is_relative_to(folder.resolve()):
            raise SimulationError(f"{path} writes {written} outside its run folder")
        outputs.append(target)

    # Clear what an earlier run in this folder left, so that a file the run fails to write is missed
    for stale in [log] + outputs:
        stale.unlink(missing_ok=True)
    status, cpu = _simulate(path, log)
    text = log.read_text(errors="replace")
    with open(log, "a") as stream:
        stream.write(f"ngspice cpu time {cpu:.2f} s\n")
    _check(text, status, path)
    missing = [str(written.relative_to(folder.resolve())) for written in outputs if not written.is_file()]
    if missing:
        raise SimulationError(f"{path} wrote no {', '.join(missing)}")
    return text


CPU_LINE = re.compile(r"^ngspice cpu time ([0-9.]+) s$", re.M)


def cpu_under(folder: Path) -> float:
    """CPU seconds of every ngspice run whose log lies under a folder."""
    logs = sorted(Path(folder).rglob("*.log"))
    if not logs:
        raise SimulationError(f"no ngspice log under {folder}")
    total = 0.0
    for log in logs:
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if not found:
            raise SimulationError(f"{log} holds no ngspice cpu time")
        total += sum(float(value) for value in found)
    return total


def _check(output: str, status: int, path: Path) -> None:
    # A singular matrix met while gmin stepping searches an operating point is only a warning; the
    # analysis that fails after it prints an error of its own. The warning can land in the middle of a line
    # of the models' own output, which is written to the same log unbuffered.
    fatal = [line for line in output.splitlines()
             if re.search(r"\berror\b|could not find|singular matrix|timestep too small|aborted|op failed", line, re.I)
             and "no error" not in line.lower() and "Warning: singular matrix" not in line]
    if status != 0 or fatal:
        raise SimulationError(f"ngspice failed on {path} (exit {status}): " + "; ".join(fatal[:3]))


def figures(output: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice run."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(output: str, name: str) -> float:
    values = figures(output)
    if name not in values:
        raise SimulationError(f"the run printed no figure {name}")
    return values[name]
