"""Device noise sources of the loop model"""

import math
import re
import time
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from qpll import ngspice, tuning
from qpll.model import isf

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 150e6
OUTPUT_EDGE_HZ = 2.4e9

# .noise sweeps: the sources' grid, and a wide one for the timing stages' node bandwidth
SWEEP = "dec 10 1k 1g"
WIDE_SWEEP = "dec 10 1k 100g"
HOLD_POINTS = 16
WHITE_BAND_HZ = (20e6, 200e6)
COIL_HARMONICS = 5
GATE_HARMONICS = 400

# switching-point search of a static stage, over the middle of the supply
SEARCH_SPAN = (0.15, 0.85)
SEARCH_STEP_V = 0.01
REPORT_HZ = (100e3, 1e6)


class NoiseError(ValueError):
    pass


# Reading .noise results

@dataclass(frozen=True)
class NoiseRun:
    """One .noise sweep: output and input-referred spectra and each device's share of the output, all squared
    (V^2/Hz, or A^2/Hz behind a 1 ohm current probe)."""
    frequency_hz: np.ndarray
    output: np.ndarray
    input: np.ndarray
    devices: dict[str, np.ndarray]


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice binary raw file of real values, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NoiseError(f"no noise output {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("latin-1").splitlines()

    def field(name: str) -> str:
        for line in header:
            if line.startswith(name + ":"):
                return line.split(":", 1)[1].strip()
        raise NoiseError(f"{path} has no '{name}' line")

    if field("Flags") != "real":
        raise NoiseError(f"{path} holds {field('Flags')} values, expected real")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable size: {error}") from error
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None:
        raise NoiseError(f"{path} lists no variables")
    names = []
    for line in header[start:start + count]:
        words = line.split("\t")
        if len(words) < 3 or not words[1].strip().isdigit():
            raise NoiseError(f"{path}: unreadable variable line {line!r}")
        names.append(words[2])
    payload = data[marker + len("Binary:\n"):]
    if count < 2 or points < 1 or len(names) != count or len(payload) != 8 * count * points:
        raise NoiseError(f"{path}: {len(payload)} bytes of values for {count} variables at {points} points")
    table = np.frombuffer(payload, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def read_noise(path: Path) -> NoiseRun:
    """A .noise sweep written with per-device summaries; only each device's total is kept."""
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path} has no {name}")
    frequency = vectors["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: the frequencies do not rise")
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}

    # A device's generators are named after the device's own total followed by an underscore
    totals = {name for name in names
              if not any(name[:index] in names for index in range(len(name)) if name[index] == "_")}
    devices = {name[len("onoise_"):]: vectors[name] ** 2 for name in sorted(totals)}
    return NoiseRun(frequency, vectors["onoise_spectrum"] ** 2, vectors["inoise_spectrum"] ** 2, devices)


def summed(run: NoiseRun, pattern: str) -> np.ndarray:
    """Sum of the devices whose name matches a regular expression."""
    chosen = [spectrum for name, spectrum in run.devices.items() if re.search(pattern, name)]
    if not chosen:
        raise NoiseError(f"no device matches {pattern!r}")
    return np.sum(chosen, axis=0)


