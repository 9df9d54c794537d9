"""Running ngspice decks from the command benches."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Runs already made, by the text of the deck and of every file it includes (see run)
DONE = ROOT / "build" / "ngspice-runs"
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I | re.M)
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.I | re.M)
REUSED = "ngspice cpu time 0.00 s (reused run {key})"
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


def _expanded(text: str, folder: Path, seen: tuple[Path, ...] = ()) -> list[str]:
    """Netlist lines with continuations joined, blank and comment lines dropped and every included file of the
    project put in place. A file of the kit is named by its path, size and time: the kit is read, never
    written."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            found.append(line)
            continue
        name = match.group(2).strip("\"'")
        candidates = [Path(name)] if os.path.isabs(name) else [folder / name, ROOT / name, kit_models() / "models" / name]
        path = next((candidate.resolve() for candidate in candidates if candidate.is_file()), None)
        if path is None:
            raise SimulationError(f"an included file {name} is missing")
        if path.is_relative_to(kit_models().parent.parent.resolve()):
            stat = path.stat()
            found.append(f"{match.group(1)}kit:{path}:{stat.st_size}:{stat.st_mtime_ns}{match.group(3)}")
        elif path in seen:
            raise SimulationError(f"{path} includes itself")
        else:
            found += _expanded(path.read_text(errors="replace"), path.parent, seen + (path,))
    return found


def _used_netlist(deck: str, folder: Path) -> str:
    """The deck as ngspice reads it, with only the project's subcircuits that it instantiates (through any
    depth), so that a change to a cell that a run does not use leaves its key alone."""
    top, definitions, current = [], {}, None
    for line in _expanded(deck, folder):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            current = definitions.setdefault(words[1].lower(), [])
            current.append(line)
        elif current is not None:
            current.append(line)
            if head == ".ends":
                current = None
        else:
            top.append(line)

    def instanced(lines: list[str]) -> set[str]:
        names = set()
        for line in lines:
            words = line.split()
            if words and words[0][0] in "xX":
                cells = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                if cells:
                    names.add(cells[-1].lower())
        return names

    used, waiting = set(), instanced(top) & definitions.keys()
    while waiting:
        name = waiting.pop()
        used.add(name)
        waiting |= (instanced(definitions[name]) & definitions.keys()) - used
    return "\n".join(top + [line for name in sorted(used) for line in definitions[name]])


_VERSION = []


def _version() -> str:
    if not _VERSION:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        _VERSION.append(done.stdout + done.stderr)
    return _VERSION[0]


def run_key(deck: str, folder: Path, name: str) -> str:
    """What decides a run's outcome: ngspice, its start-up file, the run's name, and its deck with the
    project's included files in place, the run folder's path taken out, and of the cells only those the run
    instantiates."""
    parts = [_version(), (folder / ".spiceinit").read_text(), name,
             _used_netlist(deck, folder).replace(str(folder.resolve()), "<folder>").replace(str(folder), "<folder>")]
    # A copy of the project elsewhere runs the same decks: its files are already in place by what they hold
    text = "\0".join(parts).replace(str(ROOT), "<root>")
    return hashlib.sha256(text.encode()).hexdigest()[:32]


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
    """Run one deck in batch mode and return what it printed.

    A deck that equals one run before (same ngspice, start-up file, name, deck, included files and used
    cells, see run_key) is not simulated again: its log and the files it wrote are copied from build/ngspice-runs,
    and the log ends with a line that says so and counts no CPU time. Runs of one deck from two benches at
    once wait for each other through a lock on the key. A run that fails is not kept.
    """
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    outputs = []
    for written in dict.fromkeys(OUTPUT.findall(deck)):
        target = (folder / written).resolve()
        if not target.is_relative_to(folder.resolve()):
            raise SimulationError(f"{path} writes {written} outside its run folder")
        outputs.append(str(target.relative_to(folder.resolve())))
    key = run_key(deck, folder, name)
    entry = DONE / key
    DONE.mkdir(parents=True, exist_ok=True)
    with open(DONE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # Copy a kept run; a copy of the project may hold an entry without its larger files, which is run again
        if (entry / "complete").exists() and all((entry / written).is_file() for written in outputs + ["run.log"]):
            for written in outputs:
                (folder / written).parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(entry / written, folder / written)
            text = (entry / "run.log").read_text(errors="replace")
            log.write_text(text + REUSED.format(key=key) + "\n")
            return text

        # Simulate, then keep the run whole or not at all
        for stale in [log] + [folder / written for written in outputs]:
            stale.unlink(missing_ok=True)
        status, cpu = _simulate(path, log)
        text = log.read_text(errors="replace")
        with open(log, "a") as stream:
            stream.write(f"ngspice cpu time {cpu:.2f} s\n")
        _check(text, status, path)
        missing = [written for written in outputs if not (folder / written).is_file()]
        if missing:
            raise SimulationError(f"{path} wrote no {', '.join(missing)}")
        staging = DONE / f"{key}.{os.getpid()}.{threading.get_ident()}"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for written in outputs:
            (staging / written).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / written, staging / written)
        (staging / "run.log").write_text(text)
        (staging / "complete").write_text(f"{folder / name}\n")
        shutil.rmtree(entry, ignore_errors=True)
        os.replace(staging, entry)
        return text


def _check(output: str, status: int, path: Path) -> None:
    # A singular matrix met while gmin stepping searches an operating point is only a warning; the
    # analysis that fails after it prints an error of its own
    fatal = [line for line in output.splitlines()
             if re.search(r"\berror\b|could not find|singular matrix|timestep too small|aborted|op failed", line, re.I)
             and "no error" not in line.lower() and not line.startswith("Warning: singular matrix")]
    if status != 0 or fatal:
        raise SimulationError(f"ngspice failed on {path} (exit {status}): " + "; ".join(fatal[:3]))


def run_bench(name: str, folder: Path, includes: str) -> str:
    """Run the block bench benches/NAME.sp with the given includes after its title line."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return run("\n".join([deck[0], includes] + deck[1:]) + "\n", folder / name, name)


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
