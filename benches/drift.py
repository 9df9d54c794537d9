"""Oscillator temperature drift bench, and with the argument held the loop model's held-codes case"""

import os
import re
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from qpll import drift, ngspice, tuning  # noqa: E402
from qpll.model import cold_start  # noqa: E402
from qpll.model import fit as model_fit  # noqa: E402

COLD = -40.0
HOT = 125.0
PROCESSES = 2
VVAR_STEP = 0.1


class Oscillator:
    """Tuning points at any temperature, each simulated once however many callers ask for it."""

    def __init__(self, folder: Path, includes: str):
        self.folder = folder
        self.includes = includes
        self.slots = threading.Semaphore(PROCESSES)
        self.lock = threading.Lock()
        self.runs: dict[tuple[float, int, float], Future] = {}

    def point(self, temperature: float, band: int, vint: float) -> dict[str, float]:
        key = (temperature, band, round(vint, 4))
        with self.lock:
            pending = self.runs.get(key)
            owner = pending is None
            if owner:
                pending = self.runs[key] = Future()
        if owner:
            try:
                pending.set_result(self.simulate(*key))
            except BaseException as error:
                pending.set_exception(error)
        return pending.result()

    def simulate(self, temperature: float, band: int, vint: float) -> dict[str, float]:
        name = f"t{temperature:+.0f}_b{band}_i{vint:.4f}".replace(".", "p").replace("+", "p").replace("-", "m")

        # Override the corner temperature with a later .temp line, which ngspice honours over the
        # header's own; a .option temp line would be overridden by the header instead
        includes = self.includes + f".temp {temperature:g}\n"
        with self.slots:
            result = tuning.run_vco(self.folder / name, includes, band, vint, use_bias_cell=True, name=name)
        check_temperature(self.folder / name / f"{name}.log", temperature)
        print(f"{temperature:+.0f} C band {band:2d} vint {vint:.4f} V: {result['freq_hz'] / 1e9:.5f} GHz, "
              f"vvar {result['vvar_v']:.4f} V", flush=True)
        return result

    def frequency(self, temperature: float, band: int, vint: float) -> float:
        return self.point(temperature, band, vint)["freq_hz"]

    def known(self, temperature: float, band: int) -> dict[float, float]:
        """Finished points of one band at one temperature."""
        with self.lock:
            done = {key: run for key, run in self.runs.items() if run.done() and not run.exception()}
        return {key[2]: run.result()["freq_hz"] for key, run in done.items()
                if key[0] == temperature and key[1] == band}


def check_temperature(log: Path, temperature: float) -> None:
    found = re.findall(r"Doing analysis at TEMP = ([-+\d.eE]+)", log.read_text())
    if not found or any(abs(float(value) - temperature) > 1e-6 for value in found):
        raise ngspice.SimulationError(f"{log}: simulated at {found or 'no reported'} C, not {temperature:g} C")


def calibrate(oscillator: Oscillator, at: float, check: float) -> dict:
    """Band and lock vint at one temperature, then the vint that holds lock at the other."""
    band, _ = drift.search_band(lambda b: oscillator.frequency(at, b, tuning.VINT_MID))
    vint, reached, points = drift.solve_vint(lambda v: oscillator.frequency(at, band, v),
                                             known=oscillator.known(at, band))
    print(f"calibrated at {at:+.0f} C: band {band}, vint {vint:.4f} V"
          + ("" if reached else ", outside 0.3 to 0.9 V"), flush=True)

    # Hold the band and follow the drift with vint alone
    try:
        held, inside, held_points = drift.solve_vint(lambda v: oscillator.frequency(check, band, v),
                                                     known=oscillator.known(check, band))
    except ValueError as error:
        print(f"no lock vint at {check:+.0f} C in band {band}: {error}", flush=True)
        held, inside, held_points = drift.NOT_FOUND, False, oscillator.known(check, band)
    print(f"held at {check:+.0f} C: vint {held:.4f} V" + ("" if inside else ", outside 0.3 to 0.9 V"),
          flush=True)
    return {"band": band, "vint": vint, "reached": reached, "points": points,
            "held": held, "inside": inside, "held_points": held_points}


def held_codes(folder: Path, includes: str) -> dict[str, float]:
    """The loop model calibrated by qpll_ctrl at the corner's temperature, then fitted at the other end of
    the range with the band and trim code held."""
    vdd, temperature = loop.corner_vdd(), loop.corner_temperature()
    calibrated = loop.block_fit(folder / "calibrated", includes, vdd, temperature)
    fit_path = loop.write_fit(folder / "calibrated", calibrated["fit"])
    start = cold_start.run(fit_path, folder / "cold_start")
    if start["cal_error"] or not start["locked"]:
        raise ngspice.SimulationError(f"the cold start ended with cal_error {start['cal_error']}, locked "
                                      f"{start['locked']}")
    band, code = start["band"], start["ptrim"]

    # Fit the calibrated band alone at the other extreme
    other = COLD if temperature > 40 else HOT
    held_folder = folder / "held"
    held_includes = loop.corner_temperature_includes(held_folder, other)
    held = loop.block_fit(held_folder, held_includes, vdd, other, band=band,
                          centres=calibrated["fit"]["oscillator"]["band_centre_hz"])
    held_model = model_fit.load(loop.write_fit(held_folder, held["fit"]))
    held_loop, inside = loop.held_loop(held_model, band, code)
    print(f"codes held at {other:g} C after calibration at {temperature:g} C: band {band}, code {code}, lock vint "
          f"{'inside' if inside else 'outside'} its range", flush=True)
    return {"held_temp_c": other, "held_band": band, "held_code": code,
            "held_pm_deg": held_loop.phase_margin_deg(), "held_bw_mhz": held_loop.unity_gain_hz() / 1e6,
            "held_vint_in_range": int(inside)}


