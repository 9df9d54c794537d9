"""Edge-by-edge loop plant."""

import math
import numbers

import numpy as np
from scipy.optimize import brentq

from qpll.model.fit import NOMINAL_PTRIM, Fit, checked_band, checked_code
from qpll.model.network import Segment

CONTROLS = ("band", "ptrim", "pump_en", "int_preset", "cal_up", "cal_dn", "div_rst", "pd", "fast_start",
            "mon_en", "mon_clr")
MONITOR_MODULO = 128
GAUSS_POINTS = 6
CROSSING_TOLERANCE_S = 1e-17

_nodes, _weights = np.polynomial.legendre.leggauss(GAUSS_POINTS)
GAUSS_NODES = (_nodes + 1) / 2
GAUSS_WEIGHTS = _weights / 2


class PlantError(ValueError):
    pass


def checked_controls(controls) -> dict:
    if not isinstance(controls, dict):
        raise PlantError(f"controls must be a dict, got {type(controls).__name__}")
    missing = [name for name in CONTROLS if name not in controls]
    if missing:
        raise PlantError(f"controls lack {', '.join(missing)}")
    unknown = [name for name in controls if name not in CONTROLS]
    if unknown:
        raise PlantError(f"unknown controls {', '.join(unknown)}")
    checked = {}
    for name in CONTROLS:
        value = controls[name]
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
            raise PlantError(f"control {name} must be an int, got {value!r}")
        checked[name] = int(value)
    try:
        checked_band(checked["band"])
        checked_code(checked["ptrim"])
    except ValueError as error:
        raise PlantError(str(error)) from error
    for name in CONTROLS[2:]:
        if checked[name] not in (0, 1):
            raise PlantError(f"control {name} must be 0 or 1, got {checked[name]}")
    return checked


