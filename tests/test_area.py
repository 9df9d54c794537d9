"""Area estimate tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import area  # noqa: E402


def test_spice_values_and_expressions():
    parameters = area.parameters_of(".param cb_w=1.2e-05 cb_l=3.5u\n.param twice={2*cb_l}\n")
    print(parameters)
    assert parameters["cb_l"] == pytest.approx(3.5e-6)
    assert parameters["twice"] == pytest.approx(7e-6)
    assert area.spice_value("0.5u", {}) == pytest.approx(5e-7)
    assert area.spice_value("20p", {}) == pytest.approx(2e-11)
    assert area.spice_value("1meg", {}) == pytest.approx(1e6)
    assert area.spice_value("'4*cb_l'", parameters) == pytest.approx(1.4e-5)


def test_device_sums_known_answer():
    netlist = "\n".join([
        ".subckt block vdd vss",
        "XM1 a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1",
        "XM2 a b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2",
        "XR1 a b vss rppd w=1u l=10u m=1 b=0",
        "XC1 a vss cap_cmim w=10u l='2*side' m=1",
        "+ ",
        ".ends",
    ])
    sums = area.device_sums(netlist, {"side": 5e-6})
    print(sums)
    assert sums["mos_um2"] == pytest.approx(2.0 + 0.52)
    assert sums["rppd_um2"] == pytest.approx(10.0)
    assert sums["mim_um2"] == pytest.approx(100.0)
    assert sums["mim_f"] == pytest.approx(100 * 1.5e-15 + 40 * 40e-18)
    assert sums["devices"] == 4


def test_top_cells_join_continuations_and_skip_the_lanes():
    top = "xa vdd vss a\n+ qpll_pfd\nxb vdd vss ck qpll_laneload\nxc t_p t_n vss qpll_coil\ncw a vss 20f\n"
    assert area.top_cells(top) == ["qpll_pfd"]


@pytest.mark.parametrize("line", ["XQ1 c b e sg13_npn13g2 we=0.07u le=0.9u",
                                  "XM1 a b c d sg13_lv_nmos l=0.13u ng=1",
                                  "XM1 a b c d sg13_lv_nmos w=4x l=0.13u",
                                  "XM1 a b c d sg13_lv_nmos w=-4u l=0.13u",
                                  "XU1 a b qpll_pfd"])
def test_unknown_or_garbled_devices_fail(line):
    print(f"{line}: expect an error")
    with pytest.raises(area.AreaError):
        area.device_sums(line, {})
