import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import faultsample  # noqa: E402


def test_mos_gets_wider_with_its_junctions():
    line = "xm1 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair"
    scaled = faultsample.scale_spice_device(line, 1.2)
    assert scaled == ("xm1 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=2 "
                      "ad=5.568 as=5.568 pd=38.98 ps=38.98")


def test_resistor_gets_shorter_and_capacitor_larger():
    resistor = faultsample.scale_spice_device("xr1 sa rm vss sky130_fd_pr__res_high_po w=1 l=36", 1.2)
    assert resistor.endswith("w=1 l=30")
    capacitor = faultsample.scale_spice_device("xc1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20", 0.81)
    assert capacitor.endswith("w=18 l=18")


def test_unknown_device_fails():
    with pytest.raises(faultsample.SampleError):
        faultsample.scale_spice_device("xq a b c sky130_fd_pr__pnp_05v5 area=1", 1.2)


def test_scaled_subckt_keeps_switches():
    text = (".subckt ota a b\nxm1 a b s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58\n"
            "xen1 a en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n.ends ota\n")
    copy = faultsample.scaled_subckt(text, "ota", "otaf", 0.8, ("xm",))
    assert copy.startswith(".subckt otaf a b\n")
    assert "w=8 l=1" in copy
    assert "xen1 a en vss vss sky130_fd_pr__nfet_01v8 w=0.42" in copy
    with pytest.raises(faultsample.SampleError):
        faultsample.scaled_subckt(text, "pfota", "pfotaf", 0.8, ("xm",))


SCRIPT = """set side(comp) 8
set cells(ota) {
  {
    {mos xm1a nfet_01v8_lvt 8 2 outn inp sa vss}
    {mos xen1 nfet_01v8 0.42 0.15 enb en vss vss}
    {mim xc1 comp outp cmc}
    {res xr1 1 36 sa rm}
  }
}
set ports(ota) {vdd vss}
foreach cell {ota pfota pfmux splitsw caps} {make $cell}
foreach cell {ota pfota pfmux splitsw caps} {draw_cell $cell}
foreach {instance nets} $upper {
  lassign $size(ota) width height
  place ota $x 0
  foreach {port rx} $pinout(ota) {
    set net [lindex $nets [lsearch $ports(ota) $port]]
  }
}
"""


def test_layout_variant_is_scaled_and_placed_for_its_instance():
    script = faultsample.scaled_layout_cell(SCRIPT, "ota", "otaf", 1.2, faultsample.OTA_SCALED)
    script = faultsample.place_variant(script, ("xg12",), "ota", "otaf")
    variant = script[script.index("set cells(otaf)"):]
    assert "{mos xm1a nfet_01v8_lvt 9.6 2 outn inp sa vss}" in variant
    assert "{mos xen1 nfet_01v8 0.42 0.15 enb en vss vss}" in variant
    assert "{mim xc1 compf outp cmc}" in variant
    assert "{res xr1 1 30 sa rm}" in variant
    assert "set side(compf) [expr {$side(comp) * 1.095445}]" in script
    assert "{mos xm1a nfet_01v8_lvt 8 2 outn inp sa vss}" in script[:script.index("set cells(otaf)")]
    assert 'set cell [expr {[lsearch {xg12} $instance] >= 0 ? "otaf" : "ota"}]' in script
    assert "place $cell $x 0" in script and "$pinout($cell)" in script
    assert script.count("foreach cell {ota pfota pfmux splitsw caps otaf}") == 2


def test_layout_without_the_expected_loop_fails():
    with pytest.raises(faultsample.SampleError):
        faultsample.place_variant(SCRIPT.replace("foreach {instance nets} $upper", "foreach item $upper"),
                                  ("xg12",), "ota", "otaf")
    with pytest.raises(faultsample.SampleError):
        faultsample.scale_side(SCRIPT, "c1", 1.2)


def test_capacitor_side_scales_with_the_root_of_the_area():
    assert "set side(comp) 8.76" in faultsample.scale_side(SCRIPT, "comp", 1.2)
    assert "set side(comp) 7.16" in faultsample.scale_side(SCRIPT, "comp", 0.8)


def test_every_case_applies_to_the_project(tmp_path):
    for name, element, factor in faultsample.cases():
        if element is None:
            continue
        copy = tmp_path / name
        for part in FAULT_PARTS + (faultsample.CONFIG,):
            (copy / part).parent.mkdir(parents=True, exist_ok=True)
            (copy / part).write_text((ROOT / part).read_text())
        faultsample.apply(copy, element, factor)
        changed = [part for part in FAULT_PARTS if (copy / part).read_text() != (ROOT / part).read_text()]
        assert changed, name
        # a capacitor fault moves the node's bank with its fixed units
        if element in ("c1", "c2"):
            keys = faultsample.SECTION1_SIDES[element]
            assert all(f"set side({key}) {drawn_side(ROOT, key)}" not in (copy / "layout/core.tcl").read_text()
                       for key in keys), name
        if element in ("c3", "c4"):
            assert (copy / "cells" / f"{faultsample.SECTION2_BANKS[element]}.spice").read_text() != (
                ROOT / "cells" / f"{faultsample.SECTION2_BANKS[element]}.spice").read_text(), name