def main() -> int:
    mode = sys.argv[1] if len(sys.argv) > 1 else "window"
    if mode not in ("window", "held"):
        print(f"unknown mode {mode}; give window or held", file=sys.stderr)
        return 1
    includes = ngspice.signoff_includes()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if not tuning.has_subckt(netlist, "qpll_bias"):
        print("qpll_bias is missing from the netlist: vvar cannot follow temperature", file=sys.stderr)
        return 1
    # The loop model's held-codes case alone (the drift_held bench, which no row reads)
    if mode == "held":
        try:
            held = held_codes(ngspice.work_folder() / "model", includes)
        except (ngspice.SimulationError, OSError, ValueError) as error:
            print(f"simulation failed: {error}", file=sys.stderr)
            return 1
        for name, value in held.items():
            print(f"{name} = {value:.6g}")
        return 0

    oscillator = Oscillator(ngspice.work_folder(), includes)

    # Calibrate cold and hot side by side, one simulation each
    try:
        with ThreadPoolExecutor(2) as pool:
            cold_job = pool.submit(calibrate, oscillator, COLD, HOT)
            hot_job = pool.submit(calibrate, oscillator, HOT, COLD)
            cold, hot = cold_job.result(), hot_job.result()
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    # Drift at the cold codes and lock vint
    band, vint = cold["band"], cold["vint"]
    frequency_cold = drift.frequency_at(cold["points"], vint)
    frequency_hot = drift.frequency_at(oscillator.known(HOT, band), vint)
    total = frequency_hot - frequency_cold

    # Split the drift with ideal bias sources: the tank alone at the cold vvar and 50 uA, vvar from
    # its gain at the hot end, and the tail current as the rest; a 0.1 V step keeps the gain clear
    # of the settling noise of a few mV in vvar
    cold_middle = oscillator.point(COLD, band, tuning.VINT_MID)
    hot_middle = oscillator.point(HOT, band, tuning.VINT_MID)
    vvar_cold, vvar_hot = cold_middle["vvar_v"], hot_middle["vvar_v"]
    folder = ngspice.work_folder()

    def ideal_bias(case: tuple[float, float]) -> float:
        temperature, vvar = case
        name = f"ideal_t{temperature:+.0f}_vvar_{vvar:.4f}".replace(".", "p").replace("+", "p").replace("-", "m")
        with oscillator.slots:
            result = tuning.run_vco(folder / name, includes + f".temp {temperature:g}\n", band, vint,
                                    vvar=vvar, name=name)
        check_temperature(folder / name / f"{name}.log", temperature)
        print(f"{temperature:+.0f} C band {band:2d} vint {vint:.4f} V, ideal vvar {vvar:.4f} V and 50 uA: "
              f"{result['freq_hz'] / 1e9:.5f} GHz", flush=True)
        print(f"  supply {result['supply_ma']:.3f} mA", flush=True)
        return result["freq_hz"]

    try:
        with ThreadPoolExecutor(2) as pool:
            cold_ideal, upper, lower = pool.map(ideal_bias, ((COLD, vvar_cold), (HOT, vvar_cold),
                                                             (HOT, vvar_cold - VVAR_STEP)))
    except (ngspice.SimulationError, OSError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    from_tank = upper - cold_ideal
    vvar_gain = (upper - lower) / VVAR_STEP
    from_vvar = vvar_gain * (vvar_hot - vvar_cold)
    vvar_tc_needed = (vvar_hot - vvar_cold - total / vvar_gain) / (HOT - COLD)

    # Window margin over the four lock voltages
    values = [cold["vint"], cold["held"], hot["vint"], hot["held"]]
    if drift.NOT_FOUND in values:
        margin = drift.NOT_FOUND
        print("# a held vint could not be estimated, so the window margin is given as -999")
    else:
        margin = drift.window_margin_mv(values)
    for label, result in (("cold", cold), ("hot", hot)):
        if not result["reached"]:
            print(f"# no band reaches 4.8 GHz within 0.3 to 0.9 V at the {label} calibration, "
                  "so its lock vint is extrapolated")
        if not result["inside"] and result["held"] != drift.NOT_FOUND:
            print(f"# the held vint after the {label} calibration lies outside 0.3 to 0.9 V "
                  "and is extrapolated from the two end points")

    figures = {
        "vint_cold_cal_v": cold["vint"],
        "vint_cold_cal_at_hot_v": cold["held"],
        "vint_hot_cal_v": hot["vint"],
        "vint_hot_cal_at_cold_v": hot["held"],
        "band_cold_cal": cold["band"],
        "band_hot_cal": hot["band"],
        "drift_mhz_per_c": drift.drift_per_degree(frequency_hot, frequency_cold, HOT, COLD) / 1e6,
        "drift_total_mhz": total / 1e6,
        "drift_from_vvar_mhz": from_vvar / 1e6,
        "drift_from_tank_mhz": from_tank / 1e6,
        "drift_from_tail_mhz": (total - from_tank - from_vvar) / 1e6,
        "vvar_cold_v": vvar_cold,
        "vvar_hot_v": vvar_hot,
        "supply_cold_ma": cold_middle["supply_ma"],
        "supply_hot_ma": hot_middle["supply_ma"],
        "vvar_gain_mhz_per_v": vvar_gain / 1e6,
        "vvar_tc_needed_mv_per_c": vvar_tc_needed * 1e3,
        "window_margin_mv": margin,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