def white_level(frequency_hz, psd, band=WHITE_BAND_HZ) -> np.ndarray:
    """Least PSD inside the band, taken as the white floor (along the last axis)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    chosen = (frequency_hz >= band[0]) & (frequency_hz <= band[1])
    if not np.any(chosen):
        raise NoiseError(f"no sweep point between {band[0]:.3g} and {band[1]:.3g} Hz")
    return np.min(np.asarray(psd, dtype=float)[..., chosen], axis=-1)


def deck_lines(bench: str, includes: str) -> str:
    """A block bench's netlist with the includes after its title, without its control section and .end."""
    lines = (ngspice.ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    kept, inside = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            kept.append(line)
    return "\n".join([lines[0], includes] + kept) + "\n"


def noise_control(runs: list[tuple[str, str, str, str]], before: str = "", by_device: bool = False) -> str:
    """Control section with one .noise sweep per (output, input source, sweep, raw file), each written with
    its per-device summary when asked. The Sparse solver stays, because KLU breaks .noise."""
    summary = " 1" if by_device else ""
    steps = [f"noise {output} {source} {sweep}{summary}\nsetplot noise1\nwrite {raw}\ndestroy all"
             for output, source, sweep, raw in runs]
    return ".options sparse\n.control\nset filetype=binary\n" + before + "\n".join(steps) + "\n.endc\n.end\n"


def run_noise(deck: str, folder: Path, name: str, raws: list[str]) -> dict[str, NoiseRun]:
    isf.simulate(deck, folder, name)
    return {raw: read_noise(Path(folder) / raw) for raw in raws}


# Oscillator: devices across the held tank, coil, bias lines

def held_tank_deck(includes: str, band: int, vint: float, vfine: float, gate_v: float, vvar_v: float,
                   points: list[tuple[float, float]]) -> str:
    """qpll_vco and its buffer load with the tank held at each point of the cycle, the tail gate and vvar held
    at their running values; the bias lines' noise is an entry of its own and the coil's too.

    After the points, the sum of the holding currents with the tail gate as the input gives the tail
    transistor's noise referred to its gate.
    """
    steps = []
    for index, (p, n) in enumerate(points):
        steps.append(f"alter vhold_p dc = {p:.6f}\nalter vhold_n dc = {n:.6f}\n"
                     f"noise v(diff_p, diff_n) vhold_p {SWEEP} 1\nsetplot noise1\nwrite held_{index}.raw\n"
                     "destroy all\n")
    control = noise_control([("v(cm)", "vgate", SWEEP, "held_tail.raw")], "".join(steps), by_device=True)
    p0, n0 = points[0]
    return f"""* qpll_vco tank held over its cycle, band {band}
{includes}
vdd_dut vdd 0 {{vdd}}
xvco vdd 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
vgate ibias_vco 0 dc {gate_v:.6f} ac 1
vvar vvar 0 dc {vvar_v:.6f}
{tuning.tank_load_lines(False)}{isf.band_lines(band)}
vint vint 0 {vint:g}
vfine vfine 0 {vfine:g}

* current probes: half the difference and half the sum of the holding sources' currents
vhold_p tank_p 0 dc {p0:.6f} ac 1
vhold_n tank_n 0 dc {n0:.6f}
hdiff_p diff_p 0 vhold_p 0.5
hdiff_n diff_n 0 vhold_n 0.5
hcm_p cm_p 0 vhold_p 0.5
hcm_n cm cm_p vhold_n 0.5
{control}"""


def coil_deck(includes: str, frequency_hz: float) -> str:
    """qpll_coil alone, both ends held, noise of half the difference of their currents at the harmonics."""
    sweep = f"lin {COIL_HARMONICS} {frequency_hz:.6e} {COIL_HARMONICS * frequency_hz:.6e}"
    control = noise_control([("v(diff_p, diff_n)", "vhold_p", sweep, "coil.raw")])
    return f"""* qpll_coil noise current
{includes}
xcoil tank_p tank_n 0 qpll_coil
vhold_p tank_p 0 dc 0 ac 1
vhold_n tank_n 0 dc 0
hdiff_p diff_p 0 vhold_p 0.5
hdiff_n diff_n 0 vhold_n 0.5
{control}"""


def bias_lines_deck(includes: str, band: int, vint: float, vfine: float, common_v: float) -> str:
    """qpll_bias loaded as tuning.bias_lines loads it and by qpll_vco, whose tank is held at its mean."""
    control = noise_control([("v(ibias_vco)", "vhold_p", SWEEP, "gate.raw"),
                             ("v(vvar)", "vhold_p", SWEEP, "vvar.raw")], by_device=True)
    return f"""* qpll_bias lines to the oscillator
{includes}
vdd_dut vdd 0 {{vdd}}
xvco vdd 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
{tuning.bias_lines(True, 1.0, 50e-6, cml_diodes=2)}{tuning.tank_load_lines(True)}{isf.band_lines(band)}
vint vint 0 {vint:g}
vfine vfine 0 {vfine:g}
vhold_p tank_p 0 dc {common_v:.6f} ac 1
vhold_n tank_n 0 dc {common_v:.6f}
{control}"""


BIAS_DEVICES = r"^\w\.xbias\."

# Devices by group, first match wins; a name is the simulator's device type, the instance path and the
# kit model's inner element
DEVICE_GROUPS = (
    ("vco tail", "qpll_vco", r"^\w\.xvco\.xmt\."),
    ("vco cross pairs", "qpll_vco", r"^\w\.xvco\.xm[np][12]\."),
    ("vco varactors", "qpll_vco", r"^\w\.xvco\.x(mv|rv|cv)"),
    ("vco band bank", "qpll_vco", r"^\w\.xvco\."),
    ("vcobuf on the tank", "qpll_vcobuf", r"^\w\.xbuf\."),
)


def device_group(name: str) -> int:
    for index, (_, _, pattern) in enumerate(DEVICE_GROUPS):
        if re.search(pattern, name):
            return index
    raise NoiseError(f"device {name} of the held tank belongs to no group")


def oscillator_sources(folder: Path, includes: str, band: int, vint: float, vfine: float,
                       pool: ThreadPoolExecutor) -> tuple[list[dict], dict]:
    """vco_phase entries: devices across the tank by group, the coil, the tail gate line and vvar."""
    folder = Path(folder)
    push_job = pool.submit(isf.pushing_gains, folder / "push", includes, band, vint, vfine)
    oscillation = isf.oscillation(folder / "isf", includes, band, vint, vfine)

    # hold points over the settled cycle
    phases, p, n = isf.cycle_points(oscillation.cycle, HOLD_POINTS)
    points = list(zip(p, n))
    held_job = pool.submit(run_noise, held_tank_deck(includes, band, vint, vfine, oscillation.gate_v,
                                                     oscillation.vvar_v, points),
                           folder / "held", "held", [f"held_{index}.raw" for index in range(HOLD_POINTS)]
                           + ["held_tail.raw"])
    lines_job = pool.submit(run_noise, bias_lines_deck(includes, band, vint, vfine, oscillation.common_mode_v),
                            folder / "lines", "lines", ["gate.raw", "vvar.raw"])
    held = held_job.result()
    lines = lines_job.result()
    coil = run_noise(coil_deck(includes, oscillation.frequency_hz), folder / "coil", "coil",
                     ["coil.raw"])["coil.raw"]
    gains = push_job.result()

    runs = [held[f"held_{index}.raw"] for index in range(HOLD_POINTS)]
    frequency = runs[0].frequency_hz
    names = sorted(runs[0].devices)
    if any(sorted(run.devices) != names for run in runs):
        raise NoiseError("the held-tank sweeps list different devices")
    spectra = np.array([[run.devices[name] for run in runs] for name in names])
    white = white_level(frequency, spectra)
    flicker = np.clip(spectra - white[..., None], 0, None)
    gamma = oscillation.isf(phases)
    q_max = oscillation.q_max_c
    groups = np.array([device_group(name) for name in names])

    entries = []
    totals = {}
    for index, (label, block, _) in enumerate(DEVICE_GROUPS):
        chosen = groups == index
        if not np.any(chosen):
            continue
        # The tail's flicker reaches the tank through the pairs, with a sign that flips over the cycle and that
        # the held points' magnitudes lose, so it goes through the measured pushing of the tail gate instead
        psd = isf.phase_noise_psd(frequency, gamma, white[chosen],
                                  None if label == "vco tail" else flicker[chosen], q_max)
        if label == "vco tail":
            psd = psd + isf.pushing_phase_psd(frequency, gains["gate"], tail_gate_flicker(held["held_tail.raw"]))
        totals[label] = psd
        entries.append(entry(label, block, "vco_phase", frequency, psd))

    coil_psd = isf.harmonic_noise_psd(frequency, oscillation.isf, coil.output, q_max)
    entries.append(entry("coil", "qpll_coil", "vco_phase", frequency, coil_psd))
    totals["coil"] = coil_psd
    for label, raw, gain in (("vco tail line", "gate.raw", gains["gate"]),
                             ("vco vvar line", "vvar.raw", gains["vvar"])):
        line = lines[raw]
        noise = np.interp(frequency, line.frequency_hz, summed(line, BIAS_DEVICES))
        psd = isf.pushing_phase_psd(frequency, gain, noise)
        print(f"{label}: {math.sqrt(value_at(frequency, noise, 1e6)) * 1e9:.2f} nV/rtHz at 1 MHz from qpll_bias, "
              f"{gain / 1e6:.0f} MHz/V", flush=True)
        entries.append(entry(label, "qpll_bias", "vco_phase", frequency, psd))
        totals[label] = psd

    print(f"vco: {oscillation.frequency_hz / 1e9:.4f} GHz, {oscillation.amplitude_v * 1e3:.0f} mV peak "
          f"differential, q_max {q_max * 1e12:.3f} pC, Gamma rms {oscillation.isf.rms:.3f}, "
          f"mean {oscillation.isf.dc:+.4f}", flush=True)
    at_1mhz = value_at(frequency, sum(totals.values()), 1e6)
    return entries, {"oscillation": oscillation, "gains": gains, "phase_noise_1mhz_dbc": isf.dbc_per_hz(at_1mhz)}


def tail_gate_flicker(run: NoiseRun) -> np.ndarray:
    """The tail transistor's own excess low-frequency noise referred to its gate, in V^2/Hz.

    The sum of the tank's holding currents carries the tail current, and the gate source is the input, so
    the device's share over the gain squared is its gate-referred noise; it moves the frequency as the tail
    gate line does.
    """
    gain_squared = run.output / np.where(run.input > 0, run.input, np.inf)
    if not np.all(gain_squared > 0):
        raise NoiseError("the tail's gate-to-current gain is zero")
    referred = summed(run, DEVICE_GROUPS[0][2]) / gain_squared
    return np.clip(referred - white_level(run.frequency_hz, referred), 0, None)


# Loop filter, vrest buffer and pumps

def filter_deck(includes: str, vint: float, vrest: float) -> str:
    """qpll_filter with vrest as the input; a 10 uA test current through the resistor measures it first."""
    control = noise_control([("v(vfine)", "vrest", SWEEP, "filter.raw")],
                            'alter itest dc = 10u\nop\nlet r_ohm = (v(vfine) - v(vrest)) / 10u\n'
                            'echo "r_ohm = $&r_ohm"\ndestroy all\nalter itest dc = 0\n')
    return f"""* qpll_filter resistor noise with vrest held
{includes}
vdd_top vdd 0 {{vdd}}
xfilter vdd 0 vfine vint vrest qpll_filter
vrest vrest 0 dc {vrest:.6f} ac 1
vint vint 0 dc {vint:.6f}
itest 0 vfine dc 0
cwfine vfine 0 40f
{control}"""


def filter_source(folder: Path, includes: str, vint: float, vrest: float, temp_c: float) -> tuple[dict, dict]:
    """Series voltage noise of the filter resistor: the input-referred noise of vfine with vrest as the
    input, which is the resistor's own noise at every frequency."""
    deck = filter_deck(includes, vint, vrest)
    folder = Path(folder)
    output = isf.simulate(deck, folder, "filter")
    resistance = ngspice.figure(output, "r_ohm")
    run = read_noise(folder / "filter.raw")
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * resistance
    measured = float(np.interp(np.log(1e6), np.log(run.frequency_hz), run.input))
    print(f"filter resistor: {resistance:.0f} ohm, series noise at 1 MHz {math.sqrt(measured) * 1e9:.3f} nV/rtHz "
          f"against 4kTR {math.sqrt(thermal) * 1e9:.3f} nV/rtHz (ratio {measured / thermal:.3f})", flush=True)
    return entry("filter resistor", "qpll_filter", "vfine_voltage", run.frequency_hz, run.input), \
        {"r_ohm": resistance, "ratio_to_4ktr": measured / thermal}


def vrest_deck(includes: str, vint: float) -> str:
    control = noise_control([("v(vrest)", "itest", SWEEP, "vrest.raw")], by_device=True)
    return f"""* qpll_bias vrest noise, loaded as in the IP
{includes}
{tuning.bias_lines(True, 1.0, 50e-6)}xfilter vddb 0 vfine vint vrest qpll_filter
vint vint 0 dc {vint:.6f}
cwrest vrest 0 60f
cwfine vfine 0 40f
itest 0 vrest dc 0 ac 1
{control}"""


def vrest_source(folder: Path, includes: str, vint: float) -> dict:
    """The bias cell's noise on vrest, which sits in series with the filter resistor."""
    run = run_noise(vrest_deck(includes, vint), Path(folder), "vrest", ["vrest.raw"])["vrest.raw"]
    return entry("vrest buffer", "qpll_bias", "vfine_voltage", run.frequency_hz, summed(run, BIAS_DEVICES))


PUMP_STATES = {"off": (0, 0), "up": (1, 0), "dn": (0, 1), "both": (1, 1)}


def pumps_deck(includes: str, vint: float, vfine: float, code: int) -> str:
    """Both pumps on qpll_bias as in the IP, their outputs held, the PFD's outputs as static levels."""
    codes = {f"ptrim{bit}": code >> bit & 1 for bit in range(5)}
    codes.update(pump_en=1, int_preset=0, cal_up=0, cal_dn=0)
    statics = "\n".join(f"v{name} {name}_s 0 {{{'vdd' if level else 0}}}\nr{name} {name}_s {name} 1k"
                        for name, level in codes.items())
    steps = []
    for state, (up, dn) in PUMP_STATES.items():
        levels = {"vup": up, "vupb": 1 - up, "vdn": dn, "vdnb": 1 - dn}
        steps.append("\n".join(f"alter {source} dc = {'$vs' if level else 0}" for source, level in levels.items()))
        steps.append(f"noise v(probe_fine) vhold_fine {SWEEP}\nsetplot noise1\nwrite prop_{state}.raw\ndestroy all")
        steps.append(f"noise v(probe_int) vhold_int {SWEEP}\nsetplot noise1\nwrite int_{state}.raw\ndestroy all")
    control = ".options sparse\n.control\nset filetype=binary\nop\nlet vsup = v(vdd)\nset vs = $&vsup\ndestroy all\n"
    return f"""* qpll pumps with their outputs held, code {code}
{includes}
vdd_top vdd 0 {{vdd}}
xbias vdd 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias
vpd pd 0 0
vfast fast_start 0 0
xvwin vdd 0 vint vwin_lo vwin_hi ibias_cp vint_low vint_high qpll_vwin
xcml0 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xcml1 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xcml2 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
cwicp ibias_cp 0 80f
cwmid vmid 0 60f
xcpprop vdd 0 up upb dn dnb pump_en cal_up cal_dn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ibias_cp vfine qpll_cp_prop
xcpint vdd 0 up upb dn dnb pump_en int_preset vmid ibias_cp vint qpll_cp_int

* the PFD's outputs and their wires
vup up_s 0 dc 0
vupb upb_s 0 dc {{vdd}}
vdn dn_s 0 dc 0
vdnb dnb_s 0 dc {{vdd}}
rup up_s up 100
rupb upb_s upb 100
rdn dn_s dn 100
rdnb dnb_s dnb 100
cwup up 0 20f
cwupb upb 0 20f
cwdn dn 0 20f
cwdnb dnb 0 20f
{statics}

* outputs held, current probes of 1 ohm
vhold_fine vfine 0 dc {vfine:.6f} ac 1
vhold_int vint 0 dc {vint:.6f} ac 1
hprobe_fine probe_fine 0 vhold_fine 1
hprobe_int probe_int 0 vhold_int 1
{control}{chr(10).join(steps)}
.endc
.end
"""


def log_interpolate(frequency_hz, psd, at) -> np.ndarray:
    """PSD at other frequencies, log-log between the sweep's points and held at its ends."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    at = np.clip(np.asarray(at, dtype=float), frequency_hz[0], frequency_hz[-1])
    return np.exp(np.interp(np.log(at), np.log(frequency_hz), np.log(np.maximum(np.asarray(psd, dtype=float),
                                                                                  1e-300))))


# Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", section IV: a stationary noise
# times a periodic function is cyclostationary, and its mean PSD sums the noise's copies shifted by each harmonic
def switched_psd(frequency_hz, sweep_hz, on, off, duty: float, rate_hz: float,
                 harmonics: int = GATE_HARMONICS) -> np.ndarray:
    """Mean PSD of a noise current that flows with the on-state spectrum for the fraction duty of each period
    and with the off-state spectrum otherwise: S(f) = sum over k of |c_k|^2 S_on(|f - k f_r|) plus the same
    for the off state, with c_k = d sinc(k d) the gate's Fourier coefficients (1 - d at k = 0 for the off
    state). White noise keeps d of its PSD and baseband flicker d^2; the harmonics past the last one are
    added with the sweep's highest value, so that the weights sum to d and 1 - d."""
    if not 0 <= duty <= 1:
        raise NoiseError(f"on-time fraction {duty} outside 0 to 1")
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    order = np.arange(-harmonics, harmonics + 1)
    gate = (duty * np.sinc(order * duty)) ** 2
    rest = gate.copy()
    rest[order == 0] = (1 - duty) ** 2
    shifted = np.abs(frequency_hz[:, None] - order[None, :] * rate_hz)
    psd = np.zeros_like(frequency_hz)
    for weights, share, spectrum in ((gate, duty, on), (rest, 1 - duty, off)):
        spectrum = np.asarray(spectrum, dtype=float)
        psd = psd + log_interpolate(sweep_hz, spectrum, shifted) @ weights
        psd = psd + (share - weights.sum()) * spectrum[-1]
    return psd


