#!/usr/bin/env python3
"""qpll loop at one corner"""

import json
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qpll import lockfig, ngspice, tuning  # noqa: E402
from qpll.model import blocks, cold_start, device_noise, jitter, linear, step  # noqa: E402
from qpll.model import fit as model_fit  # noqa: E402

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 32
PTRIM = 20
COLD_STOP_US = 60.0

# settling run
SETTLE_LAG_S = 120e-12
SETTLE_STOP_S = 0.8e-6
SETTLE_STEP = "10p"
FIT_VINT = (0.3, 0.45, 0.6, 0.75, 0.9)
FIT_VFINE = (0.4, 0.5, 0.6, 0.7, 0.8)

# ten-cycle runs of the whole transistor deck. The tank swings fully within 4 ns of its kick, but vvar and the
# tail gate keep pulling its frequency down for tens of nanoseconds, so it is measured late, just before the
# divider's release, to match the runs that follow
RELEASE_S = 20e-9
TUNE_FROM_S = 12e-9
LOCK_TOLERANCE_HZ = 1e6
TEN_CYCLE_OFFSET_S = 40e-12
TEN_CYCLE_EDGES = 11
FULL_LAG_S = 125e-12
FULL_STOP_S = 0.8e-6
MAX_STEP = "4p"
OP_FALLBACK = "gmin=1e-10 rshunt=1e9"

# The fallbacks that a run of this bench has needed at its corner. Once a run has needed one, the later runs of
# the same deck start with it instead of failing first: at slow each failed attempt took several CPU minutes,
# on the bench's longest path. Runs that never needed one are run as before.
NEEDED = {"op_shunt": False, "held": False}


def keep_failed(folder: Path, name: str) -> None:
    """Keep a failed attempt's log beside the retry, which writes the run's own log again, so that its CPU
    still counts in the bench's table."""
    log = folder / f"{name}.log"
    if log.is_file():
        count = len(list(folder.glob(f"{name}.failed*.log")))
        log.rename(folder / f"{name}.failed{count + 1}.log")


def run_with_fallback(kind: str, deck: str, fallback: str, folder: Path, name: str, failures: tuple[str, ...],
                      what: str) -> None:
    """Run a deck, or its fallback when the deck fails with one of the given errors or an earlier run of
    this bench needed that fallback."""
    if not NEEDED[kind]:
        try:
            ngspice.run(deck, folder, name)
            return
        except ngspice.SimulationError as error:
            if not any(failure in str(error) for failure in failures):
                raise
            print(f"{what}, after a failed attempt", flush=True)
            keep_failed(folder, name)
            NEEDED[kind] = True
    else:
        print(f"{what}, as an earlier run of this bench needed", flush=True)
    ngspice.run(fallback, folder, name)


TOP = ngspice.ROOT / "spice" / "qpll_top.spice"
TOP_PORTS = ("vdd 0 ref_in band0 band1 band2 band3 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 "
             "pump_en int_preset cal_up cal_dn div_rst pd fast_start mon_en mon_clr "
             "ck0 ck90 ck180 ck270 vint_low vint_high cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ref_clk fb_clk")
WAVES = ["v(ref_clk)", "v(fb_clk)", "v(xtop.vint)", "v(xtop.vfine)", "v(xtop.tank_p)", "v(xtop.tank_n)"]
SETTLE_WAVES = ["v(ref_clk)", "v(fb_clk)", "v(vint)", "v(vfine)", "v(vrest)"]
PUMPS = {"xcpint": ("qpll_cp_int", "vint"), "xcpprop": ("qpll_cp_prop", "vfine")}
# The spacing loops' integrators have no DC feedback, so the operating point would leave their outputs at a rail.
# They are started at mid, where they rest within a few degrees, and move by well under a millivolt in a run.
LOOP_CONTROLS = ("xtop.dly90", "xtop.dly180", "xtop.dly270")
PLOT_VARIABLE = "QPLL_PLOT_TO"
FULL_VARIABLE = "QPLL_LOCK_FULL"
FIT_VARIABLE = "QPLL_FIT_TO"


def corner_vdd() -> float:
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise ngspice.SimulationError("SIGNOFF_VDD is not set; run this bench through signoff")
    return float(value)


def control_sources(band: int, pumps_on: float | None = 0.0) -> str:
    """Preset codes and controls from the logic, each through 1 kohm, with pump_en raised at pumps_on
    (never when it is None)."""
    codes = {f"band{bit}": band >> bit & 1 for bit in range(4)}
    codes.update({f"ptrim{bit}": PTRIM >> bit & 1 for bit in range(5)})
    codes.update(int_preset=0, cal_up=0, cal_dn=0, pd=0, fast_start=0, mon_en=0, mon_clr=0)
    lines = [f"v{name} {name}_src 0 {{{'vdd' if level else 0}}}\nr{name} {name}_src {name} 1k"
             for name, level in codes.items()]
    if pumps_on is None:
        lines.append("vpump_en pump_en_src 0 0")
    elif pumps_on <= 0:
        lines.append("vpump_en pump_en_src 0 {vdd}")
    else:
        lines.append(f"vpump_en pump_en_src 0 pwl(0 0 {pumps_on:.6e} 0 {pumps_on + 50e-12:.6e} {{vdd}})")
    lines.append("rpump_en pump_en_src pump_en 1k")
    return "\n".join(lines)


def cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Block figures for the behavioural parts

