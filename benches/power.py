#!/usr/bin/env python3
"""Supply power of every block at typical"""

import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qpll import ngspice, tuning  # noqa: E402

DECKS = Path(__file__).resolve().parent / "power"
RUNS_AT_ONCE = 2

# Decks that print <block>_mw for each of their blocks
DECK_BLOCKS = {"pumps": ["bias", "pfd", "cp_prop", "cp_int", "vwin", "filter"], "presc": ["presc"],
               "div16": ["div16"], "refbuf": ["refbuf"]}

# The clock chain deck's supply of each block it measures. The tank has swung fully and the divider has
# started well before 6 ns; from there to the end of the run at 12 ns each supply drifts by under 0.3 %.
CHAIN_SUPPLIES = {"vcobuf": "i(vdd_vcobuf)", "qdiv": "i(vdd_qdiv)", "qbuf": "i(vdd_qbuf)",
                  "qloop": "i(vdd_qloop)"}
CHAIN_SETTLE_S = 6e-9

# Runs, longest first, so that the short ones fill in beside the chain
RUN_ORDER = ["chain", "pumps", "presc", "vco", "div16", "refbuf"]

# qpll_filter's vdd pin reaches no device, so its supply current is zero by design
NO_SUPPLY = {"filter"}

PRINT_ORDER = ["refbuf", "pfd", "cp_prop", "cp_int", "vwin", "filter", "bias", "vco", "vcobuf", "qdiv", "qbuf",
               "qloop", "div16", "presc"]
_PRINTING = threading.Lock()


def report(text: str) -> None:
    with _PRINTING:
        print(text, flush=True)


def deck_text(name: str, includes: str) -> str:
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    return "\n".join([lines[0], includes] + lines[1:]) + "\n"


def checked(name: str, power_mw: float) -> float:
    if name in NO_SUPPLY:
        if power_mw < 0:
            raise ngspice.SimulationError(f"{name} returns {-power_mw:.3g} mW to its supply")
    elif not power_mw > 0:
        raise ngspice.SimulationError(f"{name} draws no supply current ({power_mw:.3g} mW)")
    return power_mw


def run_deck(deck: str, folder: Path, includes: str) -> dict[str, float]:
    found = ngspice.figures(ngspice.run(deck_text(deck, includes), folder / deck, deck))
    missing = [name for name in DECK_BLOCKS[deck] if f"{name}_mw" not in found]
    if missing:
        raise ngspice.SimulationError(f"the {deck} deck printed no power for " + ", ".join(missing))
    return {name: checked(name, found[f"{name}_mw"]) for name in DECK_BLOCKS[deck]}


def chain_powers(data: Path) -> dict[str, float]:
    """Each clock block's mean supply power over the whole ck0 cycles after the chain has settled."""
    names = data.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    if table.shape[1] != len(names):
        raise ngspice.SimulationError(f"{data}: {len(names)} names over {table.shape[1]} columns")
    waves = dict(zip(names, table.T))
    time_s = waves["time"]
    settled = time_s >= CHAIN_SETTLE_S
    vdd = float(np.mean(waves["v(vdd_osc)"][settled]))

    # Check that the divider runs at half the tank's frequency
    tank = tuning.rising_crossings(time_s[settled], (waves["v(tank_p)"] - waves["v(tank_n)"])[settled])
    ck0 = tuning.rising_crossings(time_s[settled], waves["v(ck0)"][settled] - vdd / 2)
    if tank.size < 9 or ck0.size < 5:
        raise ngspice.SimulationError(f"{data}: {tank.size} tank and {ck0.size} ck0 cycles after "
                                      f"{CHAIN_SETTLE_S * 1e9:g} ns")
    tank_hz = (tank.size - 1) / (tank[-1] - tank[0])
    ck0_hz = (ck0.size - 1) / (ck0[-1] - ck0[0])
    if abs(tank_hz / ck0_hz - 2) > 0.02:
        raise ngspice.SimulationError(f"{data}: ck0 at {ck0_hz / 1e9:.3f} GHz against a tank at "
                                      f"{tank_hz / 1e9:.3f} GHz")
    report(f"chain: tank {tank_hz / 1e9:.4f} GHz, ck0 {ck0_hz / 1e9:.4f} GHz")

    # Average over whole ck0 cycles, which hold whole tank cycles too, from the charge at each end
    powers = {}
    for name, vector in CHAIN_SUPPLIES.items():
        charge = cumulative_trapezoid(waves[vector], time_s, initial=0)
        first, last = np.interp([ck0[0], ck0[-1]], time_s, charge)
        powers[name] = -1e3 * vdd * (last - first) / (ck0[-1] - ck0[0])
    return powers


def run_chain(folder: Path, includes: str) -> dict[str, float]:
    ngspice.run(deck_text("chain", includes), folder / "chain", "chain")
    return {name: checked(name, power) for name, power in chain_powers(folder / "chain" / "chain.txt").items()}


def run_oscillator(folder: Path, includes: str) -> dict[str, float]:
    point = tuning.run_vco(folder / "vco", includes, band=8, vint=0.6, vfine=0.6, use_bias_cell=True, name="vco")
    report(f"vco: {point['freq_hz'] / 1e9:.4f} GHz in band 8")
    return {"vco": checked("vco", point["power_mw"])}


def measure(run: str, folder: Path, includes: str) -> tuple[dict[str, float], float]:
    """One run's block powers and its ngspice CPU seconds."""
    report(f"running {run}")
    if run == "chain":
        powers = run_chain(folder, includes)
    elif run == "vco":
        powers = run_oscillator(folder, includes)
    else:
        powers = run_deck(run, folder, includes)
    cpu = ngspice.cpu_under(folder / run)
    report(f"{run}: " + ", ".join(f"{name} {power:.4f} mW" for name, power in powers.items())
           + f" ({cpu:.1f} s CPU)")
    return powers, cpu


def main() -> int:
    folder = ngspice.work_folder()
    includes = ngspice.signoff_includes()
    started = time.time()

    # Run every deck in its own folder
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        jobs = [pool.submit(measure, run, folder, includes) for run in RUN_ORDER]
        results = [job.result() for job in jobs]
    powers = {name: power for found, _ in results for name, power in found.items()}
    missing = [name for name in PRINT_ORDER if name not in powers]
    if missing:
        raise ngspice.SimulationError("no power for " + ", ".join(missing))
    report(f"all runs done in {time.time() - started:.0f} s")

    # Print the figures
    for name in PRINT_ORDER:
        print(f"{name}_mw = {powers[name]:.4f}")
    print(f"total_mw = {sum(powers.values()):.4f}")
    print(f"cpu_s = {sum(cpu for _, cpu in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
