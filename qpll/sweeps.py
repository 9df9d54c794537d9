"""Device sweeps and fits"""

import itertools
import json
import sys
from pathlib import Path

import numpy as np

from qpll import ekv, varactor
from qpll.ngspice import ROOT, kit_models, run

CORNERS = {
    "tt": {"lib": "mos_tt", "temp": 27.0},
    "slow": {"lib": "mos_ss", "temp": 125.0},
    "fast": {"lib": "mos_ff", "temp": -40.0},
}

# Each process at the other ends of the temperature range, for the drift at held codes
DRIFT_CORNERS = {
    "tt_cold": {"lib": "mos_tt", "temp": -40.0},
    "tt_hot": {"lib": "mos_tt", "temp": 125.0},
    "slow_cold": {"lib": "mos_ss", "temp": -40.0},
    "fast_hot": {"lib": "mos_ff", "temp": 125.0},
}
CORNERS.update(DRIFT_CORNERS)
LENGTHS = [0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6, 1.0e-6]
VARACTOR_LENGTHS = [0.13e-6, 0.25e-6, 0.5e-6, 1.0e-6]
FINGER = 2e-6
FINGERS = 2
VARACTOR_FINGERS = 5
DRAIN_VOLTAGES = [0.05, 0.15, 0.3, 0.6, 0.9, 1.2]
GATE_STEP = 0.02
CHANNEL_VOLTAGES = [0.3, 0.45, 0.6, 0.75, 0.9]
GATE_CHANNEL = np.round(np.arange(-0.6, 1.2001, 0.05), 3)
CAP_GRID = [round(0.15 * k, 2) for k in range(9)]

# Two finger counts at one finger width separate the capacitance that scales with the total width
# from the edge part that each device adds once (it scales with the finger width only)
CAP_COUNTS = [2, 8]

# Gate and drain bias of the named capacitance points: the cross pairs near their rest point, and an
# off switch with its drain pulled to the supply as the bank holds it
CAP_BIAS = {"on": (0.6, 0.6), "off": (0.0, 1.2)}
TEST_FREQUENCY = 4.8e9
FIT_FOLDER = ROOT / "qpll" / "fits"
COMMAND = "python3 -m qpll.sweeps"


def microns(value: float) -> str:
    return f"{value * 1e6:.3f}u"


def header(corner: str) -> str:
    setting = CORNERS[corner]
    models = kit_models() / "models" / "cornerMOSlv.lib"
    return (f"* sg13_lv sweeps at {corner}\n"
            f".lib {models} {setting['lib']}\n"
            f".temp {setting['temp']}\n")


