"""Oscillator impulse sensitivity and phase noise"""

import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg

from qpll import ngspice, tuning

NOMINAL_HZ = 4.8e9

# kick train of the impulse sensitivity run
KICKS = 20
KICK_START_S = 3.0e-9
KICK_SPACING_CYCLES = 4
KICK_WIDTH_S = 16e-12
KICK_CHARGE_FRACTION = 0.01
SETTLE_WINDOWS = 3
SETTLED_CYCLES = 5
HARMONICS = 5
STEP_S = 1e-12

# linearity run: the first kicks again at half the charge
LINEARITY_KICKS = 6
LINEARITY_LIMIT = 0.1

# pushing runs
PUSH_V = 0.01
PUSH_STOP_S = 7e-9
PUSH_FROM_S = 3e-9
PUSH_STEP_S = 2e-12

WAVES = ("v(tank_p)", "v(tank_n)", "v(vvar)", "v(ibias_vco)")

# Every run of the noise estimate goes through one gate, so that no more than eight ngspice run at a time
# whichever thread starts them. With two, the edge paths' runs waited behind the oscillator's impulse and
# pushing runs, and the planted fault's model run at tt, which runs nearly alone after the spec check, spent
# about five of its six minutes in CI run U on the noise runs; beside the other benches they only share the cores.
SIMULATORS = threading.BoundedSemaphore(8)


class IsfError(ValueError):
    pass


@dataclass(frozen=True)
class Isf:
    """Gamma(phase) = a0 + sum of a_n cos(n phase) + b_n sin(n phase), with the tank voltage A cos(phase)."""
    cosine: np.ndarray
    sine: np.ndarray

    def __call__(self, phase) -> np.ndarray:
        phase = np.asarray(phase, dtype=float)
        value = np.full_like(phase, self.cosine[0])
        for n in range(1, self.cosine.size):
            value = value + self.cosine[n] * np.cos(n * phase) + self.sine[n] * np.sin(n * phase)
        return value

    @property
    def dc(self) -> float:
        return float(self.cosine[0])

    @property
    def rms(self) -> float:
        return math.sqrt(self.cosine[0] ** 2 + float(np.sum(self.cosine[1:] ** 2 + self.sine[1:] ** 2)) / 2)

    def harmonic(self, n: int) -> tuple[float, float]:
        """Amplitude and phase of harmonic n, as amplitude cos(n phase - angle)."""
        return math.hypot(self.cosine[n], self.sine[n]), math.atan2(self.sine[n], self.cosine[n])


# Crossings and kicks

