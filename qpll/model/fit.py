"""Loop fit file."""

import json
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BANDS = 16
PTRIM_BITS = 5
NOMINAL_PTRIM = 20
POLYNOMIAL_TERMS = 4
CLAMP_MARGIN_V = 0.05
LOCK_SCAN_POINTS = 241
NOISE_KINDS = ("vfine_voltage", "prop_current", "int_current", "vco_phase", "input_time", "output_time")
TEXT_KEYS = ("generated_by", "note")
DIRECTIONS = ("up", "dn")


class FitError(ValueError):
    pass


class TuningError(ValueError):
    pass


@dataclass(frozen=True)
class Oscillator:
    band_centre_hz: np.ndarray
    fit_band: int
    vint_mid_v: float
    vfine_rest_v: float
    integral_hz: np.ndarray
    fine_hz: np.ndarray
    vint_range_v: tuple[float, float]
    vfine_range_v: tuple[float, float]


@dataclass(frozen=True)
class Pumps:
    prop_bit_up_a: np.ndarray
    prop_bit_dn_a: np.ndarray
    int_up_a: float
    int_dn_a: float
    charge_error_s: np.ndarray
    prop_charge_c: np.ndarray
    int_charge_c: np.ndarray


@dataclass(frozen=True)
class Pfd:
    reset_pulse_s: float


@dataclass(frozen=True)
class Delays:
    reference_s: float
    divider_s: float


@dataclass(frozen=True)
class Varactor:
    volts: np.ndarray
    farad: np.ndarray


@dataclass(frozen=True)
class Filter:
    r_ohm: float
    cp_f: float
    c_f: float
    fine_varactor: Varactor
    int_varactor: Varactor
    rest_v: float
    rest_out_ohm: float
    mid_v: float
    preset_ohm: float


@dataclass(frozen=True)
class Window:
    low_v: float
    high_v: float


@dataclass(frozen=True)
class Bias:
    settle_s: float


@dataclass(frozen=True)
class NoiseSource:
    name: str
    block: str
    kind: str
    freq_hz: np.ndarray
    psd: np.ndarray


