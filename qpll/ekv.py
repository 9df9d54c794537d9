"""EKV transistor model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NAMES = ("ispec_square", "vt0", "slope", "theta", "lambda", "sigma")


def thermal_voltage(temperature_c: float) -> float:
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


# Forward and reverse normalised currents, from An Analytical MOS Transistor Model Valid in All Regions
# of Operation and Dedicated to Low-Voltage and Low-Current Applications (the interpolation
# function F(v) = ln^2(1 + e^(v/2)))
def interpolation(v):
    return np.logaddexp(0.0, np.asarray(v) / 2.0) ** 2


def drain_current(vgs, vds, width, length, params, temperature_c):
    """Drain current of a device with source and bulk tied, all voltages as magnitudes for PMOS."""
    ut = thermal_voltage(temperature_c)
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    threshold = params["vt0"] - params["sigma"] * vds
    pinch = (vgs - threshold) / params["slope"]
    forward = interpolation(pinch / ut)
    reverse = interpolation((pinch - vds) / ut)
    specific = params["ispec_square"] * width / length

    # Fold mobility reduction and velocity saturation into one term on the forward charge
    degradation = 1.0 + params["theta"] * np.sqrt(forward)
    return specific * (forward - reverse) / degradation * (1.0 + params["lambda"] * vds)


def check_params(params: dict) -> dict:
    for name in NAMES:
        if name not in params:
            raise ValueError(f"EKV parameters lack {name}")
        value = float(params[name])
        if not math.isfinite(value):
            raise ValueError(f"EKV parameter {name} is not finite")
    if params["ispec_square"] <= 0 or params["slope"] < 1.0:
        raise ValueError("EKV parameters out of range (ispec_square must be positive, slope at least 1)")
    return params


def fit(vgs, vds, current, width, length, temperature_c) -> dict:
    """Least-squares fit of the EKV parameters to measured Id(VGS, VDS) in log current."""
    vgs, vds, current = (np.asarray(x, dtype=float) for x in (vgs, vds, current))
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds)) and np.all(np.isfinite(current))):
        raise ValueError("sweep data contain NaN or infinite values")
    if len(current) < 10:
        raise ValueError("too few sweep points for an EKV fit")
    keep = (current > 1e-10 * width / length) & (vgs >= 0.1)
    if keep.sum() < 10:
        raise ValueError("too few conducting sweep points for an EKV fit")
    vgs, vds, current = vgs[keep], vds[keep], current[keep]

    def residual(x):
        params = dict(zip(NAMES, (10 ** x[0], *x[1:])))
        model = drain_current(vgs, vds, width, length, params, temperature_c)
        return np.log(np.maximum(model, 1e-30)) - np.log(current)

    start = [-6.5, 0.4, 1.3, 0.2, 0.05, 0.02]
    lower = [-9.0, -0.2, 1.0, 0.0, 0.0, -0.1]
    upper = [-4.0, 1.0, 3.0, 5.0, 2.0, 0.3]
    result = least_squares(residual, start, bounds=(lower, upper), x_scale=[1, 0.1, 0.1, 0.1, 0.05, 0.02])
    params = dict(zip(NAMES, (10 ** result.x[0], *result.x[1:])))
    params = {name: float(value) for name, value in params.items()}
    params["rms_log_error"] = float(np.sqrt(np.mean(result.fun ** 2)))
    return params


def _softplus_squared(x: float) -> float:
    half = x / 2.0
    value = half + math.log1p(math.exp(-half)) if half > 0 else math.log1p(math.exp(half))
    return value * value


def drain_current_scalar(vgs: float, vds: float, width: float, length: float, params: dict,
                         temperature_c: float) -> float:
    """drain_current for plain floats, several times faster inside root searches."""
    ut = thermal_voltage(temperature_c)
    pinch = (vgs - params["vt0"] + params["sigma"] * vds) / params["slope"]
    forward = _softplus_squared(pinch / ut)
    reverse = _softplus_squared((pinch - vds) / ut)
    specific = params["ispec_square"] * width / length
    return (specific * (forward - reverse) / (1.0 + params["theta"] * math.sqrt(forward))
            * (1.0 + params["lambda"] * vds))


@dataclass
class Device:
    """One transistor of given total width and length at one corner."""
    params: dict
    width: float
    length: float
    temperature_c: float

    def current(self, vgs, vds):
        if isinstance(vgs, float) and isinstance(vds, float):
            return drain_current_scalar(vgs, vds, self.width, self.length, self.params, self.temperature_c)
        return drain_current(vgs, vds, self.width, self.length, self.params, self.temperature_c)

    def gm(self, vgs, vds, step=1e-4):
        vgs, vds = float(vgs), float(vds)
        return (self.current(vgs + step, vds) - self.current(vgs - step, vds)) / (2 * step)

    def gds(self, vgs, vds, step=1e-4):
        vgs, vds = float(vgs), float(vds)
        low = max(vds - step, 0.0)
        return (self.current(vgs, vds + step) - self.current(vgs, low)) / (vds + step - low)

    def on_resistance(self, vgs):
        """Channel resistance at zero VDS."""
        return 1.0 / self.gds(vgs, 0.0)

    def gate_voltage(self, current, vds=None):
        """VGS that carries the given current, at a fixed VDS or diode-connected (VDS = VGS)."""
        def error(vgs):
            return self.current(float(vgs), float(vgs if vds is None else vds)) - current
        if error(1.8) < 0:
            raise ValueError(f"device cannot carry {current:.3g} A below 1.8 V")
        return brentq(error, -0.5, 1.8, xtol=1e-7)