def pump_sources(folder: Path, includes: str, vint: float, vfine: float, code: int,
                 reset_pulse_s: Callable[[], float]) -> list[dict]:
    raws = [f"{pump}_{state}.raw" for pump in ("prop", "int") for state in PUMP_STATES]
    runs = run_noise(pumps_deck(includes, vint, vfine, code), Path(folder), "pumps", raws)
    duty = reset_pulse_s() * REFERENCE_HZ
    entries = []
    for pump, block, kind in (("prop", "qpll_cp_prop", "prop_current"), ("int", "qpll_cp_int", "int_current")):
        frequency = runs[f"{pump}_off.raw"].frequency_hz
        for state in PUMP_STATES:
            run = runs[f"{pump}_{state}.raw"]
            print(f"{block} {state}: " + ", ".join(
                f"{math.sqrt(value_at(run.frequency_hz, run.output, at)) * 1e12:.2f} pA/rtHz at {at / 1e6:g} MHz"
                for at in REPORT_HZ), flush=True)
        psd = switched_psd(frequency, frequency, runs[f"{pump}_both.raw"].output, runs[f"{pump}_off.raw"].output,
                           duty, REFERENCE_HZ)
        label = "proportional pump" if pump == "prop" else "integral pump"
        entries.append(entry(label, block, kind, frequency, psd))
    return entries