# Id against VGS at each VDS, one instance a length, PMOS mirrored to negative voltages
def dc_deck(corner: str) -> str:
    lines = [header(corner), "vgn gn 0 0", "vdn dn 0 0", "vgp gp 0 0", "vdp dp 0 0"]
    for k, length in enumerate(LENGTHS):
        size = f"w={microns(FINGER * FINGERS)} l={microns(length)} ng={FINGERS}"
        lines.append(f"vsn{k} dn dn{k} 0")
        lines.append(f"xn{k} dn{k} gn 0 0 sg13_lv_nmos {size}")
        lines.append(f"vsp{k} dp dp{k} 0")
        lines.append(f"xp{k} dp{k} gp 0 0 sg13_lv_pmos {size}")
    lines.append(".control")
    for j, drain in enumerate(DRAIN_VOLTAGES):
        lines.append(f"alter vdn dc = {drain}")
        lines.append(f"alter vdp dc = {-drain}")
        lines.append(f"dc vgn 0 1.26 {GATE_STEP}")
        currents = " ".join(f"i(vsn{k})" for k in range(len(LENGTHS)))
        lines.append(f"wrdata dc_{j}_n.txt {currents}")
        lines.append(f"dc vgp 0 -1.26 -{GATE_STEP}")
        currents = " ".join(f"i(vsp{k})" for k in range(len(LENGTHS)))
        lines.append(f"wrdata dc_{j}_p.txt {currents}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Small-signal capacitances at 4.8 GHz over a grid of gate and drain voltages, gate and drain
# driven in turn, so that the model can average them over an oscillation cycle
def cap_deck(corner: str) -> str:
    lines = [header(corner)]
    tags = []
    for kind in ("n", "p"):
        lines.append(f"vga{kind} ga{kind} 0 dc 0 ac 1")
        lines.append(f"vda{kind} da{kind} 0 dc 0")
        lines.append(f"vgb{kind} gb{kind} 0 dc 0")
        lines.append(f"vdb{kind} db{kind} 0 dc 0 ac 1")
        for (k, length), count in itertools.product(enumerate(LENGTHS), CAP_COUNTS):
            size = f"w={microns(FINGER * count)} l={microns(length)} ng={count}"
            tag = f"{kind}{k}n{count}"
            lines.append(f"vsga{tag} ga{kind} ga{tag} 0")
            lines.append(f"vsda{tag} da{kind} da{tag} 0")
            lines.append(f"xa{tag} da{tag} ga{tag} 0 0 sg13_lv_{kind}mos {size}")
            lines.append(f"vsgb{tag} gb{kind} gb{tag} 0")
            lines.append(f"vsdb{tag} db{kind} db{tag} 0")
            lines.append(f"xb{tag} db{tag} gb{tag} 0 0 sg13_lv_{kind}mos {size}")
            tags.append(tag)
    lines.append(".control")
    for gate in CAP_GRID:
        for drain in CAP_GRID:
            for kind, sign in (("n", 1.0), ("p", -1.0)):
                lines.append(f"alter vga{kind} dc = {sign * gate}")
                lines.append(f"alter vgb{kind} dc = {sign * gate}")
                lines.append(f"alter vda{kind} dc = {sign * drain}")
                lines.append(f"alter vdb{kind} dc = {sign * drain}")
            lines.append(f"ac lin 1 {TEST_FREQUENCY} {TEST_FREQUENCY}")
            lines.append(f"let w = 2*pi*{TEST_FREQUENCY}")
            for tag in tags:
                lines.append(f"let cgg = imag(i(vsga{tag}))/w")
                lines.append(f"let cdg = imag(i(vsda{tag}))/w")
                lines.append(f"let cdd = imag(i(vsdb{tag}))/w")
                lines.append(f"let cgd = imag(i(vsgb{tag}))/w")
                lines.append(f'echo "cap {tag} {gate} {drain} $&cgg $&cgd $&cdd $&cdg"')
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Gate admittance of the rfmode=1 varactor against gate-to-channel voltage
def cv_deck(corner: str) -> str:
    lines = [header(corner), "vg g 0 dc 0 ac 1", "vsd sd 0 dc 0.6"]
    for k, length in enumerate(VARACTOR_LENGTHS):
        size = f"w={microns(FINGER * VARACTOR_FINGERS)} l={microns(length)} ng={VARACTOR_FINGERS}"
        lines.append(f"vm{k} g g{k} 0")
        lines.append(f"xv{k} sd g{k} sd 0 sg13_lv_nmos {size} rfmode=1")
    lines.append(".control")
    lines.append(f"let w = 2*pi*{TEST_FREQUENCY}")
    for channel in CHANNEL_VOLTAGES:
        lines.append(f"alter vsd dc = {channel}")
        for gate in GATE_CHANNEL:
            lines.append(f"alter vg dc = {channel + gate:.4f}")
            lines.append(f"ac lin 1 {TEST_FREQUENCY} {TEST_FREQUENCY}")
            values = []
            for k in range(len(VARACTOR_LENGTHS)):
                lines.append(f"let c{k} = imag(i(vm{k}))/w")
                lines.append(f"let g{k} = real(i(vm{k}))")
                values.append(f"$&c{k} $&g{k}")
            lines.append(f'echo "cv {channel} {gate} {" ".join(values)}"')
            lines.append("destroy all")
            lines.append(f"let w = 2*pi*{TEST_FREQUENCY}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dc(folder: Path) -> dict:
    """Id[kind][length index] as an array over (VDS, VGS)."""
    table = {"n": [[] for _ in LENGTHS], "p": [[] for _ in LENGTHS]}
    gate = None
    for j in range(len(DRAIN_VOLTAGES)):
        for kind in ("n", "p"):
            data = np.loadtxt(folder / f"dc_{j}_{kind}.txt")
            gate = np.abs(data[:, 0])
            for k in range(len(LENGTHS)):
                table[kind][k].append(np.abs(data[:, 2 * k + 1]))
    return {"gate": gate, "n": [np.array(x) for x in table["n"]], "p": [np.array(x) for x in table["p"]]}


def parse_lines(output: str, prefix: str) -> list[list[str]]:
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith(prefix + " ")]
    if not rows:
        raise RuntimeError(f"the run printed no '{prefix}' lines")
    return rows


def fit_corner(corner: str, folder: Path) -> dict:
    temperature = CORNERS[corner]["temp"]

    # Run the three decks one after the other
    print(f"sweeps: {corner} DC", flush=True)
    run(dc_deck(corner), folder, f"dc_{corner}")
    dc = read_dc(folder)
    print(f"sweeps: {corner} capacitance", flush=True)
    caps = parse_lines(run(cap_deck(corner), folder, f"cap_{corner}"), "cap")
    print(f"sweeps: {corner} C-V", flush=True)
    cv = parse_lines(run(cv_deck(corner), folder, f"cv_{corner}"), "cv")

    # Fit EKV per device and length
    width = FINGER * FINGERS
    devices = {}
    for kind in ("n", "p"):
        for k, length in enumerate(LENGTHS):
            gate = np.repeat(dc["gate"][None, :], len(DRAIN_VOLTAGES), axis=0)
            drain = np.repeat(np.array(DRAIN_VOLTAGES)[:, None], len(dc["gate"]), axis=1)
            current = dc[kind][k]
            params = ekv.fit(gate.ravel(), drain.ravel(), current.ravel(), width, length, temperature)
            entry = {"length": length, **params}
            few, many = ({(float(r[1]), float(r[2])): np.array([float(x) for x in r[3:]])
                          for r in caps if r[0] == f"{kind}{k}n{count}"} for count in CAP_COUNTS)
            per_width = {key: (many[key] - few[key]) / (FINGER * (CAP_COUNTS[1] - CAP_COUNTS[0])) for key in few}
            edge = {key: (few[key] - per_width[key] * FINGER * CAP_COUNTS[0]) / FINGER for key in few}
            grid = {key: list(few[key] / (FINGER * CAP_COUNTS[0])) for key in few}
            for state, (gate, drain) in CAP_BIAS.items():
                cgg, cgd, cdd, cdg = grid[(gate, drain)]
                entry[f"cgg_per_m_{state}"] = cgg
                entry[f"cgd_per_m_{state}"] = cgd
                entry[f"cdd_per_m_{state}"] = cdd
                entry[f"cdg_per_m_{state}"] = cdg
            entry["cap_grid"] = CAP_GRID
            for index, name in enumerate(("cgg", "cgd", "cdd", "cdg")):
                entry[f"{name}_grid_per_m"] = [[float(per_width[(gate, drain)][index]) for drain in CAP_GRID]
                                               for gate in CAP_GRID]
                entry[f"{name}_grid_edge_per_m"] = [[float(edge[(gate, drain)][index]) for drain in CAP_GRID]
                                                    for gate in CAP_GRID]
            devices.setdefault(kind, []).append(entry)
            print(f"  {kind}mos l={length * 1e6:.2f}u vt0={params['vt0']:.3f} n={params['slope']:.2f} "
                  f"rms log error {params['rms_log_error']:.3f}", flush=True)

    # Fit the varactor C-V per length
    rows = np.array([[float(x) for x in r] for r in cv])
    varactors = []
    vwidth = FINGER * VARACTOR_FINGERS
    for k, length in enumerate(VARACTOR_LENGTHS):
        channel, gate_channel = rows[:, 0], rows[:, 1]
        capacitance = rows[:, 2 + 2 * k] / vwidth
        conductance = rows[:, 3 + 2 * k] / vwidth
        params = varactor.fit(gate_channel, channel, capacitance)
        rest = np.isclose(channel, 0.6)
        varactors.append({"length": length, **params,
                          "loss_gate_channel": gate_channel[rest].tolist(),
                          "loss_conductance_per_m": conductance[rest].tolist()})
        print(f"  varactor l={length * 1e6:.2f}u cmin={params['cmin_per_m'] * 1e-6 * 1e15:.3f} "
              f"cmax={params['cmax_per_m'] * 1e-6 * 1e15:.3f} fF/um v0={params['v0']:.3f} "
              f"vs={params['vslope']:.3f} rms {params['rms_relative_error']:.3f}", flush=True)

    return {"generated_by": COMMAND, "corner": corner, "model_lib": CORNERS[corner]["lib"],
            "temperature": temperature, "finger_width": FINGER, "test_frequency": TEST_FREQUENCY,
            "nmos": devices["n"], "pmos": devices["p"], "varactor": varactors,
            "varactor_finger_width": FINGER}


def main() -> int:
    folder = ROOT / "build" / "sweeps"
    FIT_FOLDER.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        fits = fit_corner(corner, folder)
        path = FIT_FOLDER / f"sg13_lv_{corner}.json"
        path.write_text(json.dumps(fits, indent=1) + "\n")
        print(f"sweeps: wrote {path.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
