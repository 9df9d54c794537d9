"""LC VCO analytical model"""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from qpll import ekv, varactor
from qpll.varactor import PHASES, WEIGHTS
from qpll.coil import Coil, series_resistance

FIT_FOLDER = Path(__file__).resolve().parent / "fits"
FIT_COMMAND = "python3 -m qpll.sweeps"
BOLTZMANN = 1.380649e-23

CORNERS = {
    "tt": {"vdd": 1.2, "temp": 27.0, "coil_q": 11.0, "cap_scale": 1.0, "rsh": 260.0},
    "slow": {"vdd": 1.14, "temp": 125.0, "coil_q": 10.0, "cap_scale": 1.1, "rsh": 286.0},
    "fast": {"vdd": 1.26, "temp": -40.0, "coil_q": 12.0, "cap_scale": 0.9, "rsh": 234.0},
}

# Each process at the other end of the temperature range, with the supply and passives of its corner
# as the drift bench holds them
DRIFT_CORNERS = {
    "tt_cold": {**CORNERS["tt"], "temp": -40.0},
    "tt_hot": {**CORNERS["tt"], "temp": 125.0},
    "slow_cold": {**CORNERS["slow"], "temp": -40.0},
    "fast_hot": {**CORNERS["fast"], "temp": 125.0},
}
SETTINGS = {**CORNERS, **DRIFT_CORNERS}

# Cold and hot end of each process for the drift at held codes
HELD = {"tt": ("tt_cold", "tt_hot"), "slow": ("slow_cold", "slow"), "fast": ("fast", "fast_hot")}

REST = 0.6
BIAS_CURRENT = 50e-6
F_CENTRE = 4.8e9
COVER_LOW, COVER_HIGH = 4.68e9, 4.92e9
OVERLAP = 5e6
VINT = np.round(np.arange(0.3, 0.9001, 0.05), 3)
FINE_STEP = 0.01

# Gain measurement of the calibration: ptrim 3 (3 x 7 uA) across the 4 kohm filter resistor moves vfine by
# +-84 mV, the monitor counts 4096 at 4.8 GHz, and the controller sets k = round(GAIN_TARGET / delta N)
CAL_STEP = 3 * 7e-6 * 4e3
COUNTS_PER_HZ = 4096 / 4.8e9
GAIN_TARGET = 1780

# The controller's cold start chose k = 21, 19 and 21 at tt, slow and fast on the sizes of GA seed 7, where
# the model's k is 18.0, 16.8 and 19.1, so the model's code is scaled by their mean ratio
TRIM_SCALE = 1.13

# vint window of the comparators, inside which vint must hold lock at held codes
WINDOW = (0.35, 0.85)

MIM_AREA_C = 1.5e-15      # F/um^2 at cap_typ
MIM_PERIMETER_C = 40e-18  # F/um
RPPD_HEAD = 35e-6         # ohm m, each contact head of rppd

# Tank load outside the cell per side: the vcobuf input pair and the wire to it
LOAD_PER_SIDE = 15e-15

# Scale the varactor loss of the small-signal sweep by half. A transient check of an earlier GA design
# at tt (band 9, 3 mA) showed a tank Rp of 241 ohm where the full sweep loss gives 200 ohm, and
# halving the varactor loss accounts for the difference.
VARACTOR_LOSS_SCALE = 0.5

# Excess noise of the cross pairs relative to the tank loss, from the channel noise coefficient and
# the half of the cycle in which each pair conducts
GAMMA = 1.0
CONDUCTION = 0.5


@dataclass(frozen=True)
class Design:
    """VCO and tank sizes in SI units, named as in the generated sizes file."""
    vco_wn: float
    vco_ln: float
    vco_ngn: int
    vco_wp: float
    vco_lp: float
    vco_ngp: int
    vco_wt: float
    vco_lt: float
    vco_ngt: int
    vco_wd: float
    vco_ld: float
    vco_ngd: int
    vco_wvm: float
    vco_lvm: float
    vco_ngvm: int
    vco_cvm_w: float
    vco_cvm_l: float
    vco_wvf: float
    vco_lvf: float
    vco_ngvf: int
    vco_cvf_w: float
    vco_cvf_l: float
    vco_rvar_w: float
    vco_rvar_l: float
    vco_cb_w: float
    vco_cb_l: float
    vco_wsw: float
    vco_lsw: float
    vco_ngsw: int
    coil_turns: int
    coil_outer: float
    coil_width: float
    coil_spacing: float

    @property
    def coil(self) -> Coil:
        return Coil(self.coil_turns, self.coil_outer, self.coil_width, self.coil_spacing)

    def as_dict(self) -> dict:
        return {field.name: getattr(self, field.name) for field in fields(self)}