# Edge timing of the reference buffer, PFD, dividers and buffers

@dataclass(frozen=True)
class Stage:
    """A stage on an edge's path: the source it belongs to, the nodes its inputs sit on, its output (one node
    or a differential pair) and the direction of the output's edge. A stage without a DC switching point (a
    clocked or latching node) is dynamic. Quiet nodes lie upstream of the held inputs; holding them as well
    only spares the simulator the oscillator's and the divider ring's operating point."""
    source: str
    label: str
    inputs: tuple[str, ...]
    output: tuple[str, ...]
    edge: str
    dynamic: bool = False
    quiet: tuple[str, ...] = ()


@dataclass(frozen=True)
class EdgePath:
    """A bench whose edges run through chains of stages, each chain in path order; each source's entry sums
    the variances of its stages on every chain. The transient runs to stop_s, the chains' edges are the first
    after after_s, and the outputs' levels are read from levels_from_s on."""
    name: str
    bench: str
    kind: str
    rate_hz: float
    stop_s: float
    step_s: float
    after_s: float
    levels_from_s: float
    blocks: tuple[tuple[str, str], ...]
    chains: tuple[tuple[Stage, ...], ...]

    @property
    def stages(self) -> tuple[Stage, ...]:
        return tuple(stage for chain in self.chains for stage in chain)


