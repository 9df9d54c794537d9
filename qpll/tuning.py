"""Oscillator tuning measurements."""

from pathlib import Path

import numpy as np

from qpll import ngspice

TARGET_HZ = 4.8e9
BANDS = 16
VINT_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)
VINT_MID = 0.6
VFINE_REST = 0.6

# Tuning runs: the kicked tank swings fully by about 2.7 ns; three windows from 3 to 7 ns give the settled
# frequency within 0.4 MHz of the same runs taken to 12 ns (52 runs at tt). A window of 1.33 ns holds only
# 5.99 periods at 4.49 GHz, so it is asked for four whole cycles and measured over all that it holds.
RUN_STOP_S = 7e-9
RUN_SETTLE_S = 3e-9
WINDOW_CYCLES = 4

# Take 4 ps steps, about 50 a tank cycle, as the whole IP's runs do. The trapezoidal rule then reads the tank
# 3.7 MHz (band 0) to 6.0 MHz (band 15) lower than at 2 ps, at 0.6 times the CPU (tuning runs of bands 0, 6 and
# 15 at tt at both steps, schematic, on the cells of commit b887dca)
RUN_STEP_S = 4e-12

# qpll_qdiv's clock input and its wire on each vcobuf output
DIVIDER_LOAD_F = 60e-15
IBIAS_CML = 50e-6


def has_subckt(netlist: str, name: str) -> bool:
    return any(line.split()[:2] == [".subckt", name] for line in netlist.lower().splitlines())


def bias_lines(use_cell: bool, vvar: float, ibias: float, cml_diodes: int = 3) -> str:
    """The bias of the oscillator, from qpll_bias when it exists, else ideal sources.

    Without the cell, the ideal current runs through a copy of the cell's tail mirror diode at the
    generated size, whose gate drives ibias_vco as the cell's filtered gate does.
    """
    if not use_cell:
        return (".include spice/qpll_vco_sizes.spice\n"
                "xdiode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w='vco_wd' l='vco_ld' ng='vco_ngd' m=1\n"
                f"ibias ibias_vco 0 {ibias:g}\n"
                f"vvar vvar 0 {vvar:g}\n")

    # Load the other bias outputs with their one-diode receivers
    lines = ["vdd_bias vddb 0 {vdd}",
             "xbias vddb 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias",
             "vpd pd 0 0", "vfast fast_start 0 0"]
    for index in range(3):
        lines.append(f"xcp{index} ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1")
    for index in range(cml_diodes):
        lines.append(f"xcml{index} ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1")
    return "\n".join(lines) + "\n"


def tank_load_lines(use_cell: bool) -> str:
    """qpll_vcobuf on the tank, on its own supply, biased from the cell or an ideal source."""
    lines = ["vdd_buf vddbuf 0 {vdd}",
             "xbuf vddbuf 0 tank_p tank_n ibias_cml clk_p clk_n qpll_vcobuf",
             f"cdiv_p clk_p 0 {DIVIDER_LOAD_F:g}",
             f"cdiv_n clk_n 0 {DIVIDER_LOAD_F:g}"]
    if not use_cell:
        lines.append(f"icml vddbuf ibias_cml {IBIAS_CML:g}")
    return "\n".join(lines) + "\n"