def load_fits(folder: Path = FIT_FOLDER) -> dict:
    """The committed device fits of every corner, checked."""
    fits = {}
    for corner in SETTINGS:
        path = Path(folder) / f"sg13_lv_{corner}.json"
        if not path.exists():
            raise FileNotFoundError(f"missing device fit {path}; run {FIT_COMMAND}")
        try:
            data = json.loads(path.read_text(), parse_constant=_reject_constant)
        except json.JSONDecodeError as error:
            raise ValueError(f"device fit {path} is not valid JSON: {error}") from error
        if (data.get("generated_by") != FIT_COMMAND or data.get("corner") != corner
                or data.get("temperature") != SETTINGS[corner]["temp"]):
            raise ValueError(f"device fit {path} has a wrong header")
        for kind in ("nmos", "pmos"):
            if not data.get(kind):
                raise ValueError(f"device fit {path} has no {kind} entries")
            for entry in data[kind]:
                ekv.check_params(entry)
                if "cgg_grid_edge_per_m" not in entry:
                    raise ValueError(f"device fit {path} {kind} lacks the capacitance grids; run {FIT_COMMAND}")
                for key, value in entry.items():
                    if not np.all(np.isfinite(np.asarray(value, dtype=float))):
                        raise ValueError(f"device fit {path} {kind} {key} is not finite")
        if not data.get("varactor"):
            raise ValueError(f"device fit {path} has no varactor entries")
        for entry in data["varactor"]:
            varactor.check_params(entry)
            if not np.all(np.isfinite(entry["loss_conductance_per_m"])):
                raise ValueError(f"device fit {path} varactor loss is not finite")
        fits[corner] = data
    return fits


def _reject_constant(name):
    raise ValueError(f"device fit holds {name}")


def entry_for(fits_corner: dict, kind: str, length: float) -> dict:
    for entry in fits_corner[kind]:
        if abs(entry["length"] - length) < 1e-9:
            return entry
    raise ValueError(f"no {kind} fit at L = {length * 1e6:.3f} um")


def mim_capacitance(width: float, length: float, cap_scale: float) -> float:
    w, l = width * 1e6, length * 1e6
    return cap_scale * MIM_AREA_C * w * l + MIM_PERIMETER_C * 2 * (w + l)


def rppd_resistance(width: float, length: float, sheet: float) -> float:
    return sheet * length / (width + 0.006e-6) + 2 * RPPD_HEAD / width


# Tail current through the mirror at the VDS the core leaves it
def operating_point(design: Design, fits_corner: dict, corner: str) -> dict:
    setting = SETTINGS[corner]
    temp, vdd = setting["temp"], setting["vdd"]
    nmos = ekv.Device(entry_for(fits_corner, "nmos", design.vco_ln), design.vco_wn, design.vco_ln, temp)
    pmos = ekv.Device(entry_for(fits_corner, "pmos", design.vco_lp), design.vco_wp, design.vco_lp, temp)
    tail_entry = entry_for(fits_corner, "pmos", design.vco_lt)
    diode = ekv.Device(entry_for(fits_corner, "pmos", design.vco_ld), design.vco_wd, design.vco_ld, temp)
    tail = ekv.Device(tail_entry, design.vco_wt, design.vco_lt, temp)
    vgs_tail = diode.gate_voltage(BIAS_CURRENT)

    def stack(current):
        return nmos.gate_voltage(current / 2) + pmos.gate_voltage(current / 2)

    def balance(current):
        return tail.current(vgs_tail, max(vdd - stack(current), 0.0)) - current

    nominal = BIAS_CURRENT * design.vco_wt / design.vco_wd
    low, high = 1e-6, 3.0 * nominal
    if balance(low) <= 0:
        raise ValueError("tail delivers no current")
    current = brentq(balance, low, high, xtol=1e-9)
    vn = nmos.gate_voltage(current / 2)
    vp = pmos.gate_voltage(current / 2)
    return {
        "tail_current": current,
        "nominal_tail_current": nominal,
        "vgs_n": vn,
        "vgs_p": vp,
        "vds_tail": vdd - vn - vp,
        "gm_n": nmos.gm(vn, vn),
        "gm_p": pmos.gm(vp, vp),
        "gds_n": nmos.gds(vn, vn),
        "gds_p": pmos.gds(vp, vp),
        "gm_id_n": nmos.gm(vn, vn) / (current / 2),
        "gm_id_p": pmos.gm(vp, vp) / (current / 2),
        "power": vdd * (current + BIAS_CURRENT),
    }


