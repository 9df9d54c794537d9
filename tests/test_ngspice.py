"""The run helper: its start-up file, written by many threads into one run folder, and runs that always simulate"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from qpll import ngspice


def test_spiceinit_whole_under_threads(tmp_path: Path):
    if not (ngspice.kit_models() / "osdi").exists():
        pytest.fail("the kit's ngspice models are missing under PDK_ROOT")
    seen = []

    def write_and_read(_):
        ngspice.write_spiceinit(tmp_path)
        seen.append((tmp_path / ".spiceinit").read_text())

    with ThreadPoolExecutor(max_workers=8) as pool:
        list(pool.map(write_and_read, range(64)))
    lines = seen[0].splitlines()
    assert all(text == seen[0] for text in seen)
    assert lines[0] == "set num_threads=1"
    assert sum(line.startswith("osdi ") for line in lines) == 4
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def rc_deck(netlist: Path, printed: bool = False) -> str:
    extra = "print v(out) > last.txt\n" if printed else ""
    return (f"rc step\n.include {netlist}\nvin in 0 pulse(0 1 0 1n 1n 5n 10n)\nxrc in out rc\n.control\n"
            f"tran 10p 20n\nwrdata out.txt v(out)\n{extra}meas tran peak max v(out)\necho \"peak_v = $&peak\"\n"
            ".endc\n.end\n")


def cells(resistor: str) -> str:
    return f"* rc cell\n.subckt leg a b\nr1 a b {resistor}\n.ends\n.subckt rc in out\nxleg in out leg\nc1 out 0 1p\n.ends\n"


def test_every_run_simulates(tmp_path: Path):
    if not (ngspice.kit_models() / "osdi").exists():
        pytest.fail("the kit's ngspice models are missing under PDK_ROOT")
    (tmp_path / "net.spice").write_text(cells("1k"))

    # run one deck twice in two folders: both simulate and report their own CPU
    first = ngspice.run(rc_deck(tmp_path / "net.spice"), tmp_path / "first", "rc")
    second = ngspice.run(rc_deck(tmp_path / "net.spice"), tmp_path / "second", "rc")
    assert ngspice.figure(first, "peak_v") == ngspice.figure(second, "peak_v")
    for folder in ("first", "second"):
        log = (tmp_path / folder / "rc.log").read_text()
        assert re.search(r"^ngspice cpu time [0-9.]+ s$", log.splitlines()[-1])
        assert "tran" in (tmp_path / folder / "rc.sp").read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first", "net.spice", "second"]

    # change the cell: the same deck now gives another answer
    (tmp_path / "net.spice").write_text(cells("2k"))
    third = ngspice.run(rc_deck(tmp_path / "net.spice"), tmp_path / "first", "rc")
    assert ngspice.figure(third, "peak_v") < ngspice.figure(first, "peak_v")


def test_stale_output_is_not_read(tmp_path: Path):
    if not (ngspice.kit_models() / "osdi").exists():
        pytest.fail("the kit's ngspice models are missing under PDK_ROOT")
    (tmp_path / "net.spice").write_text(cells("1k"))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "last.txt").write_text("an earlier run's state\n")
    ngspice.run(rc_deck(tmp_path / "net.spice", printed=True), tmp_path / "run", "rc")
    assert "earlier" not in (tmp_path / "run" / "last.txt").read_text()

    # a deck that names an output and fails to write it fails, with the stale file gone
    (tmp_path / "run" / "out.txt").write_text("stale\n")
    deck = "broken\nr1 in 0 1k\n.control\ntran 1p 1n\nwrdata out.txt v(nonexistent)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "run", "broken")
    assert not (tmp_path / "run" / "out.txt").exists()


def test_output_outside_folder_fails(tmp_path: Path):
    deck = "escape\nr1 in 0 1k\n.control\nop\nwrdata ../out.txt v(in)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "run", "escape")


def test_singular_matrix_warning_inside_a_line():
    # the models' debug output and ngspice's warning share the log, so the warning can start mid-line
    mixed = "OSDI(debug) n.xbias.xrw18.nr1: WARWarning: singular matrix:  check node xbias.win20"
    ngspice._check(mixed + "\nNote: Dynamic gmin stepping completed\n", 0, Path("pumps.sp"))
    with pytest.raises(ngspice.SimulationError):
        ngspice._check(mixed + "\nError: no convergence in transient\n", 0, Path("pumps.sp"))
    with pytest.raises(ngspice.SimulationError):
        ngspice._check("doAnalyses: singular matrix\n", 0, Path("pumps.sp"))


def test_cpu_under_sums_every_run(tmp_path: Path):
    for name, cpu in (("a", "1.25"), ("b/c", "2.50")):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "run.log").write_text(f"Note: done\nngspice cpu time {cpu} s\n")
    assert ngspice.cpu_under(tmp_path) == pytest.approx(3.75)


def test_cpu_under_refuses_a_log_without_cpu_time(tmp_path: Path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.log").write_text("ngspice cpu time 1.00 s\n")
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "run.log").write_text("Note: done\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.cpu_under(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        ngspice.cpu_under(tmp_path / "empty")
