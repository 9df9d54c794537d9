"""MOS varactor model"""

import math

import numpy as np
from scipy.optimize import least_squares

NAMES = ("cmin_per_m", "cmax_per_m", "v0", "vslope", "body")
REST = 0.6


def capacitance_per_width(gate_channel, channel, params):
    """Small-signal gate capacitance per metre of width, tanh in the gate-to-channel voltage."""
    centre = params["v0"] + params["body"] * (np.asarray(channel) - REST)
    step = 0.5 * (1.0 + np.tanh((np.asarray(gate_channel) - centre) / params["vslope"]))
    return params["cmin_per_m"] + (params["cmax_per_m"] - params["cmin_per_m"]) * step


def check_params(params: dict) -> dict:
    for name in NAMES:
        if name not in params or not math.isfinite(float(params[name])):
            raise ValueError(f"varactor parameter {name} missing or not finite")
    if not 0 < params["cmin_per_m"] < params["cmax_per_m"] or params["vslope"] <= 0:
        raise ValueError("varactor parameters out of range")
    return params


def fit(gate_channel, channel, capacitance) -> dict:
    gate_channel, channel, capacitance = (np.asarray(x, dtype=float) for x in (gate_channel, channel, capacitance))
    if not all(np.all(np.isfinite(x)) for x in (gate_channel, channel, capacitance)):
        raise ValueError("C-V data contain NaN or infinite values")
    if len(capacitance) < 8 or np.any(capacitance <= 0):
        raise ValueError("C-V data too short or not positive")

    scale = float(np.max(capacitance))

    def residual(x):
        params = dict(zip(NAMES, (x[0] * scale, x[1] * scale, *x[2:])))
        return capacitance_per_width(gate_channel, channel, params) / capacitance - 1.0

    start = [0.3, 1.0, 0.3, 0.15, 0.3]
    result = least_squares(residual, start, bounds=([0.01, 0.1, -1.0, 0.01, -1.0], [1.0, 2.0, 1.5, 1.0, 2.0]))
    params = dict(zip(NAMES, (result.x[0] * scale, result.x[1] * scale, *result.x[2:])))
    params = {name: float(value) for name, value in params.items()}
    params["rms_relative_error"] = float(np.sqrt(np.mean(result.fun ** 2)))
    return params


# Describing function of the charge: the fundamental current of C(v) under a sine of amplitude A,
# i.e. the sin^2-weighted mean of C over one cycle
PHASES = np.linspace(0.0, 2 * np.pi, 32, endpoint=False)
WEIGHTS = np.sin(PHASES) ** 2 / np.sum(np.sin(PHASES) ** 2)


def large_signal_capacitance_per_width(gate_channel, channel, amplitude, params):
    gate_channel, channel, amplitude = np.broadcast_arrays(*(np.asarray(x, dtype=float)
                                                            for x in (gate_channel, channel, amplitude)))
    swing = gate_channel[..., None] + amplitude[..., None] * np.cos(PHASES)
    return np.sum(capacitance_per_width(swing, channel[..., None], params) * WEIGHTS, axis=-1)


def large_signal_conductance_per_width(gate_channel, amplitude, params):
    """Loss at the sweep frequency averaged over a cycle like the capacitance."""
    gate_channel, amplitude = np.broadcast_arrays(np.asarray(gate_channel, dtype=float),
                                                  np.asarray(amplitude, dtype=float))
    swing = gate_channel[..., None] + amplitude[..., None] * np.cos(PHASES)
    table = np.interp(swing, params["loss_gate_channel"], params["loss_conductance_per_m"])
    return np.sum(table * WEIGHTS, axis=-1)
