"""Flow bench report tests."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import area  # noqa: E402
import flow  # noqa: E402

FIGURES = """setup_slack_slow_ns 0.2434
hold_slack_slow_ns 0.1705
setup_slack_fast_ns 3.1750
hold_slack_fast_ns 0.1127
cells 6239
area_um2 82342.9
core_area_um2 161169.5
"""
DRC_MARKER = ("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2\n")
FINISH = "max slew violation count 0\nmax fanout violation count 2\nmax cap violation count 1\n"
POWER = """Group                    Internal    Switching      Leakage        Total
Total                6.854986e-03 1.755421e-03 1.131096e-06 8.611538e-03 100.0%
                            79.6%        20.4%         0.0%
Input activity 0.1
"""


def make_run(folder: Path, figures=FIGURES, drc=0, antenna=0, markers=None, power=POWER, finish=FINISH,
             warnings="") -> Path:
    logs = folder / "logs" / flow.STAGE
    reports = folder / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "qpll_figures.rpt").write_text(figures)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                                                     "detailedroute__antenna__violating__nets": antenna}))
    (reports / "5_route_drc.rpt").write_text(DRC_MARKER * (drc if markers is None else markers))
    (logs / "5_2_route.log").write_text(f"[INFO ANT-0002] Found 3 net violations.\n"
                                        f"[INFO ANT-0002] Found {antenna} net violations.\n")
    (reports / "6_finish.rpt").write_text(finish)
    (reports / "qpll_check_setup.rpt").write_text(warnings)
    (reports / "qpll_power_typ.rpt").write_text(power)
    (logs / "6_report.json").write_text(json.dumps({"finish__design__die__area": 191542.0}))
    return folder


def test_known_run(tmp_path):
    figures, warnings, activity = flow.collect(make_run(tmp_path, drc=2, antenna=1))
    print(figures)
    assert figures["setup_slack_ns"] == pytest.approx(0.2434)
    assert figures["hold_slack_ns"] == pytest.approx(0.1127)
    assert figures["route_violations"] == 3
    assert figures["electrical_violations"] == 3
    assert figures["power_typ_mw"] == pytest.approx(8.611538)
    assert activity == pytest.approx(0.1)
    assert figures["cells"] == 6239 and warnings == []


@pytest.mark.parametrize("slow, fast", [(-0.013, 0.5), (0.5, -0.013)])
def test_worst_slack_in_either_corner(tmp_path, slow, fast):
    text = FIGURES.replace("setup_slack_slow_ns 0.2434", f"setup_slack_slow_ns {slow}")
    text = text.replace("setup_slack_fast_ns 3.1750", f"setup_slack_fast_ns {fast}")
    figures, _, _ = flow.collect(make_run(tmp_path, figures=text))
    assert figures["setup_slack_ns"] == pytest.approx(-0.013)


def test_setup_warnings_are_counted(tmp_path):
    figures, warnings, _ = flow.collect(make_run(tmp_path, warnings="Warning: There are 2 unclocked register/latch pins.\n"
                                                                    "  a/CLK\n  b/CLK\n"))
    assert figures["check_setup_warnings"] == 1 and len(warnings) == 1


@pytest.mark.parametrize("change", [
    {"figures": FIGURES.replace("hold_slack_fast_ns 0.1127\n", "")},
    {"figures": FIGURES.replace("0.1127", "nan")},
    {"drc": 2, "markers": 1},
    {"power": POWER.replace("Input activity 0.1\n", "")},
    {"power": ""},
    {"finish": FINISH.replace("max cap violation count 1\n", "")},
])
def test_missing_or_garbled_reports_fail(tmp_path, change):
    print(f"{change}: expect an error")
    with pytest.raises(flow.ReportError):
        flow.collect(make_run(tmp_path, **change))


@pytest.mark.parametrize("name", ["qpll_figures.rpt", "5_route_drc.rpt", "qpll_power_typ.rpt", "6_finish.rpt",
                                  "qpll_check_setup.rpt"])
def test_missing_report_fails(tmp_path, name):
    run = make_run(tmp_path)
    (run / "reports" / flow.STAGE / name).unlink()
    with pytest.raises(flow.ReportError):
        flow.collect(run)


def test_controller_area(tmp_path):
    die, cells, cell_area = area.controller_area(make_run(tmp_path))
    assert (die, cells, cell_area) == (pytest.approx(191542.0), 6239, pytest.approx(82342.9))
    (tmp_path / "logs" / flow.STAGE / "6_report.json").write_text("{}")
    with pytest.raises(area.AreaError):
        area.controller_area(tmp_path)
