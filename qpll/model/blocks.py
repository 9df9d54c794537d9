"""Block runs behind the loop model's fit"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from qpll import ngspice, tuning

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
NOMINAL_CODE = 20
CHARGE_ERRORS_S = (-150e-12, -60e-12, -20e-12, 0.0, 20e-12, 60e-12, 150e-12)

# Stepped pump runs: cycles at zero error while the divider starts, cycles at each error of the table and the
# last of them measured. The lagging errors and the leading ones (with zero) go to two runs side by side. In the
# runs of three cycles a step of CI run N, at tt, slow and fast and at ss, 1.14 V and -40 C, the second cycle of
# every step gave each pump's charge within 2.5 % (0.03 fC where it is under 1 fC) of the mean of the second
# and third, which still drift by as much from one cycle to the next, so two cycles a step are run and the
# second is measured.
STEPPED_ERRORS_S = {"lead": CHARGE_ERRORS_S[:4], "lag": CHARGE_ERRORS_S[4:]}
START_CYCLES = 3
STEP_CYCLES = 2
MEASURED_CYCLES = 1
PRESET_STEP_V = 0.05
# Tuning points and block runs side by side. Eight keep every core busy where a bench runs nearly alone, as the
# planted fault on the phase margin does after the spec check; beside the other benches they only share the cores.
BAND_THREADS = 8

# Operating points with qpll_bias, and the whole IP, converge quickly only with a 10 Gohm shunt on every node
# and a gmin of 0.1 nS; each draws at most 0.1 nA, against the microamperes measured here
CONVERGENCE = "gmin=1e-10 rshunt=1e10"


def bias_receivers() -> str:
    """The CML blocks' input diodes on ibias_cml and the wire of each bias line; the tail gate on ibias_vco
    draws no current."""
    return """xcml0 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml1 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml2 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
cwicml ibias_cml 0 80f
cwivco ibias_vco 0 80f
cwvar vvar 0 60f
"""


def static_controls(levels: dict[str, int]) -> str:
    """Logic levels on control inputs, each through 1 kohm."""
    return "\n".join(f"v{name} {name}_src 0 {{{'vdd' if level else 0}}}\nr{name} {name}_src {name} 1k"
                     for name, level in levels.items())


# Band centres

def band_centres(folder: Path, includes: str) -> list[float]:
    """Frequency of every band at the middle of vint with vfine at rest, from runs of qpll_vco with qpll_bias."""
    def centre(band: int) -> float:
        point = tuning.run_vco(folder, includes, band, tuning.VINT_MID, tuning.VFINE_REST, use_bias_cell=True)
        print(f"band {band:2d} centre: {point['freq_hz'] / 1e9:.4f} GHz", flush=True)
        return point["freq_hz"]

    with ThreadPoolExecutor(max_workers=BAND_THREADS) as pool:
        centres = list(pool.map(centre, range(tuning.BANDS)))
    if np.any(np.diff(centres) <= 0):
        raise ngspice.SimulationError("band centres do not rise with the band code: "
                                      + ", ".join(f"{value / 1e9:.4f}" for value in centres))
    return centres


# Pumps, detector and preset switch

TOP = ngspice.ROOT / "spice" / "qpll_top.spice"
DETECTOR_WIRES = ("ref_clk", "fb_clk", "fb_tap", "up", "upb", "dn", "dnb", "vint_low", "vint_high")
TAP_PERIOD = PERIOD / 16
TAP_START_S = 0.2e-9
DIVIDER_RELEASE_S = TAP_START_S + 2.5 * TAP_PERIOD + 20e-12
TIMING_CYCLES = 4
PIN_ERROR_TOLERANCE_S = 0.5e-12


def top_wire_loads(nets) -> str:
    """The top level's estimated wire capacitors on the given nets."""
    loads = {}
    for line in TOP.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw") and words[2] == "vss":
            loads[words[1]] = f"{words[0]} {words[1]} 0 {words[3]}"
    missing = [net for net in nets if net not in loads]
    if missing:
        raise ngspice.SimulationError(f"{TOP.name} gives no wire load on " + ", ".join(missing))
    return "\n".join(loads[net] for net in nets)


