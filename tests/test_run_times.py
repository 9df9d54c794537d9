"""Run time table tests."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_times  # noqa: E402


def make_run(folder: Path, start: float, seconds: float, log: str | None = None) -> None:
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / ("command.log" if log is not None else "run.log")
    first.write_text("* deck\n")
    last.write_text(log or "done\n")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


def test_command_and_deck_runs_known_answer(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "loop" / "tt", 1000.0, 600.0, "lock_sign = 0\ncpu_s = 1500\n")
    make_run(spec / "quad" / "tt_sample_1", 1000.0, 60.0)
    make_run(spec / "quad" / "tt_sample_2", 1100.0, 90.0)
    table = run_times.bench_runs(spec)
    print(table)
    assert table["loop"]["tt"] == [{"wall_s": 600.0, "cpu_s": 1500.0, "cpu_from": "cpu_s", "ran": 0}]
    assert [run["wall_s"] for run in table["quad"]["tt"]] == [60.0, 90.0]
    text = run_times.markdown(table, "bench")
    assert "| quad | tt | 2 | 1.0 to 1.5 (median 1.2) | 2.5 | wall | 2 |" in text
    assert "| all | | | | 27.5 | | |" in text


def test_failed_command_sums_its_own_ngspice_runs(tmp_path):
    run = tmp_path / "spec" / "model" / "slow"
    make_run(run, 0.0, 100.0, "loop: the cold start ended with cal_error 1\n")
    (run / "vco").mkdir()
    (run / "vco" / "a.log").write_text("ngspice cpu time 12.50 s\n")
    (run / "vco" / "b.log").write_text("ngspice cpu time 7.50 s\n")
    found = run_times.run_times(run)
    print(found)
    assert found["cpu_s"] == 20.0 and found["cpu_from"] == "ngspice logs"
    assert found["ran"] == 2


@pytest.mark.parametrize("case", ["empty spec folder", "run with one file"])
def test_missing_runs_fail(tmp_path, case):
    spec = tmp_path / "spec"
    spec.mkdir()
    if case == "run with one file":
        (spec / "vco" / "tt").mkdir(parents=True)
        (spec / "vco" / "tt" / "command.log").write_text("cpu_s = 3\n")
    print(f"{case}: expect an error")
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_runs(spec)