class Plant:
    """The analog part of the loop, advanced one reference period per step.

    The controls hold for the whole period, from the reference source's edge. Times are seconds from
    the first period's start, phases are in VCO cycles. fast_start is accepted and has no effect,
    because bias.settle_s is measured with the start-up sequence that drives it.
    """

    def __init__(self, fit: Fit, start: str = "reset"):
        if start != "reset":
            raise PlantError(f"start must be 'reset', got {start!r}")
        self.fit = fit
        self.cycle = 0
        self.vint = 0.0
        self.vfine = 0.0
        self.errors_s: list[float] = []
        self.trace: list[dict] = []
        self.band = 0
        self.ptrim = NOMINAL_PTRIM

        # bias: settled from ready_s on, never while pd is high
        self.pd = 1
        self.ready_s = math.inf

        # oscillator cycles since it started, and since the divider's release (None while held)
        self.cycles = 0.0
        self.divider = 0.0
        self.divider_next = float(fit.divide)
        self.feedback_edges: list[float] = []

        # detector and monitor
        self.up_s = None
        self.dn_s = None
        self.reset_s = None
        self.count = 0

    @classmethod
    def in_lock(cls, fit: Fit, band: int, ptrim: int, vint: float, vfine: float, initial_error_s: float) -> "Plant":
        """A biased plant whose first feedback edge comes initial_error_s after the first reference edge
        (positive: fb lags), the voltages held until then."""
        plant = cls(fit)
        plant.band = checked_band(band)
        plant.ptrim = checked_code(ptrim)
        plant.pd = 0
        plant.ready_s = -math.inf
        plant.vint = float(vint)
        plant.vfine = float(vfine)

        # An error beyond the divider's delay puts its crossing after the reference edge, where the up
        # pump already moves the voltages, so that first error comes out a little short of the one asked
        reference = fit.delays.reference_s
        crossing = reference + initial_error_s - fit.delays.divider_s
        if abs(initial_error_s) >= fit.period_s / 2:
            raise PlantError(f"an initial error of {initial_error_s * 1e12:.1f} ps is not inside half a "
                             f"reference period")
        segment = Segment(fit, vint, vfine)
        if crossing > 0:
            plant.divider = fit.divide - plant._phase(segment, 0.0, crossing)
            return plant
        plant.divider = -plant._phase(segment, 0.0, crossing)
        edge = crossing + fit.delays.divider_s
        if edge >= 0:
            plant.feedback_edges.append(edge)
        else:
            plant.dn_s = edge
        return plant

    @property
    def period_s(self) -> float:
        return self.fit.period_s

    @property
    def time_s(self) -> float:
        return self.cycle * self.fit.period_s

    @property
    def running(self) -> bool:
        return self.time_s >= self.ready_s

    @property
    def frequency_hz(self) -> float:
        if not self.running:
            return 0.0
        return float(self.fit.frequency_hz(self.band, self.vint, self.vfine))

    def step(self, controls) -> dict:
        controls = checked_controls(controls)
        fit = self.fit
        start = self.time_s
        end = (self.cycle + 1) * fit.period_s
        self.band = controls["band"]
        self.ptrim = controls["ptrim"]

        # apply the bias, divider and monitor controls
        if controls["pd"]:
            self.ready_s = math.inf
            self.feedback_edges.clear()
        elif self.pd:
            self.ready_s = start + fit.bias.settle_s
        self.pd = controls["pd"]
        if controls["div_rst"]:
            self.divider = None
            self.feedback_edges.clear()
        elif self.divider is None:
            self.divider = 0.0
            self.divider_next = float(fit.divide)
        if controls["mon_clr"]:
            self.count = 0

        # walk the events of this period in time order
        reference = start + fit.delays.reference_s
        error = None
        t = start
        while t < end:
            biased = t >= self.ready_s
            candidates = [end]
            if reference is not None:
                candidates.append(reference)
            if self.feedback_edges:
                candidates.append(min(self.feedback_edges))
            if self.reset_s is not None:
                candidates.append(self.reset_s)
            if not biased and self.ready_s < end:
                candidates.append(self.ready_s)
            following = max(min(candidates), t)

            fine_current, int_current = self._currents(controls, biased)
            segment = Segment(fit, self.vint, self.vfine, fine_current, int_current, controls["int_preset"] == 1,
                              biased)
            if biased:
                advance = self._phase(segment, 0.0, following - t)
                if self.divider is not None and self.divider + advance >= self.divider_next:
                    # stop at the divider's crossing and send its edge down the delay
                    crossing = self._crossing(segment, self.divider_next - self.divider, following - t)
                    following = t + crossing
                    advance = self.divider_next - self.divider
                    self.feedback_edges.append(following + fit.delays.divider_s)
                    self.divider_next += fit.divide
                self._count_output(advance, controls)
                self.cycles += advance
                if self.divider is not None:
                    self.divider += advance
            self.vint, self.vfine = (float(v) for v in segment.voltages_at(following - t))
            t = following
            biased = t >= self.ready_s

            # fire the detector events due now
            if reference is not None and reference <= t:
                reference = None
                if self.up_s is None:
                    self.up_s = t
                    self._arm_reset(t)
            while self.feedback_edges and min(self.feedback_edges) <= t:
                self.feedback_edges.remove(min(self.feedback_edges))
                if self.dn_s is None:
                    self.dn_s = t
                    self._arm_reset(t)
            if self.reset_s is not None and self.reset_s <= t:
                recorded = self._reset(controls, biased)
                if recorded is not None:
                    error = recorded

        self.cycle += 1
        out = {"mon_cnt": self.count % MONITOR_MODULO,
               "vint_low": int(self.vint < fit.window.low_v),
               "vint_high": int(self.vint > fit.window.high_v)}
        self.trace.append({"time_s": end, "vint": self.vint, "vfine": self.vfine, "frequency_hz": self.frequency_hz,
                           "error_s": error, **out})
        return out

    def _currents(self, controls, biased: bool) -> tuple[float, float]:
        """Net pump currents into vfine and vint: up sources, dn sinks, both on gives the difference."""
        if not biased:
            return 0.0, 0.0
        fit = self.fit
        up = self.up_s is not None
        dn = self.dn_s is not None
        fine = 0.0
        if controls["cal_up"] or controls["cal_dn"]:
            fine = (controls["cal_up"] * fit.prop_current_a(self.ptrim, "up")
                    - controls["cal_dn"] * fit.prop_current_a(self.ptrim, "dn"))
        elif controls["pump_en"]:
            fine = up * fit.prop_current_a(self.ptrim, "up") - dn * fit.prop_current_a(self.ptrim, "dn")
        integral = 0.0
        if controls["pump_en"]:
            integral = up * fit.pumps.int_up_a - dn * fit.pumps.int_dn_a
        return fine, integral

    def _arm_reset(self, t: float) -> None:
        if self.up_s is not None and self.dn_s is not None and self.reset_s is None:
            self.reset_s = t + self.fit.pfd.reset_pulse_s

    def _reset(self, controls, biased: bool):
        """Clear both flip-flops; with the pumps on, record the error and complete each pump's charge."""
        fit = self.fit
        up_s, dn_s, reset = self.up_s, self.dn_s, self.reset_s
        error = dn_s - up_s
        self.up_s = self.dn_s = self.reset_s = None
        if not (controls["pump_en"] and biased):
            return None
        self.errors_s.append(error)

        # The currents above put static charge on during the pulses, so the rest of each pump's fitted
        # charge at this error is added here
        segment = Segment(fit, self.vint, self.vfine)
        up_time, dn_time = reset - up_s, reset - dn_s
        if not (controls["cal_up"] or controls["cal_dn"]):
            placed = (fit.prop_current_a(self.ptrim, "up") * up_time
                      - fit.prop_current_a(self.ptrim, "dn") * dn_time)
            self.vfine += (fit.pump_charge_c("prop", self.ptrim, error) - placed) / segment.fine_capacitance_f
        placed = fit.pumps.int_up_a * up_time - fit.pumps.int_dn_a * dn_time
        self.vint += (fit.pump_charge_c("int", self.ptrim, error) - placed) / segment.int_capacitance_f
        return error

    def _phase(self, segment: Segment, begin: float, finish: float) -> float:
        """VCO cycles from begin to finish (seconds into the segment), by Gauss-Legendre quadrature."""
        span = finish - begin
        if span == 0:
            return 0.0
        vint, vfine = segment.voltages_at(begin + span * GAUSS_NODES)
        return float(span * np.dot(GAUSS_WEIGHTS, self.fit.frequency_hz(self.band, vint, vfine)))

    def _crossing(self, segment: Segment, cycles: float, span: float) -> float:
        """Time into the segment at which the oscillator has run the given cycles."""
        return brentq(lambda t: self._phase(segment, 0.0, t) - cycles, 0.0, span, xtol=CROSSING_TOLERANCE_S)

    def _count_output(self, advance: float, controls) -> None:
        """Rising edges of the 2.4 GHz output, one for every two VCO cycles."""
        if controls["mon_en"] and not controls["mon_clr"]:
            self.count += math.floor((self.cycles + advance) / 2) - math.floor(self.cycles / 2)
