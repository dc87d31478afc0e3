import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import report

CASES = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.fixture
def folder(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASES, copy)
    return copy


def test_figures_of_a_known_run():
    figures = report.figures(CASES)
    assert figures["drc_errors"] == 2
    assert figures["gds_drc_errors"] == 4
    assert figures["unrouted_nets"] == 1
    assert figures["antenna_nets"] == 3
    assert figures["violations"] == 10
    assert figures["clock_gates"] == 1
    assert figures["setup_slack_slow_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.031)
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)
    assert figures["leakage_uw"] == pytest.approx(3.5582)
    assert figures["leakage_slow_uw"] == pytest.approx(1.8608)


def test_worst_corner_in_both_orders(folder):
    slow = folder / "timing_ss_100C_1v60.rpt"
    fast = folder / "timing_ff_n40C_1v95.rpt"
    slow_text, fast_text = slow.read_text(), fast.read_text()
    slow.write_text(fast_text)
    fast.write_text(slow_text)

    figures = report.figures(folder)
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)
    assert figures["setup_slack_fast_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_slow_ns"] == pytest.approx(-0.031)


def test_worst_picks_the_lower_value():
    assert report.worst({"slow": -0.2, "fast": 0.3}) == ("slow", -0.2)
    assert report.worst({"slow": 0.3, "fast": -0.2}) == ("fast", -0.2)
    with pytest.raises(report.ReportError):
        report.worst({})


def test_drc_database_without_rules_fails(folder):
    path = folder / "reports/sky130hd/sequencer/base/6_drc.lyrdb"
    text = path.read_text()
    start, end = text.index(" <categories>\n  <category>"), text.index(" <cells>")
    path.write_text(text[:start] + " <categories>\n </categories>\n" + text[end:])
    with pytest.raises(report.ReportError):
        report.read_drc_database(path)


def test_clock_gate_count_ignores_other_drive_strengths():
    netlist = CASES / "results/sky130hd/sequencer/base/6_final.v"
    assert report.count_cells(netlist, "sky130_fd_sc_hd__dlclkp_1") == 1
    assert report.count_cells(netlist, "sky130_fd_sc_hd__dlclkp_4") == 0


@pytest.mark.parametrize("name", [
    "check.rpt",
    "timing_ss_100C_1v60.rpt",
    "timing_ff_n40C_1v95.rpt",
    "leakage_ff_100C_1v95.rpt",
    "leakage_ss_100C_1v60.rpt",
    "logs/sky130hd/sequencer/base/5_2_route.json",
    "reports/sky130hd/sequencer/base/6_drc.lyrdb",
    "results/sky130hd/sequencer/base/6_final.v",
])
def test_missing_report_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(report.ReportError):
        report.figures(folder)


@pytest.mark.parametrize("name, old, new", [
    ("timing_ff_n40C_1v95.rpt", "hold_slack_ns = -0.0310", "hold_slack_ns = -0.03.10"),
    ("timing_ss_100C_1v60.rpt", "setup_slack_ns = 12.5000", "setup_slack_ns = nan"),
    ("timing_ss_100C_1v60.rpt", "hold_slack_ns = 0.4000", "hold slack 0.4000"),
    ("leakage_ff_100C_1v95.rpt", "leakage_nw = 3558.2000", "leakage_nw = 3558.2000\nleakage_nw = 10.0"),
    ("timing_ss_100C_1v60.rpt", "setup_slack_ns = 12.5000", "setup_slack_ns = 1.0000e+39"),
    ("leakage_ss_100C_1v60.rpt", "leakage_nw = 1860.8000", "leakage_nw = 0.0000"),
    ("check.rpt", "antenna_nets = 3", "antenna_nets ="),
    ("logs/sky130hd/sequencer/base/5_2_route.json", '"detailedroute__route__drc_errors": 2,', '"detailedroute__route__drc_errors": "2",'),
    ("logs/sky130hd/sequencer/base/5_2_route.json", '"detailedroute__route__net": 431,', '"detailedroute__route__net": 431'),
    ("results/sky130hd/sequencer/base/6_final.v", "sky130_fd_sc_hd__dlclkp_1 ", "sky130_fd_sc_hd__buf_1 "),
    ("reports/sky130hd/sequencer/base/6_drc.lyrdb", " </items>\n</report-database>", " </items>"),
    ("reports/sky130hd/sequencer/base/6_drc.lyrdb", "<top-cell>sequencer</top-cell>", "<top-cell>gcd</top-cell>"),
    ("reports/sky130hd/sequencer/base/6_drc.lyrdb", "<items>", "<list>"),
])
def test_garbled_report_fails(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(report.ReportError):
        report.figures(folder)


def test_main_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert report.main(["report.py", str(tmp_path)]) == 1
    assert report.main(["report.py", str(CASES)]) == 0
    assert "violations = 10" in capsys.readouterr().out.splitlines()