FAULT_PARTS = ("layout/core.tcl", "cells/ota.spice", "cells/pfota.spice", "cells/trimouter.spice",
               "cells/triminner.spice", "top/filter.spice")


def drawn_side(root, key):
    for line in (root / "layout/core.tcl").read_text().splitlines():
        if line.startswith(f"set side({key}) "):
            return line.split()[-1]
    raise AssertionError(f"no side({key}) in the layout script")


CASE_SEQUENCER = ROOT / "tests" / "cases" / "sequencer_fine.sv"
TRANSISTOR_HEADER = ("case s1_start_us s1_mhz s1_amp_mv s1_route_mhz s1_route_amp_mv "
                     "s2_start_us s2_mhz s2_amp_mv s2_route_mhz s2_route_amp_mv\n")
MODEL_HEADER = ("case f1_mhz f2_mhz count1 count2 pass1 pass2 fcount1 fcount2 rcount1 rcount2 "
                "amp1 amp2 fine1 fine2\n")


def write_tables(tmp_path, transistor_rows, model_rows):
    transistors, predictions = tmp_path / "transistors.txt", tmp_path / "model.txt"
    transistors.write_text(TRANSISTOR_HEADER + "".join(row + "\n" for row in transistor_rows))
    predictions.write_text(MODEL_HEADER + "".join(row + "\n" for row in model_rows))
    return transistors, predictions


def test_a_good_part_and_a_slow_section_are_read_as_the_sequencer_would(tmp_path):
    # 1.6 MHz gives 400 fine counts, the route 400 * 0.72 = 288, and 200 mV over 10 mV steps codes 20 a polarity
    good = "0.5 1.6 200 2.2222 200 0.5 1.6 200 2.2222 200"
    slow = "0.5 1.4 200 1.9444 200 0.5 1.6 200 2.2222 200"
    transistors, predictions = write_tables(tmp_path, [f"nominal {good}", f"c1+20 {slow}"], [
        "nominal 1.6 1.6 100 100 1 1 400 400 288 288 40 40 1 1",
        "c1+20 1.4 1.6 114 100 0 0 457 400 329 288 40 40 0 0"])
    lines, disagreements = faultsample.judge_sample(transistors, predictions, CASE_SEQUENCER, 10e-3)
    assert lines[0].startswith("nominal 100 100 400 400 288 288 40 40 pass pass |")
    assert lines[0].endswith("agree")
    assert lines[1].startswith("c1+20 114 100 457 400 329 288 40 40 fail fail |")
    assert disagreements == []


def test_a_verdict_against_the_model_is_listed(tmp_path):
    good = "0.5 1.6 200 2.2222 200 0.5 1.6 200 2.2222 200"
    transistors, predictions = write_tables(tmp_path, [f"pf+20 {good}"],
                                            ["pf+20 1.6 1.6 100 100 1 1 400 400 288 288 54 54 0 0"])
    _, disagreements = faultsample.judge_sample(transistors, predictions, CASE_SEQUENCER, 10e-3)
    assert disagreements == ["pf+20"]


def test_a_dead_section_fails(tmp_path):
    dead = "0.5 1.6 200 2.2222 200 dead dead dead dead dead"
    transistors, predictions = write_tables(tmp_path, [f"pf-20 {dead}"],
                                            ["pf-20 1.6 none 100 0 0 0 400 none 288 none 40 0 0 0"])
    lines, disagreements = faultsample.judge_sample(transistors, predictions, CASE_SEQUENCER, 10e-3)
    assert " fail fail |" in lines[0] and disagreements == []


def test_garbled_or_missing_tables_fail(tmp_path):
    transistors, predictions = write_tables(tmp_path, ["nominal 0.5 1.6 200"], ["nominal 1 2"])
    with pytest.raises(faultsample.SampleError):
        faultsample.judge_sample(transistors, predictions, CASE_SEQUENCER, 10e-3)
    with pytest.raises(faultsample.SampleError):
        faultsample.judge_sample(tmp_path / "none.txt", predictions, CASE_SEQUENCER, 10e-3)
    good = "0.5 1.6 200 2.2222 200 0.5 1.6 200 2.2222 200"
    transistors, predictions = write_tables(tmp_path, [f"g12+20 {good}"],
                                            ["nominal 1.6 1.6 100 100 1 1 400 400 288 288 40 40 1 1"])
    with pytest.raises(faultsample.SampleError):
        faultsample.judge_sample(transistors, predictions, CASE_SEQUENCER, 10e-3)