def inverter(source: str, label: str, node_in: str, node_out: str, edge: str, quiet: tuple[str, ...] = ()) -> Stage:
    return Stage(source, label, (node_in,), (node_out,), edge, quiet=quiet)


def pfd_chain(side: str, clock: str, output: str) -> tuple[Stage, ...]:
    prefix = f"xdut.{side}"
    return (Stage("pfd", f"{side} latch", (clock, f"{prefix}_x"), (f"{prefix}_qb",), "fall", True),
            inverter("pfd", f"{side} inverter", f"{prefix}_qb", f"{prefix}_q", "rise"),
            inverter("pfd", f"{side} buffer", f"{prefix}_q", f"{prefix}_a", "fall"),
            inverter("pfd", f"{side} driver", f"{prefix}_a", output, "rise"))


def divider_chain() -> tuple[Stage, ...]:
    """div16's stages on the way to a rising fb_clk: that edge ripples through every flip-flop, each one's
    output falling on its clock's rising edge, and through the inverter to the next clock."""
    stages = []
    clock = "fb_tap"
    for index in range(1, 5):
        stages.append(Stage("div16", f"stage {index}", (clock, f"xdut.s{index}_y"), (f"xdut.s{index}_q",), "fall",
                            True))
        if index < 4:
            clock = f"xdut.ck{index + 1}"
            stages.append(inverter("div16", f"buffer {index}", f"xdut.s{index}_q", clock, "rise"))
    stages += [inverter("div16", "output 1", "xdut.s4_q", "xdut.fb_n1", "rise"),
               inverter("div16", "output 2", "xdut.fb_n1", "xdut.fb_n2", "fall"),
               inverter("div16", "output 3", "xdut.fb_n2", "fb_clk", "rise")]
    return tuple(stages)


TANK = ("tank_p", "tank_n")
RING = ("i_p", "i_n", "q_p", "q_n")

