import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))


def devices(path):
    """Instance name to its w and l, from a SPICE file."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        values = dict(re.findall(r"\b(w|l)=([0-9.eE+-]+)", " ".join(fields)))
        if values:
            found[fields[0].lower()] = {key: float(value) for key, value in values.items()}
    return found


def compare(expected, path, tolerance=0.011):
    netlist = devices(path)
    assert expected, "the sizing script gave no sizes"
    for name, size in expected.items():
        assert name.lower() in netlist, f"{name} is missing from {path.name}"
        for key in ("w", "l"):
            assert netlist[name.lower()][key] == pytest.approx(size[key], abs=tolerance), f"{name} {key}"


@pytest.mark.parametrize("block", ["ota", "bias", "pfota", "preamp", "thresh"])
def test_cell_matches_its_sizing_script(block):
    module = __import__(block)
    compare(module.sizes(), ROOT / "cells" / f"{block}.spice")


def test_node_capacitors_match_the_ladder_script():
    import ladder
    section1 = {name: size for name, size in ladder.sizes().items() if name[3:5] in ("n1", "n2")}
    section2 = {name: size for name, size in ladder.sizes().items() if name[3:5] in ("n3", "n4")}
    compare(section1, ROOT / "cells" / "core.spice")
    compare(section2, ROOT / "top" / "filter.spice")


def test_switches_and_comparator_match_the_logic_script():
    import logic
    sizes = logic.sizes()
    splitsw = devices(ROOT / "cells" / "splitsw.spice")
    for name in ("xsip", "xsin", "xs23p", "xs23n", "xs32p", "xs32n"):
        assert splitsw[name] == sizes["splitsw"]
    pfmux = devices(ROOT / "cells" / "pfmux.spice")
    for name, size in pfmux.items():
        if name.startswith("xtg"):
            assert size == sizes["tg_n" if name.endswith("_n") else "tg_p"], name
    strongarm = devices(ROOT / "cells" / "strongarm.spice")
    assert strongarm["xinp"] == sizes["comparator_pair"]
    assert strongarm["xinn"] == sizes["comparator_pair"]
    assert strongarm["xtail"] == sizes["comparator_tail"]


def test_logic_gates_use_the_drive_ratio():
    import logic
    sizes = logic.sizes()
    for name, size in devices(ROOT / "cells" / "ctrl.spice").items():
        unit = sizes["gate_p"] if "_p" in name else sizes["gate_n"]
        assert size["l"] == unit["l"], name
        assert round(size["w"] / unit["w"], 6) in (1, 2, 3), name


def test_parser_reads_a_known_line(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text("xa d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 $ note w=9\n")
    assert devices(path) == {"xa": {"w": 2.0, "l": 0.15}}


def test_compare_catches_a_wrong_size(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text("xa d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15\n")
    with pytest.raises(AssertionError):
        compare({"xa": {"w": 2.0, "l": 0.15}}, path)


def test_trim_banks_match_their_sizing_script():
    import trim
    sizes = trim.sizes()
    for cell in trim.BANKS:
        expected = {name.split(".", 1)[1]: size for name, size in sizes.items() if name.startswith(f"{cell}.")}
        assert len(expected) == 4 * (trim.BITS + 1)
        compare(expected, ROOT / "cells" / f"{cell}.spice")