def pump_deck(includes: str, vfine: float, vint: float, controls: dict[str, int], clocks: str,
              analysis: str) -> str:
    """Transistor bias, detector with its drivers, both pumps and the window comparator, vfine and vint held
    by sources."""
    return f"""* qpll pumps with their bias and detector
{includes}
vdd_top vdd 0 {{vdd}}
xbias vdd 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias
xrefbuf vdd 0 ref_in ref_clk qpll_refbuf
xdiv16 vdd 0 fb_tap div_rst fb_clk qpll_div16
xpfd vdd 0 ref_clk fb_clk up upb dn dnb qpll_pfd
xcpprop vdd 0 up upb dn dnb pump_en cal_up cal_dn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ibias_cp vfine qpll_cp_prop
xcpint vdd 0 up upb dn dnb pump_en int_preset vmid ibias_cp vint qpll_cp_int
xvwin vdd 0 vint vwin_lo vwin_hi ibias_cp vint_low vint_high qpll_vwin
{bias_receivers()}
* wire loads as in the top level
{top_wire_loads(DETECTOR_WIRES)}

* control nets held by sources, each current read through a zero-volt source
vprobe_fine vfine fine_hold 0
vhold_fine fine_hold 0 {vfine:.5f}
vprobe_int vint int_hold 0
vhold_int int_hold 0 {vint:.5f}

* codes and controls
{static_controls(controls)}

* reference into qpll_refbuf, and div16 clocked from the tap
{clocks}
{analysis}
.end
"""


def clock_source(reference_first: float | None, divider_running: bool) -> str:
    """The reference through 50 ohm with 50 ps edges, first rising at reference_first (held low when None),
    and the tap into div16 (see divider_source), as the whole IP's decks drive them."""
    if reference_first is None:
        reference = "vref ref_src 0 0"
    else:
        reference = (f"vref ref_src 0 pulse(0 {{vdd}} {reference_first:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} "
                     f"{PERIOD:.9e})")
    return f"{reference}\nrref ref_src ref_in 50\n{divider_source(divider_running)}"


def divider_source(running: bool) -> str:
    """The 2.4 GHz tap through 100 ohm with 30 ps edges into div16, released from reset after two tap cycles
    (held in reset, fb_clk low, when not running)."""
    if running:
        tap = (f"vtap tap_src 0 pulse(0 {{vdd}} {TAP_START_S:.3e} 30p 30p {TAP_PERIOD / 2 - 30e-12:.6e} "
               f"{TAP_PERIOD:.6e})")
        reset = (f"vdiv_rst div_rst_src 0 pwl(0 {{vdd}} {DIVIDER_RELEASE_S:.6e} {{vdd}} "
                 f"{DIVIDER_RELEASE_S + 50e-12:.6e} 0)")
    else:
        tap, reset = "vtap tap_src 0 0", "vdiv_rst div_rst_src 0 {vdd}"
    return f"""{tap}
rtap tap_src fb_tap 100
{reset}
rdiv_rst div_rst_src div_rst 1k"""


def pump_controls(code: int, **levels: int) -> dict[str, int]:
    controls = {f"ptrim{bit}": code >> bit & 1 for bit in range(5)}
    controls.update(pd=0, fast_start=0, pump_en=0, int_preset=0, cal_up=0, cal_dn=0)
    controls.update(levels)
    return controls


STATIC_FIGURES = (("prop_a", "i(vprobe_fine)"), ("int_a", "i(vprobe_int)"), ("vrest_v", "v(vrest)"),
                  ("vmid_v", "v(vmid)"), ("vvar_v", "v(vvar)"), ("vwin_lo_v", "v(vwin_lo)"),
                  ("vwin_hi_v", "v(vwin_hi)"))


def static_cases() -> dict[str, dict[str, int]]:
    """Every proportional unit forced up and down by the calibration inputs, and the preset switch."""
    cases = {f"bit{bit}_{direction}": pump_controls(1 << bit, **{f"cal_{direction}": 1})
             for bit in range(5) for direction in ("up", "dn")}
    cases["preset"] = pump_controls(NOMINAL_CODE, int_preset=1)
    return cases