_GRIDS: dict = {}


def _stacked(entry: dict, width: float, fingers: int) -> np.ndarray:
    key = id(entry)
    if key not in _GRIDS:
        names = ("cgg", "cgd", "cdd", "cdg")
        _GRIDS[key] = (entry, np.stack([np.asarray(entry[f"{name}_grid_per_m"]) for name in names]),
                       np.stack([np.asarray(entry[f"{name}_grid_edge_per_m"]) for name in names]))
    _, per_width, edge = _GRIDS[key]
    return width * per_width + width / fingers * edge


def _bilinear(entry: dict, width: float, fingers: int, gate, drain) -> np.ndarray:
    """Cgg, Cgd, Cdd, Cdg of a device at the given voltages, bilinear on the uniform sweep grid."""
    grid = np.asarray(entry["cap_grid"])
    step = grid[1] - grid[0]
    last = len(grid) - 1
    x = np.clip((np.asarray(gate) - grid[0]) / step, 0, last - 1e-9)
    y = np.clip((np.asarray(drain) - grid[0]) / step, 0, last - 1e-9)
    i, j = x.astype(int), y.astype(int)
    fx, fy = x - i, y - j
    table = _stacked(entry, width, fingers)
    return (table[:, i, j] * (1 - fx) * (1 - fy) + table[:, i + 1, j] * fx * (1 - fy)
            + table[:, i, j + 1] * (1 - fx) * fy + table[:, i + 1, j + 1] * fx * fy)


def pair_capacitance(entry: dict, width: float, fingers: int, rest: float, amplitude: float,
                     top: float | None = None) -> float:
    """Capacitance one cross-pair device adds to each tank node, with the opposite node in antiphase.

    The device sits with its gate on one node and its drain on the other, so the node sees
    Cgg - Cgd of the device it drives and Cdd - Cdg of the device that drives it. Both are averaged
    over a cycle of the given differential amplitude around the rest voltage (the describing
    function of the charge, sin^2 weighted). For a PMOS, top is its source voltage.
    """
    swing = amplitude / 2 * np.cos(PHASES)
    high, low = rest + swing, rest - swing
    if top is not None:
        high, low = top - high, top - low
    driven = _bilinear(entry, width, fingers, high, low)
    driving = _bilinear(entry, width, fingers, low, high)
    gate_side = driven[0] - driven[1]
    drain_side = driving[2] - driving[3]
    return float(np.sum((gate_side + drain_side) * WEIGHTS))