# Edge paths: reference to ref_clk, both PFD outputs, div16's ripple, and the tank to ck0
EDGE_PATHS = (
    EdgePath("refbuf", "refbuf", "input_time", REFERENCE_HZ, 9e-9, 2e-12, 7e-9, 5e-9,
             (("reference buffer", "qpll_refbuf"),),
             ((inverter("reference buffer", "input inverter", "ref_in", "xdut.ref_mid", "fall"),
               inverter("reference buffer", "output inverter", "xdut.ref_mid", "ref_clk", "rise")),)),
    EdgePath("pfd", "pfd", "input_time", REFERENCE_HZ, 10e-9, 2e-12, 8e-9, 6e-9, (("pfd", "qpll_pfd"),),
             (pfd_chain("up", "ref_clk", "up"), pfd_chain("dn", "fb_clk", "dn"))),
    EdgePath("div16", "div16", "input_time", REFERENCE_HZ, 7e-9, 2e-12, 3.7e-9, 1.7e-9,
             (("div16", "qpll_div16"),),
             (divider_chain(),)),
    EdgePath("clock chain", "qbuf", "output_time", OUTPUT_EDGE_HZ, 4.5e-9, 2e-12, 3.5e-9, 2.5e-9,
             (("vcobuf", "qpll_vcobuf"), ("qdiv", "qpll_qdiv"), ("qbuf", "qpll_qbuf")),
             ((Stage("vcobuf", "buffer", ("tank_p", "tank_n"), ("clk_p", "clk_n"), "rise"),
               Stage("qdiv", "latch", ("clk_p", "clk_n", "q_p", "q_n"), ("i_p", "i_n"), "rise", True, TANK),
               Stage("qbuf", "converter", ("i_p", "i_n"), ("xdut.conv180",), "fall", quiet=TANK + ("q_p", "q_n")),
               inverter("qbuf", "slicer", "xdut.slice0", "xdut.first0", "rise", TANK + RING),
               inverter("qbuf", "inverter 2", "xdut.first0", "xdut.second0", "fall", TANK + RING),
               inverter("qbuf", "inverter 3", "xdut.second0", "xdut.third0", "rise", TANK + RING),
               inverter("qbuf", "inverter 4", "xdut.third0", "xdut.fourth0", "fall", TANK + RING),
               inverter("qbuf", "driver", "xdut.fourth0", "ck0", "rise", TANK + RING)),)),
)


def edge_crossings(time, signal, threshold: float, edge: str) -> np.ndarray:
    """Times where the signal crosses the threshold in the edge's direction."""
    signal = np.asarray(signal, dtype=float) - threshold
    return tuning.rising_crossings(time, signal if edge == "rise" else -signal)


def slope_at(time, signal, at: float) -> float:
    """dV/dt of a waveform at one instant, from the samples around it."""
    time = np.asarray(time, dtype=float)
    index = int(np.clip(np.searchsorted(time, at), 1, time.size - 1))
    return float((signal[index] - signal[index - 1]) / (time[index] - time[index - 1]))


# Timing noise of one edge, as an estimate: a stage's noise is white per edge with its flicker folded in
def static_edge_variance(frequency_hz, output_v2, slew_v_per_s: float) -> float:
    """sigma_t^2 = integral of v_n^2 over the node's bandwidth / slew^2, for a stage held at its DC switching
    point."""
    if slew_v_per_s == 0:
        raise NoiseError("an edge with zero slew")
    noise = trapezoid(np.asarray(output_v2, dtype=float), np.asarray(frequency_hz, dtype=float))
    return float(noise) / slew_v_per_s ** 2


def dynamic_edge_variance(frequency_hz, current_a2, current_a: float, window_s: float) -> float:
    """sigma_t^2 = sigma_q^2 / I^2 for a node slewed by a current I, with sigma_q^2 the noise charge that the
    node's current collects over the window before its crossing, integral of S_i (sin(pi f T) / (pi f))^2 df
    (S_i T / 2 for white noise)."""
    if current_a == 0 or window_s <= 0:
        raise NoiseError(f"a dynamic edge needs a current and a window, got {current_a} A and {window_s} s")
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    weight = (np.sin(np.pi * frequency_hz * window_s) / (np.pi * frequency_hz)) ** 2
    return float(trapezoid(np.asarray(current_a2, dtype=float) * weight, frequency_hz)) / current_a ** 2


def timing_psd(variance_s2: float, rate_hz: float) -> float:
    """An edge sequence at rate f_s with independent errors of variance sigma^2 has the flat single-sided
    timing PSD 2 sigma^2 / f_s up to f_s / 2."""
    if variance_s2 < 0 or rate_hz <= 0:
        raise NoiseError(f"timing variance {variance_s2} and rate {rate_hz} must be non-negative and positive")
    return 2 * variance_s2 / rate_hz


def path_transient(folder: Path, includes: str, path: EdgePath) -> dict[str, np.ndarray]:
    """A short transient of the path's bench with every node the stages use."""
    nodes = ["vdd"] + sorted({node for stage in path.stages for node in stage.inputs + stage.output + stage.quiet})
    saved = " ".join(f"v({node})" for node in nodes)
    deck = (deck_lines(path.bench, includes) + f".options method=trap\n.control\nsave {saved}\n"
            f"tran {path.step_s:g} {path.stop_s:g} 0 {path.step_s:g}\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata edges.txt {saved}\n.endc\n.end\n")
    name = path.name.replace(" ", "_")
    isf.simulate(deck, Path(folder) / name, "edges")
    waves = isf.read_waves(Path(folder) / name / "edges.txt")
    return {key[2:-1] if key.startswith("v(") else key: value for key, value in waves.items()}


@dataclass(frozen=True)
class EdgeSnapshot:
    time_s: float
    threshold: float
    slew: float
    swing: float
    held: dict[str, float]