@dataclass(frozen=True)
class Fit:
    corner: str
    source: str
    temp_c: float
    vdd_v: float
    reference_hz: float
    divide: int
    oscillator: Oscillator
    pumps: Pumps
    pfd: Pfd
    delays: Delays
    filter: Filter
    window: Window
    bias: Bias
    noise: tuple[NoiseSource, ...]
    generated_by: str = ""
    note: str = ""

    @property
    def target_hz(self) -> float:
        return self.divide * self.reference_hz

    @property
    def period_s(self) -> float:
        return 1.0 / self.reference_hz

    def band_scale(self, band: int) -> float:
        """(f_band / f_fit_band)^3, since df/dC of f = 1/(2 pi sqrt(L C)) goes as f^3."""
        centres = self.oscillator.band_centre_hz
        return float((centres[checked_band(band)] / centres[self.oscillator.fit_band]) ** 3)

    def clamped_vint(self, vint):
        low, high = self.oscillator.vint_range_v
        return np.clip(vint, low - CLAMP_MARGIN_V, high + CLAMP_MARGIN_V)

    def clamped_vfine(self, vfine):
        low, high = self.oscillator.vfine_range_v
        return np.clip(vfine, low - CLAMP_MARGIN_V, high + CLAMP_MARGIN_V)

    def frequency_hz(self, band: int, vint, vfine):
        oscillator = self.oscillator
        integral = oscillator.integral_hz
        fine = oscillator.fine_hz
        change = (np.polyval(integral, self.clamped_vint(vint) - oscillator.vint_mid_v) - integral[-1]
                  + np.polyval(fine, self.clamped_vfine(vfine) - oscillator.vfine_rest_v) - fine[-1])
        return oscillator.band_centre_hz[checked_band(band)] + change * self.band_scale(band)

    def kp_hz_per_v(self, band: int, vfine) -> float:
        """df/dvfine, taken at the clamped voltage."""
        slope = np.polyder(self.oscillator.fine_hz)
        return float(np.polyval(slope, self.clamped_vfine(vfine) - self.oscillator.vfine_rest_v)
                     * self.band_scale(band))

    def ki_hz_per_v(self, band: int, vint) -> float:
        """df/dvint, taken at the clamped voltage."""
        slope = np.polyder(self.oscillator.integral_hz)
        return float(np.polyval(slope, self.clamped_vint(vint) - self.oscillator.vint_mid_v)
                     * self.band_scale(band))

    def prop_current_a(self, code: int, direction: str) -> float:
        """Sum of the bit currents over the set bits of the ptrim code."""
        if direction not in DIRECTIONS:
            raise ValueError(f"direction must be 'up' or 'dn', got {direction!r}")
        bits = self.pumps.prop_bit_up_a if direction == "up" else self.pumps.prop_bit_dn_a
        code = checked_code(code)
        return float(sum(bits[bit] for bit in range(PTRIM_BITS) if code >> bit & 1))

    def pump_charge_c(self, pump: str, code: int, error_s: float) -> float:
        """Net charge a pump puts on its net in one detector cycle at a phase error (fb after ref positive),
        from the fitted table; past its ends the static current carries it on. The proportional table is
        at the nominal code and scales with the code."""
        pumps = self.pumps
        if pump == "prop":
            table, scale = pumps.prop_charge_c, checked_code(code) / NOMINAL_PTRIM
            up, dn = self.prop_current_a(NOMINAL_PTRIM, "up"), self.prop_current_a(NOMINAL_PTRIM, "dn")
        elif pump == "int":
            table, scale, up, dn = pumps.int_charge_c, 1.0, pumps.int_up_a, pumps.int_dn_a
        else:
            raise ValueError(f"pump must be 'prop' or 'int', got {pump!r}")
        errors = pumps.charge_error_s
        if error_s > errors[-1]:
            charge = table[-1] + up * (error_s - errors[-1])
        elif error_s < errors[0]:
            charge = table[0] + dn * (error_s - errors[0])
        else:
            charge = np.interp(error_s, errors, table)
        return float(charge * scale)

    def pump_gain_a(self, pump: str, code: int) -> float:
        """Small-signal pump current at lock: the table's slope across zero error."""
        errors = self.pumps.charge_error_s
        below = errors[errors < 0].max()
        above = errors[errors > 0].min()
        return (self.pump_charge_c(pump, code, above) - self.pump_charge_c(pump, code, below)) / (above - below)

    def fine_capacitance_f(self, vfine):
        table = self.filter.fine_varactor
        return np.interp(vfine, table.volts, table.farad)

    def int_capacitance_f(self, vint):
        table = self.filter.int_varactor
        return np.interp(vint, table.volts, table.farad)

    def lock_vint(self, band: int, vfine: float) -> float:
        """vint at which the band runs at divide x reference_hz, nearest vint_mid_v where there are two."""
        low, high = self.oscillator.vint_range_v
        grid = np.linspace(low - CLAMP_MARGIN_V, high + CLAMP_MARGIN_V, LOCK_SCAN_POINTS)
        miss = self.frequency_hz(band, grid, vfine) - self.target_hz
        if np.any(miss == 0):
            exact = grid[miss == 0]
            return float(exact[np.argmin(np.abs(exact - self.oscillator.vint_mid_v))])
        brackets = np.nonzero(np.sign(miss[:-1]) != np.sign(miss[1:]))[0]
        if brackets.size == 0:
            raise TuningError(f"band {band} spans {miss.min() / 1e6 + self.target_hz / 1e6:.1f} to "
                              f"{miss.max() / 1e6 + self.target_hz / 1e6:.1f} MHz at vfine {vfine:.3f} V and "
                              f"cannot reach {self.target_hz / 1e6:.1f} MHz")
        index = brackets[np.argmin(np.abs(grid[brackets] - self.oscillator.vint_mid_v))]
        return float(brentq(lambda v: self.frequency_hz(band, v, vfine) - self.target_hz,
                            grid[index], grid[index + 1], xtol=1e-9))


def checked_band(band) -> int:
    if isinstance(band, (bool, np.bool_)) or not isinstance(band, numbers.Integral) or not 0 <= band < BANDS:
        raise ValueError(f"band must be an integer 0..{BANDS - 1}, got {band!r}")
    return int(band)


def checked_code(code) -> int:
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral) or not 0 <= code < 2 ** PTRIM_BITS:
        raise ValueError(f"ptrim must be an integer 0..{2 ** PTRIM_BITS - 1}, got {code!r}")
    return int(code)


# Readers that name the key they reject

def _section(data, path: str, keys: tuple[str, ...], optional: tuple[str, ...] = ()) -> dict:
    if not isinstance(data, dict):
        raise FitError(f"{path or 'the fit'} must be an object, got {type(data).__name__}")
    missing = [key for key in keys if key not in data]
    if missing:
        raise FitError(f"missing key {_join(path, missing[0])}")
    unknown = [key for key in data if key not in keys + optional]
    if unknown:
        raise FitError(f"unknown key {_join(path, unknown[0])}")
    return data


