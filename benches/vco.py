"""Oscillator tuning bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qpll import ngspice, tuning  # noqa: E402

MIDDLE_BAND = 8
VFINE_POINTS = (0.3, 0.45, 0.55, 0.65, 0.75, 0.9)
EDGE_POINTS = (0.3, 0.6, 0.9)
PROCESSES = 4


def peak(voltages, gains) -> tuple[float, float]:
    """Largest gain and its voltage, refined by a parabola through the three points around it."""
    voltages, gains = np.asarray(voltages, dtype=float), np.asarray(gains, dtype=float)
    index = int(np.argmax(gains))
    if 0 < index < len(gains) - 1:
        a, b, c = np.polyfit(voltages[index - 1:index + 2], gains[index - 1:index + 2], 2)
        if a < 0:
            vertex = -b / (2 * a)
            return float(c - b * b / (4 * a)), float(vertex)
    return float(gains[index]), float(voltages[index])


def main() -> int:
    includes = ngspice.signoff_includes()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    use_bias_cell = tuning.has_subckt(netlist, "qpll_bias")
    if not use_bias_cell:
        print("qpll_bias is not in the netlist: ideal 50 uA and vvar sources drive the oscillator", flush=True)
    folder = ngspice.work_folder()

    # Queue the middle band over every vint point, the other bands at the ends and the middle of vint
    # (all that the range, overlap, reach and mean-gain figures use), then the fine varactor
    points = [(band, vint, tuning.VFINE_REST) for band in range(tuning.BANDS)
              for vint in (tuning.VINT_POINTS if band == MIDDLE_BAND else EDGE_POINTS)]
    points += [(MIDDLE_BAND, tuning.VINT_MID, vfine) for vfine in VFINE_POINTS]

    def measure(point):
        band, vint, vfine = point
        # name each run as the loop benches name theirs, so that equal decks are run once
        name = f"vco_b{band}_i{vint:.3f}_f{vfine:.3f}".replace(".", "p")
        try:
            result = tuning.run_vco(folder / name, includes, band, vint, vfine, use_bias_cell=use_bias_cell,
                                    name=name)
        except (ngspice.SimulationError, OSError, ValueError) as error:
            print(f"band {band} vint {vint:.2f} V vfine {vfine:.2f} V failed: {error}", flush=True)
            return point, None
        print(f"band {band:2d} vint {vint:.2f} V vfine {vfine:.2f} V: {result['freq_hz'] / 1e9:.4f} GHz, "
              f"swing {result['swing_vpk']:.3f} V peak", flush=True)
        return point, result

    with ThreadPoolExecutor(PROCESSES) as pool:
        results = dict(pool.map(measure, points))
    failed = [point for point, result in results.items() if result is None]
    if failed:
        print(f"{len(failed)} of {len(points)} runs failed", file=sys.stderr)
        return 1

    # Tuning table and band figures
    table = {band: {vint: results[band, vint, tuning.VFINE_REST]["freq_hz"]
                    for vint in (tuning.VINT_POINTS if band == MIDDLE_BAND else EDGE_POINTS)}
             for band in range(tuning.BANDS)}
    frequencies = np.array([value for points in table.values() for value in points.values()])
    reach_low, reach_high = tuning.reach_ratios(table)

    # Fine varactor gain around vrest and its peak
    fine = {vfine: results[MIDDLE_BAND, tuning.VINT_MID, vfine]["freq_hz"] for vfine in VFINE_POINTS}
    fine[tuning.VFINE_REST] = table[MIDDLE_BAND][tuning.VINT_MID]
    kp = (fine[0.65] - fine[0.55]) / 0.1
    kp_peak, kp_peak_voltage = peak(*tuning.gain_curve(list(fine), list(fine.values())))

    # Main varactor gain in the middle band, mean over vint in the weakest band
    middle, gains = tuning.gain_curve(tuning.VINT_POINTS, [table[MIDDLE_BAND][v] for v in tuning.VINT_POINTS])
    ki_peak, ki_peak_voltage = peak(middle, gains)
    ki_mean = min((points[0.9] - points[0.3]) / 0.6 for points in table.values())

    centre = results[MIDDLE_BAND, tuning.VINT_MID, tuning.VFINE_REST]
    every = list(results.values())
    figures = {
        "fmin_ghz": frequencies.min() / 1e9,
        "fmax_ghz": frequencies.max() / 1e9,
        "overlap_mhz": tuning.least_overlap(table) / 1e6,
        "band_step_max_mhz": tuning.band_steps(table).max() / 1e6,
        "reach_low_ratio": reach_low,
        "reach_high_ratio": reach_high,
        "kp_mhz_per_v": kp / 1e6,
        "kp_peak_mhz_per_v": kp_peak / 1e6,
        "ki_peak_mhz_per_v": ki_peak / 1e6,
        "ki_mean_mhz_per_v": ki_mean / 1e6,
        "vpeak_kp_v": kp_peak_voltage,
        "vpeak_ki_v": ki_peak_voltage,
        "tail_vds_v": min(result["tail_vds_v"] for result in every),
        "core_ma": centre["core_ma"],
        "swing_vpk": max(result["swing_vpk"] for result in every),
        "vvar_v": centre["vvar_v"],
        "power_mw": centre["power_mw"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