class Tank:
    """Admittances of one corner's tank, vectorised over band code and control voltages."""

    def __init__(self, design: Design, fits_corner: dict, corner: str, point: dict):
        setting = SETTINGS[corner]
        self.design = design
        self.setting = setting
        self.fits = fits_corner
        scale = setting["cap_scale"]
        temp = setting["temp"]

        # Cross pairs, load and coil parasitics
        self.nmos = entry_for(fits_corner, "nmos", design.vco_ln)
        self.pmos = entry_for(fits_corner, "pmos", design.vco_lp)
        self.rest = point["vgs_n"]
        self.top = point["vgs_n"] + point["vgs_p"]
        self.device_g = point["gds_n"] + point["gds_p"]
        coil = design.coil
        self.coil = coil
        self.inductance = coil.inductance
        self.coil_rs = series_resistance(self.inductance, setting["coil_q"])
        self.coil_cp = coil.winding_capacitance

        # Varactor branches
        self.main = entry_for(fits_corner, "varactor", design.vco_lvm)
        self.fine = entry_for(fits_corner, "varactor", design.vco_lvf)
        self.cc_main = mim_capacitance(design.vco_cvm_w, design.vco_cvm_l, scale)
        self.cc_fine = mim_capacitance(design.vco_cvf_w, design.vco_cvf_l, scale)
        self.rvar = rppd_resistance(design.vco_rvar_w, design.vco_rvar_l, setting["rsh"])
        self.vvar = varactor_bias(fits_corner, design.vco_lvf)

        # Bank bits
        switch = ekv.Device(entry_for(fits_corner, "nmos", design.vco_lsw), design.vco_wsw,
                            design.vco_lsw, temp)
        switch_entry = entry_for(fits_corner, "nmos", design.vco_lsw)
        self.bank_c = np.array([mim_capacitance(design.vco_cb_w, 2 ** i * design.vco_cb_l, scale)
                                for i in range(4)])
        self.bank_ron = np.array([switch.on_resistance(setting["vdd"]) / 2 ** i for i in range(4)])
        self.bank_coff = np.array([2 ** i * design.vco_wsw * switch_entry["cdd_per_m_off"] for i in range(4)])
        self._fixed = {}

    def fixed_capacitance(self, amplitude: float) -> float:
        if amplitude not in self._fixed:
            d = self.design
            self._fixed[amplitude] = (pair_capacitance(self.nmos, d.vco_wn, d.vco_ngn, self.rest, amplitude)
                                      + pair_capacitance(self.pmos, d.vco_wp, d.vco_ngp, self.rest, amplitude,
                                                         self.top)
                                      + LOAD_PER_SIDE)
        return self._fixed[amplitude]

    def varactor_state(self, params, width, coupling, control, amplitude):
        """Large-signal capacitance and loss of one varactor, computed once for each control voltage."""
        values, inverse = np.unique(np.asarray(control, dtype=float), return_inverse=True)
        gate_channel = self.vvar - values
        small = width * varactor.capacitance_per_width(gate_channel, values, params)
        gate_amplitude = amplitude / 2 * coupling / (coupling + small)
        large = width * varactor.large_signal_capacitance_per_width(gate_channel, values, gate_amplitude, params)
        loss = VARACTOR_LOSS_SCALE * width * varactor.large_signal_conductance_per_width(
            gate_channel, gate_amplitude, params) * (F_CENTRE / self.fits["test_frequency"]) ** 2
        shape = np.shape(control)
        return large[inverse].reshape(shape), loss[inverse].reshape(shape)

    def varactor_branch(self, state, coupling, omega):
        large, loss = state
        inner = loss * (omega / (2 * math.pi * F_CENTRE)) ** 2 + 1.0 / self.rvar + 1j * omega * large
        outer = 1j * omega * coupling
        return outer * inner / (outer + inner)

    def bank_state(self, band):
        """Switched-in capacitance, its switch resistance and the off-state series capacitance per band."""
        band = np.asarray(band)
        on_c = np.zeros(band.shape)
        on_g = np.zeros(band.shape)
        off_c = np.zeros(band.shape)
        for i in range(4):
            on = ((band >> i) & 1) == 0
            on_c = on_c + np.where(on, self.bank_c[i], 0.0)
            on_g = on_g + np.where(on, 1.0 / self.bank_ron[i], 0.0)
            off_series = self.bank_c[i] * self.bank_coff[i] / (self.bank_c[i] + self.bank_coff[i])
            off_c = off_c + np.where(on, 0.0, off_series)
        return on_c, on_g, off_c

    def bank_admittance(self, state, omega):
        # Lump the bits that are on into one series RC. This is exact because every bit has the same
        # C Ron product, its MIM length and switch width both scaling as 2**i.
        on_c, on_g, off_c = state
        cap = 1j * omega * on_c
        half_ron = np.where(on_g > 0, 0.5 / np.maximum(on_g, 1e-30), 0.0)
        return cap / (1.0 + cap * half_ron) + 1j * omega * off_c

    def side_admittance(self, states, omega):
        main, fine, bank, fixed, device_g = states
        return (1j * omega * fixed + device_g
                + self.varactor_branch(main, self.cc_main, omega)
                + self.varactor_branch(fine, self.cc_fine, omega)
                + self.bank_admittance(bank, omega)
                + self.coil.end_admittance(omega / (2 * math.pi)))

    def resonance(self, band, vint, vfine, amplitude):
        """Frequency where the tank admittance is real, and the tank Rp there."""
        band, vint, vfine = np.broadcast_arrays(np.asarray(band), np.asarray(vint, dtype=float),
                                                np.asarray(vfine, dtype=float))
        d = self.design
        states = (self.varactor_state(self.main, d.vco_wvm, self.cc_main, vint, amplitude),
                  self.varactor_state(self.fine, d.vco_wvf, self.cc_fine, vfine, amplitude),
                  self.bank_state(band),
                  self.fixed_capacitance(amplitude),
                  # Count the pairs' output conductance at start-up only; once the swing is large the
                  # pairs commutate the tail current and their loss is in the 4/pi I Rp swing
                  self.device_g if amplitude == 0 else 0.0)
        omega = np.full(band.shape, 2 * math.pi * F_CENTRE)
        for _ in range(3):
            y_rest = self.side_admittance(states, omega) / 2 + 1j * omega * self.coil_cp
            capacitance = y_rest.imag / omega
            l_eff = (self.coil_rs ** 2 + (omega * self.inductance) ** 2) / (omega ** 2 * self.inductance)
            omega = 1.0 / np.sqrt(l_eff * capacitance)
        coil = 1.0 / (self.coil_rs + 1j * omega * self.inductance) + 1j * omega * self.coil_cp
        y = coil + self.side_admittance(states, omega) / 2
        return omega / (2 * math.pi), 1.0 / y.real, capacitance


