"""Linearised loop tests."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from qpll.model import fit as fitting
from qpll.model import linear

CASE = Path(__file__).parent / "cases" / "model_fit_tt.json"
N = 32
REFERENCE_HZ = 150e6
R = 4000.0
CP = 3.3e-12
C = 20e-12
KP = 700e6
KI = 200e6


def type_two(crossover_over_zero: float = 5.0, pole_over_crossover: float = 6.0) -> tuple[linear.Loop, dict]:
    """A loop without delay or R_out whose crossover, zero and pole are chosen, with the currents that give them.

    G(s) = K (1 + s/wz) / (s^2 (1 + s/wp)), K = Ii Ki / (N C), wp = 1/(R Cp),
    wz = Ii Ki / (R (Ip Kp C + Ii Ki Cp)), and |G(j wc)| = 1 fixes K.
    """
    wp = 1 / (R * CP)
    wc = wp / pole_over_crossover
    wz = wc / crossover_over_zero
    gain = wc ** 2 * math.sqrt(1 + (wc / wp) ** 2) / math.sqrt(1 + (wc / wz) ** 2)
    int_current = gain * N * C / KI
    prop_current = (int_current * KI / (R * wz) - int_current * KI * CP) / (C * KP)
    loop = linear.Loop(divide=N, reference_hz=REFERENCE_HZ, prop_current_a=prop_current, int_current_a=int_current,
                       kp_hz_per_v=KP, ki_hz_per_v=KI, fine_capacitance_f=CP, fine_resistance_ohm=R,
                       int_capacitance_f=C, delay_s=0.0)
    return loop, {"fc_hz": wc / (2 * math.pi), "pm_deg": math.degrees(math.atan(wc / wz) - math.atan(wc / wp))}


def first_order() -> linear.Loop:
    """G = Ip Kp R / (s N): unity gain and -3 dB both at Ip Kp R / (2 pi N), margin 90 degrees."""
    return linear.Loop(divide=N, reference_hz=REFERENCE_HZ, prop_current_a=140e-6, int_current_a=0.0,
                       kp_hz_per_v=KP, ki_hz_per_v=KI, fine_capacitance_f=0.0, fine_resistance_ohm=R,
                       int_capacitance_f=C, delay_s=0.0)


@pytest.mark.parametrize("zero, pole", [(5.0, 6.0), (3.0, 10.0), (8.0, 4.0)])
def test_type_two_loop_meets_the_closed_form(zero, pole):
    loop, expected = type_two(zero, pole)
    found_fc = loop.unity_gain_hz()
    found_pm = loop.phase_margin_deg()
    print(f"wc/wz {zero}, wp/wc {pole}: fc {found_fc / 1e6:.4f} MHz (closed form {expected['fc_hz'] / 1e6:.4f}), "
          f"PM {found_pm:.3f} deg (closed form {expected['pm_deg']:.3f})")
    assert found_fc == pytest.approx(expected["fc_hz"], rel=1e-3)
    assert found_pm == pytest.approx(expected["pm_deg"], abs=0.1)


def test_first_order_loop_has_equal_crossover_and_bandwidth():
    loop = first_order()
    expected = 140e-6 * KP * R / (2 * math.pi * N)
    print(f"first-order loop: fc {loop.unity_gain_hz() / 1e6:.4f} MHz, -3 dB {loop.closed_loop_3db_hz() / 1e6:.4f} "
          f"MHz, closed form {expected / 1e6:.4f} MHz")
    assert loop.unity_gain_hz() == pytest.approx(expected, rel=1e-6)
    assert loop.closed_loop_3db_hz() == pytest.approx(expected, rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(90.0, abs=1e-6)


def test_delay_takes_its_phase_at_crossover():
    loop, expected = type_two()
    delayed = dataclasses.replace(loop, delay_s=1 / (2 * REFERENCE_HZ))
    lost = 360 * expected["fc_hz"] * delayed.delay_s
    print(f"half a reference period of delay takes {lost:.3f} deg at crossover")
    assert delayed.unity_gain_hz() == pytest.approx(expected["fc_hz"], rel=1e-3)
    assert delayed.phase_margin_deg() == pytest.approx(expected["pm_deg"] - lost, abs=0.1)


@pytest.mark.parametrize("slip", ["double pump current", "double integral current", "Kp and Ki swapped"])
def test_slips_are_caught_by_the_closed_form(slip):
    loop, expected = type_two()
    if slip == "double pump current":
        loop = dataclasses.replace(loop, prop_current_a=2 * loop.prop_current_a)
    elif slip == "double integral current":
        loop = dataclasses.replace(loop, int_current_a=2 * loop.int_current_a)
    else:
        loop = dataclasses.replace(loop, kp_hz_per_v=loop.ki_hz_per_v, ki_hz_per_v=loop.kp_hz_per_v)
    fc, pm = loop.unity_gain_hz(), loop.phase_margin_deg()
    print(f"{slip}: fc {fc / 1e6:.3f} MHz, PM {pm:.2f} deg against {expected['fc_hz'] / 1e6:.3f} MHz, "
          f"{expected['pm_deg']:.2f} deg")
    assert abs(fc / expected["fc_hz"] - 1) > 0.05 or abs(pm - expected["pm_deg"]) > 2


def test_loop_after_trim_takes_the_lock_point_of_the_fit():
    fit = fitting.load(CASE)
    loop = linear.loop_after_trim(fit, 5, 20)
    rest = fit.filter.rest_v
    vint = fit.lock_vint(5, rest)
    print(f"case loop: Ip {loop.prop_current_a * 1e6:.2f} uA, Kp {loop.kp_hz_per_v / 1e6:.1f} MHz/V, "
          f"Ki {loop.ki_hz_per_v / 1e6:.1f} MHz/V at vint {vint:.4f} V")
    assert loop.prop_current_a == pytest.approx((140.7e-6 + 140.77e-6) / 2)
    assert loop.int_current_a == pytest.approx((99.29e-6 + 99.22e-6) / 2)
    assert loop.kp_hz_per_v == pytest.approx(fit.kp_hz_per_v(5, rest))
    assert loop.ki_hz_per_v == pytest.approx(fit.ki_hz_per_v(5, vint))
    assert loop.fine_capacitance_f == pytest.approx(1.73e-12 + float(np.interp(rest, [0.6, 0.7], [2047e-15, 1193e-15])))
    assert loop.fine_resistance_ohm == pytest.approx(4060.0)
    assert loop.int_capacitance_f == pytest.approx(20e-12 + float(fit.int_capacitance_f(vint)))
    assert loop.delay_s == pytest.approx(1 / 300e6)


def test_case_figures_and_a_doubled_pump():
    fit = fitting.load(CASE)
    fc = linear.unity_gain_hz(fit, 5, 20)
    pm = linear.phase_margin_deg(fit, 5, 20)
    closed = linear.closed_loop_3db_hz(fit, 5, 20)
    pumps = fit.pumps
    doubled = dataclasses.replace(fit, pumps=dataclasses.replace(
        pumps, prop_bit_up_a=2 * pumps.prop_bit_up_a, prop_bit_dn_a=2 * pumps.prop_bit_dn_a,
        prop_charge_c=2 * pumps.prop_charge_c))
    fc_doubled = linear.unity_gain_hz(doubled, 5, 20)
    print(f"case: fc {fc / 1e6:.3f} MHz, PM {pm:.2f} deg, -3 dB {closed / 1e6:.3f} MHz; doubled Ip: fc "
          f"{fc_doubled / 1e6:.3f} MHz")
    assert 1.4e6 < fc < 2.8e6
    assert 55 < pm < 75
    assert 1.2 * fc < closed < 2 * fc
    assert 1.7 < fc_doubled / fc < 2.1


def test_loop_without_gain_has_no_crossover():
    loop = dataclasses.replace(first_order(), prop_current_a=0.0)
    print("loop without pump current")
    with pytest.raises(linear.LoopError, match="does not pass through 1"):
        loop.unity_gain_hz()


def test_static_loop_takes_the_mean_pump_currents():
    fit = fitting.load(CASE)
    small = linear.loop_after_trim(fit, 5, 20)
    static = linear.loop_after_trim(fit, 5, 20, static=True)
    prop = (fit.prop_current_a(20, "up") + fit.prop_current_a(20, "dn")) / 2
    integral = (fit.pumps.int_up_a + fit.pumps.int_dn_a) / 2
    print(f"proportional {static.prop_current_a * 1e6:.2f} uA static against {small.prop_current_a * 1e6:.2f} uA "
          f"small-signal; fc {static.unity_gain_hz() / 1e6:.3f} against {small.unity_gain_hz() / 1e6:.3f} MHz")
    assert static.prop_current_a == pytest.approx(prop, rel=1e-12)
    assert static.int_current_a == pytest.approx(integral, rel=1e-12)
    assert static.kp_hz_per_v == small.kp_hz_per_v and static.ki_hz_per_v == small.ki_hz_per_v

    # Double the static proportional current and the crossover moves by about as much
    doubled = dataclasses.replace(fit, pumps=dataclasses.replace(
        fit.pumps, prop_bit_up_a=2 * fit.pumps.prop_bit_up_a, prop_bit_dn_a=2 * fit.pumps.prop_bit_dn_a))
    faster = linear.loop_after_trim(doubled, 5, 20, static=True)
    assert faster.unity_gain_hz() / static.unity_gain_hz() == pytest.approx(2, rel=0.25)
