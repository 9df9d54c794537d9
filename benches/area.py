#!/usr/bin/env python3
"""Area estimate of the IP"""

import argparse
import ast
import json
import operator
import re
import sys
from pathlib import Path

MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
OUTSIDE_THE_IP = ("qpll_coil", "qpll_laneload")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
COIL_LINE = re.compile(r"^\*\s*coil, .*d_out (\d+(?:\.\d+)?) um", re.M)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(ValueError):
    pass


def spice_value(text: str, parameters: dict[str, float]) -> float:
    """A SPICE number with its scale suffix, or an arithmetic expression of numbers and parameters."""
    text = text.strip().strip("'{}")
    found = NUMBER.match(text)
    if found:
        return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in parameters:
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise AreaError(f"cannot evaluate '{text}'")

    try:
        return evaluate(ast.parse(text, mode="eval"))
    except SyntaxError as error:
        raise AreaError(f"cannot evaluate '{text}'") from error


def logical_lines(text: str) -> list[str]:
    """Lines with their '+' continuations joined."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameters_of(text: str) -> dict[str, float]:
    parameters: dict[str, float] = {}
    for line in logical_lines(text):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line[6:]):
                parameters[name.lower()] = spice_value(value, parameters)
    return parameters


def device_sums(netlist: str, parameters: dict[str, float]) -> dict[str, float]:
    """Gate area of the MOS devices, body area of rppd and plate area and capacitance of cap_cmim, in µm² and F."""
    sums = {"mos_um2": 0.0, "rppd_um2": 0.0, "mim_um2": 0.0, "mim_f": 0.0, "devices": 0}
    for line in logical_lines(netlist):
        if not line[:1].lower() == "x":
            continue
        fields = line.split()
        keys = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        model = [field for field in fields[1:] if "=" not in field][-1].lower()
        if model.startswith("qpll_"):
            raise AreaError(f"cell instance inside a leaf netlist: {line}")
        if model not in MOS_MODELS + ("rppd", "cap_cmim"):
            raise AreaError(f"no area rule for {model}: {line}")
        try:
            width = spice_value(keys["w"], parameters) * 1e6
            length = spice_value(keys["l"], parameters) * 1e6
            count = spice_value(keys.get("m", "1"), parameters)
        except KeyError as error:
            raise AreaError(f"no {error} on {line}") from error
        if width <= 0 or length <= 0 or count < 1:
            raise AreaError(f"size out of range on {line}")
        area = width * length * count
        sums["devices"] += 1
        if model in MOS_MODELS:
            sums["mos_um2"] += area
        elif model == "rppd":
            sums["rppd_um2"] += area
        else:
            sums["mim_um2"] += area
            sums["mim_f"] += count * (area * MIM_AREA_F_PER_UM2 + 2 * (width + length) * MIM_EDGE_F_PER_UM)
    return sums


def top_cells(top: str) -> list[str]:
    """Leaf cells of the top level, one entry for each instance, without the coil and the lane loads."""
    cells = []
    for line in logical_lines(top):
        fields = line.split()
        if fields and fields[0][:1].lower() == "x" and fields[-1].startswith("qpll_"):
            if fields[-1] not in OUTSIDE_THE_IP:
                cells.append(fields[-1])
    if not cells:
        raise AreaError("no leaf cells in the top level")
    return cells


def gds_area_um2(path: Path) -> tuple[float, float]:
    try:
        import klayout.db as db
    except ImportError as error:
        raise AreaError("the klayout module is missing; run with $PYTHON_EXE") from error
    if not path.is_file():
        raise AreaError(f"{path} is missing; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise AreaError(f"{path} is empty")
    return box.width(), box.height()


def controller_area(run: Path) -> tuple[float, int, float]:
    """Die area, cell count and cell area of the controller from a run folder of flow/run.sh."""
    folder = Path("ihp-sg13g2") / "qpll_ctrl" / "base"
    figures_path = run / "reports" / folder / "qpll_figures.rpt"
    metrics_path = run / "logs" / folder / "6_report.json"
    if not figures_path.is_file() or not metrics_path.is_file():
        raise AreaError(f"{figures_path} or {metrics_path} is missing; run make flow")
    figures = dict(re.findall(r"^(\w+) (\S+)$", figures_path.read_text(), re.M))
    metrics = json.loads(metrics_path.read_text())
    if "cells" not in figures or "area_um2" not in figures or "finish__design__die__area" not in metrics:
        raise AreaError(f"{figures_path} or {metrics_path} has no cell count, cell area or die area")
    return float(metrics["finish__design__die__area"]), int(figures["cells"]), float(figures["area_um2"])


def estimate(root: Path, drawn: str = "qpll_qdiv", controller: Path | None = None) -> list[str]:
    top = (root / "spice" / "qpll_top.spice").read_text()
    sizes = (root / "spice" / "qpll_vco_sizes.spice").read_text()
    parameters = parameters_of(sizes)
    coil = COIL_LINE.search(sizes)
    if not coil:
        raise AreaError("no coil line with d_out in spice/qpll_vco_sizes.spice")
    coil_side = float(coil.group(1))

    # Sum each leaf's devices once for every instance in the top level
    blocks: dict[str, dict[str, float]] = {}
    for cell in top_cells(top):
        netlist = root / "build" / "netlists" / f"{cell}.spice"
        if not netlist.is_file():
            raise AreaError(f"{netlist} is missing; run make netlists")
        print(f"area: {cell}", file=sys.stderr)
        found = device_sums(netlist.read_text(), parameters)
        if found["devices"] == 0:
            raise AreaError(f"{cell} holds no device")
        block = blocks.setdefault(cell, {key: 0.0 for key in found})
        for key, value in found.items():
            block[key] += value

    # Calibrate the layout factor on the drawn block
    width, height = gds_area_um2(root / "build" / "layout" / f"{drawn}.gds")
    drawn_area = width * height
    factor = drawn_area / (blocks[drawn]["mos_um2"] + blocks[drawn]["rppd_um2"])

    lines = ["| Block | MOS W × L (µm²) | rppd w × l (µm²) | MIM plates (µm²) | MIM (pF) | Area (µm²) | Basis |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for cell, block in blocks.items():
        devices = block["mos_um2"] + block["rppd_um2"]
        if cell == drawn:
            area, basis = drawn_area, f"drawn, {width:.2f} × {height:.2f} µm"
        else:
            area, basis = factor * devices + block["mim_um2"], "estimate"
        total += area
        lines.append(f"| {cell} | {block['mos_um2']:.1f} | {block['rppd_um2']:.1f} | {block['mim_um2']:.0f} "
                     f"| {block['mim_f'] * 1e12:.2f} | {area:.0f} | {basis} |")
    coil_area = coil_side ** 2
    total += coil_area
    lines.append(f"| qpll_coil | | | | | {coil_area:.0f} | estimate, {coil_side:.0f} µm square around the coil |")
    sums = (f"| {sum(b['mos_um2'] for b in blocks.values()):.1f} "
            f"| {sum(b['rppd_um2'] for b in blocks.values()):.1f} "
            f"| {sum(b['mim_um2'] for b in blocks.values()):.0f} "
            f"| {sum(b['mim_f'] for b in blocks.values()) * 1e12:.2f}")
    if controller is None:
        lines.append("| qpll_ctrl | | | | | | from the controller's flow run, not given |")
        lines.append(f"| total without qpll_ctrl {sums} | {total:.0f} | |")
    else:
        die, cells, cell_area = controller_area(controller)
        lines.append(f"| qpll_ctrl | | | | | {die:.0f} | routed die, {cells} cells of {cell_area:.0f} µm² |")
        lines.append(f"| total {sums} | {total + die:.0f} | |")
    lines.append("")
    lines.append(f"Layout factor {factor:.2f}, the drawn {drawn} over the W × L of its transistors and resistors.")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description="area of the IP: drawn, or estimated from its netlists")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root")
    parser.add_argument("--controller", type=Path, help="run folder of flow/run.sh, such as build/flow")
    arguments = parser.parse_args()
    try:
        lines = estimate(arguments.root, controller=arguments.controller)
    except (AreaError, OSError, KeyError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    if arguments.controller is None:
        print("<!-- generated by `$PYTHON_EXE benches/area.py` after make netlists layout, do not edit by hand -->")
    else:
        print(f"<!-- generated by `$PYTHON_EXE benches/area.py --controller {arguments.controller}` after make netlists "
              "layout flow, do not edit by hand -->")
    print("\n".join(lines))
    print("<!-- end of the generated table -->")
    return 0


if __name__ == "__main__":
    sys.exit(main())
