"""Jitter estimate tests."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from qpll.model import fit as fitting
from qpll.model import jitter, linear

CASE = Path(__file__).parent / "cases" / "model_fit_tt.json"
LOW, HIGH = jitter.LOW_HZ, jitter.HIGH_HZ
VCO_HZ = 4.8e9
KP = 700e6
KI = 200e6
R = 4000.0
C = 20e-12


def open_loop(**changes) -> linear.Loop:
    """No pump current, so G = 0, and no capacitance on vfine, so Z_fine = R."""
    loop = linear.Loop(divide=32, reference_hz=150e6, prop_current_a=0.0, int_current_a=0.0, kp_hz_per_v=KP,
                       ki_hz_per_v=KI, fine_capacitance_f=0.0, fine_resistance_ohm=R, int_capacitance_f=C,
                       delay_s=0.0)
    return dataclasses.replace(loop, **changes)


def flat(name: str, kind: str, psd: float, freq_hz=(1e3, 1e9)) -> fitting.NoiseSource:
    return fitting.NoiseSource(name, "qpll_test", kind, np.array(freq_hz, dtype=float), np.full(len(freq_hz), psd))


def seconds(phase_variance: float) -> float:
    return math.sqrt(phase_variance) / (2 * math.pi * VCO_HZ)


def test_grid_is_dense_enough():
    grid = jitter.integration_grid()
    per_decade = (grid.size - 1) / math.log10(HIGH / LOW)
    print(f"grid: {grid.size} points, {per_decade:.1f} a decade")
    assert grid[0] == pytest.approx(LOW) and grid[-1] == pytest.approx(HIGH)
    assert per_decade >= 200


# Closed forms of the open loop, G = 0
@pytest.mark.parametrize("kind, psd, variance", [
    ("vco_phase", 1e-13, 1e-13 * (HIGH - LOW)),
    ("output_time", 1e-34, (2 * math.pi * VCO_HZ) ** 2 * 1e-34 * (HIGH - LOW)),
    ("vfine_voltage", 1e-17, 1e-17 * KP ** 2 * (1 / LOW - 1 / HIGH)),
    ("prop_current", 1e-24, 1e-24 * (R * KP) ** 2 * (1 / LOW - 1 / HIGH)),
    ("int_current", 1e-24, 1e-24 * (KI / (2 * math.pi * C)) ** 2 * (LOW ** -3 - HIGH ** -3) / 3),
])
def test_open_loop_source_meets_its_closed_form(kind, psd, variance):
    budget = jitter.jitter_budget(open_loop(), [flat("source", kind, psd)])
    print(f"{kind} with G = 0: {budget.total_s * 1e15:.3f} fs, closed form {seconds(variance) * 1e15:.3f} fs")
    assert budget.total_s == pytest.approx(seconds(variance), rel=1e-3)
    assert budget.shares[0].variance_pct == pytest.approx(100.0)


def test_input_time_in_a_first_order_loop():
    loop = open_loop(prop_current_a=140e-6)
    fc = 140e-6 * KP * R / (2 * math.pi * 32)
    psd = 1e-32
    variance = (2 * math.pi * VCO_HZ) ** 2 * psd * fc * (math.atan(HIGH / fc) - math.atan(LOW / fc))
    budget = jitter.jitter_budget(loop, [flat("reference", "input_time", psd)])
    print(f"input_time through a first-order loop of {fc / 1e6:.3f} MHz: {budget.total_s * 1e15:.3f} fs, closed "
          f"form {seconds(variance) * 1e15:.3f} fs")
    assert budget.total_s == pytest.approx(seconds(variance), rel=1e-4)


def test_vco_phase_is_removed_inside_the_loop():
    loop = open_loop(prop_current_a=140e-6)
    fc = 140e-6 * KP * R / (2 * math.pi * 32)
    psd = 1e-13
    variance = psd * ((HIGH - LOW) - fc * (math.atan(HIGH / fc) - math.atan(LOW / fc)))
    budget = jitter.jitter_budget(loop, [flat("oscillator", "vco_phase", psd)])
    print(f"flat vco_phase through a first-order loop: {budget.total_s * 1e15:.3f} fs, closed form "
          f"{seconds(variance) * 1e15:.3f} fs")
    assert budget.total_s == pytest.approx(seconds(variance), rel=1e-4)


def test_four_times_the_resistor_noise_doubles_its_jitter():
    fit = fitting.load(CASE)
    sources = list(fit.noise)
    index = next(i for i, source in enumerate(sources) if source.kind == "vfine_voltage")
    louder = list(sources)
    louder[index] = dataclasses.replace(sources[index], psd=4 * sources[index].psd)
    loop = linear.loop_after_trim(fit, 5, 20)
    before = jitter.jitter_budget(loop, sources).shares[index].rms_s
    after = jitter.jitter_budget(loop, louder).shares[index].rms_s
    print(f"filter resistor: {before * 1e15:.2f} fs, four times the PSD: {after * 1e15:.2f} fs")
    assert after == pytest.approx(2 * before, rel=1e-12)


def test_case_budget_adds_up():
    fit = fitting.load(CASE)
    budget = jitter.jitter(fit, 5, 20)
    shares = ", ".join(f"{share.name} {share.rms_s * 1e12:.3f} ps ({share.variance_pct:.1f}%)"
                       for share in budget.shares)
    print(f"case jitter {budget.total_s * 1e12:.3f} ps rms: {shares}")
    assert sum(share.variance_pct for share in budget.shares) == pytest.approx(100.0)
    assert math.sqrt(sum(share.rms_s ** 2 for share in budget.shares)) == pytest.approx(budget.total_s)
    assert 0.1e-12 < budget.total_s < 1.5e-12


@pytest.mark.parametrize("freq_hz", [(20e3, 1e9), (1e3, 50e6)])
def test_source_short_of_the_band_fails(freq_hz):
    print(f"source from {freq_hz[0]:.0e} to {freq_hz[1]:.0e} Hz")
    with pytest.raises(jitter.JitterError, match="not the whole"):
        jitter.jitter_budget(open_loop(), [flat("short", "vco_phase", 1e-13, freq_hz)])


def test_empty_and_silent_sources_fail():
    print("no sources, and sources of zero power")
    with pytest.raises(jitter.JitterError, match="no noise sources"):
        jitter.jitter_budget(open_loop(), [])
    with pytest.raises(jitter.JitterError, match="integrate to"):
        jitter.jitter_budget(open_loop(), [flat("silent", "vco_phase", 0.0)])


def test_zero_in_a_table_interpolates_linearly():
    source = fitting.NoiseSource("edge", "qpll_test", "vco_phase", np.array([1e3, 1e6, 1e9]),
                                 np.array([0.0, 1e-13, 1e-13]))
    psd = jitter.source_psd(source, np.array([1e4, 1e6, 1e7]))
    print(f"psd next to a zero: {psd}")
    assert np.all(np.isfinite(psd))
    assert psd[0] == pytest.approx(1e-13 / 3)
    assert psd[2] == pytest.approx(1e-13)


def test_unknown_kind_has_no_transfer():
    print("unknown noise kind")
    with pytest.raises(jitter.JitterError, match="no transfer"):
        jitter.transfer_squared(open_loop(), "supply_voltage", np.array([1e6]))


def test_plot_is_small(tmp_path):
    from PIL import Image

    fit = fitting.load(CASE)
    path = tmp_path / "phase_noise.png"
    jitter.plot_phase_noise(path, jitter.jitter(fit, 5, 20), fit.corner)
    with Image.open(path) as image:
        size = image.size
    print(f"phase noise plot: {size[0]} x {size[1]} px, {path.stat().st_size / 1e3:.1f} kB")
    assert 600 <= size[0] <= 800 and 380 <= size[1] <= 520
    assert path.stat().st_size < 80e3
