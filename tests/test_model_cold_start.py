"""Controller cold start tests."""

import json
from pathlib import Path

import numpy as np
import pytest

from qpll.model import cold_start
from qpll.model import fit as fitting
from qpll.model.cold_start import SimulationError

CASE = Path(__file__).parent / "cases" / "model_fit_tt.json"
LOCK_US = 22.147
LOCK_TOLERANCE_US = 0.05
ERROR_TOLERANCE_PS = 0.2


@pytest.fixture(scope="module")
def started(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cold_start")
    print(f"cold start on {CASE.name}", flush=True)
    return cold_start.run(CASE, folder)


# The case's delta N of about 96 gives k = round(1780 / 96) = 19 with the reset gain target
def test_case_locks_in_band_5_at_k_19(started):
    print(f"lock {started['lock_us']:.3f} us, band {started['band']}, k {started['ptrim']}, "
          f"{started['cpu_s']:.1f} s CPU", flush=True)
    assert started["band"] == 5
    assert started["ptrim"] == 19
    assert abs(started["lock_us"] - LOCK_US) < LOCK_TOLERANCE_US


def test_case_stays_locked_to_the_stop(started):
    print(f"locked {started['locked']}, {started['lock_losses']} losses, cal_error {started['cal_error']}", flush=True)
    assert started["locked"] and started["lock_losses"] == 0 and not started["cal_error"]
    assert started["stop_us"] == 40.0
    assert 0 < started["cpu_s"] < 60


def test_final_error_balances_the_integral_pump_charge(started):
    # Settle where the integral pump's charge a cycle is zero
    pumps = fitting.load(CASE).pumps
    expected = float(np.interp(0.0, pumps.int_charge_c, pumps.charge_error_s)) * 1e12
    print(f"last PFD error {started['final_error_ps']:+.3f} ps, charge balance {expected:+.3f} ps", flush=True)
    assert abs(started["final_error_ps"] - expected) < ERROR_TOLERANCE_PS


def test_missing_fit_fails(tmp_path):
    missing = tmp_path / "absent.json"
    print(f"cold start on a missing {missing.name}", flush=True)
    with pytest.raises(SimulationError, match="absent.json"):
        cold_start.run(missing, tmp_path / "run")


def test_garbled_fit_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CASE.read_text()[:400])
    print(f"cold start on {garbled.name}, cut after 400 characters", flush=True)
    with pytest.raises(SimulationError, match="not JSON"):
        cold_start.run(garbled, tmp_path / "run")


def test_stop_before_lock_fails(tmp_path):
    print("cold start stopped 15 us after reset release, before the lock", flush=True)
    with pytest.raises(SimulationError, match="locked rising"):
        cold_start.run(CASE, tmp_path / "run", stop_us=15.0)


def test_stop_before_lock_without_a_required_lock_reports_none(tmp_path):
    print("cold start stopped 15 us after reset release, no lock required", flush=True)
    figures = cold_start.run(CASE, tmp_path / "run", stop_us=15.0, require_lock=False)
    print(f"lock {figures['lock_us']}, locked {figures['locked']}, cal_error {figures['cal_error']}", flush=True)
    assert figures["lock_us"] is None and not figures["locked"] and not figures["cal_error"]
    assert figures["stop_us"] == 15.0


def test_result_of_a_run_that_never_locked_is_read(tmp_path):
    path = tmp_path / "cold_start.json"
    path.write_text(json.dumps({"fit": "f.json", "stop_us": 60.0, "lock_us": None, "band": 8, "ptrim": 3,
                                "cal_error": True, "locked": False, "lock_losses": 0, "final_error_ps": None}))
    print("result with lock_us and final_error_ps null", flush=True)
    figures = cold_start.cold_start_figures(path)
    assert figures["lock_us"] is None and figures["final_error_ps"] is None and figures["cal_error"] is True


def test_result_with_a_null_band_fails(tmp_path):
    path = tmp_path / "cold_start.json"
    path.write_text(json.dumps({"fit": "f.json", "stop_us": 60.0, "lock_us": None, "band": None, "ptrim": 3,
                                "cal_error": True, "locked": False, "lock_losses": 0, "final_error_ps": None}))
    print("result with band null", flush=True)
    with pytest.raises(SimulationError, match="band is None"):
        cold_start.cold_start_figures(path)


@pytest.mark.parametrize("text, message", [(None, "no cold start result"), ("{\"lock_us\": 21", "not JSON"),
                                           ("{\"lock_us\": 21.1}", "lacks fit")])
def test_result_file_missing_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / "cold_start.json"
    if text is not None:
        path.write_text(text)
    print(f"result file {'missing' if text is None else repr(text)}", flush=True)
    with pytest.raises(SimulationError, match=message):
        cold_start.cold_start_figures(path)


def test_result_with_a_wrong_type_fails(tmp_path):
    figures = {"fit": "x.json", "stop_us": 40.0, "lock_us": 21.1, "band": 5, "ptrim": 21, "cal_error": False,
               "locked": True, "lock_losses": 0, "final_error_ps": float("nan")}
    path = tmp_path / "cold_start.json"
    path.write_text(json.dumps(figures))
    print("result file with a PFD error of NaN", flush=True)
    with pytest.raises(SimulationError, match="final_error_ps"):
        cold_start.cold_start_figures(path)
