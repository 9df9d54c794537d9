#!/usr/bin/env python3
"""Block benches at the crossings of the corner ranges."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qpll import ngspice, tuning  # noqa: E402
import quad_preset  # noqa: E402

ROOT = ngspice.ROOT
REPORT = ROOT / "doc" / "crossings.md"
NOTES = ROOT / "doc" / "failures"
PROCESSES = 2

BLOCKS = ["refbuf", "pfd", "cp_prop", "cp_int", "vwin", "filter", "bias",
          "vcobuf", "qdiv", "qbuf", "div16", "presc"]
# the oscillator points and the whole clock path without mismatch, beside the block benches
REPORT_BLOCKS = BLOCKS + ["vco", "quad"]
CELL_FILES = ["spice/qpll_coil.spice", "spice/qpll_laneload.spice"]
# Blocks whose bench is more than one deck, each deck run in a folder of its own name and their figures joined
BLOCK_DECKS = {"cp_int": ["cp_int", "cp_int_charge"]}
VCO_POINTS = [(0, 0.3), (0, 0.9), (15, 0.3), (15, 0.9)]


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    coil_q: float

    def describe(self) -> str:
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res/cap {self.passives}, coil_q {self.coil_q:g}"


# The coil Q goes with the passives, as at the slow and fast corners
CROSSINGS = [
    Crossing("slow_cold", "ss", 1.14, -40, "wcs", 10.0),
    Crossing("fast_hot_low", "ff", 1.14, 125, "bcs", 12.0),
    Crossing("ss_bcs", "ss", 1.2, 27, "bcs", 12.0),
    Crossing("ff_wcs", "ff", 1.2, 27, "wcs", 10.0),
]


@dataclass(frozen=True)
class Check:
    block: str
    figure: str
    low: float | None
    high: float | None
    rule: str

    def holds(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def within(block, figure, centre, tolerance, unit, relative=False):
    spread = centre * tolerance if relative else tolerance
    rule = f"{centre:g} {unit} ± {tolerance * 100:g} %" if relative else f"{centre:g} ± {tolerance:g} {unit}"
    return Check(block, figure, centre - spread, centre + spread, rule)


def at_most(block, figure, limit, unit):
    return Check(block, figure, None, limit, f"≤ {limit:g} {unit}".rstrip())


def at_least(block, figure, limit, unit):
    return Check(block, figure, limit, None, f"≥ {limit:g} {unit}".rstrip())


def between(block, figure, low, high, unit):
    return Check(block, figure, low, high, f"{low:g} to {high:g} {unit}".rstrip())


def exactly(block, figure, value):
    return Check(block, figure, value, value, f"= {value:g}")


# Loop at the nominal fc of 2.0 MHz: zero fc/5 and pole 6 fc, with the limits that still leave 60 degrees
# of margin (zero 40 % high, pole 25 % low), and the trim's reach of 0.65 to 2 times the nominal gain
NOMINAL_FC_MHZ = 2.0
ZERO_LIMIT_KHZ = 1.4 * 1e3 * NOMINAL_FC_MHZ / 5
POLE_LIMIT_MHZ = 0.75 * 6 * NOMINAL_FC_MHZ

# The ibias_cml cases of the clock-path benches, by the suffix of their figures
LINE_CASES = [("bias70", 70), ("bias150", 150)]
QBUF_CASES = ["bias100", "bias70", "bias150"]
POWERUP_OUTPUTS = ["vrest", "vmid", "vvar", "vco_gate", "ibias_cp", "ibias_cml"]


def pump_checks(block, current_ua):
    # Net charge of a 20 ps lead or lag from the real PFD: the right sign, and at least half of 20 ps of 100 uA
    return [
        within(block, "iup_ua", current_ua, 0.1, "uA", relative=True),
        within(block, "idn_ua", current_ua, 0.1, "uA", relative=True),
        at_most(block, "mismatch_pct", 5, "%"),
        at_least(block, "compliance_pct", 90, "%"),
        at_most(block, "off_na", 100, "nA"),
        at_most(block, "net_charge_max_fc", 5, "fC"),
        between(block, "pfd_charge_0_fc", -5, 5, "fC"),
        between(block, "pfd_charge_lead_fc", 1, 10, "fC"),
        between(block, "pfd_charge_lag_fc", -10, -1, "fC"),
    ]


def qbuf_checks(case):
    phases = [between("qbuf", f"duty_{phase}_pct_{case}", 45, 55, "%") for phase in ("ck0", "ck90", "ck180", "ck270")]
    return [at_most("qbuf", f"spacing_error_deg_{case}", 1, "deg")] + phases + [
        at_most("qbuf", f"rise_ps_{case}", 50, "ps"),
        exactly("qbuf", f"div16_ok_{case}", 1),
    ]


CHECKS = [
    between("refbuf", "duty_pct", 45, 55, "%"),
    at_most("refbuf", "rise_ps", 100, "ps"),
    at_most("refbuf", "fall_ps", 100, "ps"),
    between("pfd", "reset_pulse_ps", 50, 400, "ps"),
    between("pfd", "gain_ratio", 0.8, 1.25, ""),
    at_most("pfd", "skew_ps", 20, "ps"),
    at_least("pfd", "net_lead_ps", 1, "ps"),
    at_most("pfd", "net_lag_ps", -1, "ps"),
    *pump_checks("cp_prop", 140),
    within("cp_prop", "i_lsb_ua", 7, 0.1, "uA", relative=True),
    within("cp_prop", "i_full_ua", 217, 0.1, "uA", relative=True),
    within("cp_prop", "cal_up_ua", 21, 0.1, "uA", relative=True),
    within("cp_prop", "cal_dn_ua", 21, 0.1, "uA", relative=True),
    *pump_checks("cp_int", 100),
    at_most("cp_int", "preset_error_mv", 10, "mV"),
    within("vwin", "vlo_trip_v", 0.35, 0.02, "V"),
    within("vwin", "vhi_trip_v", 0.85, 0.02, "V"),
    at_least("vwin", "hyst_lo_mv", 0, "mV"),
    at_least("vwin", "hyst_hi_mv", 0, "mV"),
    at_most("vwin", "delay_ns", 100, "ns"),
    within("filter", "r_fine_ohm", 4000, 0.2, "ohm", relative=True),
    at_most("filter", "zero_khz", ZERO_LIMIT_KHZ, "kHz"),
    at_least("filter", "pole_mhz", POLE_LIMIT_MHZ, "MHz"),
    between("filter", "fc_mhz", 0.65 * NOMINAL_FC_MHZ, 2 * NOMINAL_FC_MHZ, "MHz"),
    within("bias", "ibias_cp_ua", 30, 0.1, "uA", relative=True),
    # ibias_cp times an rppd of the filter resistor's size, nominally 30 uA times 4 kohm, at -40 and 125 C
    within("bias", "ip_r_mv_cold", 120, 0.1, "mV", relative=True),
    within("bias", "ip_r_mv_hot", 120, 0.1, "mV", relative=True),
    # the line of 16.5 uA over rppd times ten plus four units of the core gives 204.8 uA at tt
    within("bias", "ibias_cml_ua", 204.8, 0.1, "uA", relative=True),
    within("bias", "ibias_vco_ua", 50, 0.1, "uA", relative=True),
    within("bias", "vrest_v", 0.6, 0.03, "V"),
    within("bias", "vmid_v", 0.6, 0.03, "V"),
    within("bias", "vwin_lo_v", 0.35, 0.02, "V"),
    within("bias", "vwin_hi_v", 0.85, 0.02, "V"),
    at_most("bias", "zout_vrest_ohm_max", 100, "ohm"),
    at_most("bias", "zout_vmid_ohm_max", 100, "ohm"),
    at_least("bias", "isource_ua", 160, "uA"),
    at_least("bias", "isink_ua", 160, "uA"),
    at_most("bias", "noise_vrest_nv_1mhz", 5, "nV/√Hz"),
    # fast_start for 1 us after pd release, then 1 us to settle
    at_most("bias", "settle_vrest_us", 2, "us"),
    *[at_most("bias", f"powerup_settle_{output}_us", 2, "us") for output in POWERUP_OUTPUTS],
    at_least("vcobuf", "swing_mv", 200, "mV"),
    at_least("vcobuf", "swing_low_mv", 200, "mV"),
    at_least("vcobuf", "swing_high_mv", 200, "mV"),
    between("vcobuf", "duty_pct", 45, 55, "%"),
    between("vcobuf", "duty_low_pct", 45, 55, "%"),
    between("vcobuf", "duty_high_pct", 45, 55, "%"),
    *[check for case, share in LINE_CASES for check in (
        within("vcobuf", f"line_{case}_pct", share, 5, "%"),
        at_least("vcobuf", f"swing_{case}_mv", 200, "mV"),
        between("vcobuf", f"duty_{case}_pct", 45, 55, "%"),
    )],
    exactly("qdiv", "f_in_min_ok", 1),
    exactly("qdiv", "f_in_max_ok", 1),
    between("qdiv", "i_q_skew_deg", -1, 1, "deg"),
    at_least("qdiv", "swing_mv", 200, "mV"),
    *[check for case, share in LINE_CASES for check in (
        within("qdiv", f"line_{case}_pct", share, 5, "%"),
        exactly("qdiv", f"divides_{case}_ok", 1),
        between("qdiv", f"i_q_skew_{case}_deg", -1, 1, "deg"),
        at_least("qdiv", f"swing_{case}_mv", 200, "mV"),
    )],
    *[check for case in QBUF_CASES for check in qbuf_checks(case)],
    exactly("div16", "div_ratio", 16),
    exactly("div16", "div_ratio_2g6", 16),
    exactly("div16", "fmax_ghz_ok", 1),
    exactly("div16", "reset_ok", 1),
    at_most("presc", "count_error", 1, "counts"),
    # the whole clock path from the oscillator's own start, without mismatch
    at_most("quad", "spacing_error_deg", 1, "deg"),
    *[between("quad", f"duty_{phase}_pct", 45, 55, "%") for phase in ("ck0", "ck90", "ck180", "ck270")],
    at_most("vco", "fmin_ghz", 4.68, "GHz"),
    at_least("vco", "fmax_ghz", 4.92, "GHz"),
]


def header(crossing: Crossing) -> str:
    models = ngspice.kit_models() / "models"
    transistor, passive = crossing.process, crossing.passives

    # Pair the HBT corner with the passives and the diodes with the transistors, as signoff does
    lines = [
        f"* crossing {crossing.name}: {crossing.describe()}",
        f".lib {models}/cornerMOSlv.lib mos_{transistor}",
        f".lib {models}/cornerMOShv.lib mos_{transistor}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{transistor}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 reltol=1e-3",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:g}",
        f".param coil_q={crossing.coil_q:g}",
    ]
    return "\n".join(lines) + "\n"


def cell_includes() -> str:
    netlists = sorted((ROOT / "build" / "netlists").glob("qpll_*.spice"))
    missing = {f"qpll_{block}" for block in BLOCKS + ["vco"]} - {path.stem for path in netlists}
    if missing:
        raise ngspice.SimulationError(f"no netlist for {', '.join(sorted(missing))}; run make netlists")

    # Include every cell, since a bench may load its block with the next one
    paths = netlists + [ROOT / name for name in CELL_FILES]
    return "".join(f".include {path}\n" for path in paths)


def printed_figures(block: str, crossing: Crossing, folder: Path) -> dict[str, float]:
    figures = {}
    for deck in BLOCK_DECKS.get(block, [block]):
        log = folder / crossing.name / deck / f"{deck}.log"
        figures.update(ngspice.figures(log.read_text()) if log.exists() else {})
    return figures


def run_block(block: str, crossing: Crossing, folder: Path, cells: str) -> dict[str, float]:
    figures = {}
    for name in BLOCK_DECKS.get(block, [block]):
        deck = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()

        # Keep the title line first
        text = "\n".join([deck[0], header(crossing) + cells] + deck[1:]) + "\n"
        output = ngspice.run(text, folder / crossing.name / name, name)
        figures.update(ngspice.figures(output))
    return figures


# The quad bench's window moved past the long start of its preset, which has settled by 12 ns, and widened to
# eight ck0 cycles since this run is one run a crossing
QUAD_WINDOW = {"let start = 4.2n": "let start = 12n", "let span = 1.5n": "let span = 4.2n",
               "let cycles = 2": "let cycles = 8"}


def run_quad(crossing: Crossing, folder: Path, cells: str) -> dict[str, float]:
    """The quad bench without mismatch, started as its preset's long start is, since no preset is written here."""
    deck = quad_preset.DECK.read_text()
    control = deck.split(".control", 1)[1].split(".endc", 1)[0]
    for old, new in QUAD_WINDOW.items():
        if control.count(old) != 1:
            raise ngspice.SimulationError(f"{quad_preset.DECK.name} has no single line '{old}'")
        control = control.replace(old, new)
    circuit = quad_preset.circuit(quad_preset.LONG_START)
    # Without the preset's nodesets the whole chain finds no operating point at slow_cold; a 10 Gohm shunt on every
    # node and a gmin of 0.1 nS find it, as for the whole IP in the loop bench
    options = ".options gmin=1e-10 rshunt=1e10\n"
    text = f"{deck.splitlines()[0]}\n{header(crossing)}{cells}{circuit}{options}.control{control}.endc\n.end\n"
    return ngspice.figures(ngspice.run(text, folder / crossing.name / "quad", "quad"))