def edge_snapshots(waves: dict[str, np.ndarray], path: EdgePath) -> dict[Stage, EdgeSnapshot]:
    """Each stage's crossing on the way to its chain's first output edge after path.after_s, found backwards
    from that edge, with the output's threshold (halfway between its levels, 0 for a differential output),
    slew and swing and every held node's value at that instant."""
    time = waves["time"]
    window = time >= path.levels_from_s
    snapshots = {}
    for chain in path.chains:
        later = None
        for stage in reversed(chain):
            if len(stage.output) == 2:
                signal = waves[stage.output[0]] - waves[stage.output[1]]
                threshold = 0.0
            else:
                signal = waves[stage.output[0]]
                threshold = float((signal[window].max() + signal[window].min()) / 2)
            crossings = edge_crossings(time, signal, threshold, stage.edge)
            if later is None:
                crossings = crossings[crossings > path.after_s]
                if crossings.size == 0:
                    raise NoiseError(f"{stage.source} {stage.label}: no {stage.edge} edge after "
                                     f"{path.after_s * 1e9:.1f} ns")
                at = float(crossings[0])
            else:
                crossings = crossings[(crossings <= later) & (crossings > later - 1e-9)]
                if crossings.size == 0:
                    raise NoiseError(f"{stage.source} {stage.label}: no {stage.edge} edge in the ns before the "
                                     "next stage's")
                at = float(crossings[-1])
            held = {node: float(np.interp(at, time, waves[node]))
                    for node in stage.inputs + stage.output + stage.quiet}
            swing = float(signal[window].max() - signal[window].min())
            snapshots[stage] = EdgeSnapshot(at, threshold, slope_at(time, signal, at), swing, held)
            later = at
    return snapshots


def stage_deck(path: EdgePath, includes: str, stage: Stage, snapshot: EdgeSnapshot, vdd: float) -> str:
    """The bench's netlist with the stage's inputs held.

    A static stage with one input is swept to the input that puts its output at the threshold, one with a
    differential input is held balanced, and the output's noise voltage is taken. A dynamic stage is held
    at its crossing instant, output included, and the noise of the output's current is taken, behind a
    1 ohm probe (half the difference of the two currents for a differential output).
    """
    holds = [f"vquiet_{index} {node} 0 dc {snapshot.held[node]:.6f}" for index, node in enumerate(stage.quiet)]
    if stage.dynamic:
        holds += [f"vin_{index} {node} 0 dc {snapshot.held[node]:.6f}" for index, node in enumerate(stage.inputs)]
        gain = 1 / len(stage.output)
        for index, node in enumerate(stage.output):
            holds.append(f"vout_{index} {node} 0 dc {snapshot.held[node]:.6f}" + (" ac 1" if index == 0 else ""))
            holds.append(f"hout_{index} iout_{index} 0 vout_{index} {gain:g}")
        output = "v(iout_0, iout_1)" if len(stage.output) == 2 else "v(iout_0)"
        before = f'op\nlet current = {output}\necho "current_a = $&current"\ndestroy all\n'
        source = "vout_0"
    elif len(stage.inputs) == 2:
        common = (snapshot.held[stage.inputs[0]] + snapshot.held[stage.inputs[1]]) / 2
        holds += [f"vin_0 {stage.inputs[0]} 0 dc {common:.6f} ac 1", f"vin_1 {stage.inputs[1]} 0 dc {common:.6f}"]
        output = f"v({stage.output[0]}, {stage.output[1]})" if len(stage.output) == 2 else f"v({stage.output[0]})"
        before = f'op\nlet level = {output}\necho "output_v = $&level"\ndestroy all\n'
        source = "vin_0"
    else:
        holds.append(f"vin_0 {stage.inputs[0]} 0 dc {vdd / 2:.6f} ac 1")
        output = f"v({stage.output[0]})"
        low, high = SEARCH_SPAN[0] * vdd, SEARCH_SPAN[1] * vdd
        before = (f"dc vin_0 {low:.4f} {high:.4f} {SEARCH_STEP_V}\nlet found = -1\n"
                  f"meas dc found when {output}={snapshot.threshold:.6f} cross=1\n"
                  'echo "input_v = $&found"\nalter vin_0 dc = $&found\ndestroy all\n')
        source = "vin_0"
    control = noise_control([(output, source, WIDE_SWEEP, "stage.raw")], before)
    return deck_lines(path.bench, includes) + "\n* stage held for .noise\n" + "\n".join(holds) + "\n" + control


