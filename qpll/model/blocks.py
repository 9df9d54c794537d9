"""Block runs behind the loop model's fit"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from qpll import ngspice, tuning

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
NOMINAL_CODE = 20
SWITCHING_CYCLES = 8
AVERAGED_CYCLES = 4
CHARGE_ERRORS_S = (-150e-12, -60e-12, -20e-12, 0.0, 20e-12, 60e-12, 150e-12)
BAND_THREADS = 4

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
    and the 2.4 GHz tap through 100 ohm with 30 ps edges into div16, released from reset after two tap
    cycles (held in reset, fb_clk low, when not running), as the whole IP's decks drive them."""
    if reference_first is None:
        reference = "vref ref_src 0 0"
    else:
        reference = (f"vref ref_src 0 pulse(0 {{vdd}} {reference_first:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} "
                     f"{PERIOD:.9e})")
    if divider_running:
        tap = (f"vtap tap_src 0 pulse(0 {{vdd}} {TAP_START_S:.3e} 30p 30p {TAP_PERIOD / 2 - 30e-12:.6e} "
               f"{TAP_PERIOD:.6e})")
        reset = (f"vdiv_rst div_rst_src 0 pwl(0 {{vdd}} {DIVIDER_RELEASE_S:.6e} {{vdd}} "
                 f"{DIVIDER_RELEASE_S + 50e-12:.6e} 0)")
    else:
        tap, reset = "vtap tap_src 0 0", "vdiv_rst div_rst_src 0 {vdd}"
    return f"""{reference}
rref ref_src ref_in 50
{tap}
rtap tap_src fb_tap 100
{reset}
rdiv_rst div_rst_src div_rst 1k"""


def pump_controls(code: int, **levels: int) -> dict[str, int]:
    controls = {f"ptrim{bit}": code >> bit & 1 for bit in range(5)}
    controls.update(pd=0, fast_start=0, pump_en=0, int_preset=0, cal_up=0, cal_dn=0)
    controls.update(levels)
    return controls


def operating_currents(folder: Path, name: str, includes: str, vfine: float, vint: float,
                       controls: dict[str, int]) -> dict[str, float]:
    """Pump output currents and bias voltages at an operating point, detector inputs low."""
    analysis = f""".options {CONVERGENCE}
.control
op
echo "prop_a = $&i(vprobe_fine)"
echo "int_a = $&i(vprobe_int)"
echo "vrest_v = $&v(vrest)"
echo "vmid_v = $&v(vmid)"
echo "vvar_v = $&v(vvar)"
echo "vwin_lo_v = $&v(vwin_lo)"
echo "vwin_hi_v = $&v(vwin_hi)"
.endc"""
    found = ngspice.figures(ngspice.run(pump_deck(includes, vfine, vint, controls, clock_source(None, False),
                                                  analysis),
                                        folder / name, name))
    for key in ("prop_a", "int_a", "vrest_v", "vmid_v"):
        if key not in found:
            raise ngspice.SimulationError(f"{name}: the operating point printed no {key}")
    return found


def detector_edges(folder: Path, includes: str, vfine: float, vint: float) -> dict[str, float]:
    """Last rising crossings of vdd/2 on ref_clk and fb_clk, with the reference source's first edge at zero."""
    stop = PERIOD * TIMING_CYCLES
    analysis = f""".options method=trap {CONVERGENCE}
.control
tran 5p {stop:.6e} 0 5p
meas tran ref_edge when v(ref_clk)={{vdd/2}} rise=last
meas tran fb_edge when v(fb_clk)={{vdd/2}} rise=last
meas tran fb_before when v(fb_clk)={{vdd/2}} rise={TIMING_CYCLES - 1}
let fb_period = fb_edge - fb_before
echo "ref_edge_s = $&ref_edge"
echo "fb_edge_s = $&fb_edge"
echo "fb_period_s = $&fb_period"
.endc"""
    controls = pump_controls(NOMINAL_CODE, pump_en=1)
    found = ngspice.figures(ngspice.run(pump_deck(includes, vfine, vint, controls, clock_source(0.0, True),
                                                  analysis), folder / "edges", "edges"))
    for key in ("ref_edge_s", "fb_edge_s", "fb_period_s"):
        if key not in found:
            raise ngspice.SimulationError(f"edges run: printed no {key}")
    if abs(found["fb_period_s"] - PERIOD) > 1e-12:
        raise ngspice.SimulationError(f"edges run: div16 gives a period of {found['fb_period_s'] * 1e9:.4f} ns")
    return found