def bias_point(folder: Path, includes: str) -> dict[str, float]:
    """vrest and vvar of qpll_bias at this corner, loaded as in the IP."""
    deck = f"""* qpll_bias operating point
{includes}
vdd_top vdd 0 {{vdd}}
{tuning.bias_lines(True, 1.0, 50e-6)}
.options {blocks.CONVERGENCE}
.control
op
echo "vrest_v = $&v(vrest)"
echo "vvar_v = $&v(vvar)"
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, folder / "bias", "bias"))
    if "vrest_v" not in found:
        raise ngspice.SimulationError("the bias point run printed no vrest")
    return found


def varactor_charge(folder: Path, includes: str, band: int, vvar: float) -> dict[str, np.ndarray]:
    """Capacitance on vfine and on vint against their voltage, from 1 MHz AC runs of qpll_vco.

    vvar comes from a source at the bias cell's own value, because the AC runs only need the
    varactors' bias and the bias cell's operating point needs gmin stepping at some points.
    """
    points = np.round(np.arange(0.3, 0.91, 0.1), 2)
    bits = "\n".join(f"vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(4))
    table = {"volts": points}
    for net, other in (("vfine", "vint"), ("vint", "vfine")):
        sweep = "\n".join(f"alter v{net} dc = {value}\nop\nac lin 1 1meg 1meg\n"
                          f"let c = -imag(i(v{net})) / (2 * pi * 1e6) * 1e15\n"
                          f"echo \"c_{index}_ff = $&c\"" for index, value in enumerate(points))
        deck = f"""* capacitance of the varactors on {net}
{includes}
vdd_top vdd 0 {{vdd}}
xvco vdd 0 vint vfine vvar band0 band1 band2 band3 ibias_vco tank_p tank_n qpll_vco
xcoil tank_p tank_n 0 qpll_coil
{tuning.bias_lines(False, vvar, 50e-6)}{bits}
v{net} {net} 0 dc 0.6 ac 1
v{other} {other} 0 dc 0.6
.control
{sweep}
.endc
.end
"""
        found = ngspice.figures(ngspice.run(deck, folder / "varactor", f"varactor_{net}"))
        missing = [index for index in range(points.size) if f"c_{index}_ff" not in found]
        if missing:
            raise ngspice.SimulationError(f"the {net} capacitance run printed {points.size - len(missing)} "
                                          f"of {points.size} points")
        table[net] = np.array([found[f"c_{index}_ff"] for index in range(points.size)])
        print(f"capacitance on {net}: " + ", ".join(f"{c:.0f}" for c in table[net]) + " fF at "
              + ", ".join(f"{v:.1f}" for v in points) + " V", flush=True)
    return table


def oscillator_table(folder: Path, includes: str) -> tuple[list[float], int, dict[tuple[float, float], float]]:
    """Every band's centre, the band nearest the target and its tuning points, from runs of the oscillator
    with qpll_bias."""
    centres = blocks.band_centres(folder, includes)
    band = int(np.argmin([abs(value - tuning.TARGET_HZ) for value in centres]))
    table = {(tuning.VINT_MID, tuning.VFINE_REST): centres[band]}

    def frequency(vint: float, vfine: float) -> float:
        name = f"vco_b{band}_i{vint:.3f}_f{vfine:.3f}".replace(".", "p")
        point = tuning.run_vco(folder, includes, band, vint, vfine, use_bias_cell=True, name=name)
        print(f"vco band {band} vint {vint:.2f} V vfine {vfine:.2f} V: {point['freq_hz'] / 1e9:.4f} GHz",
              flush=True)
        return point["freq_hz"]

    # tuning points of the lock band
    points = [(v, tuning.VFINE_REST) for v in FIT_VINT] + [(tuning.VINT_MID, v) for v in FIT_VFINE]
    points = [point for point in dict.fromkeys(points) if point not in table]
    with ThreadPoolExecutor(max_workers=blocks.BAND_THREADS) as pool:
        jobs = {point: pool.submit(frequency, *point) for point in points}
        table.update({point: job.result() for point, job in jobs.items()})
    return centres, band, table


def polynomial_text(coefficients, variable: str) -> str:
    """A numpy polynomial (highest power first) as a Horner expression."""
    text = f"{coefficients[0]:.9e}"
    for value in coefficients[1:]:
        text = f"({text})*{variable}+({value:.9e})"
    return text


def cubic_through_zero(offsets, changes) -> np.ndarray:
    """Least-squares cubic with no constant term, highest power first."""
    offsets = np.asarray(offsets, dtype=float)
    terms = np.column_stack([offsets ** 3, offsets ** 2, offsets])
    coefficients = np.linalg.lstsq(terms, np.asarray(changes, dtype=float), rcond=None)[0]
    return np.append(coefficients, 0.0)


def oscillator_fit(table: dict[tuple[float, float], float]) -> dict:
    """f(vint, vfine) as a cubic in each control voltage about the middle point.

    Both cubics pass through the middle point, so the sum gives the measured frequency there and the
    model, which adds the two changes to the band centre, runs on the same curve.
    """
    middle = table[tuning.VINT_MID, tuning.VFINE_REST]
    integral = cubic_through_zero([v - tuning.VINT_MID for v in FIT_VINT],
                                  [table[v, tuning.VFINE_REST] - middle for v in FIT_VINT])
    fine = cubic_through_zero([v - tuning.VFINE_REST for v in FIT_VFINE],
                              [table[tuning.VINT_MID, v] - middle for v in FIT_VFINE])
    residual = max([abs(np.polyval(integral, v - tuning.VINT_MID) + middle - table[v, tuning.VFINE_REST])
                    for v in FIT_VINT] + [abs(np.polyval(fine, v - tuning.VFINE_REST) + middle
                                              - table[tuning.VINT_MID, v]) for v in FIT_VFINE])
    return {"middle": middle, "integral": integral, "fine": fine, "residual_hz": residual}


def fitted_frequency(fit: dict, vint: float, vfine: float) -> float:
    return (fit["middle"] + np.polyval(fit["integral"], vint - tuning.VINT_MID)
            + np.polyval(fit["fine"], vfine - tuning.VFINE_REST))


def fitted_lock_voltage(fit: dict, vfine: float) -> float:
    """vint that gives the target at this vfine on the fitted curve, between the two tuning points around it.

    Where the cubic turns over above the varactor's steep part (ss at -40 C) it can cross the target twice, so
    the rising crossing nearest the middle of vint is taken.
    """
    misses = [fitted_frequency(fit, v, vfine) - tuning.TARGET_HZ for v in FIT_VINT]
    rising = [index for index in range(len(FIT_VINT) - 1) if misses[index] <= 0 < misses[index + 1]]
    if not rising:
        raise ValueError(f"the fitted curve does not rise through {tuning.TARGET_HZ / 1e9:.3f} GHz between "
                         f"{FIT_VINT[0]} and {FIT_VINT[-1]} V")
    index = min(rising, key=lambda i: abs(FIT_VINT[i] + FIT_VINT[i + 1] - 2 * tuning.VINT_MID))
    return float(brentq(lambda v: fitted_frequency(fit, v, vfine) - tuning.TARGET_HZ,
                        FIT_VINT[index], FIT_VINT[index + 1], xtol=1e-6))


def settling_deck(includes: str, band: int, fit: dict, charge: dict, vint: float, vdd: float,
                  delays: dict[str, float]) -> str:
    """Transistor PFD, pumps, filter, bias and window comparator around a behavioural oscillator."""
    f0 = DIVIDE * REFERENCE_HZ
    # Hold each polynomial inside its fitted range, because Newton's first iterations try voltages at
    # which a cubic overflows
    vi = f"(min(max(v(vint),{FIT_VINT[0] - 0.05}),{FIT_VINT[-1] + 0.05})-{tuning.VINT_MID})"
    vf = f"(min(max(v(vfine),{FIT_VFINE[0] - 0.05}),{FIT_VFINE[-1] + 0.05})-{tuning.VFINE_REST})"
    frequency = (f"{fit['middle']:.9e}+{polynomial_text(fit['integral'], vi)}"
                 f"+{polynomial_text(fit['fine'], vf)}")

    # charge of each varactor from the integral of a cubic fit of its capacitance
    charges = {}
    for net in ("vfine", "vint"):
        capacitance = np.polyfit(charge["volts"], charge[net] * 1e-15, 3)
        charges[net] = polynomial_text(np.polyint(capacitance), f"min(max(v({net}),0.3),0.9)")

    # the reference edge reaches ref_clk after the source's edge and the buffer's delay
    first_ref = 2e-9
    first_fb = first_ref + delays["reference_s"] + SETTLE_LAG_S
    return f"""* qpll settling run, band {band}, vint {vint:.4f} V
{includes}
vdd_top vdd 0 {{vdd}}

