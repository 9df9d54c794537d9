#!/usr/bin/env python3
"""Closed loop in transistors at one corner."""

import os
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qpll import lockfig, ngspice, tuning  # noqa: E402

REFERENCE_HZ = 150e6
PTRIM = 20
BAND_STEP_HZ = 47e6
START_LAG_S = 125e-12
RELEASE_S = 6e-9
STOP_S = 0.8e-6
MAX_STEP = "4p"
PLOT_VARIABLE = "QPLL_PLOT_TO"
TOP = ngspice.ROOT / "spice" / "qpll_top.spice"

TOP_PORTS = ("vdd 0 ref_in band0 band1 band2 band3 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 "
             "pump_en int_preset cal_up cal_dn div_rst pd fast_start mon_en mon_clr "
             "ck0 ck90 ck180 ck270 vint_low vint_high cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ref_clk fb_clk")
WAVES = ["v(ref_clk)", "v(fb_clk)", "v(xtop.vint)", "v(xtop.vfine)"]


def corner_vdd() -> float:
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise ngspice.SimulationError("SIGNOFF_VDD is not set; run this bench through signoff")
    return float(value)


def lock_point(folder: Path, includes: str, vfine: float = tuning.VFINE_REST,
               band: int | None = None) -> tuple[int, float]:
    """Band nearest 4.8 GHz at mid-range vint, and the vint that gives 4.8 GHz in it."""
    measured: dict[tuple[int, float], float] = {}

    def frequency(band: int, vint: float) -> float:
        if (band, vint) not in measured:
            name = f"vco_b{band}_i{vint:.3f}_f{vfine:.4f}".replace(".", "p")
            point = tuning.run_vco(folder, includes, band, vint, vfine, use_bias_cell=True, name=name)
            measured[band, vint] = point["freq_hz"]
            print(f"vco band {band} vint {vint:.2f} V vfine {vfine:.4f} V: {point['freq_hz'] / 1e9:.4f} GHz",
                  flush=True)
        return measured[band, vint]

    # step from the middle band by the nominal band step, then by the measured one
    searching = band is None
    band, step = (8 if searching else band), BAND_STEP_HZ
    for _ in range(2 if searching else 0):
        miss = tuning.TARGET_HZ - frequency(band, tuning.VINT_MID)
        if abs(miss) <= step / 2:
            break
        move = max(-band, min(tuning.BANDS - 1 - band, round(miss / step)))
        if move == 0:
            break
        previous = band
        band += move
        step = abs(frequency(band, tuning.VINT_MID) - frequency(previous, tuning.VINT_MID)) / abs(move)

    # bracket the target with vint in that band
    centre = frequency(band, tuning.VINT_MID)
    for far in ((0.75, 0.9) if centre < tuning.TARGET_HZ else (0.45, 0.3)):
        edge = frequency(band, far)
        if min(edge, centre) <= tuning.TARGET_HZ <= max(edge, centre):
            return band, tuning.lock_voltage([tuning.VINT_MID, far], [centre, edge])
    raise ngspice.SimulationError(f"band {band} does not reach {tuning.TARGET_HZ / 1e9:.3f} GHz over vint")


