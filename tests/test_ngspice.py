"""The run helper: its start-up file, written by many threads into one run folder, and runs kept by their decks"""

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


def rc_deck(netlist: Path) -> str:
    return (f"rc step\n.include {netlist}\nvin in 0 pulse(0 1 0 1n 1n 5n 10n)\nxrc in out rc\n.control\n"
            "tran 10p 20n\nwrdata out.txt v(out)\nmeas tran peak max v(out)\necho \"peak_v = $&peak\"\n"
            ".endc\n.end\n")


def cells(bench: str, resistor: str, unused: str) -> str:
    return (f"* the cells of bench {bench}\n.subckt leg a b\nr1 a b {resistor}\n.ends\n"
            f".subckt rc in out\nxleg in out leg\nc1 out 0 1p\n.ends\n"
            f".subckt spare a\nr1 a 0 {unused}\n.ends\n")


def test_equal_decks_run_once(tmp_path: Path, monkeypatch):
    if not (ngspice.kit_models() / "osdi").exists():
        pytest.fail("the kit's ngspice models are missing under PDK_ROOT")
    monkeypatch.setattr(ngspice, "DONE", tmp_path / "done")
    for bench, resistor, unused in (("first", "1k", "1k"), ("second", "1k", "5k"), ("third", "2k", "1k")):
        (tmp_path / bench).mkdir()
        (tmp_path / bench / "net.spice").write_text(cells(bench, resistor, unused))

    # run one deck in two folders whose includes differ in a comment and a cell the deck does not use
    first = ngspice.run(rc_deck(tmp_path / "first" / "net.spice"), tmp_path / "first" / "run", "rc")
    second = ngspice.run(rc_deck(tmp_path / "second" / "net.spice"), tmp_path / "second" / "run", "rc")
    assert ngspice.figure(first, "peak_v") == ngspice.figure(second, "peak_v")
    assert (tmp_path / "first/run/out.txt").read_text() == (tmp_path / "second/run/out.txt").read_text()
    first_log = (tmp_path / "first/run/rc.log").read_text()
    second_log = (tmp_path / "second/run/rc.log").read_text()
    assert re.search(r"^ngspice cpu time [0-9.]+ s$", first_log, re.M)
    assert "(reused run " in second_log.splitlines()[-1]

    # change a cell that the deck uses two levels down
    third = ngspice.run(rc_deck(tmp_path / "third" / "net.spice"), tmp_path / "third" / "run", "rc")
    assert ngspice.figure(third, "peak_v") < ngspice.figure(first, "peak_v")
    assert "(reused run " not in (tmp_path / "third/run/rc.log").read_text()

    # lose a kept output, as a partial copy of the project may
    for kept in (tmp_path / "done").glob("*/out.txt"):
        kept.unlink()
    again = ngspice.run(rc_deck(tmp_path / "second" / "net.spice"), tmp_path / "second" / "again", "rc")
    assert "(reused run " not in (tmp_path / "second/again/rc.log").read_text()
    assert ngspice.figure(again, "peak_v") == ngspice.figure(first, "peak_v")


def test_failed_run_is_not_kept(tmp_path: Path, monkeypatch):
    monkeypatch.setattr(ngspice, "DONE", tmp_path / "done")
    deck = "broken\nr1 in 0 1k\n.control\ntran 1p 1n\nwrdata out.txt v(nonexistent)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "run", "broken")
    assert not any(path.is_dir() for path in (tmp_path / "done").iterdir())