* bias, reference buffer, detector, pumps, filter and window comparator in transistors
xbias vdd 0 pd fast_start ibias_cp ibias_vco ibias_cml vrest vmid vvar vwin_lo vwin_hi qpll_bias
xrefbuf vdd 0 ref_in ref_clk qpll_refbuf
xpfd vdd 0 ref_clk fb_clk up upb dn dnb qpll_pfd
xcpprop vdd 0 up upb dn dnb pump_en cal_up cal_dn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ibias_cp vfine qpll_cp_prop
xcpint vdd 0 up upb dn dnb pump_en int_preset vmid ibias_cp vint qpll_cp_int
xfilter vdd 0 vfine vint vrest qpll_filter
xvwin vdd 0 vint vwin_lo vwin_hi ibias_cp vint_low vint_high qpll_vwin
{blocks.bias_receivers()}
* wire loads as in the top level
cwref ref_clk 0 50f
cwfb fb_clk 0 50f
cwup up 0 20f
cwupb upb 0 20f
cwdn dn 0 20f
cwdnb dnb 0 20f
cwfine vfine 0 40f
cwint vint 0 40f
cwrest vrest 0 60f
cwmid vmid 0 60f
cwlow vint_low 0 40f
cwhigh vint_high 0 40f

* reference through 50 ohm with 50 ps edges
vref ref_src 0 pulse(0 {{vdd}} {first_ref - 25e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.9e})
rref ref_src ref_in 50

* preset codes and controls
{control_sources(band)}

* varactor charge on the control nets, from AC runs of qpll_vco
cvar_fine vfine 0 q='{charges["vfine"]}'
cvar_int vint 0 q='{charges["vint"]}'

* advance of the divided edge in ns from the oscillator phase, on the fitted tuning of band {band}
bosc 0 lead i=({frequency}-{f0:.9e})/{f0:.9e}
clead lead 0 1n
rlead lead 0 1e15

* divider chain delay of {delays["divider_s"] * 1e12:.1f} ps
elead lead_in 0 lead 0 1
tdiv lead_in 0 lead_late 0 z0=50 td={delays["divider_s"]:.6e}
rlate lead_late 0 50

* divided clock with about 40 ps edges from the divider's output stage
bfb fb_src 0 v={vdd / 2:.4f}*(1+tanh(50*sin(2*pi*({REFERENCE_HZ:.6e}*(time-{first_fb:.6e})+v(lead_late)*1e-9*{REFERENCE_HZ:.6e}))))
rfb fb_src fb_clk 300

.ic v(vint)={vint:.5f} v(lead)=0
.options method=trap
.control
save {" ".join(SETTLE_WAVES)}
tran {SETTLE_STEP} {SETTLE_STOP_S:.4e} 0 {SETTLE_STEP}
set wr_singlescale
set wr_vecnames
wrdata settle.txt {" ".join(SETTLE_WAVES)}
.endc
.end
"""


def settling_run(folder: Path, includes: str, vdd: float, band: int, fit: dict, charge: dict, vint: float,
                 delays: dict[str, float]) -> dict:
    started = time.time()
    run_folder = folder / "settle"
    ngspice.run(settling_deck(includes, band, fit, charge, vint, vdd, delays), run_folder, "settle")
    print(f"settling run: {SETTLE_STOP_S * 1e6:.2f} us in {time.time() - started:.0f} s", flush=True)
    waves = lockfig.read_wrdata(run_folder / "settle.txt", SETTLE_WAVES)
    found = lockfig.lock_figures(waves["time"], waves["v(ref_clk)"], waves["v(fb_clk)"], vdd)
    found["waves"] = waves
    return found


# Whole transistor deck

def pump_probes(netlist: Path) -> dict[str, list[tuple[str, int]]]:
    """Channel-current probes of every transistor of each pump with a channel end on its output net,
    with the sign that turns the channel current into current onto the net."""
    probes: dict[str, list[tuple[str, int]]] = {}
    cell, lines = None, netlist.read_text().lower().splitlines()
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        elif cell and words and words[0].startswith("x") and len(words) > 5 and words[5] in (
                "sg13_lv_nmos", "sg13_lv_pmos"):
            for instance, (name, net) in PUMPS.items():
                if cell != name:
                    continue
                # PSP's ids flows from drain to source in an NMOS and from source to drain in a PMOS
                drain, source = words[1], words[3]
                polarity = 1 if words[5] == "sg13_lv_nmos" else -1
                sign = -polarity if drain == net else (polarity if source == net else 0)
                if sign:
                    probes.setdefault(instance, []).append(
                        (f"@n.xtop.{instance}.{words[0]}.n{words[5]}[ids]", sign))
    for instance, (name, net) in PUMPS.items():
        if not probes.get(instance):
            raise ngspice.SimulationError(f"no transistor of {name} in the netlist drives {net}")
    return probes


def reference_latency(folder: Path, includes: str) -> float:
    """Delay from the middle of the reference source's 50 ps edge to ref_clk, loaded as in the IP."""
    deck = f"""* reference path as in the IP
{includes}
vdd_top vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} 1n 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.9e})
rref ref_src ref_in 50
xrefbuf vdd 0 ref_in ref_clk qpll_refbuf
xpfd vdd 0 ref_clk fb_clk up upb dn dnb qpll_pfd
vfb fb_clk 0 0
cwref ref_clk 0 50f
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
.control
tran 1p 4n 0 2p
meas tran crossing when v(ref_clk)={{vdd/2}} rise=1
let latency = crossing - 1.025e-9
echo "latency_s = $&latency"
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, folder / "latency", "latency"))
    if "latency_s" not in found or not 0 < found["latency_s"] < 1e-9:
        raise ngspice.SimulationError(f"the reference latency run gave {found.get('latency_s')}")
    return found["latency_s"]


def loop_deck(includes: str, band: int, vint: float, reference_delay: float, stop: float,
              state: dict[str, float] | None = None, probes: tuple[str, ...] = (),
              pumps_on: float | None = None, guess: dict[str, float] | None = None, held: str | None = None,
              convergence: str = blocks.CONVERGENCE) -> str:
    """The whole IP with preset codes, the divider released at RELEASE_S.

    Without state the deck stops at its operating point and prints every node; a guess (the
    operating point at a nearby vint) is given to ngspice as nodesets. With state it starts from a
    real operating point that ngspice solves from those voltages as nodesets; the nodes under the
    instance path held are given theirs as initial conditions instead.
    """
    if state is None:
        guesses = "".join(f".nodeset v({node})={value:.6e}\n" for node, value in (guess or {}).items()
                          if node not in ("xtop.vint", "xtop.vfine") + LOOP_CONTROLS)
        guesses += "".join(f".nodeset v({node})={{vdd/2}}\n" for node in LOOP_CONTROLS)
        analysis = f"""{guesses}.ic v(xtop.vint)={vint:.4f}