def loop_deck(includes: str, band: int, vint: float, reference_delay: float, stop: float,
              top: Path = TOP, state: dict[str, float] | None = None, pumps: bool = True,
              probes: tuple[str, ...] = ()) -> str:
    """The transistor loop with preset codes, the divider released at RELEASE_S.

    Without state the deck stops at its operating point and prints every node. With state it starts
    from those node voltages, with vint and vfine replaced by their presets.
    """
    period = 1 / REFERENCE_HZ
    codes = {f"band{bit}": band >> bit & 1 for bit in range(4)}
    codes.update({f"ptrim{bit}": PTRIM >> bit & 1 for bit in range(5)})
    codes.update(pump_en=int(pumps), int_preset=0, cal_up=0, cal_dn=0, pd=0, fast_start=0, mon_en=0, mon_clr=0)
    controls = "\n".join(f"v{name} {name}_src 0 {{{'vdd' if level else 0}}}\nr{name} {name}_src {name} 1k"
                         for name, level in codes.items())
    if state is None:
        analysis = f""".ic v(xtop.vint)={vint:.4f}
.control
op
set width=200
print all > state.txt
.endc"""
    else:
        # Move the inner nodes of the filter capacitors with their nets, or they pull them back
        start = dict(state)
        for net, value in (("xtop.vint", vint), ("xtop.vfine", state["xtop.vrest"])):
            for node in state:
                if node == net or (node.startswith("xtop.xfilter.") and abs(state[node] - state[net]) < 1e-6):
                    start[node] = value
        initial = "\n".join(f".ic v({node})={value:.6e}" for node, value in start.items())
        analysis = f"""{initial}
.options method=trap
.control
save {" ".join(WAVES + list(probes))}
tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP} uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt {" ".join(WAVES + list(probes))}
.endc"""
    return f"""* qpll closed loop, band {band}, vint {vint:.4f} V
{includes}.include {top}

* supply and the IP
vdd_top vdd 0 {{vdd}}
xtop {TOP_PORTS} qpll_top

* reference through 50 ohm with 50 ps edges
vref ref_src 0 pulse(0 {{vdd}} {reference_delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.9e})
rref ref_src ref_in 50

* preset codes and controls through 1 kohm
{controls}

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


def read_waves(folder: Path) -> dict:
    return lockfig.read_wrdata(folder / "waves.txt", WAVES)


def operating_point(folder: Path, includes: str, band: int, vint: float, top: Path = TOP) -> dict[str, float]:
    """Every node voltage at the operating point, the divider in reset and the pumps idle."""
    ngspice.run(loop_deck(includes, band, vint, 1e-6, 1e-9, top), folder / "op", "op")
    state = {}
    for line in (folder / "op" / "state.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and not words[0].startswith("@"):
            state[words[0]] = float(words[2])
    if "xtop.vrest" not in state or len(state) < 100:
        raise ngspice.SimulationError(f"the operating point run gave {len(state)} node voltages")
    return state


def loop_frequency(folder: Path, includes: str, band: int, vint: float, state: dict[str, float],
                   kp: float, top: Path = TOP) -> float:
    """Oscillator frequency inside the whole IP with the pumps off, referred to vfine at vrest.

    The start from stored node voltages lifts vfine for a few tens of ns (its charge decays through
    the filter resistor), so the frequency is corrected by kp times the mean lift over the window.
    """
    name = f"tune_b{band}_i{vint:.3f}".replace(".", "p")
    probes = ("v(xtop.tank_p)", "v(xtop.tank_n)")
    ngspice.run(loop_deck(includes, band, vint, 1e-6, 16e-9, top, state, pumps=False, probes=probes),
                folder / name, name)
    waves = lockfig.read_wrdata(folder / name / "waves.txt", WAVES + list(probes))
    settled = waves["time"] > 8e-9
    differential = waves["v(xtop.tank_p)"][settled] - waves["v(xtop.tank_n)"][settled]
    measured = tuning.frequency(waves["time"][settled], differential)
    lift = float(np.mean(waves["v(xtop.vfine)"][settled])) - state["xtop.vrest"]
    value = measured - kp * lift
    print(f"in the loop: band {band} vint {vint:.3f} V: {measured / 1e9:.4f} GHz with vfine "
          f"{lift * 1e3:+.1f} mV, {value / 1e9:.4f} GHz at vrest", flush=True)
    return value


def loop_lock_point(folder: Path, includes: str, band: int, state: dict[str, float], kp: float,
                    step: float = BAND_STEP_HZ) -> tuple[int, float]:
    """Lock band and voltage from the oscillator inside the whole IP, starting from a band guess."""
    centre = loop_frequency(folder, includes, band, tuning.VINT_MID, state, kp)
    for _ in range(2):
        move = max(-band, min(tuning.BANDS - 1 - band, round((tuning.TARGET_HZ - centre) / step)))
        if move == 0:
            break
        band += move
        centre = loop_frequency(folder, includes, band, tuning.VINT_MID, state, kp)
    far = 0.75 if centre < tuning.TARGET_HZ else 0.45
    edge = loop_frequency(folder, includes, band, far, state, kp)

    # interpolate, or extrapolate along the measured slope inside the vint range
    slope = (edge - centre) / (far - tuning.VINT_MID)
    if slope <= 0:
        raise ngspice.SimulationError(f"band {band}: frequency does not rise with vint in the loop")
    vint = tuning.VINT_MID + (tuning.TARGET_HZ - centre) / slope
    if not 0.3 <= vint <= 0.9:
        raise ngspice.SimulationError(f"band {band} needs vint {vint:.3f} V in the loop, outside 0.3 to 0.9 V")
    return band, vint


def start_timing(folder: Path, includes: str, band: int, vint: float, vdd: float, state: dict[str, float],
                 top: Path = TOP) -> tuple[float, float]:
    """First feedback edge after the divider is released, and the delay from the source's start to ref_clk."""
    probe_edge = RELEASE_S + 20e-9
    output_folder = folder / "start"
    ngspice.run(loop_deck(includes, band, vint, probe_edge, probe_edge + 1.5e-9, top, state), output_folder,
                "start")
    waves = read_waves(output_folder)
    fb_edges = lockfig.rising_edges(waves["time"], waves["v(fb_clk)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    ref_edges = lockfig.rising_edges(waves["time"], waves["v(ref_clk)"], vdd / 2)
    if fb_edges.size == 0 or ref_edges.size != 1:
        raise ngspice.SimulationError(
            f"start run: {fb_edges.size} feedback edges after release, {ref_edges.size} reference edges")
    return float(fb_edges[0]), float(ref_edges[0] - probe_edge)


def main() -> int:
    folder = ngspice.work_folder()
    includes = ngspice.signoff_includes()
    vdd = corner_vdd()

    # lock band from short oscillator runs
    band, vint = lock_point(folder / "vco", includes)
    print(f"lock band {band}, vint {vint:.4f} V at vfine {tuning.VFINE_REST} V", flush=True)

    # Start from a stored operating point, because the full loop's own one needs a pseudo-transient
    # that drops .ic
    state = operating_point(folder, includes, band, vint)
    vrest = state["xtop.vrest"]
    print(f"operating point: vrest {vrest:.4f} V, vvar {state.get('xtop.vvar', float('nan')):.4f} V", flush=True)

    # Measure the lock point again inside the IP, because the oscillator alone misses the real load
    # of qpll_vcobuf and the bias's actual vrest
    low = tuning.run_vco(folder / "vco", includes, band, tuning.VINT_MID, tuning.VFINE_REST - 0.1,
                         use_bias_cell=True, name=f"vco_b{band}_kp")["freq_hz"]
    high = tuning.run_vco(folder / "vco", includes, band, tuning.VINT_MID, tuning.VFINE_REST,
                          use_bias_cell=True, name=f"vco_b{band}_mid")["freq_hz"]
    kp = (high - low) / 0.1
    print(f"fine gain {kp / 1e9:.3f} GHz/V in band {band}", flush=True)
    band, vint = loop_lock_point(folder / "tune", includes, band, state, kp)
    print(f"lock point: band {band}, vint {vint:.4f} V at vfine {vrest:.4f} V", flush=True)

    # time the reference so that the PFD sees the feedback edge START_LAG_S late
    first_fb, reference_latency = start_timing(folder, includes, band, vint, vdd, state)
    print(f"first feedback edge {first_fb * 1e9:.4f} ns, reference latency {reference_latency * 1e12:.1f} ps",
          flush=True)
    reference_delay = first_fb - START_LAG_S - reference_latency

    # closed loop
    print(f"closed loop for {STOP_S * 1e6:.2f} us at {MAX_STEP}s", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    ngspice.run(loop_deck(includes, band, vint, reference_delay, STOP_S, TOP, state), folder / "loop", "loop")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"loop run took {time.time() - started:.0f} s", flush=True)

    # lock figures from the PFD inputs
    waves = read_waves(folder / "loop")
    found = lockfig.lock_figures(waves["time"], waves["v(ref_clk)"], waves["v(fb_clk)"], vdd)
    plot = folder / "lock_transient.png"
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lockfig.plot_lock(plot, waves["time"], waves["v(xtop.vint)"], waves["v(xtop.vfine)"],
                      found["edge_times"], found["errors_ps"],
                      f"qpll closed loop in transistors, {corner}, band {band}")
    target = os.environ.get(PLOT_VARIABLE)
    if target:
        shutil.copyfile(plot, ngspice.ROOT / target)

    print(f"phase_error_ps = {found['phase_error_ps']:.3f}")
    print(f"initial_error_ps = {found['initial_error_ps']:.3f}")
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"lock_band = {band}")
    print(f"vint_lock_v = {vint:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, lockfig.LockFigureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