def static_currents(folder: Path, includes: str, vfine: float, vint: float) -> dict[str, dict[str, float]]:
    """Pump output currents and bias voltages at the operating point of each static case, detector inputs
    low, from one run that alters the controls between operating points. The preset case holds vint
    PRESET_STEP_V above the lock point so that the switch carries a current."""
    cases = static_cases()
    steps = ["op", "let vsupply = v(vdd)", "set vs = $&vsupply"]
    for name, controls in cases.items():
        steps += [f"alter v{control} dc = {'$vs' if level else 0}" for control, level in controls.items()]
        steps.append(f"alter vhold_int dc = {vint + (PRESET_STEP_V if name == 'preset' else 0):.5f}")
        steps.append("op")
        steps += [f'echo "{name}.{figure} = $&{vector}"' for figure, vector in STATIC_FIGURES]
    analysis = f".options {CONVERGENCE}\n.control\n" + "\n".join(steps) + "\n.endc"
    output = ngspice.run(pump_deck(includes, vfine, vint, pump_controls(NOMINAL_CODE), clock_source(None, False),
                                   analysis), folder / "static", "static")
    found = ngspice.figures(output)
    table = {name: {figure: found.get(f"{name}.{figure}") for figure, _ in STATIC_FIGURES} for name in cases}
    missing = [f"{name}.{figure}" for name, values in table.items() for figure, value in values.items()
               if value is None]
    if missing:
        raise ngspice.SimulationError("the static run printed no " + ", ".join(missing[:4]))
    return table


def detector_edges(folder: Path, includes: str) -> dict[str, float]:
    """Edges at the detector's pins with the reference source's first edge at zero, and div16's delay, from
    qpll_refbuf, qpll_div16 and qpll_pfd on the top level's wire loads. The pumps are left out: they load
    only the detector's outputs, and the stepped run checks the pin errors that these edges aim at."""
    stop = PERIOD * TIMING_CYCLES
    deck = f"""* detector edges from its drivers
{includes}
vdd_top vdd 0 {{vdd}}
xrefbuf vdd 0 ref_in ref_clk qpll_refbuf
xdiv16 vdd 0 fb_tap div_rst fb_clk qpll_div16
xpfd vdd 0 ref_clk fb_clk up upb dn dnb qpll_pfd
{top_wire_loads(("ref_clk", "fb_clk", "fb_tap", "up", "upb", "dn", "dnb"))}
{clock_source(0.0, True)}
.options method=trap {CONVERGENCE}
.control
tran 5p {stop:.6e} 0 5p
meas tran ref_edge when v(ref_clk)={{vdd/2}} rise=last
meas tran fb_edge when v(fb_clk)={{vdd/2}} rise=last
meas tran fb_before when v(fb_clk)={{vdd/2}} rise={TIMING_CYCLES - 1}
meas tran tap_first when v(fb_tap)={{vdd/2}} rise=1 td={DIVIDER_RELEASE_S:.6e}
meas tran fb_first when v(fb_clk)={{vdd/2}} rise=1 td={DIVIDER_RELEASE_S:.6e}
let fb_period = fb_edge - fb_before
let divider_delay = fb_first - tap_first
echo "ref_edge_s = $&ref_edge"
echo "fb_edge_s = $&fb_edge"
echo "fb_period_s = $&fb_period"
echo "divider_delay_s = $&divider_delay"
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, folder / "edges", "edges"))
    for key in ("ref_edge_s", "fb_edge_s", "fb_period_s", "divider_delay_s"):
        if key not in found:
            raise ngspice.SimulationError(f"edges run: printed no {key}")
    if abs(found["fb_period_s"] - PERIOD) > 1e-12:
        raise ngspice.SimulationError(f"edges run: div16 gives a period of {found['fb_period_s'] * 1e9:.4f} ns")
    if not 0 < found["divider_delay_s"] < PERIOD / 2:
        raise ngspice.SimulationError(f"edges run: div16 delay {found['divider_delay_s'] * 1e12:.1f} ps")
    return found


def error_schedule(errors) -> list[float]:
    """The phase error aimed at in each reference cycle of a stepped run: zero while the divider starts,
    then each of the errors for STEP_CYCLES cycles."""
    return [0.0] * START_CYCLES + [error for error in errors for _ in range(STEP_CYCLES)]


def stepped_reference(edges: dict[str, float], schedule: list[float]) -> str:
    """The reference through 50 ohm with 50 ps edges, each rising edge placed so that the feedback edge of
    its cycle follows it at the detector's pins by that cycle's error."""
    latency = edges["ref_edge_s"] % PERIOD
    first = (edges["fb_edge_s"] - latency) % PERIOD
    points = ["0 0"]
    for cycle, error in enumerate(schedule):
        rise = first + cycle * PERIOD - error
        # An edge at the very start would fall before the source's first point; the divider is in reset then
        if rise < 20e-12:
            continue
        points += [f"{rise:.6e} 0", f"{rise + 50e-12:.6e} {{vdd}}", f"{rise + PERIOD / 2:.6e} {{vdd}}",
                   f"{rise + PERIOD / 2 + 50e-12:.6e} 0"]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "vref ref_src 0 pwl(" + "\n+ ".join(rows) + ")\nrref ref_src ref_in 50"


STEPPED_WAVES = ["v(ref_clk)", "v(fb_clk)", "v(up)", "i(vprobe_fine)", "i(vprobe_int)"]


def stepped_run(folder: Path, name: str, includes: str, vfine: float, vint: float, edges: dict[str, float],
                errors) -> dict:
    """Each pump's net charge, the pin error and the up pulse in every reference cycle of one transient
    whose error steps through the errors given, pumps enabled at the nominal code."""
    schedule = error_schedule(errors)
    clocks = stepped_reference(edges, schedule) + "\n" + divider_source(True)
    # Run 20 ps past the last cycle's window so that the printed stop time never cuts it short
    stop = edges["fb_edge_s"] % PERIOD + (len(schedule) - 0.5) * PERIOD + 20e-12
    saved = " ".join(STEPPED_WAVES)
    analysis = f""".options method=trap {CONVERGENCE}