def run_vco_point(crossing: Crossing, band: int, vint: float, folder: Path, cells: str) -> float:
    includes = header(crossing) + cells
    result = tuning.run_vco(folder / crossing.name / "vco", includes, band, vint, use_bias_cell=True)
    return result["freq_hz"]


def judge(results: dict, errors: dict) -> list[tuple[Check, str, float | None, str]]:
    """Every check at every crossing as (check, crossing, value, verdict)."""
    verdicts = []
    for check in CHECKS:
        for crossing in CROSSINGS:
            key = (check.block, crossing.name)
            value = results.get(key, {}).get(check.figure)
            if key in errors:
                verdicts.append((check, crossing.name, value, "failed"))
            elif value is None:
                verdicts.append((check, crossing.name, None, "not printed"))
            else:
                verdicts.append((check, crossing.name, value, "pass" if check.holds(value) else "miss"))
    return verdicts


def cell_text(value, verdict) -> str:
    if value is None:
        return f"**{verdict}**"
    text = f"{value:.4g}"
    if verdict == "failed":
        return f"**failed ({text})**"
    return text if verdict == "pass" else f"**{text} miss**"


def failure_notes(block: str) -> list[str]:
    notes = sorted(NOTES.glob(f"crossings-{block}.md")) + sorted(NOTES.glob(f"crossings-{block}-*.md"))
    return [note.read_text().splitlines()[0].lstrip("# ").strip() for note in notes]


