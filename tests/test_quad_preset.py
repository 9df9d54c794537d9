"""Quad preset and the deck's start check"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import quad_preset  # noqa: E402

PRESET = ROOT / "spice" / "quad_preset.spice"
DECK = ROOT / "benches" / "quad.sp"
CORNERS = {"tt": (1.2, 11), "slow": (1.14, 10), "fast": (1.26, 12)}


def blocks() -> dict[str, list[str]]:
    """Each corner's lines of the preset, by the name in its comment."""
    found = {}
    for block in re.split(r"(?m)^(?=\.(?:if|elseif|else)\b)", PRESET.read_text()):
        lines = block.splitlines()
        match = re.match(r"^\* (\w+): ", lines[1]) if len(lines) > 1 else None
        if match:
            found[match.group(1)] = lines
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_has_a_block(corner):
    print(f"preset block at {corner}")
    vdd, coil_q = CORNERS[corner]
    assert blocks()[corner][0].endswith(f"(vdd == {vdd:g} && coil_q == {coil_q:g})")


@pytest.mark.parametrize("corner", CORNERS)
def test_block_gives_its_coil_current(corner):
    print(f"preset coil current at {corner}")
    block = blocks()[corner]
    comment = float(re.search(r"coil current (\S+) mA", block[1]).group(1))
    values = [float(line.split("=", 1)[1]) for line in block if line.startswith(".csparam preset_coil_current=")]
    assert len(values) == 1
    assert values[0] != 0
    assert 1000 * values[0] == pytest.approx(comment, abs=0.001)


def test_unknown_corner_stops_the_run():
    print("preset without a block")
    text = PRESET.read_text()
    assert ".else\ndpreset tank_p 0 no_quad_preset_at_this_corner\n.endif" in text


def test_deck_checks_its_start():
    print("deck start check")
    control = DECK.read_text().split(".control", 1)[1]
    assert "let preset_current = preset_coil_current" in control
    assert "i(l.xcoil.l1)" in control
    assert re.search(r"if abs\(peak_error\) > 2\n.*\n\s*quit 1", control)
    assert 'echo "preset_peak_error_pct = $&peak_error"' in control

    # the check comes before any figure of the window
    assert control.index("peak_error") < control.index("spacing_error_deg")


def test_long_start_has_no_preset():
    print("long start without a preset")
    assert ".csparam preset_coil_current=0" in quad_preset.LONG_START
    circuit = quad_preset.circuit(quad_preset.LONG_START)
    assert quad_preset.INCLUDE not in circuit
    assert circuit.count("preset_coil_current") == 1
    assert quad_preset.LOADS not in circuit and "xlane270d vdd_lane 0 ck270 qpll_laneload" in circuit