def _join(path: str, key: str) -> str:
    return f"{path}.{key}" if path else key


def _number(data: dict, key: str, path: str, sign: str = "any") -> float:
    return _value(data[key], _join(path, key), sign)


def _value(value, name: str, sign: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    if sign == "positive" and value <= 0 or sign == "non-negative" and value < 0:
        raise FitError(f"{name} must be {sign}, got {value!r}")
    return value


def _integer(data: dict, key: str, path: str, low: int, high: int) -> int:
    name = _join(path, key)
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise FitError(f"{name} must be an integer {low}..{high}, got {value!r}")
    return value


def _text(data: dict, key: str, path: str) -> str:
    value = data[key]
    if not isinstance(value, str) or not value.strip():
        raise FitError(f"{_join(path, key)} must be a non-empty string, got {value!r}")
    return value


def _array(data: dict, key: str, path: str, sign: str = "any", length: int | None = None,
           minimum: int = 2, rising: bool = False) -> np.ndarray:
    name = _join(path, key)
    values = data[key]
    if not isinstance(values, list):
        raise FitError(f"{name} must be a list of numbers, got {type(values).__name__}")
    if length is not None and len(values) != length:
        raise FitError(f"{name} must hold {length} numbers, got {len(values)}")
    if len(values) < minimum:
        raise FitError(f"{name} must hold at least {minimum} numbers, got {len(values)}")
    array = np.array([_value(value, f"{name}[{index}]", sign) for index, value in enumerate(values)], dtype=float)
    if rising and np.any(np.diff(array) <= 0):
        raise FitError(f"{name} must rise strictly")
    return array


def _varactor(data: dict, key: str, path: str) -> Varactor:
    name = _join(path, key)
    table = _section(data[key], name, ("volts", "farad"))
    volts = _array(table, "volts", name, rising=True)
    farad = _array(table, "farad", name, sign="non-negative")
    if volts.size != farad.size:
        raise FitError(f"{name} has {volts.size} volts and {farad.size} farad values")
    return Varactor(volts, farad)


def _noise_source(data, index: int) -> NoiseSource:
    path = f"noise[{index}]"
    entry = _section(data, path, ("name", "block", "kind", "freq_hz", "psd"))
    kind = entry["kind"]
    if kind not in NOISE_KINDS:
        raise FitError(f"{path}.kind must be one of {', '.join(NOISE_KINDS)}, got {kind!r}")
    freq_hz = _array(entry, "freq_hz", path, sign="positive", rising=True)
    psd = _array(entry, "psd", path, sign="non-negative")
    if freq_hz.size != psd.size:
        raise FitError(f"{path} has {freq_hz.size} frequencies and {psd.size} psd values")
    return NoiseSource(_text(entry, "name", path), _text(entry, "block", path), kind, freq_hz, psd)


def _range(data: dict, key: str, path: str) -> tuple[float, float]:
    low, high = _array(data, key, path, sign="positive", length=2, rising=True)
    return float(low), float(high)


def parse(data) -> Fit:
    top = _section(data, "", ("corner", "source", "temp_c", "vdd_v", "reference_hz", "divide", "oscillator",
                              "pumps", "pfd", "delays", "filter", "window", "bias", "noise"), TEXT_KEYS)
    notes = {}
    for key in TEXT_KEYS:
        if key in top:
            if not isinstance(top[key], str):
                raise FitError(f"{key} must be a string, got {top[key]!r}")
            notes[key] = top[key]

    # read the oscillator
    section = _section(top["oscillator"], "oscillator", (
        "band_centre_hz", "fit_band", "vint_mid_v", "vfine_rest_v", "integral_hz", "fine_hz",
        "vint_range_v", "vfine_range_v"))
    oscillator = Oscillator(
        band_centre_hz=_array(section, "band_centre_hz", "oscillator", sign="positive", length=BANDS, rising=True),
        fit_band=_integer(section, "fit_band", "oscillator", 0, BANDS - 1),
        vint_mid_v=_number(section, "vint_mid_v", "oscillator", "positive"),
        vfine_rest_v=_number(section, "vfine_rest_v", "oscillator", "positive"),
        integral_hz=_array(section, "integral_hz", "oscillator", length=POLYNOMIAL_TERMS),
        fine_hz=_array(section, "fine_hz", "oscillator", length=POLYNOMIAL_TERMS),
        vint_range_v=_range(section, "vint_range_v", "oscillator"),
        vfine_range_v=_range(section, "vfine_range_v", "oscillator"))

    # read the pumps, detector and delays
    section = _section(top["pumps"], "pumps", ("prop_bit_up_a", "prop_bit_dn_a", "int_up_a", "int_dn_a",
                                               "charge_error_s", "prop_charge_c", "int_charge_c"))
    errors = _array(section, "charge_error_s", "pumps", minimum=3, rising=True)
    if not (errors[0] < 0 < errors[-1]):
        raise FitError("pumps.charge_error_s must hold errors on both sides of zero")
    pumps = Pumps(
        prop_bit_up_a=_array(section, "prop_bit_up_a", "pumps", sign="positive", length=PTRIM_BITS),
        prop_bit_dn_a=_array(section, "prop_bit_dn_a", "pumps", sign="positive", length=PTRIM_BITS),
        int_up_a=_number(section, "int_up_a", "pumps", "positive"),
        int_dn_a=_number(section, "int_dn_a", "pumps", "positive"),
        charge_error_s=errors,
        prop_charge_c=_array(section, "prop_charge_c", "pumps", length=errors.size),
        int_charge_c=_array(section, "int_charge_c", "pumps", length=errors.size))
    for name, table in (("prop_charge_c", pumps.prop_charge_c), ("int_charge_c", pumps.int_charge_c)):
        if np.any(np.diff(table) <= 0):
            raise FitError(f"pumps.{name} must rise with the error")
    section = _section(top["pfd"], "pfd", ("reset_pulse_s",))
    pfd = Pfd(_number(section, "reset_pulse_s", "pfd", "positive"))
    section = _section(top["delays"], "delays", ("reference_s", "divider_s"))
    delays = Delays(_number(section, "reference_s", "delays", "non-negative"),
                    _number(section, "divider_s", "delays", "non-negative"))

    # read the filter, window and bias
    section = _section(top["filter"], "filter", ("r_ohm", "cp_f", "c_f", "fine_varactor", "int_varactor",
                                                 "rest_v", "rest_out_ohm", "mid_v", "preset_ohm"))
    network = Filter(
        r_ohm=_number(section, "r_ohm", "filter", "positive"),
        cp_f=_number(section, "cp_f", "filter", "positive"),
        c_f=_number(section, "c_f", "filter", "positive"),
        fine_varactor=_varactor(section, "fine_varactor", "filter"),
        int_varactor=_varactor(section, "int_varactor", "filter"),
        rest_v=_number(section, "rest_v", "filter", "positive"),
        rest_out_ohm=_number(section, "rest_out_ohm", "filter", "non-negative"),
        mid_v=_number(section, "mid_v", "filter", "positive"),
        preset_ohm=_number(section, "preset_ohm", "filter", "positive"))
    section = _section(top["window"], "window", ("low_v", "high_v"))
    window = Window(_number(section, "low_v", "window", "positive"), _number(section, "high_v", "window", "positive"))
    if window.high_v <= window.low_v:
        raise FitError(f"window.high_v ({window.high_v}) must lie above window.low_v ({window.low_v})")
    section = _section(top["bias"], "bias", ("settle_s",))
    bias = Bias(_number(section, "settle_s", "bias", "non-negative"))

    # read the noise sources
    if not isinstance(top["noise"], list):
        raise FitError(f"noise must be a list of sources, got {type(top['noise']).__name__}")
    noise = tuple(_noise_source(entry, index) for index, entry in enumerate(top["noise"]))
    names = [source.name for source in noise]
    if len(set(names)) != len(names):
        raise FitError("noise holds two sources of the same name")

    return Fit(corner=_text(top, "corner", ""), source=_text(top, "source", ""),
               temp_c=_number(top, "temp_c", ""), vdd_v=_number(top, "vdd_v", "", "positive"),
               reference_hz=_number(top, "reference_hz", "", "positive"),
               divide=_integer(top, "divide", "", 1, 1 << 20),
               oscillator=oscillator, pumps=pumps, pfd=pfd, delays=delays, filter=network, window=window,
               bias=bias, noise=noise, **notes)


def load(path) -> Fit:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read fit file {path}: {error.strerror or error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not JSON: {error}") from error
    try:
        return parse(data)
    except FitError as error:
        raise FitError(f"{path}: {error}") from error