.options {convergence}
.control
op
set width=200
print all > state.txt
.endc"""
    else:
        nodesets = "\n".join(f"{'.ic' if held and node.startswith(held) else '.nodeset'} v({node})={value:.6e}"
                             for node, value in state.items()
                             if node not in ("xtop.vint", "xtop.vfine") + LOOP_CONTROLS)
        nodesets += "".join(f"\n.ic v({node})={{vdd/2}}" for node in LOOP_CONTROLS)
        saved = " ".join(WAVES + list(probes))
        analysis = f"""{nodesets}
.ic v(xtop.vint)={vint:.5f}
.options method=trap {blocks.CONVERGENCE}
.control
save {saved}
tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saved}
.endc"""
    return f"""* qpll whole transistor loop, band {band}, vint {vint:.4f} V
{includes}.include {TOP}

* supply and the IP
vdd_top vdd 0 {{vdd}}
xtop {TOP_PORTS} qpll_top

* reference through 50 ohm with 50 ps edges
vref ref_src 0 pulse(0 {{vdd}} {reference_delay:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.9e})
rref ref_src ref_in 50

* preset codes and controls
{control_sources(band, pumps_on)}

* divider held in reset while the oscillator starts
vdiv_rst div_rst_src 0 pwl(0 {{vdd}} {RELEASE_S:.3e} {{vdd}} {RELEASE_S + 50e-12:.3e} 0)
rdiv_rst div_rst_src div_rst 1k

* Kick the tank once, because the balanced operating point would hold it still
ikick xtop.tank_n xtop.tank_p pulse(0 200u 50p 20p 20p 100p 1)

* Kick the divider ring once the clock has grown, because a noiseless simulation never leaves its balanced state
ikick_div xtop.i_n xtop.i_p pulse(0 500u 2n 20p 20p 100p 1)

