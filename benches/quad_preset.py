#!/usr/bin/env python3
"""Preset oscillating state of the quad bench"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qpll import ngspice  # noqa: E402

ROOT = ngspice.ROOT
DECK = ROOT / "benches" / "quad.sp"
TARGET = ROOT / "spice" / "quad_preset.spice"
INCLUDE = ".include spice/quad_preset.spice"
LOADS = ".include spice/quad_loads.spice"
COMMAND = "python3 benches/quad_preset.py"
CORNERS = ("tt", "slow", "fast")

# the bench's start before the preset: a small kick and an unbalanced divider, settled well before STOP
# A zero preset coil current tells the bench's start check that this start has no preset to hold to.
LONG_START = ["ikick tank_n tank_p pulse(0 200u 50p 20p 20p 100p 1)", ".ic v(i_p)=1.1 v(i_n)=0.8",
              ".csparam preset_coil_current=0"]
STOP = 12e-9
TANK_PERIOD = 1 / 4.8e9

# nets of the clock path that are held at the preset instant, beside every net inside these blocks
CHAIN = ["clk_p", "clk_n", "i_p", "i_n", "q_p", "q_n", "ck0", "ck90", "ck180", "ck270", "fb_tap", "mon_tap"]
BLOCKS = ("xvco", "xbuf", "xdiv", "xqbuf", "xlane")
BIAS = re.compile(r"^(xbuf\.vgate|xvco\.swb?\d)$")

# Two release currents put the operating point's tank on the recorded voltages. The kit's OSDI devices keep inner
# nodes (gate resistance, NQS charge) that .ic cannot set, and at the coil's current peak the varactors and the
# buffer's input carry their largest current, so the three pairs coupled to the tank through MIMs get
# differential offsets that make their means over the first periods those of the long start. Nodesets for the
# other nets, from the nominal operating point, let Newton find a sample's own without gmin stepping.
PAIRS = [("xbuf.in_p", "xbuf.in_n"), ("xvco.vf_p", "xvco.vf_n"), ("xvco.vm_p", "xvco.vm_n")]
SETTLE_PERIODS = 4
CURRENT_STEP = 0.2e-3
TANK_TOLERANCE = 20e-6
OFFSET_STEP = 2e-3
PAIR_TOLERANCE = 20e-6


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Every vector of a binary ngspice raw file, voltages by their bare node names."""
    data = path.read_bytes()
    start = data.index(b"Binary:\n")
    header = data[:start].decode().splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[first:first + count]]
    values = np.frombuffer(data, dtype=np.float64, count=count * points, offset=start + 8).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors[re.sub(r"^v\((.*)\)$", r"\1", name)] = values[:, index]
    return vectors


def corner_deck(run: Path) -> tuple[str, float, float]:
    """The models, corner and cells of a signoff run of the quad bench, with its vdd and coil Q."""
    lines = []
    for line in (run / "run.sp").read_text().splitlines():
        if line.strip() == ".include cells.spice":
            lines.append(f".include {run / 'cells.spice'}")
            break
        lines.append(line)
    else:
        raise SystemExit(f"{run / 'run.sp'} includes no cells.spice")
    text = "\n".join(lines)
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", text).group(1))
    coil_q = float(re.search(r"(?m)^\.param coil_q=(\S+)", text).group(1))
    return text + "\n", vdd, coil_q


def circuit(start: list[str]) -> str:
    """The bench's circuit with its preset include replaced by the given start."""
    lines = DECK.read_text().split(".control")[0].splitlines()[1:]
    if INCLUDE not in lines:
        raise SystemExit(f"{DECK} has no line '{INCLUDE}'")
    at = lines.index(INCLUDE)
    lines = lines[:at] + start + lines[at + 1:]

    # inline the loads, which signoff inlines in its own runs
    if LOADS not in lines:
        raise SystemExit(f"{DECK} has no line '{LOADS}'")
    at = lines.index(LOADS)
    lines = lines[:at] + (ROOT / "spice" / "quad_loads.spice").read_text().splitlines() + lines[at + 1:]
    return "\n".join(lines) + "\n"