# vvar is meant to put the steepest point of the varactor C-V at vrest. The fitted C-V centres sit
# 0.41 to 0.55 V above the channel, so vvar must be vrest plus that centre (about 1.06 V at tt for
# L = 0.25 um), above the 0.9 V first estimate. The model assumes a bias that tracks it over corners.
def varactor_bias(fits_corner: dict, length: float) -> float:
    return REST + entry_for(fits_corner, "varactor", length)["v0"]


# Differential amplitude of a current-limited complementary pair, 4/pi I Rp, from Design Issues in
# CMOS Differential LC Oscillators
def amplitude_of(current: float, rp: float) -> float:
    return 4 / math.pi * current * rp


# Leeson's 1/f^2 region with the pair's excess noise as the noise factor, from A Simple Model of
# Feedback Oscillator Noise Spectrum
def phase_noise_dbc(frequency, offset, rp, inductance, amplitude, gm_sum, temperature_c) -> float:
    kt = BOLTZMANN * (temperature_c + 273.15)
    power = amplitude ** 2 / (2 * rp)
    loaded_q = rp / (2 * math.pi * frequency * inductance)
    factor = 1 + GAMMA * CONDUCTION * rp * gm_sum / 2
    return 10 * math.log10(2 * factor * kt / power * (frequency / (2 * loaded_q * offset)) ** 2)


def bias_resistor_noise(gain, resistance, capacitance, offset, temperature_c) -> float:
    """Phase noise (linear, per Hz) from the two varactor bias resistors.

    Each side's resistor noise 4kTR, low-passed by R and the coupling plus varactor capacitance,
    moves that side's varactor with half the control gain. As narrowband FM the two uncorrelated sides
    give L = K^2 k T R |H|^2 / f_m^2.
    """
    kt = BOLTZMANN * (temperature_c + 273.15)
    lowpass = 1.0 / (1.0 + (2 * math.pi * offset * resistance * capacitance) ** 2)
    return gain ** 2 * kt * resistance * lowpass / offset ** 2


def settled_amplitude(tank: Tank, point: dict) -> float:
    """Swing at the rest point of the middle band."""
    amplitude = 0.5
    for _ in range(3):
        _, rp, _ = tank.resonance(8, REST, REST, amplitude)
        amplitude = min(amplitude_of(point["tail_current"], float(rp)), 2 * point["vgs_n"])
    return amplitude