.control
save {saved}
tran 5p {stop:.6e} 0 5p
set wr_singlescale
set wr_vecnames
wrdata stepped.txt {saved}
.endc"""
    controls = pump_controls(NOMINAL_CODE, pump_en=1)
    ngspice.run(pump_deck(includes, vfine, vint, controls, clocks, analysis), folder / name, name)
    waves = read_columns(folder / name / "stepped.txt", STEPPED_WAVES)
    return cycle_figures(waves, edges["fb_edge_s"] % PERIOD, schedule)


def read_columns(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    header = lines[0].split() if lines else []
    missing = [name for name in ["time"] + names if name not in header]
    if missing:
        raise ngspice.SimulationError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path} is not a table of numbers: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise ngspice.SimulationError(f"{path} has {table.shape} values against {len(header)} columns")
    return {name: table[:, header.index(name)] for name in ["time"] + names}


def crossings(time, signal, threshold: float, rising: bool) -> np.ndarray:
    """Times where a signal crosses a threshold in one direction, linearly interpolated."""
    signal = np.asarray(signal, dtype=float) - threshold
    if not rising:
        signal = -signal
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_figures(waves: dict[str, np.ndarray], fb_first: float, schedule: list[float]) -> dict:
    """Per reference cycle after the zero-error start cycles, from half a period before its feedback edge to half a period
    after: each pump's net charge onto its output, the error at the detector's pins (feedback edge less
    reference edge) and the width of its up pulse."""
    time = waves["time"]
    half = waves["v(fb_clk)"].max() / 2
    ref_rises = crossings(time, waves["v(ref_clk)"], half, True)
    fb_rises = crossings(time, waves["v(fb_clk)"], half, True)
    up_rises = crossings(time, waves["v(up)"], half, True)
    up_falls = crossings(time, waves["v(up)"], half, False)
    result = {name: [] for name in ("error_s", "prop_c", "int_c", "up_width_s")}
    for cycle in range(START_CYCLES, len(schedule)):
        centre = fb_first + cycle * PERIOD
        low, high = centre - PERIOD / 2, centre + PERIOD / 2
        if high > time[-1]:
            raise ngspice.SimulationError(f"the stepped run ends before cycle {cycle} does")
        window = (time >= low) & (time <= high)
        references = ref_rises[(ref_rises > low) & (ref_rises < high)]
        feedbacks = fb_rises[(fb_rises > low) & (fb_rises < high)]
        rises = up_rises[(up_rises > low) & (up_rises < high)]
        falls = up_falls[(up_falls > low) & (up_falls < high)]
        if references.size != 1 or feedbacks.size != 1 or rises.size != 1 or falls.size != 1:
            raise ngspice.SimulationError(f"cycle {cycle} of the stepped run holds {references.size} reference, "
                                          f"{feedbacks.size} feedback and {rises.size} up edges")
        result["error_s"].append(float(feedbacks[0] - references[0]))
        result["prop_c"].append(float(trapezoid(waves["i(vprobe_fine)"][window], time[window])))
        result["int_c"].append(float(trapezoid(waves["i(vprobe_int)"][window], time[window])))
        result["up_width_s"].append(float(falls[0] - rises[0]))
    return {name: np.array(values) for name, values in result.items()}


def pump_fit(folder: Path, includes: str, vfine: float, vint: float) -> dict:
    """Static unit currents of the proportional pump, each pump's charge a cycle against the phase error,
    the reset pulse and the preset switch, at the lock point's control voltages."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        static_job = pool.submit(static_currents, folder, includes, vfine, vint)
        edges = detector_edges(folder, includes)
        stepped_jobs = {name: pool.submit(stepped_run, folder, f"stepped_{name}", includes, vfine, vint, edges,
                                          errors)
                        for name, errors in STEPPED_ERRORS_S.items()}
        static = static_job.result()
        stepped = {name: job.result() for name, job in stepped_jobs.items()}

    # Take each error's last cycles, after the pumps' inner nodes have followed the step
    prop, integral, widths = [], [], []
    for error in CHARGE_ERRORS_S:
        name = next(name for name, errors in STEPPED_ERRORS_S.items() if error in errors)
        cycles = stepped[name]
        schedule = np.array(error_schedule(STEPPED_ERRORS_S[name])[START_CYCLES:])
        chosen = np.flatnonzero(schedule == error)[-MEASURED_CYCLES:]
        aimed = np.abs(cycles["error_s"][chosen] - error)
        if aimed.max() > PIN_ERROR_TOLERANCE_S:
            raise ngspice.SimulationError(f"the cycles for {error * 1e12:.0f} ps of error gave "
                                          + ", ".join(f"{value * 1e12:.2f}" for value in cycles["error_s"][chosen])
                                          + " ps at the detector's pins")
        prop.append(float(cycles["prop_c"][chosen].mean()))
        integral.append(float(cycles["int_c"][chosen].mean()))
        widths.append(float(cycles["up_width_s"][chosen].mean()))
    zero = CHARGE_ERRORS_S.index(0.0)

    bits_up = [static[f"bit{bit}_up"]["prop_a"] for bit in range(5)]
    bits_dn = [-static[f"bit{bit}_dn"]["prop_a"] for bit in range(5)]

    # Static integral currents from the table's ends, for the model to spread the charge over each pulse
    int_up = (integral[-1] - integral[zero]) / CHARGE_ERRORS_S[-1]
    int_dn = (integral[0] - integral[zero]) / CHARGE_ERRORS_S[0]
    preset = static["preset"]
    preset_ohm = (vint + PRESET_STEP_V - preset["vmid_v"]) / -preset["int_a"]
    if not 0 < widths[zero] < PERIOD / 2:
        raise ngspice.SimulationError(f"zero-error cycles: up pulse width {widths[zero]}")
    fit = {
        "prop_bit_up_a": bits_up,
        "prop_bit_dn_a": bits_dn,
        "int_up_a": int_up,
        "int_dn_a": int_dn,
        "charge_error_s": list(CHARGE_ERRORS_S),
        "prop_charge_c": prop,
        "int_charge_c": integral,
        "reset_pulse_s": widths[zero],
        "preset_ohm": preset_ohm,
        "divider_delay_s": edges["divider_delay_s"],
        "bias": {key: static["bit0_up"][key] for key in ("vrest_v", "vmid_v", "vvar_v", "vwin_lo_v", "vwin_hi_v")},
    }
    for name in ("prop_bit_up_a", "prop_bit_dn_a"):
        if min(fit[name]) <= 0:
            raise ngspice.SimulationError(f"{name}: a unit gives no current ({fit[name]})")
    for name in ("int_up_a", "int_dn_a", "preset_ohm"):
        if not fit[name] > 0:
            raise ngspice.SimulationError(f"{name} is {fit[name]}, not positive")
    print("proportional units up (uA): " + ", ".join(f"{value * 1e6:.2f}" for value in bits_up), flush=True)
    print("proportional units down (uA): " + ", ".join(f"{value * 1e6:.2f}" for value in bits_dn), flush=True)
    print("charge a cycle (fC) at errors " + ", ".join(f"{error * 1e12:.0f}" for error in CHARGE_ERRORS_S)
          + " ps: proportional " + ", ".join(f"{charge * 1e15:.2f}" for charge in prop)
          + "; integral " + ", ".join(f"{charge * 1e15:.2f}" for charge in integral), flush=True)
    for name, cycles in stepped.items():
        print(f"stepped run {name}, every cycle: errors (ps) " + np.array2string(cycles["error_s"] * 1e12, precision=2)
              + ", proportional (fC) " + np.array2string(cycles["prop_c"] * 1e15, precision=2)
              + ", integral (fC) " + np.array2string(cycles["int_c"] * 1e15, precision=2), flush=True)
    print(f"integral pump from the table's ends: {int_up * 1e6:.1f} uA up, {int_dn * 1e6:.1f} uA down", flush=True)
    print(f"reset pulse {fit['reset_pulse_s'] * 1e12:.1f} ps; preset switch {preset_ohm:.0f} ohm; div16 delay "
          f"{edges['divider_delay_s'] * 1e12:.1f} ps", flush=True)
    for name, table in (("proportional", prop), ("integral", integral)):
        if np.any(np.diff(table) <= 0):
            raise ngspice.SimulationError(f"the {name} pump's charge does not rise with the error")
    return fit