def stage_variance(folder: Path, includes: str, path: EdgePath, stage: Stage, snapshot: EdgeSnapshot,
                   vdd: float) -> float:
    name = f"{stage.source}_{stage.label}".replace(" ", "_")
    output = isf.simulate(stage_deck(path, includes, stage, snapshot, vdd), Path(folder) / name, "stage")
    run = read_noise(Path(folder) / name / "stage.raw")
    found = ngspice.figures(output)
    if stage.dynamic:
        if "current_a" not in found:
            raise NoiseError(f"{name}: the held output's current was not printed")
        window = snapshot.swing / 2 / abs(snapshot.slew)
        variance = dynamic_edge_variance(run.frequency_hz, run.output, found["current_a"], window)
        detail = f"I {abs(found['current_a']) * 1e6:.1f} uA over {window * 1e12:.1f} ps"
    else:
        if ("input_v" if len(stage.inputs) == 1 else "output_v") not in found:
            raise NoiseError(f"{name}: the switching point was not printed")
        if len(stage.inputs) == 1:
            if not SEARCH_SPAN[0] * vdd <= found.get("input_v", -1) <= SEARCH_SPAN[1] * vdd:
                raise NoiseError(f"{name}: no switching point found ({found.get('input_v')})")
            level = f"input at {found['input_v']:.3f} V"
        else:
            if abs(found["output_v"] - snapshot.threshold) > 0.05 * vdd:
                raise NoiseError(f"{name}: the balanced output sits at {found['output_v']:.3f} V, not near "
                                 f"{snapshot.threshold:.3f} V")
            level = f"output at {found['output_v']:.3f} V"
        variance = static_edge_variance(run.frequency_hz, run.output, snapshot.slew)
        detail = f"{level}, {math.sqrt(trapezoid(run.output, run.frequency_hz)) * 1e3:.2f} mV rms"
    print(f"{stage.source} {stage.label}: {'dynamic' if stage.dynamic else 'static'}, {detail}, slew "
          f"{abs(snapshot.slew) * 1e-9:.2f} V/ns, sigma {math.sqrt(variance) * 1e15:.1f} fs", flush=True)
    return variance


def timing_sources(folder: Path, includes: str, path: EdgePath, pool: ThreadPoolExecutor) -> list[dict]:
    """Timing noise entries of one bench's edges: each source's stages' variances summed per edge, at the edge
    rate, flat to half the rate (to 1 GHz for the output edges).

    This is an estimate: each edge's error is taken as independent of the others (white), from .noise at
    one bias point per stage, with the stage's flicker noise from 1 kHz up folded into every edge.
    """
    waves = path_transient(folder, includes, path)
    vdd = float(np.mean(waves["vdd"]))
    snapshots = edge_snapshots(waves, path)
    top = min(path.rate_hz / 2, 1e9)
    frequency = np.unique(np.append(np.geomspace(1e3, top, int(round(10 * math.log10(top / 1e3))) + 1), top))
    jobs = {stage: pool.submit(stage_variance, folder, includes, path, stage, snapshots[stage], vdd)
            for stage in path.stages}
    entries = []
    for name, block in path.blocks:
        variance = sum(job.result() for stage, job in jobs.items() if stage.source == name)
        level = timing_psd(variance, path.rate_hz)
        print(f"{name}: sigma {math.sqrt(variance) * 1e15:.1f} fs per edge at {path.rate_hz / 1e6:g} MHz, "
              f"{level:.3e} s^2/Hz", flush=True)
        entries.append(entry(name, block, path.kind, frequency, np.full(frequency.size, level)))
    return entries


# Entries and the whole set

def entry(name: str, block: str, kind: str, frequency_hz, psd) -> dict:
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency_hz.shape != psd.shape or frequency_hz.size < 2:
        raise NoiseError(f"{name}: {frequency_hz.size} frequencies for {psd.size} PSD values")
    if np.any(np.diff(frequency_hz) <= 0) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError(f"{name}: frequencies must rise and the PSD must be finite and non-negative")
    return {"name": name, "block": block, "kind": kind, "freq_hz": [float(value) for value in frequency_hz],
            "psd": [float(value) for value in psd]}


def value_at(frequency_hz, psd, at: float) -> float:
    return float(log_interpolate(frequency_hz, psd, at))


def noise_sources(folder: Path, includes: str, band: int, vint: float, vfine: float, temp_c: float,
                  reset_pulse_s: Callable[[], float], pump_codes: int = 20) -> list[dict]:
    """Every noise source of the loop model at one corner, from ngspice runs of the blocks side by side.
    The PFD's reset pulse is asked for only when the pumps' runs have ended, so that the pump fit that
    measures it can run beside them. That wait and the oscillator's own holds each keep a worker, so the pool
    has eight, and the edge paths' transients start beside them instead of after the pump fit.

    All figures are estimates from simulated sensitivities and device noise: ngspice has no periodic noise
    analysis, so the oscillator's sources come from .noise at held points of its cycle weighted by the
    impulse sensitivity from kicks, and the edges' from .noise at each stage's switching point.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    with ThreadPoolExecutor(max_workers=8) as pool, ThreadPoolExecutor(max_workers=4) as stages:
        oscillator = pool.submit(oscillator_sources, folder / "vco", includes, band, vint, vfine, pool)
        others = [pool.submit(lambda: [filter_source(folder / "filter", includes, vint, vfine, temp_c)[0]]),
                  pool.submit(lambda: [vrest_source(folder / "vrest", includes, vint)]),
                  pool.submit(pump_sources, folder / "pumps", includes, vint, vfine, pump_codes, reset_pulse_s)]
        others += [pool.submit(timing_sources, folder / "edges", includes, path, stages) for path in EDGE_PATHS]
        entries, summary = oscillator.result()
        for job in others:
            entries += job.result()

    for item in entries:
        values = ", ".join(f"{value_at(item['freq_hz'], item['psd'], at):.3e} at {at / 1e6:g} MHz" for at in REPORT_HZ)
        print(f"noise source {item['name']} ({item['block']}, {item['kind']}): {values}", flush=True)
    print(f"vco phase noise at 1 MHz (estimate): {summary['phase_noise_1mhz_dbc']:.1f} dBc/Hz", flush=True)
    print(f"noise runs: {ngspice.cpu_under(folder):.0f} s of ngspice CPU, {time.time() - started:.0f} s wall",
          flush=True)
    return entries
