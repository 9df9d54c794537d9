"""The model's bias power-up run and the bias bench's power-up case keep one start-up timing, the controller's."""

import re
from pathlib import Path

import pytest

from qpll.model import blocks

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def bench_params() -> dict[str, float]:
    """The bias bench's first .param line, as numbers in seconds."""
    line = next(text for text in (ROOT / "benches" / "bias.sp").read_text().splitlines()
                if text.startswith(".param "))
    return {name: float(number) * SCALE[suffix]
            for name, number, suffix in re.findall(r"(\w+)=([\d.]+)([munp]?)\b", line)}


def controller_fast_cycles() -> int:
    found = re.search(r"parameter int BIAS_FAST_CYCLES\s*=\s*(\d+)", (ROOT / "rtl" / "qpll_ctrl.sv").read_text())
    assert found, "rtl/qpll_ctrl.sv has no BIAS_FAST_CYCLES"
    return int(found.group(1))


@pytest.mark.parametrize("bench_name, model_value", [
    ("tramp", blocks.POWERUP_RAMP_S),
    ("thold", blocks.POWERUP_HOLD_S),
    ("tfast", blocks.POWERUP_FAST_S),
    ("tend", blocks.POWERUP_STOP_S),
])
def test_model_run_matches_bench(bench_name, model_value):
    assert bench_params()[bench_name] == pytest.approx(model_value, rel=1e-9)


def test_fast_start_lasts_the_controllers_cycles():
    assert blocks.POWERUP_FAST_S == pytest.approx(controller_fast_cycles() * blocks.PERIOD, rel=1e-9)