def switching_currents(folder: Path, name: str, includes: str, vfine: float, vint: float,
                       reference_first: float, stop: float) -> dict[str, float]:
    """Mean pump currents over the last cycles before stop, the width of the detector's last up pulse and
    the phase error at the detector's pins."""
    start = stop - AVERAGED_CYCLES * PERIOD
    analysis = f""".options method=trap {CONVERGENCE}
.control
tran 5p {stop:.6e} 0 5p
meas tran prop_charge integ i(vprobe_fine) from={start:.6e} to={stop:.6e}
meas tran int_charge integ i(vprobe_int) from={start:.6e} to={stop:.6e}
let prop_q = prop_charge / {AVERAGED_CYCLES}
let int_q = int_charge / {AVERAGED_CYCLES}
let prop_i = prop_charge / {stop - start:.6e}
let int_i = int_charge / {stop - start:.6e}
echo "prop_charge_c = $&prop_q"
echo "int_charge_c = $&int_q"
echo "prop_a = $&prop_i"
echo "int_a = $&int_i"
meas tran up_rise when v(up)={{vdd/2}} rise=last
meas tran up_fall when v(up)={{vdd/2}} fall=last
let width = up_fall - up_rise
echo "up_width_s = $&width"
meas tran ref_edge when v(ref_clk)={{vdd/2}} rise=last
meas tran fb_edge when v(fb_clk)={{vdd/2}} rise=last
let pin_error = fb_edge - ref_edge
echo "pin_error_s = $&pin_error"
.endc"""
    controls = pump_controls(NOMINAL_CODE, pump_en=1)
    output = ngspice.run(pump_deck(includes, vfine, vint, controls, clock_source(reference_first, True), analysis),
                         folder / name, name)
    found = ngspice.figures(output)
    for key in ("prop_charge_c", "int_charge_c", "prop_a", "int_a", "pin_error_s"):
        if key not in found:
            raise ngspice.SimulationError(f"{name}: the run printed no {key}")
    return found


def pump_fit(folder: Path, includes: str, vfine: float, vint: float) -> dict:
    """Static unit currents of the proportional pump, each pump's charge a cycle against the phase error,
    the reset pulse and the preset switch, at the lock point's control voltages."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        edges_job = pool.submit(detector_edges, folder, includes, vfine, vint)
        for bit in range(5):
            for direction in ("up", "dn"):
                controls = pump_controls(1 << bit, **{f"cal_{direction}": 1})
                jobs[f"bit{bit}_{direction}"] = pool.submit(operating_currents, folder, f"bit{bit}_{direction}",
                                                            includes, vfine, vint, controls)
        jobs["preset"] = pool.submit(operating_currents, folder, "preset", includes, vfine, vint + 0.05,
                                     pump_controls(NOMINAL_CODE, int_preset=1))

        edges = edges_job.result()

        # Place the reference by the error wanted at the pins, the feedback edge after the reference one
        # positive. div16 runs alike in every run, so only the reference moves, and each run stops half a
        # period after a feedback edge so that its last edges pair.
        stop = edges["fb_edge_s"] % PERIOD + (SWITCHING_CYCLES - 0.5) * PERIOD
        for index, error in enumerate(CHARGE_ERRORS_S):
            first = (edges["fb_edge_s"] - error - edges["ref_edge_s"]) % PERIOD
            jobs[f"error{index}"] = pool.submit(switching_currents, folder, f"error{index}", includes, vfine, vint,
                                                first, stop)
        found = {name: job.result() for name, job in jobs.items()}

    bits_up = [found[f"bit{bit}_up"]["prop_a"] for bit in range(5)]
    bits_dn = [-found[f"bit{bit}_dn"]["prop_a"] for bit in range(5)]
    runs = [found[f"error{index}"] for index in range(len(CHARGE_ERRORS_S))]
    prop = [run["prop_charge_c"] for run in runs]
    integral = [run["int_charge_c"] for run in runs]
    zero = runs[CHARGE_ERRORS_S.index(0.0)]
    for error, run in zip(CHARGE_ERRORS_S, runs):
        if abs(run["pin_error_s"] - error) > PIN_ERROR_TOLERANCE_S:
            raise ngspice.SimulationError(f"the run for {error * 1e12:.0f} ps of error gave "
                                          f"{run['pin_error_s'] * 1e12:.2f} ps at the detector's pins")

    # Static integral currents from the table's ends, for the model to spread the charge over each pulse
    int_up = (integral[-1] - zero["int_charge_c"]) / CHARGE_ERRORS_S[-1]
    int_dn = (integral[0] - zero["int_charge_c"]) / CHARGE_ERRORS_S[0]
    preset = found["preset"]
    preset_ohm = (vint + 0.05 - preset["vmid_v"]) / -preset["int_a"]
    if "up_width_s" not in zero or not 0 < zero["up_width_s"] < PERIOD / 2:
        raise ngspice.SimulationError(f"zero-error run: up pulse width {zero.get('up_width_s')}")
    fit = {
        "prop_bit_up_a": bits_up,
        "prop_bit_dn_a": bits_dn,
        "int_up_a": int_up,
        "int_dn_a": int_dn,
        "charge_error_s": list(CHARGE_ERRORS_S),
        "prop_charge_c": prop,
        "int_charge_c": integral,
        "reset_pulse_s": zero["up_width_s"],
        "preset_ohm": preset_ohm,
        "bias": {key: found["bit0_up"][key] for key in ("vrest_v", "vmid_v", "vvar_v", "vwin_lo_v", "vwin_hi_v")
                 if key in found["bit0_up"]},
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
    print(f"reset pulse {fit['reset_pulse_s'] * 1e12:.1f} ps; preset switch {preset_ohm:.0f} ohm", flush=True)
    aim = max(abs(run["pin_error_s"] - error) for error, run in zip(CHARGE_ERRORS_S, runs))
    print(f"detector driven by qpll_refbuf and qpll_div16 on the top level's wire loads, errors at the pins "
          f"within {aim * 1e12:.2f} ps of their aim", flush=True)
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


def bias_settle_s(figures: dict[str, float]) -> float:
    """Latest settling of the bias outputs after pd falls, from the bias bench's power-up case."""
    names = [name for name in figures if name.startswith("powerup_settle_") and name.endswith("_us")]
    if not names:
        raise ngspice.SimulationError("the bias bench printed no power-up settling figure")
    return max(figures[name] for name in names) * 1e-6