{analysis}
.end
"""


def operating_point(folder: Path, includes: str, band: int, vint: float,
                    guess: dict[str, float] | None = None, name: str = "op") -> dict[str, float]:
    """Every node voltage of the whole IP, the divider in reset and the reference low.

    A guess, the operating point at a nearby vint, starts the solution there: at tt the whole IP's
    operating point at vint 0.578 V does not converge from ngspice's own start.
    """
    # At slow, with div16's output stage at the reference buffer's size, Newton diverges from ngspice's own
    # start (the qbuf chain's nodes go to NaN) and every stepping fails, while a 1 Gohm shunt converges. Each
    # shunt still draws at most 1.2 nA, and the transients solve again from these voltages with 10 Gohm.
    run_with_fallback("op_shunt", loop_deck(includes, band, vint, 1e-6, 1e-9, guess=guess),
                      loop_deck(includes, band, vint, 1e-6, 1e-9, guess=guess, convergence=OP_FALLBACK),
                      folder / name, name, ("operating point could not",),
                      f"{name} run: solving the operating point with 1 Gohm shunts")
    state = {}
    for line in (folder / name / "state.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and not words[0].startswith("@"):
            state[words[0]] = float(words[2])
    if "xtop.vrest" not in state or len(state) < 100:
        raise ngspice.SimulationError(f"the operating point run gave {len(state)} node voltages")
    return state


def whole_run(folder: Path, name: str, includes: str, band: int, vint: float, reference_delay: float,
              stop: float, state: dict[str, float], probes: tuple[str, ...] = (),
              pumps_on: float | None = None) -> dict:
    started = time.time()
    # At slow the qbuf chain's inverters, all biased at their thresholds, leave Newton no way back to the
    # operating point from nodesets alone, so that chain is held at the operating point run's voltages while
    # the rest is solved. Holding every node instead starts the oscillator from the operating point run's
    # unsettled bias lines (vvar 0.83 V against 1.02 V at slow).
    run_with_fallback("held", loop_deck(includes, band, vint, reference_delay, stop, state, probes, pumps_on),
                      loop_deck(includes, band, vint, reference_delay, stop, state, probes, pumps_on,
                                held="xtop.xqbuf."),
                      folder / name, name, ("initial timepoint", "operating point could not"),
                      f"{name} run: holding xtop.xqbuf at the operating point run's voltages")
    print(f"{name} run: {stop * 1e9:.1f} ns in {time.time() - started:.0f} s", flush=True)
    return lockfig.read_wrdata(folder / name / "waves.txt", WAVES + list(probes))


def start_run(folder: Path, name: str, includes: str, band: int, vint: float, vdd: float,
              state: dict[str, float]) -> tuple[float, float]:
    """Oscillator frequency before the divider's release and the second feedback edge after it, with
    the reference held back and the pumps off."""
    waves = whole_run(folder, name, includes, band, vint, 1e-6, RELEASE_S + 3e-9 + 1.1 * PERIOD, state)
    times = waves["time"]
    frequency = frequency_before_release(waves)
    fb_edges = lockfig.rising_edges(times, waves["v(fb_clk)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    if fb_edges.size < 2:
        raise ngspice.SimulationError(f"{name} run: {fb_edges.size} feedback edges after the divider's release")
    print(f"{name} run: vint {vint:.4f} V gives {frequency / 1e9:.5f} GHz in the IP, feedback edges "
          f"{fb_edges[0] * 1e9:.4f} and {fb_edges[1] * 1e9:.4f} ns", flush=True)
    return frequency, float(fb_edges[1])


def in_lock_start(folder: Path, includes: str, band: int, vint: float, vdd: float, ki: float) -> dict:
    """Operating point, vint preset and second feedback edge of a start in lock.

    The oscillator inside the whole IP runs a few MHz away from the one the tuning runs see, so the
    vint preset is moved once by the measured offset over Ki and the operating point is solved again
    there. The first feedback edge after the release comes early (the divider starts from its reset
    state), so the runs judge from the second one on, and the pumps are switched on half a period
    before it. The tank's phase at that edge has run since the kick at the oscillator's frequency, so
    the edge of the moved start is the start run's, scaled by the ratio of the measured frequency to
    the target. In CI run Q that scaling gave the edges of a second start run at the moved vint within
    1.5, 0.1 and 1.3 ps at tt, slow and fast, and the runs that follow measure the frequency left
    themselves (frequency_before_release).
    """
    state = operating_point(folder, includes, band, vint)
    frequency, second_fb = start_run(folder, "start", includes, band, vint, vdd, state)
    fitted_offset = frequency - tuning.TARGET_HZ
    moved = abs(fitted_offset) > LOCK_TOLERANCE_HZ
    if moved:
        vint -= fitted_offset / ki
        state = operating_point(folder, includes, band, vint, guess=state, name="op_moved")
        second_fb *= frequency / tuning.TARGET_HZ
        print(f"moved start: vint {vint:.4f} V, second feedback edge expected at {second_fb * 1e9:.4f} ns",
              flush=True)
    return {"state": state, "vint": vint, "second_fb": second_fb, "fitted_offset_hz": fitted_offset,
            "moved": moved}


def frequency_before_release(waves: dict) -> float:
    """The oscillator's frequency in a whole-IP run from TUNE_FROM_S to the divider's release, where the
    reference has not yet started and the pumps are off."""
    times = waves["time"]
    window = (times > TUNE_FROM_S) & (times < RELEASE_S)
    differential = waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"]
    return tuning.frequency(times[window], differential[window])


def offset_run(folder: Path, name: str, includes: str, band: int, start: dict, latency: float, lag: float,
               stop: float, probes: tuple[str, ...] = ()) -> dict:
    """A run whose reference edges come every period with the one before the second feedback edge
    lag ahead of it at ref_clk."""
    reference_delay = start["second_fb"] - lag - latency - 25e-12 - PERIOD
    return whole_run(folder, name, includes, band, start["vint"], reference_delay, stop, start["state"], probes,
                     pumps_on=start["second_fb"] - PERIOD / 2)


def ten_cycle_figures(waves: dict, vdd: float, probes: dict[str, list[tuple[str, int]]], first: float) -> dict:
    """Tank cycles in every feedback period and each pump's net charge in every reference cycle, from
    the reference edge near first on."""
    times = waves["time"]
    ref_edges = lockfig.rising_edges(times, waves["v(ref_clk)"], vdd / 2)
    fb_edges = lockfig.rising_edges(times, waves["v(fb_clk)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > first - PERIOD / 2]
    ref_edges = ref_edges[(ref_edges > first - PERIOD / 2) & (ref_edges < times[-1] - PERIOD / 2)]
    ref_edges = ref_edges[:TEN_CYCLE_EDGES]
    if ref_edges.size < TEN_CYCLE_EDGES:
        raise lockfig.LockFigureError(f"only {ref_edges.size} reference edges in the ten-cycle run")
    errors = lockfig.pair_errors(ref_edges, fb_edges)
    periods = fb_edges[fb_edges <= ref_edges[-1] + PERIOD / 2]
    counts = lockfig.tank_cycles(times, waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"], periods)
    wrong = set()
    charges = {}
    for instance, devices in probes.items():
        current = sum(sign * waves[probe] for probe, sign in devices)
        charges[instance] = lockfig.pump_charges(ref_edges, times, current)
        wrong.update(int(k) for k in lockfig.wrong_sign_cycles(errors, charges[instance]))
    return {"errors_ps": errors, "counts": counts, "wrong": sorted(wrong), "charges": charges}


def ten_cycle_zero_charge(ten: dict, instance: str) -> float:
    """A pump's net charge at zero error, interpolated between the cycles of both runs nearest zero on
    either side."""
    errors = np.concatenate([ten[name]["errors_ps"] for name in ("lag", "lead")])
    charges = np.concatenate([ten[name]["charges"][instance] for name in ("lag", "lead")])
    below, above = errors < 0, errors > 0
    if not below.any() or not above.any():
        raise lockfig.LockFigureError(f"no ten-cycle error on both sides of zero for {instance}")
    low = np.flatnonzero(below)[np.argmax(errors[below])]
    high = np.flatnonzero(above)[np.argmin(errors[above])]
    return float(np.interp(0.0, [errors[low], errors[high]], [charges[low], charges[high]]))


def ten_cycle_static_offset(ten: dict) -> float:
    """The whole IP's static phase offset: the error at which the integral pump's net charge crosses zero,
    interpolated between the cycles of both runs nearest the crossing on either side."""
    errors = np.concatenate([ten[name]["errors_ps"] for name in ("lag", "lead")])
    charges = np.concatenate([ten[name]["charges"]["xcpint"] for name in ("lag", "lead")])
    below, above = charges < 0, charges > 0
    if not below.any() or not above.any():
        raise lockfig.LockFigureError("the integral pump's net charge does not change sign in the ten-cycle runs")
    low = np.flatnonzero(below)[np.argmax(charges[below])]
    high = np.flatnonzero(above)[np.argmin(charges[above])]
    return float(np.interp(0.0, [charges[low], charges[high]], [errors[low], errors[high]]))


def ten_cycle_runs(folder: Path, includes: str, vdd: float, band: int, vint: float, ki: float,
                   latency: float) -> dict:
    start = in_lock_start(folder, includes, band, vint, vdd, ki)
    probes = pump_probes(Path(os.environ["SIGNOFF_NETLIST"]))
    saved = tuple(probe for devices in probes.values() for probe, _ in devices)
    stop = start["second_fb"] + (TEN_CYCLE_EDGES - 0.4) * PERIOD
    results = {"start": start}
    offsets = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(offset_run, folder, name, includes, band, start, latency, lag, stop, saved)
                for name, lag in (("lag", TEN_CYCLE_OFFSET_S), ("lead", -TEN_CYCLE_OFFSET_S))}
        for name, job in jobs.items():
            waves = job.result()
            found = ten_cycle_figures(waves, vdd, probes, start["second_fb"])
            results[name] = found
            offsets.append(frequency_before_release(waves) - tuning.TARGET_HZ)
            print(f"{name}: {offsets[-1] / 1e6:+.3f} MHz from the target before the release", flush=True)
            charges = "; ".join(f"{instance} " + np.array2string(values * 1e15, precision=2)
                                for instance, values in found["charges"].items())
            print(f"{name}: errors {np.array2string(found['errors_ps'], precision=1)} ps, tank cycles "
                  f"{found['counts'].tolist()}, net charge (fC) {charges}, wrong-sign cycles {found['wrong']}",
                  flush=True)
    # Both runs are the same circuit until the reference starts after the release, so their offsets agree
    start["offset_hz"] = float(np.mean(offsets))
    return results


def lock_full(folder: Path, includes: str, vdd: float, band: int, vint: float, ki: float,
              latency: float) -> None:
    """The whole deck's lock from 125 ps of error, its figures and its plot."""
    start = in_lock_start(folder, includes, band, vint, vdd, ki)
    before = cpu_seconds()
    waves = offset_run(folder, "full", includes, band, start, latency, FULL_LAG_S, FULL_STOP_S)
    judged = waves["time"] > start["second_fb"] - PERIOD / 2
    found = lockfig.lock_figures(waves["time"][judged], waves["v(ref_clk)"][judged], waves["v(fb_clk)"][judged], vdd)
    plot = folder / "lock_transient.png"
    lockfig.plot_lock(plot, waves["time"], waves["v(xtop.vint)"], waves["v(xtop.vfine)"],
                      found["edge_times"], found["errors_ps"],
                      f"qpll whole transistor loop, {os.environ.get('SIGNOFF_CORNER', '?')}, band {band} (schematic)")
    target = os.environ.get(PLOT_VARIABLE)
    if target:
        shutil.copyfile(plot, ngspice.ROOT / target)
    print(f"full_phase_error_ps = {found['phase_error_ps']:.3f}")
    print(f"full_initial_error_ps = {found['initial_error_ps']:.3f}")
    print(f"full_cpu_s = {cpu_seconds() - before:.1f}")


