"""Loop filter between events."""

import numpy as np

from qpll.model.fit import Fit


class Segment:
    """Filter voltages over one interval with the pump currents held.

    vfine: (cp_f + C_fine) dv/dt = i_fine - (v - rest_v) / (r_ohm + rest_out_ohm)
    vint:  (c_f + C_int) dv/dt = i_int, or i_int - (v - mid_v) / preset_ohm while int_preset
    Each varactor's capacitance is taken at the interval's starting voltage. Without bias the buffers
    and pumps are off and both nodes hold their charge.
    """

    def __init__(self, fit: Fit, vint: float, vfine: float, fine_current_a: float = 0.0,
                 int_current_a: float = 0.0, preset: bool = False, biased: bool = True):
        network = fit.filter
        self.vint_start = float(vint)
        self.vfine_start = float(vfine)
        self.fine_capacitance_f = network.cp_f + float(fit.fine_capacitance_f(vfine))
        self.int_capacitance_f = network.c_f + float(fit.int_capacitance_f(vint))

        # relax vfine to vrest plus the pump's drop across R and the buffer
        if biased:
            resistance = network.r_ohm + network.rest_out_ohm
            self.vfine_final = network.rest_v + fine_current_a * resistance
            self.fine_rate = 1.0 / (resistance * self.fine_capacitance_f)
        else:
            self.vfine_final = self.vfine_start
            self.fine_rate = 0.0

        # integrate the pump current on vint, or relax vint to vmid through the preset switch
        self.int_slope = 0.0
        self.int_rate = 0.0
        self.vint_final = self.vint_start
        if biased and preset:
            self.vint_final = network.mid_v + int_current_a * network.preset_ohm
            self.int_rate = 1.0 / (network.preset_ohm * self.int_capacitance_f)
        elif biased:
            self.int_slope = int_current_a / self.int_capacitance_f

    def voltages_at(self, t):
        """(vint, vfine) at t seconds after the interval's start; t may be an array."""
        vfine = self.vfine_final + (self.vfine_start - self.vfine_final) * np.exp(-self.fine_rate * t)
        if self.int_rate:
            vint = self.vint_final + (self.vint_start - self.vint_final) * np.exp(-self.int_rate * t)
        else:
            vint = self.vint_start + self.int_slope * t
        return vint, vfine