def window_curves(design: Design, fits_corner: dict, corner: str) -> dict:
    """Every band's frequency at the lower window edge, vmid and the upper window edge of vint."""
    point = operating_point(design, fits_corner, corner)
    tank = Tank(design, fits_corner, corner, point)
    amplitude = settled_amplitude(tank, point)
    grid_band, grid_vint = np.meshgrid(np.arange(16), [WINDOW[0], REST, WINDOW[1]], indexing="ij")
    freq, _, _ = tank.resonance(grid_band, grid_vint, REST, amplitude)
    return {"window_freq": freq.tolist(), "tail_current": point["tail_current"], "amplitude": amplitude}


def corner_figures(design: Design, fits_corner: dict, corner: str) -> dict:
    point = operating_point(design, fits_corner, corner)
    tank = Tank(design, fits_corner, corner, point)
    bands = np.arange(16)
    amplitude = settled_amplitude(tank, point)

    # Tuning curves of every band over vint
    grid_band, grid_vint = np.meshgrid(bands, VINT, indexing="ij")
    freq, rp, _ = tank.resonance(grid_band, grid_vint, REST, amplitude)
    rest_index = int(np.argmin(abs(VINT - REST)))
    at_rest = freq[:, rest_index]

    # Gains in the band nearest the centre frequency
    centre = int(np.argmin(abs(at_rest - F_CENTRE)))
    f_up, _, _ = tank.resonance(centre, REST, REST + FINE_STEP, amplitude)
    f_down, _, _ = tank.resonance(centre, REST, REST - FINE_STEP, amplitude)
    kp = float(f_up - f_down) / (2 * FINE_STEP)
    f_up, _, _ = tank.resonance(centre, REST, REST + CAL_STEP, amplitude)
    f_down, _, _ = tank.resonance(centre, REST, REST - CAL_STEP, amplitude)
    delta_n = float(f_up - f_down) * COUNTS_PER_HZ
    # A count under one stands for a gain the calibration cannot measure
    trim = TRIM_SCALE * GAIN_TARGET / max(delta_n, 1.0)
    ki_curve = np.gradient(freq[centre], VINT)
    ki_peak = float(np.max(ki_curve))
    ki_mean = float(freq[centre, -1] - freq[centre, 0]) / float(VINT[-1] - VINT[0])

    # Start-up against the coil alone at the lowest band (the specification's Rp), and against the
    # whole tank at its lossiest point with small-signal varactors
    f_small, rp_small, _ = tank.resonance(grid_band, grid_vint, REST, 0.0)
    rp_min = float(np.min(rp_small))
    omega_low = 2 * math.pi * float(np.min(f_small))
    rp_coil = ((omega_low * tank.inductance) ** 2 + tank.coil_rs ** 2) / tank.coil_rs
    gm_mean = (point["gm_n"] + point["gm_p"]) / 2
    startup = gm_mean * rp_coil

    # Coverage, overlap and vint reach
    low, high = freq[:, 0], freq[:, -1]
    near = (high >= COVER_LOW - 30e6) & (low <= COVER_HIGH + 30e6)
    overlaps = high[:-1] - low[1:]
    pairs = near[:-1] | near[1:]
    worst_overlap = float(np.min(overlaps[pairs])) if pairs.any() else -1e9
    cover_margin = min(COVER_LOW - float(np.min(low)), float(np.max(high)) - COVER_HIGH)
    steps = np.diff(at_rest)
    largest_step = float(np.max(steps[pairs])) if pairs.any() else float(np.max(steps))
    lower_half = freq[:, rest_index] - freq[:, 0]
    upper_half = freq[:, -1] - freq[:, rest_index]
    reach = float(min(np.min(lower_half[near]), np.min(upper_half[near]))) if near.any() else 0.0

    temperature = SETTINGS[corner]["temp"]
    pn_tank = phase_noise_dbc(at_rest[centre], 1e6, float(rp[centre, rest_index]), tank.inductance, amplitude,
                              point["gm_n"] + point["gm_p"], temperature)
    fine_c = tank.cc_fine + design.vco_wvf * float(varactor.capacitance_per_width(tank.vvar - REST, REST, tank.fine))
    main_c = tank.cc_main + design.vco_wvm * float(varactor.capacitance_per_width(tank.vvar - REST, REST, tank.main))
    ki_rest = float(ki_curve[rest_index])
    bias_noise = (bias_resistor_noise(kp, tank.rvar, fine_c, 1e6, temperature)
                  + bias_resistor_noise(ki_rest, tank.rvar, main_c, 1e6, temperature))

    # Fine varactors of both sides as the filter sees them on vfine
    vfine_c = 2 * design.vco_wvf * float(varactor.capacitance_per_width(tank.vvar - REST, REST, tank.fine))
    window = [int(np.argmin(abs(VINT - v))) for v in (WINDOW[0], REST, WINDOW[1])]
    pn = 10 * math.log10(10 ** (pn_tank / 10) + bias_noise)
    return {
        **point,
        "amplitude": amplitude,
        "rp": float(rp[centre, rest_index]),
        "rp_min": rp_min,
        "rp_coil": rp_coil,
        "startup_ratio": startup,
        "startup_tank": gm_mean * rp_min,
        "band_freq": at_rest.tolist(),
        "band_low": low.tolist(),
        "band_high": high.tolist(),
        "centre_band": centre,
        "kp": kp,
        "delta_n": delta_n,
        "trim": trim,
        "vfine_capacitance": vfine_c,
        "window_freq": freq[:, window].tolist(),
        "ki_peak": ki_peak,
        "ki_mean": ki_mean,
        "worst_overlap": worst_overlap,
        "cover_margin": cover_margin,
        "largest_step": largest_step,
        "reach": reach,
        "phase_noise": pn,
        "phase_noise_tank": pn_tank,
        "phase_noise_bias": 10 * math.log10(bias_noise),
        "vvar": tank.vvar,
        "inductance": tank.inductance,
    }