def corner_temperature_includes(folder: Path, temp_c: float) -> str:
    """The corner's includes with its temperature replaced."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    lines = [line for line in header if not line.lower().startswith(".temp")]
    if len(lines) != len(header) - 1:
        raise ngspice.SimulationError("the corner header holds no single .temp line")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines + [f".temp {temp_c:g}"]) + "\n")
    return f".include {path}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def lock_point(folder: Path, includes: str, band: int | None = None, centres: list[float] | None = None) -> dict:
    """The lock band's tuning fit, the bias point and the lock vint at one corner and temperature.

    Without a band the oscillator is run in every band and the band nearest the target is fitted. With a
    band (a case whose codes are held) only that band is run, and the other bands' centres are moved by
    its measured ratio, which the model only uses if it leaves that band.
    """
    held = band is not None
    if not held:
        centres, band, table = oscillator_table(folder / "vco", includes)
    else:
        table = held_band_table(folder / "vco", includes, band)
        ratio = table[tuning.VINT_MID, tuning.VFINE_REST] / centres[band]
        centres = [value * ratio for value in centres]
    oscillator = oscillator_fit(table)
    bias = bias_point(folder, includes)
    try:
        vint = fitted_lock_voltage(oscillator, bias["vrest_v"])
    except ValueError:
        # A held band that no longer reaches the target is fitted at the end of vint it rests on
        if not held:
            raise
        reach = [fitted_frequency(oscillator, v, bias["vrest_v"]) for v in FIT_VINT]
        vint = FIT_VINT[0] if min(reach) > tuning.TARGET_HZ else FIT_VINT[-1]
        print(f"band {band} spans {min(reach) / 1e9:.4f} to {max(reach) / 1e9:.4f} GHz, short of the target; "
              f"its pumps are fitted at vint {vint} V", flush=True)
    print(f"lock band {band}, vint {vint:.4f} V at vrest {bias['vrest_v']:.4f} V, fit residual "
          f"{oscillator['residual_hz'] / 1e6:.2f} MHz", flush=True)
    return {"centres": centres, "band": band, "table": table, "oscillator": oscillator, "bias": bias, "vint": vint}


def block_fit(folder: Path, includes: str, vdd: float, temp_c: float, band: int | None = None,
              centres: list[float] | None = None, point: dict | None = None) -> dict:
    """The loop model's fit from block runs at one corner and temperature, from its lock point (run here
    unless given)."""
    point = point or lock_point(folder, includes, band, centres)
    centres, band, table = point["centres"], point["band"], point["table"]
    oscillator, bias, vint = point["oscillator"], point["bias"], point["vint"]

    # detector, pumps, filter, bias and dividers side by side
    with ThreadPoolExecutor(max_workers=blocks.BAND_THREADS) as pool:
        jobs = {
            "latency": pool.submit(lambda: point.get("latency") or reference_latency(folder, includes)),
            "settle": pool.submit(blocks.bias_settle_s, folder / "blocks", includes),
            "filter": pool.submit(blocks.filter_fit, folder / "blocks", includes),
            "zout": pool.submit(blocks.rest_output_ohm, folder / "blocks", includes),
            "charge": pool.submit(varactor_charge, folder, includes, band, bias["vvar_v"]),
            "pumps": pool.submit(blocks.pump_fit, folder / "pumps", includes, bias["vrest_v"], vint),
        }
        found = {name: job.result() for name, job in jobs.items()}
    pumps, charge = found["pumps"], found["charge"]
    print(f"reference latency {found['latency'] * 1e12:.1f} ps, div16 delay {pumps['divider_delay_s'] * 1e12:.1f} ps, "
          f"vrest buffer {found['zout']:.1f} ohm at 1 MHz", flush=True)

    fit = {
        "generated_by": "benches/loop.py (make fits) from block runs of the schematic netlists",
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        "source": "schematic",
        "temp_c": temp_c,
        "vdd_v": vdd,
        "reference_hz": REFERENCE_HZ,
        "divide": DIVIDE,
        "oscillator": {
            "band_centre_hz": [float(value) for value in centres],
            "fit_band": band,
            "vint_mid_v": tuning.VINT_MID,
            "vfine_rest_v": tuning.VFINE_REST,
            "integral_hz": [float(value) for value in oscillator["integral"]],
            "fine_hz": [float(value) for value in oscillator["fine"]],
            "vint_range_v": [FIT_VINT[0], FIT_VINT[-1]],
            "vfine_range_v": [FIT_VFINE[0], FIT_VFINE[-1]],
        },
        "pumps": {key: pumps[key] for key in ("prop_bit_up_a", "prop_bit_dn_a", "int_up_a", "int_dn_a",
                                              "charge_error_s", "prop_charge_c", "int_charge_c")},
        "pfd": {"reset_pulse_s": pumps["reset_pulse_s"]},
        "delays": {"reference_s": found["latency"], "divider_s": pumps["divider_delay_s"]},
        "filter": {
            "r_ohm": found["filter"]["r_ohm"],
            "cp_f": found["filter"]["cp_f"],
            "c_f": found["filter"]["c_f"],
            "fine_varactor": {"volts": charge["volts"].tolist(), "farad": (charge["vfine"] * 1e-15).tolist()},
            "int_varactor": {"volts": charge["volts"].tolist(), "farad": (charge["vint"] * 1e-15).tolist()},
            "rest_v": bias["vrest_v"],
            "rest_out_ohm": found["zout"],
            "mid_v": pumps["bias"]["vmid_v"],
            "preset_ohm": pumps["preset_ohm"],
        },
        "window": {"low_v": pumps["bias"]["vwin_lo_v"], "high_v": pumps["bias"]["vwin_hi_v"]},
        "bias": {"settle_s": found["settle"]},
        "noise": [],
    }
    return {"fit": fit, "table": table, "oscillator": oscillator, "vint": vint, "charge": charge,
            "bias": bias, "latency": found["latency"]}


def held_band_table(folder: Path, includes: str, band: int) -> dict[tuple[float, float], float]:
    """Tuning points of one band."""
    def frequency(vint: float, vfine: float) -> float:
        name = f"vco_b{band}_i{vint:.3f}_f{vfine:.3f}".replace(".", "p")
        return tuning.run_vco(folder, includes, band, vint, vfine, use_bias_cell=True, name=name)["freq_hz"]

    points = list(dict.fromkeys([(v, tuning.VFINE_REST) for v in FIT_VINT] + [(tuning.VINT_MID, v) for v in FIT_VFINE]))
    with ThreadPoolExecutor(max_workers=blocks.BAND_THREADS) as pool:
        jobs = {point: pool.submit(frequency, *point) for point in points}
        return {point: job.result() for point, job in jobs.items()}


def write_fit(folder: Path, fit: dict, name: str = "fit.json") -> Path:
    path = folder / name
    path.write_text(json.dumps(fit, indent=1) + "\n")
    return path


def loop_bench(folder: Path, includes: str, vdd: float) -> int:
    """Block fits, the settling run, the ten-cycle runs and the model on the settling run's step."""
    point = lock_point(folder, includes)
    oscillator, vint, bias, band = point["oscillator"], point["vint"], point["bias"], point["band"]
    kp = float(np.polyval(np.polyder(oscillator["fine"]), bias["vrest_v"] - tuning.VFINE_REST))
    ki = float(np.polyval(np.polyder(oscillator["integral"]), vint - tuning.VINT_MID))
    print(f"Kp {kp / 1e6:.0f} MHz/V, Ki {ki / 1e6:.0f} MHz/V", flush=True)
    latency = point["latency"] = reference_latency(folder, includes)

    if os.environ.get(FULL_VARIABLE):
        lock_full(folder, includes, vdd, band, vint, ki, latency)
        return 0

    # Start the ten-cycle runs, the bench's longest path, from the lock point, while the other blocks are
    # fitted and the settling run follows
    with ThreadPoolExecutor(max_workers=2) as pool:
        ten_job = pool.submit(ten_cycle_runs, folder, includes, vdd, band, vint, ki, latency)
        corner = block_fit(folder, includes, vdd, corner_temperature(), point=point)
        fit, charge = corner["fit"], corner["charge"]
        delays = fit["delays"]
        fit_path = write_fit(folder, fit)
        settle = settling_run(folder, includes, vdd, band, oscillator, charge, vint,
                              {"reference_s": delays["reference_s"], "divider_s": delays["divider_s"]})
        ten = ten_job.result()

    waves = settle["waves"]
    lockfig.plot_lock(folder / "settle.png", waves["time"], waves["v(vint)"], waves["v(vfine)"],
                      settle["edge_times"], settle["errors_ps"],
                      f"qpll settling run, {os.environ.get('SIGNOFF_CORNER', '?')}, band {band} (schematic)")
    print("settling run errors (ps): " + np.array2string(settle["errors_ps"], precision=1), flush=True)

    # model on the same step
    model = model_fit.load(fit_path)
    run_errors = np.asarray(settle["errors_ps"]) * 1e-12
    model_errors = step.phase_step(model, band, PTRIM, vint, bias["vrest_v"], run_errors[0], run_errors.size)
    print("model errors (ps): " + np.array2string(np.asarray(model_errors) * 1e12, precision=1), flush=True)
    agreement = step.step_error_pct(model_errors, run_errors)

    # settling run
    print(f"phase_error_ps = {settle['phase_error_ps']:.3f}")
    print(f"initial_error_ps = {settle['initial_error_ps']:.3f}")
    print(f"step_error_pct = {agreement:.2f}")
    print(f"kp_mhz_per_v = {kp / 1e6:.1f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.1f}")
    print(f"lock_band = {band}")
    print(f"vint_lock_v = {vint:.4f}")

    # ten-cycle runs, lead and lag together
    print(f"lock_count = {sum(int(np.count_nonzero(ten[n]['counts'] != DIVIDE)) for n in ('lead', 'lag'))}")
    print(f"lock_sign = {sum(len(ten[n]['wrong']) for n in ('lead', 'lag'))}")
    print(f"ten_cycle_lag_first_ps = {ten['lag']['errors_ps'][0]:.3f}")
    print(f"ten_cycle_lead_first_ps = {ten['lead']['errors_ps'][0]:.3f}")
    print(f"ten_cycle_fit_offset_mhz = {ten['start']['fitted_offset_hz'] / 1e6:.3f}")
    print(f"ten_cycle_start_offset_mhz = {ten['start']['offset_hz'] / 1e6:.3f}")

    # charge at zero error, pump fit against the ten-cycle runs
    zero = fit["pumps"]["charge_error_s"].index(0.0)
    print(f"pump_fit_prop_zero_fc = {fit['pumps']['prop_charge_c'][zero] * 1e15:.3f}")
    print(f"pump_fit_int_zero_fc = {fit['pumps']['int_charge_c'][zero] * 1e15:.3f}")
    print(f"ten_cycle_prop_zero_fc = {ten_cycle_zero_charge(ten, 'xcpprop') * 1e15:.3f}")
    print(f"ten_cycle_int_zero_fc = {ten_cycle_zero_charge(ten, 'xcpint') * 1e15:.3f}")
    integral = fit["pumps"]["int_charge_c"]
    print(f"pump_fit_static_offset_ps = {np.interp(0.0, integral, fit['pumps']['charge_error_s']) * 1e12:.3f}")
    print(f"ten_cycle_static_offset_ps = {ten_cycle_static_offset(ten):.3f}")

    # The model against the whole transistor deck, from each ten-cycle run's first error. The IP's oscillator
    # starts within LOCK_TOLERANCE_HZ of the target, and the model starts off its own lock voltage by the offset
    # left, so that both drift alike before the pumps act.
    ten_model_pct = {}
    model_vint = vint + ten["start"]["offset_hz"] / ki
    print(f"ten-cycle model start: vint {model_vint:.5f} V for {ten['start']['offset_hz'] / 1e6:.3f} MHz of offset",
          flush=True)
    for name in ("lag", "lead"):
        ten_errors = np.asarray(ten[name]["errors_ps"]) * 1e-12
        ten_model = step.phase_step(model, band, PTRIM, model_vint, bias["vrest_v"], ten_errors[0],
                                    ten_errors.size)
        print(f"model errors from the {name} run's first error (ps): "
              + np.array2string(np.asarray(ten_model) * 1e12, precision=1), flush=True)
        ten_model_pct[name] = step.step_error_pct(ten_model, ten_errors)
    print(f"ten_cycle_model_lag_pct = {ten_model_pct['lag']:.2f}")
    print(f"ten_cycle_model_lead_pct = {ten_model_pct['lead']:.2f}")
    print(f"ten_cycle_model_error_pct = {max(ten_model_pct.values()):.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def held_loop(fit, band: int, code: int) -> tuple[linear.Loop, bool]:
    """The loop at held codes, with vint clamped to its range where the band can no longer reach the target."""
    try:
        return linear.loop_after_trim(fit, band, code), True
    except model_fit.TuningError:
        reach = [fit.frequency_hz(band, v, fit.filter.rest_v) for v in FIT_VINT]
        vint = FIT_VINT[0] if min(reach) > fit.target_hz else FIT_VINT[-1]
        loop = linear.loop_after_trim(fit, band, code, vint=vint)
        return loop, False


def model_bench(folder: Path, includes: str, vdd: float) -> int:
    """Block fits, device noise, the controller's cold start around the model, and the loop after trim.

    The case with the codes held at the other end of the temperature range is the drift_held bench's.
    """
    temp = corner_temperature()
    point = lock_point(folder, includes)
    band = point["band"]

    # Fit the blocks and run the noise sources side by side from the lock point
    with ThreadPoolExecutor(max_workers=2) as pool:
        fitting = pool.submit(block_fit, folder, includes, vdd, temp, point=point)
        noise = pool.submit(device_noise.noise_sources, folder / "noise", includes, band, point["vint"],
                            point["bias"]["vrest_v"], temp,
                            lambda: fitting.result()["fit"]["pfd"]["reset_pulse_s"], PTRIM)
        corner = fitting.result()
        fit = corner["fit"]
        fit["noise"] = noise.result()
    fit_path = write_fit(folder, fit)
    model = model_fit.load(fit_path)
    target = os.environ.get(FIT_VARIABLE)
    if target:
        shutil.copyfile(fit_path, ngspice.ROOT / target)

    # cold start of qpll_ctrl around the model
    start = cold_start.run(fit_path, folder / "cold_start")
    if start["cal_error"] or not start["locked"]:
        raise ngspice.SimulationError(f"the cold start ended with cal_error {start['cal_error']}, locked "
                                      f"{start['locked']}")
    chosen, code = start["band"], start["ptrim"]
    if chosen != band:
        print(f"note: the controller chose band {chosen}, the fits are of band {band}; the model scales them",
              flush=True)

    # loop after trim and its noise
    loop = linear.loop_after_trim(model, chosen, code)
    budget = jitter.jitter(model, chosen, code)
    plot = folder / "phase_noise.png"
    jitter.plot_phase_noise(plot, budget, os.environ.get("SIGNOFF_CORNER", "?"))
    target = os.environ.get(PLOT_VARIABLE)
    if target:
        shutil.copyfile(plot, ngspice.ROOT / target)
    for share in budget.shares:
        print(f"jitter from {share.name}: {share.rms_s * 1e12:.3f} ps rms ({share.variance_pct:.1f} % of the variance)",
              flush=True)

    # bandwidth of the trim codes either side, and of the pumps' static currents at the chosen code
    neighbours = {name: linear.loop_after_trim(model, chosen, other).unity_gain_hz()
                  for name, other in (("below", code - 1), ("above", code + 1)) if 1 <= other <= 31}
    static = linear.loop_after_trim(model, chosen, code, static=True)
    gain_ratio = model.pump_gain_a("prop", code) / static.prop_current_a

    print("estimates from simulated sensitivities and device noise (model)")
    print(f"pm_deg = {loop.phase_margin_deg():.2f}")
    print(f"bw_mhz = {loop.unity_gain_hz() / 1e6:.4f}")
    for name, value in neighbours.items():
        print(f"bw_code_{name}_mhz = {value / 1e6:.4f}")
    print(f"bw_static_mhz = {static.unity_gain_hz() / 1e6:.4f}")
    print(f"int_up_ua = {fit['pumps']['int_up_a'] * 1e6:.2f}")
    print(f"int_dn_ua = {fit['pumps']['int_dn_a'] * 1e6:.2f}")
    print(f"prop_gain_ratio = {gain_ratio:.4f}")
    print(f"closed_loop_3db_mhz = {loop.closed_loop_3db_hz() / 1e6:.4f}")
    print(f"jitter_ps = {budget.total_s * 1e12:.4f}")
    print(f"lock_us = {start['lock_us']:.3f}")
    print(f"cal_band = {chosen}")
    print(f"trim_code = {code}")
    print(f"cold_start_cpu_s = {start['cpu_s']:.1f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def cold_bench(folder: Path, includes: str, vdd: float) -> int:
    """The controller's cold start around the model fitted at this corner and temperature, the oscillator
    silent until the bias has settled after pd release (pd released 20 us after the supply ramp, the least rst_n
    low time), run on past the lock limit so that a late lock is timed."""
    fit = block_fit(folder, includes, vdd, corner_temperature())["fit"]
    start = cold_start.run(write_fit(folder, fit), folder / "cold_start", stop_us=COLD_STOP_US, require_lock=False)
    print(f"bias_settle_us = {fit['bias']['settle_s'] * 1e6:.3f}")
    print(f"cal_error = {int(start['cal_error'])}")
    if start["lock_us"] is None:
        print(f"# locked never rose within {COLD_STOP_US:g} us, so lock_us is not printed")
    else:
        print(f"lock_us = {start['lock_us']:.3f}")
        print(f"cal_band = {start['band']}")
        print(f"trim_code = {start['ptrim']}")
    print(f"locked_at_stop = {int(start['locked'])}")
    print(f"lock_losses = {start['lock_losses']}")
    print(f"cold_start_cpu_s = {start['cpu_s']:.1f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def corner_temperature() -> float:
    value = os.environ.get("SIGNOFF_TEMP")
    if not value:
        raise ngspice.SimulationError("SIGNOFF_TEMP is not set; run this bench through signoff")
    return float(value)


def main() -> int:
    folder = ngspice.work_folder()
    includes = ngspice.signoff_includes()
    vdd = corner_vdd()
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode == "loop":
        return loop_bench(folder, includes, vdd)
    if mode == "model":
        return model_bench(folder, includes, vdd)
    if mode == "cold":
        return cold_bench(folder, includes, vdd)
    raise ValueError(f"unknown mode {mode}; give model, loop or cold")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, lockfig.LockFigureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