def zero_crossings(time, signal) -> np.ndarray:
    """Rising and falling zero crossings of a signal, in time order."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    both = np.concatenate([tuning.rising_crossings(time, signal), tuning.rising_crossings(time, -signal)])
    return np.sort(both)


def kick_times(period_s: float, count: int = KICKS, start_s: float = KICK_START_S,
               spacing_cycles: int = KICK_SPACING_CYCLES) -> np.ndarray:
    """Kick centres that step through the cycle by 1/count of a period."""
    return start_s + np.arange(count) * (spacing_cycles + 1 / count) * period_s


def kick_lines(times, charge_c: float, width_s: float = KICK_WIDTH_S) -> str:
    """Triangular current pulses into tank_p and out of tank_n, each of the given charge.

    A zero charge keeps the same corner points, so that the reference run breaks its time steps at the
    same instants as the kicked run.
    """
    peak = 2 * charge_c / width_s
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width_s / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width_s / 2:.6e} 0"]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return "ikicks tank_n tank_p pwl(" + "\n+ ".join(rows) + ")\n"


def band_lines(band: int) -> str:
    """The band code's four bits as supply-level sources."""
    if not 0 <= band < tuning.BANDS:
        raise ValueError(f"band {band} outside 0 to {tuning.BANDS - 1}")
    return "\n".join(f"vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(4))


def oscillator_deck(includes: str, band: int, vint: float, vfine: float, stop_s: float, step_s: float,
                    kicks: str = "", data: str = "tank.txt", gate_push_v: float = 0.0,
                    vvar_push_v: float = 0.0) -> str:
    """qpll_vco with qpll_bias and its buffer load as tuning.vco_deck builds it, with a source in series with
    the tail gate line and with vvar for pushing, and optional kicks."""
    # Move the bias cell's two oscillator lines behind series sources
    bias = []
    for line in tuning.bias_lines(True, 1.0, 50e-6, cml_diodes=2).splitlines():
        if line.startswith("xbias "):
            line = " ".join({"ibias_vco": "ibias_vco_cell", "vvar": "vvar_cell"}.get(word, word)
                            for word in line.split())
        bias.append(line)
    saved = " ".join(WAVES)
    return f"""* qpll_vco with qpll_bias, band {band}, vint {vint:g} V, vfine {vfine:g} V
{includes}
vdd_dut vdd 0 {{vdd}}
xvco vdd 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
xcoil tank_p tank_n 0 qpll_coil
{chr(10).join(bias)}
vpush_gate ibias_vco ibias_vco_cell dc {gate_push_v:g}
vpush_var vvar vvar_cell dc {vvar_push_v:g}
{tuning.tank_load_lines(True)}{band_lines(band)}
vint vint 0 {vint:g}
vfine vfine 0 {vfine:g}

* Kick the tank once so that start-up does not wait on numerical noise
ikick tank_n tank_p pulse(0 200u 50p 20p 20p 100p 1)
{kicks}
.options method=trap
.control
save {saved}
tran {step_s:g} {stop_s:g} 0 {step_s:g}
set wr_singlescale
set wr_vecnames
wrdata {data} {saved}
.endc
.end
"""


def coil_inductance(folder: Path, includes: str) -> float:
    """Differential inductance of qpll_coil at 100 MHz, from an AC run of the coil alone."""
    deck = f"""* qpll_coil inductance
{includes}
xcoil coil_a coil_b 0 qpll_coil
iprobe coil_b coil_a dc 0 ac 1
.control
ac lin 1 100meg 100meg
let coil_h = imag(v(coil_a, coil_b)) / (2 * pi * 1e8)
echo "coil_l_h = $&coil_h"
.endc
.end
"""
    value = ngspice.figure(simulate(deck, folder, "coil"), "coil_l_h")
    if not value > 0:
        raise ngspice.SimulationError(f"the coil's inductance came out as {value} H")
    return value


def simulate(deck: str, folder: Path, name: str) -> str:
    with SIMULATORS:
        return ngspice.run(deck, Path(folder), name)


def read_waves(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file with vector names, by name."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ngspice.SimulationError(f"no waveform file {path}: {error}") from error
    if len(lines) < 3:
        raise ngspice.SimulationError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: unreadable number: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ngspice.SimulationError(f"{path}: {table.shape} values under {len(names)} names")
    return dict(zip(names, table.T))


def run_oscillator(folder: Path, name: str, includes: str, band: int, vint: float, vfine: float,
                   stop_s: float, step_s: float, **options) -> dict[str, np.ndarray]:
    deck = oscillator_deck(includes, band, vint, vfine, stop_s, step_s, data=f"{name}.txt", **options)
    simulate(deck, folder, name)
    return read_waves(Path(folder) / f"{name}.txt")


# Impulse sensitivity from crossings

def crossing_offsets(reference, kicked, period_s: float) -> np.ndarray:
    """Time of each reference crossing's partner in the kicked run, less the reference crossing."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 2 or kicked.size < 2:
        raise IsfError("too few crossings to compare")
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearer = np.where(np.abs(kicked[index - 1] - reference) < np.abs(kicked[index] - reference), index - 1, index)
    offsets = kicked[nearer] - reference
    if np.any(np.abs(offsets) > period_s / 4):
        raise IsfError(f"kicked and reference crossings differ by up to {np.abs(offsets).max() * 1e12:.1f} ps, "
                       "more than a quarter period")
    return offsets


def phase_steps(reference, kicked, kicks, period_s: float, end_s: float | None = None) -> np.ndarray:
    """Phase step in rad of each kick; a kick that brings the crossings earlier advances the phase.

    The crossing shift after a kick settles with the amplitude, which converts to phase on the way, so
    the shift is averaged over each of the last three cycles (pairs of crossings) before the next kick (or
    end_s) and extrapolated to its final value. The shift over the cycle before the first kick is the
    baseline.
    """
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    offsets = crossing_offsets(reference, kicked, period_s)
    end_s = reference[-1] + period_s / 8 if end_s is None else end_s
    ends = np.append(kicks[1:], end_s) - KICK_WIDTH_S / 2

    def cycle_means(start: float, end: float, cycles: int, label: str) -> list[float]:
        chosen = offsets[(reference > start) & (reference < end)]
        if chosen.size < 2 * cycles:
            raise IsfError(f"only {chosen.size} crossings {label}, need {2 * cycles}")
        return list(chosen[-2 * cycles:].reshape(cycles, 2).mean(axis=1))

    shifts = cycle_means(-np.inf, kicks[0] - KICK_WIDTH_S / 2, 1, "before the first kick")
    for index, (kick, end) in enumerate(zip(kicks, ends)):
        means = cycle_means(kick + KICK_WIDTH_S / 2, end, SETTLE_WINDOWS, f"between kick {index} and the next")
        shifts.append(tuning.settled_frequency(*means))
    return -2 * np.pi / period_s * np.diff(shifts)


def kick_phases(rising, kicks, period_s: float) -> np.ndarray:
    """Phase of each kick with the differential tank voltage A cos(phase), from the rising crossing before it."""
    rising = np.asarray(rising, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    index = np.searchsorted(rising, kicks) - 1
    if np.any(index < 0):
        raise IsfError("a kick comes before the first rising crossing")
    return np.mod(-np.pi / 2 + 2 * np.pi * (kicks - rising[index]) / period_s, 2 * np.pi)


def fit_isf(phases, gamma, harmonics: int = HARMONICS) -> Isf:
    """Least-squares Fourier series of the impulse sensitivity samples."""
    phases = np.asarray(phases, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if phases.shape != gamma.shape or phases.size < 2 * harmonics + 2:
        raise IsfError(f"need {2 * harmonics + 2} or more samples for {harmonics} harmonics, got {phases.size}")
    if not np.all(np.isfinite(gamma)):
        raise IsfError("impulse sensitivity samples are not finite")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    solution = linalg.lstsq(np.column_stack(columns), gamma)[0]
    cosine = np.concatenate([[solution[0]], solution[1::2]])
    sine = np.concatenate([[0.0], solution[2::2]])
    return Isf(cosine, sine)


# Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", section III
def impulse_sensitivity(reference, kicked, rising, kicks, charges, q_max: float, period_s: float,
                        end_s: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Kick phases and Gamma = phase step * q_max / kick charge at each."""
    steps = phase_steps(reference, kicked, kicks, period_s, end_s=end_s)
    return kick_phases(rising, kicks, period_s), steps * q_max / np.asarray(charges, dtype=float)


# Phase noise from the impulse sensitivity

# Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", section IV
def phase_noise_psd(offset_hz, gamma, white_a2, flicker_a2, q_max: float) -> np.ndarray:
    """Single-sided S_phi(f) in rad^2/Hz from noise currents across the tank at points evenly spread over
    the cycle; a current counts as the kicks do, into tank_p and out of tank_n.

    gamma: Gamma at the points (P). white_a2: white current PSD of each device at each point (D, P).
    flicker_a2: excess low-frequency PSD of each device at each point and offset (D, P, F), or None.
    S_phi = [mean(Gamma^2 white) + sum over devices of mean(Gamma sqrt(flicker))^2] / (q_max 2 pi f)^2.
    Each device's white noise is cyclostationary, Gamma_eff = Gamma alpha; its flicker noise at the offset
    reaches the phase through the mean of Gamma_eff, the same device's noise being correlated over the cycle.
    """
    offset_hz = np.asarray(offset_hz, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    white = np.atleast_2d(np.asarray(white_a2, dtype=float))
    if white.shape[1] != gamma.size:
        raise IsfError(f"{white.shape[1]} noise points for {gamma.size} sensitivity points")
    if np.any(white < 0) or q_max <= 0:
        raise IsfError("noise PSD must be non-negative and q_max positive")
    drive = np.full_like(offset_hz, float(np.mean(gamma ** 2 * white.sum(axis=0))))
    if flicker_a2 is not None:
        flicker = np.asarray(flicker_a2, dtype=float)
        expected = (white.shape[0], gamma.size, offset_hz.size)
        if flicker.shape != expected or np.any(flicker < 0):
            raise IsfError(f"flicker PSD of shape {flicker.shape}, expected {expected}")
        drive = drive + np.sum(np.mean(gamma[None, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    return drive / (q_max * 2 * np.pi * offset_hz) ** 2


def harmonic_noise_psd(offset_hz, isf: Isf, harmonic_a2, q_max: float) -> np.ndarray:
    """S_phi(f) of a stationary source whose PSD near each harmonic n = 1, 2, ... of the carrier is given,
    each harmonic of Gamma converting its band with weight (a_n^2 + b_n^2) / 2; the source's baseband
    noise is left out, as for a coil, whose series loss is a short at low frequency."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    harmonic_a2 = np.asarray(harmonic_a2, dtype=float)
    count = min(harmonic_a2.size, isf.cosine.size - 1)
    weights = (isf.cosine[1:count + 1] ** 2 + isf.sine[1:count + 1] ** 2) / 2
    return float(np.sum(weights * harmonic_a2[:count])) / (q_max * 2 * np.pi * offset_hz) ** 2


def pushing_phase_psd(offset_hz, hz_per_v: float, voltage_v2) -> np.ndarray:
    """S_phi = (K / f)^2 S_v of a line that moves the frequency by K Hz/V."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    return (hz_per_v / offset_hz) ** 2 * np.asarray(voltage_v2, dtype=float)


def dbc_per_hz(s_phi: float) -> float:
    """L(f) = 10 log10(S_phi / 2)."""
    return 10 * math.log10(s_phi / 2)


# Transient runs

@dataclass(frozen=True)
class Oscillation:
    """Impulse sensitivity and the settled cycle of the oscillator at one tuning point."""
    isf: Isf
    phases: np.ndarray
    gamma: np.ndarray
    frequency_hz: float
    amplitude_v: float
    q_max_c: float
    coil_h: float
    kick_charge_c: float
    linearity: float
    cycle: dict[str, np.ndarray]
    common_mode_v: float
    gate_v: float
    vvar_v: float


def settled_cycle(waves: dict[str, np.ndarray], before_s: float) -> dict[str, np.ndarray]:
    """Tank voltages and phase over the last whole cycle that ends before before_s."""
    time = waves["time"]
    differential = waves["v(tank_p)"] - waves["v(tank_n)"]
    rising = tuning.rising_crossings(time, differential)
    rising = rising[rising < before_s]
    if rising.size < 2:
        raise IsfError("no whole cycle before the first kick")
    start, end = rising[-2], rising[-1]
    chosen = (time >= start) & (time <= end)
    phase = -np.pi / 2 + 2 * np.pi * (time[chosen] - start) / (end - start)
    return {"phase": np.mod(phase, 2 * np.pi), "p": waves["v(tank_p)"][chosen], "n": waves["v(tank_n)"][chosen]}


def cycle_points(cycle: dict[str, np.ndarray], count: int) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Phases evenly spread over the cycle and the tank voltages at each."""
    phases = 2 * np.pi * np.arange(count) / count
    order = np.argsort(cycle["phase"])
    phase = cycle["phase"][order]
    p = np.interp(phases, phase, cycle["p"][order], period=2 * np.pi)
    n = np.interp(phases, phase, cycle["n"][order], period=2 * np.pi)
    return phases, p, n


def oscillation(folder: Path, includes: str, band: int, vint: float, vfine: float) -> Oscillation:
    """Impulse sensitivity from one kicked transient against a reference without kicks, both with the same
    time-step breaks, and a shorter run of the first kicks at half the charge for the linearity check."""
    folder = Path(folder)
    period = 1 / NOMINAL_HZ
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING_CYCLES + 1) * period
    short_stop = times[LINEARITY_KICKS] + period / 2

    # Size the kicks from the tank's expected charge swing
    charge = KICK_CHARGE_FRACTION * tank_charge_estimate()
    runs = {"isf_reference": (0.0, stop), "isf_kicked": (charge, stop), "isf_half": (charge / 2, short_stop)}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(run_oscillator, folder, name, includes, band, vint, vfine, end, STEP_S,
                                  kicks=kick_lines(times, size))
                for name, (size, end) in runs.items()}
        waves = {name: job.result() for name, job in jobs.items()}

    reference = waves["isf_reference"]
    coil_h = coil_inductance(folder, includes)
    time = reference["time"]
    differential = reference["v(tank_p)"] - reference["v(tank_n)"]
    rising = tuning.rising_crossings(time, differential)
    # Take the period, swing and line levels over the reference's kick train, which its kicks leave untouched
    settled = time >= times[0] - period
    late = rising[rising >= times[0] - period]
    if late.size < SETTLED_CYCLES + 1:
        raise IsfError(f"the reference run has {late.size} cycles over the kick train")
    measured_period = float((late[-1] - late[0]) / (late.size - 1))
    amplitude = float((differential[settled].max() - differential[settled].min()) / 2)
    frequency = 1 / measured_period
    q_max = amplitude / ((2 * np.pi * frequency) ** 2 * coil_h)

    crossings = {name: zero_crossings(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"])
                 for name, wave in waves.items()}
    phases, gamma = impulse_sensitivity(crossings["isf_reference"], crossings["isf_kicked"], rising, times,
                                        np.full(times.size, charge), q_max, measured_period)
    half_reference = crossings["isf_reference"][crossings["isf_reference"] < short_stop]
    _, half = impulse_sensitivity(half_reference, crossings["isf_half"], rising, times[:LINEARITY_KICKS],
                                  np.full(LINEARITY_KICKS, charge / 2), q_max, measured_period,
                                  end_s=times[LINEARITY_KICKS])
    linearity = float(np.max(np.abs(half - gamma[:LINEARITY_KICKS])) / np.max(np.abs(gamma)))
    print(f"isf: {times.size} kicks of {charge * 1e15:.2f} fC ({KICK_CHARGE_FRACTION:.0%} of q_max "
          f"{q_max * 1e12:.3f} pC), half-charge kicks move Gamma by at most {linearity:.1%} of its peak",
          flush=True)
    if linearity > LINEARITY_LIMIT:
        raise IsfError(f"half-charge kicks change Gamma by {linearity:.1%} of its peak: the kicks are not small")

    isf = fit_isf(phases, gamma)
    # Keep the cycle before the first kick and the lines' mean levels over the settled cycles
    cycle = settled_cycle(reference, times[0] - KICK_WIDTH_S)
    means = {name: float(np.mean(reference[name][settled])) for name in WAVES}
    return Oscillation(isf, phases, gamma, frequency, amplitude, q_max, coil_h, charge, linearity, cycle,
                       (means["v(tank_p)"] + means["v(tank_n)"]) / 2, means["v(ibias_vco)"], means["v(vvar)"])


def tank_charge_estimate(inductance_h: float = 0.71e-9, amplitude_v: float = 0.65) -> float:
    """q_max of a 4.8 GHz tank with a coil of about 0.7 nH, only to size the kicks."""
    return amplitude_v / ((2 * np.pi * NOMINAL_HZ) ** 2 * inductance_h)


def pushing_gains(folder: Path, includes: str, band: int, vint: float, vfine: float) -> dict[str, float]:
    """Frequency change per volt on the tail gate line and on vvar, from three runs with the lines moved by
    +-PUSH_V through their series sources: both up, the gate down, vvar down."""
    folder = Path(folder)
    cases = {"push_up": (PUSH_V, PUSH_V), "push_gate_down": (-PUSH_V, PUSH_V), "push_vvar_down": (PUSH_V, -PUSH_V)}

    def frequency(name: str) -> float:
        gate, vvar = cases[name]
        waves = run_oscillator(folder, name, includes, band, vint, vfine, PUSH_STOP_S, PUSH_STEP_S,
                               gate_push_v=gate, vvar_push_v=vvar)
        time = waves["time"]
        chosen = time >= PUSH_FROM_S
        try:
            return tuning.frequency(time[chosen], (waves["v(tank_p)"] - waves["v(tank_n)"])[chosen])
        except ValueError as error:
            raise ngspice.SimulationError(f"{name}: {error}") from error

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(cases, pool.map(frequency, cases)))
    gains = {"gate": (found["push_up"] - found["push_gate_down"]) / (2 * PUSH_V),
             "vvar": (found["push_up"] - found["push_vvar_down"]) / (2 * PUSH_V)}
    print(f"pushing: tail gate line {gains['gate'] / 1e6:.1f} MHz/V, vvar {gains['vvar'] / 1e6:.1f} MHz/V",
          flush=True)
    return gains
