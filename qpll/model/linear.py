"""Linearised loop after trim."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from qpll.model.fit import Fit

SEARCH_LOW_HZ = 1e3
SEARCH_HIGH_HZ = 10e9
SEARCH_POINTS = 4001


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Small-signal loop about its lock point; Kp and Ki in Hz/V, capacitances are totals."""

    divide: int
    reference_hz: float
    prop_current_a: float
    int_current_a: float
    kp_hz_per_v: float
    ki_hz_per_v: float
    fine_capacitance_f: float
    fine_resistance_ohm: float
    int_capacitance_f: float
    delay_s: float

    @property
    def vco_hz(self) -> float:
        return self.divide * self.reference_hz

    def fine_impedance(self, s):
        return 1 / (s * self.fine_capacitance_f + 1 / self.fine_resistance_ohm)

    def int_impedance(self, s):
        return 1 / (s * self.int_capacitance_f)

    def control_transfer(self, s):
        """Frequency change per unit of PFD current, Hz/A: I_p Kp Z_fine(s) + I_i Ki Z_int(s)."""
        return (self.prop_current_a * self.kp_hz_per_v * self.fine_impedance(s)
                + self.int_current_a * self.ki_hz_per_v * self.int_impedance(s))

    # Gardner, "Charge-pump phase-lock loops" (IEEE Trans. Comm., 1980), continuous-time approximation
    def open_loop_gain(self, s):
        """G(s) = [I_p Kp Z_fine(s) + I_i Ki Z_int(s)] exp(-s T_d) / (s N)."""
        return self.control_transfer(s) * np.exp(-s * self.delay_s) / (s * self.divide)

    def closed_loop_gain(self, s):
        """G / (1 + G), the divided output's phase per unit of reference phase."""
        gain = self.open_loop_gain(s)
        return gain / (1 + gain)

    def magnitude(self, frequency_hz):
        return np.abs(self.open_loop_gain(2j * np.pi * np.asarray(frequency_hz, dtype=float)))

    # Banerjee, "PLL Performance, Simulation and Design": loop bandwidth as the open-loop unity-gain frequency
    def unity_gain_hz(self) -> float:
        grid = np.geomspace(SEARCH_LOW_HZ, SEARCH_HIGH_HZ, SEARCH_POINTS)
        excess = self.magnitude(grid) - 1
        falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
        if falls.size == 0:
            raise LoopError(f"the open-loop gain does not pass through 1 between {SEARCH_LOW_HZ:.0e} and "
                            f"{SEARCH_HIGH_HZ:.0e} Hz")
        index = falls[0]
        return float(brentq(lambda f: self.magnitude(f) - 1, grid[index], grid[index + 1], rtol=1e-12))

    def phase_deg(self, frequency_hz: float) -> float:
        """Phase of G unwrapped: -90 degrees of the integration, the filter's angle and the delay."""
        omega = 2 * np.pi * frequency_hz
        filter_angle = np.angle(self.control_transfer(1j * omega))
        return float(np.degrees(filter_angle - omega * self.delay_s) - 90.0)

    def phase_margin_deg(self) -> float:
        return 180.0 + self.phase_deg(self.unity_gain_hz())

    def closed_loop_3db_hz(self) -> float:
        """Highest frequency at which |G/(1+G)| falls through 1/sqrt(2)."""
        grid = np.geomspace(SEARCH_LOW_HZ, SEARCH_HIGH_HZ, SEARCH_POINTS)
        excess = np.abs(self.closed_loop_gain(2j * np.pi * grid)) - 1 / math.sqrt(2)
        above = np.nonzero(excess >= 0)[0]
        if above.size == 0 or above[-1] == grid.size - 1 or excess[0] < 0:
            raise LoopError("the closed loop has no -3 dB point inside the search range")
        index = above[-1]
        return float(brentq(lambda f: abs(self.closed_loop_gain(2j * np.pi * f)) - 1 / math.sqrt(2),
                            grid[index], grid[index + 1], rtol=1e-12))


def loop_after_trim(fit: Fit, band: int, ptrim: int, vint: float | None = None, static: bool = False) -> Loop:
    """The loop at lock: vfine at vrest, vint where the band meets the target (or as given), the PFD's
    sampling as half a reference period of delay, and each pump's current the slope of its charge
    across zero error (static: the mean of its up and down currents, which the trim measures)."""
    vfine = fit.filter.rest_v
    if vint is None:
        vint = fit.lock_vint(band, vfine)
    if static:
        prop = (fit.prop_current_a(ptrim, "up") + fit.prop_current_a(ptrim, "dn")) / 2
        integral = (fit.pumps.int_up_a + fit.pumps.int_dn_a) / 2
    else:
        prop, integral = fit.pump_gain_a("prop", ptrim), fit.pump_gain_a("int", ptrim)
    return Loop(
        divide=fit.divide,
        reference_hz=fit.reference_hz,
        prop_current_a=prop,
        int_current_a=integral,
        kp_hz_per_v=fit.kp_hz_per_v(band, vfine),
        ki_hz_per_v=fit.ki_hz_per_v(band, vint),
        fine_capacitance_f=fit.filter.cp_f + float(fit.fine_capacitance_f(vfine)),
        fine_resistance_ohm=fit.filter.r_ohm + fit.filter.rest_out_ohm,
        int_capacitance_f=fit.filter.c_f + float(fit.int_capacitance_f(vint)),
        delay_s=fit.period_s / 2)


def unity_gain_hz(fit: Fit, band: int, ptrim: int) -> float:
    return loop_after_trim(fit, band, ptrim).unity_gain_hz()


def phase_margin_deg(fit: Fit, band: int, ptrim: int) -> float:
    return loop_after_trim(fit, band, ptrim).phase_margin_deg()


def closed_loop_3db_hz(fit: Fit, band: int, ptrim: int) -> float:
    return loop_after_trim(fit, band, ptrim).closed_loop_3db_hz()