# Filter

def filter_fit(folder: Path, includes: str) -> dict[str, float]:
    """Resistor, shunt and integral capacitors of qpll_filter, from an operating point and AC admittances."""
    deck = f"""* qpll_filter values
{includes}
vdd_top vdd 0 {{vdd}}
xfilter vdd 0 vfine vint vrest qpll_filter
vfine vfine 0 dc 0.7 ac 1
vint vint 0 dc 0.6 ac 1
vrest vrest 0 dc 0.6
.control
op
let r = 0.1 / -i(vfine)
echo "r_ohm = $&r"
ac lin 1 100meg 100meg
let cp = imag(-i(vfine)) / (2 * pi * 100e6)
echo "cp_f = $&cp"
ac lin 1 1meg 1meg
let c = imag(-i(vint)) / (2 * pi * 1e6)
echo "c_f = $&c"
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, folder / "filter", "filter"))
    for key in ("r_ohm", "cp_f", "c_f"):
        if not found.get(key, 0) > 0:
            raise ngspice.SimulationError(f"filter run: {key} is {found.get(key)}")
    print(f"filter: R {found['r_ohm']:.0f} ohm, Cp {found['cp_f'] * 1e12:.3f} pF, C {found['c_f'] * 1e12:.2f} pF",
          flush=True)
    return found


# Bias

def rest_output_ohm(folder: Path, includes: str) -> float:
    """Output resistance of the vrest buffer at 1 MHz, loaded as in the IP."""
    deck = f"""* qpll_bias vrest output impedance
{includes}
vdd_top vdd 0 {{vdd}}
xbias vdd 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias
{static_controls({"pd": 0, "fast_start": 0})}
xcp0 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp1 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp2 ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1
{bias_receivers()}
cwrest vrest 0 60f
itest 0 vrest dc 0 ac 1
.options {CONVERGENCE}
.control
ac lin 1 1meg 1meg
let z = abs(v(vrest))
echo "rest_out_ohm = $&z"
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, folder / "zout", "zout"))
    if not found.get("rest_out_ohm", 0) > 0:
        raise ngspice.SimulationError(f"vrest output impedance run gave {found.get('rest_out_ohm')}")
    return found["rest_out_ohm"]