def write_report(results: dict, errors: dict, verdicts: list, minutes: float, processes: int) -> None:
    names = [crossing.name for crossing in CROSSINGS]
    lines = [
        "Generated by `make crossings` (benches/crossings.py); edits are overwritten. Every figure is from the schematic netlists built from cells/*.sch.",
        "",
        "# Block benches at the corner crossings",
        "",
        "The corners of the sign-off run pair slow transistors with heat and fast transistors with cold and "
        "high supply. The specification also asks that each block's bench be run once, outside CI, at the "
        "crossings that its ranges allow. This page records that run. Every block deck is run unchanged with "
        "its own corner header, and the oscillator is run with its bias cell at bands 0 and 15 with vint at "
        "0.3 and 0.9 V (vfine at 0.6 V). The vcobuf, qdiv and qbuf benches take their bias from qpll_bias and "
        "their clock from the oscillator's own tank, so at each crossing their cases at 70 and 150 % are taken "
        "from the ibias_cml line that the bias cell gives there. The pumps' benches drive ibias_cp with their "
        "own 10 µA, so the bias cell plays no part in their figures. The noise of vrest is an estimate from "
        "ngspice's small-signal noise analysis of the kit's device noise. The quad run is the quad bench "
        "without mismatch, started as the long start of its preset (a kick into the tank and an unbalanced "
        "divider) and measured over eight ck0 cycles from 12 ns, since its preset is written for the three "
        "sign-off corners only.",
        "",
        "| Crossing | Transistors | Supply | Temperature | Resistors and capacitors | coil_q |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} V | {crossing.temp:g} C | "
                     f"{crossing.passives} | {crossing.coil_q:g} |")
    lines += [
        "",
        f"The run took {minutes:.0f} minutes with {processes} ngspice processes. You repeat it with "
        "`make crossings`, and you find each deck and its log under build/crossings/<crossing>/<block>/.",
        "",
        "## Judged figures",
        "",
        "Each figure is judged against the plain criterion beside it. A bench that fails to simulate, or does "
        "not print a figure, counts as a miss.",
        "",
        "| Block | Figure | Criterion | " + " | ".join(names) + " |",
        "|---|---|---|" + "---|" * len(names),
    ]
    for check in CHECKS:
        row = [cell_text(value, verdict) for c, _, value, verdict in verdicts if c is check]
        lines.append(f"| {check.block} | {check.figure} | {check.rule} | " + " | ".join(row) + " |")

    # List the figures without a criterion, leaving out the plain-named repeats of a nominal case
    judged = {(check.block, check.figure) for check in CHECKS}
    recorded = []
    for block in REPORT_BLOCKS:
        figures = []
        for crossing in CROSSINGS:
            figures += [name for name in results.get((block, crossing.name), {}) if name not in figures]
        repeats = {name for name in figures if f"{name}_bias100" in figures}
        recorded += [(block, name) for name in figures if (block, name) not in judged and name not in repeats]
    lines += [
        "",
        "## Recorded figures",
        "",
        "These figures are recorded without a criterion (power is bounded at typical only).",
        "",
        "| Block | Figure | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for block, name in recorded:
        row = []
        for crossing in CROSSINGS:
            value = results.get((block, crossing.name), {}).get(name)
            text = "" if value is None else f"{value:.4g}"
            failed = (block, crossing.name) in errors
            row.append(("failed" + (f" ({text})" if text else "")) if failed else text)
        lines.append(f"| {block} | {name} | " + " | ".join(row) + " |")

    # List the misses, one line for each block and crossing, and the block's failure notes
    lines += ["", "## Misses", "", "The failure notes named under each block's misses give their causes.", ""]
    misses = [v for v in verdicts if v[3] != "pass"]
    if not misses:
        lines.append("Every judged figure holds at every crossing.")
    for block in REPORT_BLOCKS:
        if not any(check.block == block for check, _, _, _ in misses):
            continue
        for crossing in CROSSINGS:
            key = (block, crossing.name)
            found = [(check, value, verdict) for check, name, value, verdict in misses
                     if check.block == block and name == crossing.name]
            if not found:
                continue
            if key in errors:
                printed = "it printed no figures" if not results.get(key) else "the figures it printed are kept"
                lines.append(f"- {block} at {crossing.name}: the run counts as failed ({errors[key]}), "
                             f"and {printed}.")
                continue
            parts = [f"{check.figure} {'not printed' if value is None else f'{value:.4g}'} ({check.rule})"
                     for check, value, verdict in found]
            lines.append(f"- {block} at {crossing.name}: " + ", ".join(parts) + ".")
        titles = failure_notes(block)
        if titles:
            lines.append(f"- Failure notes of {block}: " + ", ".join(f'"{title}"' for title in titles) + ".")
        else:
            lines.append(f"- No failure note covers {block} at the crossings yet.")
    REPORT.write_text("\n".join(lines) + "\n")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--processes", type=int, default=PROCESSES, help="ngspice runs at a time")
    processes = parser.parse_args().processes
    folder = ROOT / "build" / "crossings"
    cells = cell_includes()
    results: dict[tuple[str, str], dict[str, float]] = {}
    errors: dict[tuple[str, str], str] = {}
    vco_points: dict[str, dict[tuple[int, float], float]] = {crossing.name: {} for crossing in CROSSINGS}
    start = time.monotonic()

    # Queue the oscillator points and the long benches first
    jobs = [("quad", crossing, None) for crossing in CROSSINGS]
    for crossing in CROSSINGS:
        jobs += [("vco", crossing, point) for point in VCO_POINTS]
    for block in ["bias", "qbuf", "presc", "qdiv", "vcobuf", "div16", "cp_prop", "cp_int",
                  "vwin", "pfd", "refbuf", "filter"]:
        jobs += [(block, crossing, None) for crossing in CROSSINGS]

    def work(job):
        block, crossing, point = job
        began = time.monotonic()
        if block == "vco":
            return job, run_vco_point(crossing, *point, folder, cells), time.monotonic() - began
        if block == "quad":
            return job, run_quad(crossing, folder, cells), time.monotonic() - began
        return job, run_block(block, crossing, folder, cells), time.monotonic() - began

    # Run everything, two processes at a time unless asked for more
    with ThreadPoolExecutor(processes) as pool:
        futures = {pool.submit(work, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            block, crossing, point = futures[future]
            label = f"{block} at {crossing.name}" + (f" band {point[0]} vint {point[1]:g} V" if point else "")
            try:
                _, value, seconds = future.result()
            except Exception as error:  # noqa: BLE001
                # Keep what a failed deck printed, for the record
                reason = str(error).splitlines()[0] if str(error) else type(error).__name__
                reason = reason.replace(str(folder) + "/", "")
                errors[(block, crossing.name)] = reason if block != "vco" else f"{label}: {reason}"
                if block != "vco":
                    results[(block, crossing.name)] = printed_figures(block, crossing, folder)
                print(f"[{done}/{len(jobs)}] {label}: failed: {reason}", flush=True)
                continue
            if block == "vco":
                vco_points[crossing.name][point] = value
                print(f"[{done}/{len(jobs)}] {label}: {value / 1e9:.4f} GHz ({seconds:.0f} s)", flush=True)
            else:
                results[(block, crossing.name)] = value
                print(f"[{done}/{len(jobs)}] {label}: {len(value)} figures ({seconds:.0f} s)", flush=True)

    # Reduce the oscillator points to the lowest and highest frequency
    for crossing in CROSSINGS:
        points = vco_points[crossing.name]
        figures = {f"b{band}_vint{vint:g}_ghz".replace(".", "p"): hz / 1e9 for (band, vint), hz in points.items()}
        if len(points) == len(VCO_POINTS):
            figures["fmin_ghz"] = min(points.values()) / 1e9
            figures["fmax_ghz"] = max(points.values()) / 1e9
        results[("vco", crossing.name)] = figures

    minutes = (time.monotonic() - start) / 60
    verdicts = judge(results, errors)
    write_report(results, errors, verdicts, minutes, processes)

    misses = [v for v in verdicts if v[3] != "pass"]
    print(f"{len(misses)} misses of {len(verdicts)} judged figures, {len(errors)} failed runs; "
          f"written to {REPORT.relative_to(ROOT)}", flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
