import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cmfb
import measure


@pytest.mark.parametrize("margins", [{"n1_normal": 61.0, "n2_normal": 48.5}, {"n2_normal": 48.5, "n1_normal": 61.0}])
def test_report_prints_the_worst_in_either_order(capsys, margins):
    cmfb.report(margins)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pm_deg"]) == 48.5
    assert float(figures["pm_n1_normal_deg"]) == 61.0


def test_report_refuses_nothing_measured():
    with pytest.raises(measure.MeasureError):
        cmfb.report({})


def test_injection_margin_of_a_written_record(tmp_path):
    pole = 2 * math.pi * 20e6
    rows = []
    for index in range(201):
        frequency = 10 ** (4 + index / 40)
        s = 2j * math.pi * frequency
        impedance = 1 / (s * 1e-12 * (1 + 2 * math.pi * 30e6 / (s * (1 + s / pole))))
        rows.append(f"{frequency:.6e} {impedance.real:.9e} {impedance.imag:.9e}")
    (tmp_path / "common_n2_normal.txt").write_text("\n".join(rows) + "\n")
    # |T| = 1 where w^2 (1 + w^2/p^2) = K^2, with K/p = 1.5
    expected = 90 - math.degrees(math.atan(math.sqrt((-1 + math.sqrt(1 + 4 * 1.5 ** 2)) / 2)))
    assert cmfb.injection_margin(tmp_path, "n2", "normal") == pytest.approx(expected, abs=1.0)


def test_injection_margin_refuses_a_garbled_record(tmp_path):
    (tmp_path / "common_n2_normal.txt").write_text("1e4 1e3 -2e3\n2e4 nan? 1\n")
    with pytest.raises(measure.MeasureError):
        cmfb.injection_margin(tmp_path, "n2", "normal")


def test_injection_deck_reaches_the_node_from_the_testbench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = cmfb.injection_deck("n1", "section2")
    assert "iinjp 0 xdut.n1p dc 0 ac 1" in deck and "iinjn 0 xdut.n1n dc 0 ac 1" in deck
    assert "vtestx testx 0 {1*vdd}" in deck and "vselx selx 0 {1*vdd}" in deck
    assert "iinjp 0 outp" in cmfb.injection_deck("n4", "normal")


@pytest.mark.parametrize("node, scope", [("n1", "xdut.xcore."), ("n2", "xdut.xcore."), ("n3", "xdut."), ("n4", "xdut.")])
def test_broken_netlists_move_every_cell_on_the_node(node, scope):
    netlist, found = cmfb.broken_netlists(node)
    assert found == scope
    assert netlist.count("ota_break") >= 2
    assert f"vzp {node}_sensep" in netlist
    assert ("core_break" in netlist) == (scope == "xdut.xcore.")


def test_broken_level_injects_only_where_the_cells_are():
    text = """.subckt top vdd vss
xa vdd vss en a b n3n n3p nbias vcm ota
xb vdd vss en c d n3p n3n nbias vcm ota
.ends
.subckt extra n3p vss
c1 n3p vss 1f
.ends extra
"""
    broken = cmfb.broken_level(text, "n3")
    assert broken.count("vzp n3_sensep") == 1
    assert broken.index("vzp n3_sensep") < broken.index(".ends\n")


def test_code_lines_follow_the_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert cmfb.code_lines() == [f".include {cmfb.ROOT}/benches/code.spice"]
    monkeypatch.setenv("SIGNOFF_CODE", "63.0")
    lines = cmfb.code_lines()
    assert ".param code=63" in lines and not any(line.startswith(".include") for line in lines)
    assert sum(line.startswith("vtrim") for line in lines) == 6


@pytest.mark.parametrize("value", ["64", "-1", "7.5", "seven"])
def test_code_lines_refuse_a_wrong_code(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_CODE", value)
    with pytest.raises(measure.MeasureError):
        cmfb.code_lines()