LIMITS = {
    "vds_tail_min": 0.15,
    "gm_id_min": 10.0,
    "startup_min": 2.5,
    "startup_tank_min": 1.5,
    # Swing at every corner: vcobuf switches on the 0.58 V (schematic, 0.53 V model) of the slow tank, and
    # the core stays current-limited below 0.9 V
    "amplitude_range": (0.5, 0.9),
    "band0_max": 4.47e9,
    "band15_min": 5.13e9,
    # Trim code k at every corner: rounding moves the bandwidth by at most 4 % above 12, and 28 leaves three
    # codes under the clamp at 31
    "trim_range": (12.0, 28.0),
    # The loop zero at most 40 % above its aim of 200 MHz/V, which holds 60 degrees with the pole 25 % low
    "ki_peak_max": 280e6,
    "ki_mean_min": 150e6,
    "reach_fraction": 0.75,
    "held_margin_min": 0.0,
    "phase_noise_max": -115.0,
}


def corner_violations(corner: str, fig: dict) -> dict:
    """Normalised shortfall of each constraint that holds at every corner, zero when met."""
    low, high = LIMITS["amplitude_range"]
    trim_low, trim_high = LIMITS["trim_range"]
    return {
        f"{corner}_vds_tail": max(0.0, LIMITS["vds_tail_min"] - fig["vds_tail"]) / 0.15,
        f"{corner}_gm_id": max(0.0, LIMITS["gm_id_min"] - min(fig["gm_id_n"], fig["gm_id_p"])) / 10,
        f"{corner}_startup": max(0.0, LIMITS["startup_min"] - fig["startup_ratio"]) / 2.5,
        f"{corner}_startup_tank": max(0.0, LIMITS["startup_tank_min"] - fig["startup_tank"]) / 1.5,
        f"{corner}_cover": max(0.0, -fig["cover_margin"]) / 50e6,
        f"{corner}_overlap": max(0.0, OVERLAP - fig["worst_overlap"]) / 50e6,
        f"{corner}_swing": (max(0.0, low - fig["amplitude"]) + max(0.0, fig["amplitude"] - high)) / 0.9,
        f"{corner}_trim": (max(0.0, trim_low - fig["trim"]) + max(0.0, fig["trim"] - trim_high)) / 10,
        f"{corner}_ki_peak": max(0.0, fig["ki_peak"] - LIMITS["ki_peak_max"]) / 200e6,
    }


def typical_violations(tt: dict) -> dict:
    """Shortfall of the constraints that hold at typical."""
    out = {}
    out["tt_phase_noise"] = max(0.0, tt["phase_noise"] - LIMITS["phase_noise_max"]) / 10
    out["tt_band0"] = max(0.0, tt["band_freq"][0] - LIMITS["band0_max"]) / 100e6
    out["tt_band15"] = max(0.0, LIMITS["band15_min"] - tt["band_freq"][15]) / 100e6
    out["tt_ki_mean"] = max(0.0, LIMITS["ki_mean_min"] - tt["ki_mean"]) / 150e6
    return out