POWERUP_RAMP_S = 1e-6
# the least time that rst_n is low with the supply in range (datasheet, Start-up), as in the bias bench
POWERUP_HOLD_S = 20e-6
POWERUP_FAST_S = 1e-6
POWERUP_STOP_S = 60e-6
POWERUP_TOLERANCE_V = 1e-3


def bias_settle_s(folder: Path, includes: str) -> float:
    """Latest settling of qpll_bias's outputs after pd falls, in the bias bench's power-up case: the supply
    ramps over 1 us, pd falls 20 us later, fast_start is driven as qpll_ctrl drives it (low while pd is high,
    high for 1 us from pd's fall), the loads are the bench's, and each output is timed to its last excursion of
    1 mV (1% for the pump current) from its value at 60 us."""
    release = POWERUP_RAMP_S + POWERUP_HOLD_S
    deck = f"""* qpll_bias power-up
{includes}
.include spice/qpll_vco_sizes.spice
vdd_up vdd_up 0 pwl(0 0 {POWERUP_RAMP_S:g} {{vdd}})
vpd pd_src 0 pwl(0 0 {POWERUP_RAMP_S:g} {{vdd}} {release:g} {{vdd}} {release + 50e-12:.6e} 0)
rpd pd_src pd 1k
vfs fs_src 0 pwl(0 0 {release:g} 0 {release + 50e-12:.6e} {{vdd}} {release + POWERUP_FAST_S:g} {{vdd}}
+ {release + POWERUP_FAST_S + 50e-12:.6e} 0)
rfs fs_src fast_start 1k
xbias vdd_up 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias

* the bias bench's loads: pump and CML diodes, the oscillator tail and its diode's replica
vcp ibias_cp cp_load 0
xcp1 cp_load cp_load 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp2 cp_load cp_load 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcp3 cp_load cp_load 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcml1 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml2 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml3 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xtail top ibias_vco vdd_up vdd_up sg13_lv_pmos w='vco_wt' l='vco_lt' ng='vco_ngt'
vtop vdd_up top 0.3
cwire ibias_vco 0 80f
xreplica replica ibias_vco vdd_up vdd_up sg13_lv_pmos w='vco_wd' l='vco_ld' ng='vco_ngd'
ereplica replica 0 ibias_vco 0 1
crest vrest 0 3p
cmid vmid 0 3p
cvar vvar 0 7p

.control
tran 10n {POWERUP_STOP_S:g} 0 10n
let last = length(time) - 1
let late_rest = vecmax((abs(v(vrest) - v(vrest)[last]) gt {POWERUP_TOLERANCE_V:g}) * time)
let late_mid = vecmax((abs(v(vmid) - v(vmid)[last]) gt {POWERUP_TOLERANCE_V:g}) * time)
let late_var = vecmax((abs(v(vvar) - v(vvar)[last]) gt {POWERUP_TOLERANCE_V:g}) * time)
let late_gate = vecmax((abs(v(ibias_vco) - v(ibias_vco)[last]) gt {POWERUP_TOLERANCE_V:g}) * time)
let late_cp = vecmax((abs(i(vcp) - i(vcp)[last]) gt 0.01 * abs(i(vcp)[last])) * time)
let start_cp = i(vcp)[last]
echo "late_rest_s = $&late_rest"
echo "late_mid_s = $&late_mid"
echo "late_var_s = $&late_var"
echo "late_gate_s = $&late_gate"
echo "late_cp_s = $&late_cp"
echo "ibias_cp_a = $&start_cp"
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, folder / "powerup", "powerup"))
    names = ("late_rest_s", "late_mid_s", "late_var_s", "late_gate_s", "late_cp_s")
    missing = [name for name in names + ("ibias_cp_a",) if name not in found]
    if missing:
        raise ngspice.SimulationError("the power-up run printed no " + ", ".join(missing))
    if found["ibias_cp_a"] < 1e-6:
        raise ngspice.SimulationError(f"the bias did not start: ibias_cp {found['ibias_cp_a'] * 1e6:.2f} uA")
    if max(found[name] for name in names) > POWERUP_STOP_S - 5e-6:
        raise ngspice.SimulationError("a bias output still moves in the last 5 us of the power-up run")
    settle = max(found[name] for name in names) - release
    print("bias power-up, settled after pd release (us): " + ", ".join(
        f"{name[5:-2]} {(found[name] - release) * 1e6:.2f}" for name in names), flush=True)
    return settle