def crossings(vectors: dict[str, np.ndarray]) -> np.ndarray:
    """Rising zero crossings of the tank's differential voltage."""
    time, tank = vectors["time"], vectors["tank_p"] - vectors["tank_n"]
    index = np.where((tank[:-1] < 0) & (tank[1:] >= 0))[0]
    return time[index] - tank[index] * (time[index + 1] - time[index]) / (tank[index + 1] - tank[index])


def pair_means(vectors: dict[str, np.ndarray], first: float, last: float) -> np.ndarray:
    """Mean difference across each coupled pair over whole tank periods from first to last."""
    grid = np.linspace(first, last, 4001)
    return np.array([np.mean(np.interp(grid, vectors["time"], vectors[p] - vectors[n])) for p, n in PAIRS])


class Corner:
    """One corner's long start, and the preset that continues it."""

    def __init__(self, name: str, run: Path, folder: Path):
        self.name, self.folder = name, folder
        self.header, self.vdd, self.coil_q = corner_deck(run)
        self.currents = np.zeros(2)
        self.offsets = np.zeros(len(PAIRS))

    def deck(self, start: list[str], control: str) -> str:
        return f"quad {self.name}\n{self.header}{circuit(start)}.control\n{control}\n.endc\n.end\n"

    def preset(self) -> list[str]:
        values = dict(self.values)
        for (positive, negative), offset in zip(PAIRS, self.offsets):
            values[positive] += offset / 2
            values[negative] -= offset / 2
        return [f"ipreset_p tank_p 0 pwl(0 {self.currents[0]:.7g} 1p 0)",
                f"ipreset_n tank_n 0 pwl(0 {self.currents[1]:.7g} 1p 0)"] + \
            [f".ic v({net})={value:.6f}" for net, value in values.items()]

    def long_start(self) -> None:
        print(f"quad_preset: {self.name} long start to {STOP * 1e9:g} ns", flush=True)
        ngspice.run(self.deck(LONG_START, f"set filetype=binary\ntran 2p {STOP:g} 0 2p\nwrite long.raw all"),
                    self.folder, "long")
        vectors = read_raw(self.folder / "long.raw")

        # take the last peak of the coil current, where the coil holds only its resistive drop
        time, current = vectors["time"], vectors["i(l.xcoil.l1)"]
        window = np.where((time > STOP - 1.2 * TANK_PERIOD) & (time < STOP - 0.1 * TANK_PERIOD))[0]
        peak = window[np.argmax(np.abs(current[window]))]
        fit = np.polyfit(time[peak - 1:peak + 2] - time[peak], current[peak - 1:peak + 2], 2)
        self.moment = time[peak] - fit[1] / (2 * fit[0])
        self.peak = float(np.polyval(fit, self.moment - time[peak]))

        inner = [name for name in vectors if name.count(".") == 1 and "#" not in name and "(" not in name
                 and name.split(".")[0].startswith(BLOCKS) and not BIAS.match(name)]
        self.values = {net: float(np.interp(self.moment, time, vectors[net])) for net in CHAIN + sorted(inner)}
        self.tank = np.array([np.interp(self.moment, time, vectors[f"tank_{side}"]) for side in ("p", "n")])
        zero = crossings(vectors)
        zero = zero[zero < STOP - 0.1 * TANK_PERIOD]
        self.means = pair_means(vectors, zero[-SETTLE_PERIODS - 1], zero[-1])
        self.currents = np.array([-self.peak, self.peak])
        print(f"quad_preset: {self.name} preset at {self.moment * 1e9:.4f} ns, coil current "
              f"{self.peak * 1e3:.3f} mA, {len(self.values)} nets held", flush=True)

    def start_tank(self) -> np.ndarray:
        output = ngspice.run(self.deck(self.preset(), "tran 1f 1f\nprint v(tank_p)[0] v(tank_n)[0]"),
                             self.folder, "start")
        return np.array([float(re.search(rf"v\(tank_{side}\)\[0\] = (\S+)", output).group(1))
                         for side in ("p", "n")])

    def start_means(self) -> np.ndarray:
        saved = " ".join(f"v({net})" for pair in PAIRS for net in pair)
        control = f"set filetype=binary\nsave v(tank_p) v(tank_n) {saved}\n" \
                  f"tran 2p {(SETTLE_PERIODS + 2.5) * TANK_PERIOD:.4g} 0 2p\nwrite start.raw"
        ngspice.run(self.deck(self.preset(), control), self.folder, "start")
        vectors = read_raw(self.folder / "start.raw")
        zero = crossings(vectors)
        return pair_means(vectors, zero[0], zero[SETTLE_PERIODS]) - self.means

    def solve(self, label: str, measure, unknowns: str, step: float, tolerance: float) -> None:
        """Newton steps on some preset values until a measure meets its target."""
        values = getattr(self, unknowns)
        error = measure()
        jacobian = np.zeros((error.size, values.size))
        for index in range(values.size):
            values[index] += step
            jacobian[:, index] = (measure() - error) / step
            values[index] -= step
        for attempt in range(6):
            print(f"quad_preset:   {self.name} {label} off by " +
                  ", ".join(f"{value * 1e3:+.4f}" for value in error) + " mV", flush=True)
            if np.max(np.abs(error)) < tolerance:
                return
            values -= np.linalg.solve(jacobian, error)
            error = measure()
        raise SystemExit(f"quad_preset: {self.name} {label} misses by {np.max(np.abs(error)) * 1e3:.3f} mV")

    def guesses(self) -> list[str]:
        """Nodesets for the nets that are not held, from the preset's nominal operating point."""
        ngspice.run(self.deck(self.preset(), "set filetype=binary\ntran 1f 1f\nwrite start.raw all"),
                    self.folder, "start")
        vectors = read_raw(self.folder / "start.raw")
        free = [name for name in vectors if name.count(".") <= 1 and "#" not in name and "(" not in name
                and name not in self.values and name != "time"]
        return [f".nodeset v({net})={vectors[net][0]:.6f}" for net in free]

    def block(self) -> list[str]:
        self.long_start()
        self.solve("tank", lambda: self.start_tank() - self.tank, "currents", CURRENT_STEP, TANK_TOLERANCE)
        self.solve("coupled pairs", self.start_means, "offsets", OFFSET_STEP, PAIR_TOLERANCE)
        return [f".if (vdd == {self.vdd:g} && coil_q == {self.coil_q:g})",
                f"* {self.name}: {self.moment * 1e9:.4f} ns into the long start, coil current "
                f"{self.peak * 1e3:.3f} mA, pairs offset by " +
                ", ".join(f"{value * 1e3:+.3f}" for value in self.offsets) + " mV",
                f".csparam preset_coil_current={self.peak:.7g}"] + self.preset() + self.guesses()


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="out folder of signoff sim signoff/qpll.toml quad "
                        "--corner tt,slow,fast --samples 0")
    arguments = parser.parse_args()

    lines = ["* Preset oscillating state of the quad bench, one block a corner",
             f"* generated by {COMMAND} from nominal runs of the bench's long start; do not edit", ""]
    # solve the three corners side by side, one ngspice run each at a time
    corners = [Corner(name, arguments.runs / "spec" / "quad" / name, arguments.runs / "preset" / name)
               for name in CORNERS]
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        blocks = list(pool.map(Corner.block, corners))
    for index, block in enumerate(blocks):
        block[0] = block[0] if index == 0 else block[0].replace(".if", ".elseif", 1)
        lines += block + [""]

    # fail a supply or coil that has no preset
    lines += [".else", "dpreset tank_p 0 no_quad_preset_at_this_corner", ".endif"]
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"quad_preset: written to {TARGET.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