def held_codes(cold: dict, hot: dict) -> dict:
    """Drift at held codes from one end of the temperature range to the other.

    The calibration at either end picks the band nearest 4.8 GHz at vmid, so the target lies within half a
    band step of that band's frequency at vmid. Every target in that span must be reachable inside vint's
    window at both ends of the range with the band held. The margin is the least frequency left between the
    span and the band's reach at the window edges.
    """
    margin = float("inf")
    for calibrated, other in ((cold, hot), (hot, cold)):
        at_cal = np.asarray(calibrated["window_freq"])
        band = int(np.argmin(abs(at_cal[:, 1] - F_CENTRE)))
        steps = np.diff(at_cal[:, 1])
        step = max(steps[max(band - 1, 0)], steps[min(band, len(steps) - 1)])
        low, high = at_cal[band, 1] - step / 2, at_cal[band, 1] + step / 2
        for curves in (at_cal, np.asarray(other["window_freq"])):
            margin = min(margin, curves[band, 2] - high, low - curves[band, 0])
        if calibrated is cold:
            held_band = band
            drift = np.asarray(hot["window_freq"])[band, 1] - at_cal[band, 1]
    return {"held_band": held_band, "held_drift": float(drift), "held_margin": float(margin)}


def violations(figures: dict) -> dict:
    out = {}
    for corner, fig in figures.items():
        out.update(corner_violations(corner, fig))
        out[f"{corner}_held"] = max(0.0, LIMITS["held_margin_min"] - fig["held_margin"]) / 50e6
    out.update(typical_violations(figures["tt"]))
    slow = figures["slow"]
    out["slow_reach"] = max(0.0, LIMITS["reach_fraction"] * slow["largest_step"] - slow["reach"]) / 50e6
    return out


def gain_spread(figures: dict) -> float:
    """Largest relative movement of Kp or the mean Ki over the three corners."""
    spread = 0.0
    for name in ("kp", "ki_mean"):
        values = [figures[c][name] for c in CORNERS]
        spread = max(spread, (max(values) - min(values)) / abs(figures["tt"][name]))
    return spread


def evaluate(design: Design, fits: dict, screen: float | None = None) -> dict:
    """Figures at every corner, the objectives and the constraint shortfalls of one design.

    With screen set, a design whose typical shortfall exceeds it is not taken to the other corners
    and carries one unit of shortfall for each corner left out.
    """
    figures = {"tt": corner_figures(design, fits["tt"], "tt")}
    if screen is not None:
        early = {**corner_violations("tt", figures["tt"]), **typical_violations(figures["tt"])}
        if sum(early.values()) > screen:
            return {"figures": figures, "violations": early, "violation": float(sum(early.values())) + 2.0,
                    "objectives": objectives_of(figures), "spread": float("inf"), "screened": True}
    for corner in ("slow", "fast"):
        figures[corner] = corner_figures(design, fits[corner], corner)

    # Drift at held codes at each process, reusing the sign-off corner at its own end of the range
    curves = {**figures, **{name: window_curves(design, fits[name], name) for name in DRIFT_CORNERS}}
    for corner, (cold, hot) in HELD.items():
        figures[corner].update(held_codes(curves[cold], curves[hot]))
        figures[corner]["held_ends"] = {end: {"tail_current": curves[end]["tail_current"],
                                              "amplitude": curves[end]["amplitude"]} for end in (cold, hot)}
    shortfall = violations(figures)
    return {"figures": figures, "violations": shortfall, "violation": float(sum(shortfall.values())),
            "objectives": objectives_of(figures), "spread": gain_spread(figures), "screened": False}


def objectives_of(figures: dict) -> list:
    """Phase noise at tt (dBc/Hz), power at tt (mW) and the worst coverage margin, negated (MHz)."""
    return [figures["tt"]["phase_noise"], figures["tt"]["power"] * 1e3,
            -min(f["cover_margin"] for f in figures.values()) / 1e6]