def vco_deck(includes: str, band: int, vint: float, vfine: float, use_bias_cell: bool,
             vvar: float = 1.0, ibias: float = 50e-6, stop: float = RUN_STOP_S, step: float = RUN_STEP_S,
             data: str = "tank.txt") -> str:
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    bits = "\n".join(f"vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(4))
    return f"""* qpll_vco tuning point, band {band}, vint {vint:g} V, vfine {vfine:g} V
{includes}
vdd_dut vdd 0 {{vdd}}
xvco vdd 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
xcoil tank_p tank_n 0 qpll_coil
{bias_lines(use_bias_cell, vvar, ibias, cml_diodes=2)}{tank_load_lines(use_bias_cell)}{bits}
vint vint 0 {vint:g}
vfine vfine 0 {vfine:g}

* Kick the tank once so that start-up does not wait on numerical noise
ikick tank_n tank_p pulse(0 200u 50p 20p 20p 100p 1)

.control
save v(tank_p) v(tank_n) v(xvco.top) v(vdd) v(vvar) i(vdd_dut)
tran {step:g} {stop:g} 0 {step:g}
set wr_singlescale
set wr_vecnames
wrdata {data} v(tank_p) v(tank_n) v(xvco.top) v(vdd) v(vvar) i(vdd_dut)
.endc
.end
"""


def rising_crossings(time: np.ndarray, signal: np.ndarray) -> np.ndarray:
    """Times where signal crosses zero going up, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise ValueError("time and signal must be equal arrays of three or more samples")
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time: np.ndarray, signal: np.ndarray, cycles: int = 8) -> float:
    """Mean frequency over whole cycles between the first and last rising zero crossings."""
    crossings = rising_crossings(time, signal)
    if crossings.size < cycles + 1:
        raise ValueError(f"only {crossings.size} rising crossings, need {cycles + 1}: no oscillation")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


# Aitken's delta-squared extrapolation, as in Press et al., Numerical Recipes, section 5.1
def settled_frequency(first: float, second: float, third: float, largest_ratio: float = 0.8) -> float:
    """Final value of a frequency that settles exponentially, from three equal windows."""
    step, next_step = second - first, third - second
    if step == 0:
        return third

    # Clamp the ratio instead of dropping the correction, so that two nearby points of a gain
    # measurement never fall on different sides of a threshold
    ratio = min(next_step / step, largest_ratio)
    if ratio <= 0:
        return third
    return third + next_step * ratio / (1 - ratio)


def run_vco(folder: Path, includes: str, band: int, vint: float, vfine: float = VFINE_REST,
            use_bias_cell: bool = False, vvar: float = 1.0, ibias: float = 50e-6, stop: float = RUN_STOP_S,
            settle: float = RUN_SETTLE_S, step: float = RUN_STEP_S, name: str | None = None,
            min_swing: float = 0.05) -> dict[str, float]:
    """Simulate one tuning point and measure it over the settled part of the run."""
    name = name or f"vco_b{band}_i{vint:.3f}_f{vfine:.3f}".replace(".", "p")
    data = f"{name}.txt"
    deck = vco_deck(includes, band, vint, vfine, use_bias_cell, vvar, ibias, stop, step, data)
    ngspice.run(deck, Path(folder), name)
    return measure_vco(Path(folder) / data, band, vint, vfine, use_bias_cell, ibias, settle, min_swing)


def measure_vco(data: Path, band: int, vint: float, vfine: float = VFINE_REST, use_bias_cell: bool = False,
                ibias: float = 50e-6, settle: float = RUN_SETTLE_S, min_swing: float = 0.05) -> dict[str, float]:
    """Frequency, swing and supply figures of one tuning point from the data file of its run."""
    name = Path(data).stem
    table = np.loadtxt(data, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 7:
        raise ngspice.SimulationError(f"{name}: unexpected data shape {table.shape}")
    time, tank_p, tank_n, top, supply, bias, current = table.T
    differential = tank_p - tank_n

    # Split the settled part in three windows; the varactor bias and the tail mirror
    # settle with time constants of several nanoseconds, so extrapolate their drift
    edges = np.linspace(settle, time[-1], 4)
    try:
        windows = [frequency(time[(time >= a) & (time <= b)], differential[(time >= a) & (time <= b)],
                             WINDOW_CYCLES) for a, b in zip(edges[:-1], edges[1:])]
    except ValueError as error:
        raise ngspice.SimulationError(f"{name}: {error}") from error
    last = time >= edges[-2]
    swing = (differential[last].max() - differential[last].min()) / 2
    if swing < min_swing:
        raise ngspice.SimulationError(f"{name}: no oscillation (swing {swing * 1e3:.1f} mV)")

    # Average over whole cycles to keep the ripple out of power and current
    crossings = rising_crossings(time[last], differential[last])
    whole = (time >= crossings[0]) & (time <= crossings[-1])
    span = crossings[-1] - crossings[0]

    def mean(values):
        return float(np.trapezoid(values[whole], time[whole]) / span)

    # Only the ideal bias puts its diode on the oscillator's supply
    supply_current = -mean(current)
    diode_current = 0.0 if use_bias_cell else ibias
    vdd = mean(supply)
    return {
        "band": band, "vint": vint, "vfine": vfine,
        "freq_hz": settled_frequency(*windows),
        "freq_last_window_hz": windows[-1],
        "swing_vpk": float(swing),
        "tail_vds_v": vdd - mean(top),
        "supply_ma": supply_current * 1e3,
        "core_ma": (supply_current - diode_current) * 1e3,
        "power_mw": supply_current * vdd * 1e3,
        "common_mode_v": mean((tank_p + tank_n) / 2),
        "vvar_v": mean(bias),
    }


def band_ranges(table: dict[int, dict[float, float]]) -> dict[int, tuple[float, float]]:
    """Lowest and highest frequency of each band over its control points."""
    return {band: (min(points.values()), max(points.values())) for band, points in table.items()}


def least_overlap(table: dict[int, dict[float, float]]) -> float:
    """Least overlap of adjacent bands, band b's top against band b+1's bottom."""
    ranges = band_ranges(table)
    bands = sorted(ranges)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("need two or more consecutive bands")
    return min(ranges[b][1] - ranges[b + 1][0] for b in bands[:-1])


def band_steps(table: dict[int, dict[float, float]], vint: float = VINT_MID) -> np.ndarray:
    """Frequency step from each band to the next at one control voltage."""
    bands = sorted(table)
    return np.array([table[b + 1][vint] - table[b][vint] for b in bands[:-1]])


def reach_ratios(table: dict[int, dict[float, float]], low: float = 0.3, mid: float = VINT_MID,
                 high: float = 0.9) -> tuple[float, float]:
    """Least reach of each half of vint in any band, against the largest band step."""
    largest = band_steps(table, mid).max()
    if largest <= 0:
        raise ValueError("bands do not rise with the band code")
    lower = min(points[mid] - points[low] for points in table.values())
    upper = min(points[high] - points[mid] for points in table.values())
    return lower / largest, upper / largest


def gain_curve(voltages, frequencies) -> tuple[np.ndarray, np.ndarray]:
    """Gain in Hz/V between neighbouring points, at the midpoint voltages."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    return (voltages[1:] + voltages[:-1]) / 2, np.diff(frequencies) / np.diff(voltages)


def choose_band(table: dict[int, dict[float, float]], target: float = TARGET_HZ,
                vint: float = VINT_MID) -> int:
    """Band whose frequency at mid-range vint is nearest the target."""
    return min(table, key=lambda band: abs(table[band][vint] - target))
