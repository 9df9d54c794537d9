"""Detector drivers of the pump fit and the ten-cycle zero-error charge"""

import importlib.util

import numpy as np
import pytest

from qpll import lockfig, ngspice
from qpll.model import blocks


def load_loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ngspice.ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_detector_inputs_carry_the_same_wire():
    lines = blocks.top_wire_loads(("ref_clk", "fb_clk")).splitlines()
    assert [line.split()[1:3] for line in lines] == [["ref_clk", "0"], ["fb_clk", "0"]]
    assert lines[0].split()[3] == lines[1].split()[3]


def test_missing_wire_load_is_named():
    with pytest.raises(ngspice.SimulationError, match="no_such_net"):
        blocks.top_wire_loads(("ref_clk", "no_such_net"))


def test_held_drivers_keep_the_divider_in_reset():
    text = blocks.clock_source(None, False)
    assert "vref ref_src 0 0" in text
    assert "vdiv_rst div_rst_src 0 {vdd}" in text
    assert "pulse" not in text


def test_running_drivers_clock_the_tap_sixteen_times_a_reference_period():
    text = blocks.clock_source(1e-9, True)
    reference = next(line for line in text.splitlines() if line.startswith("vref"))
    tap = next(line for line in text.splitlines() if line.startswith("vtap"))
    assert float(reference.split()[-1].rstrip(")")) == pytest.approx(blocks.PERIOD)
    assert float(tap.split()[-1].rstrip(")")) * 16 == pytest.approx(blocks.PERIOD)
    assert "pwl" in text


def test_zero_error_charge_is_interpolated_across_zero():
    loop = load_loop_bench()
    ten = {
        "lag": {"errors_ps": np.array([40.0, 20.0, 8.0]), "charges": {"xcpint": np.array([5e-15, 2.5e-15, 1e-15])}},
        "lead": {"errors_ps": np.array([-40.0, -20.0, -4.0]),
                 "charges": {"xcpint": np.array([-4e-15, -1.5e-15, 0.4e-15])}},
    }
    assert loop.ten_cycle_zero_charge(ten, "xcpint") == pytest.approx(0.6e-15)


def test_zero_error_charge_needs_both_sides():
    loop = load_loop_bench()
    ten = {
        "lag": {"errors_ps": np.array([40.0, 20.0]), "charges": {"xcpint": np.array([5e-15, 2e-15])}},
        "lead": {"errors_ps": np.array([30.0, 10.0]), "charges": {"xcpint": np.array([4e-15, 1e-15])}},
    }
    with pytest.raises(lockfig.LockFigureError):
        loop.ten_cycle_zero_charge(ten, "xcpint")
