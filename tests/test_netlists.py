import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.spice"))
OWN = {path.stem for path in CELLS} | {"filter"}


def instances(path):
    for line in path.read_text().splitlines():
        fields = line.split(" $ ")[0].split()
        if fields and fields[0].lower().startswith("x"):
            yield fields


@pytest.mark.parametrize("path", CELLS + [ROOT / "top" / "filter.spice"], ids=lambda path: path.name)
def test_every_transistor_has_junction_areas(path):
    for fields in instances(path):
        model = next((field for field in fields if "fet" in field), None)
        if model:
            keys = {field.split("=")[0] for field in fields if "=" in field}
            assert {"ad", "as", "pd", "ps"} <= keys, f"{fields[0]} in {path.name}"


@pytest.mark.parametrize("path", CELLS + [ROOT / "top" / "filter.spice"], ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    for fields in instances(path):
        names = [field for field in fields if "=" not in field]
        if names[-1] in OWN:
            assert not any(re.match(r"(m|mult)=", field) for field in fields), f"{fields[0]} in {path.name}"


def test_no_extra_high_resistor_anywhere():
    for path in CELLS:
        assert "res_xhigh_po" not in path.read_text(), path.name


def test_switches_are_low_threshold_or_native():
    for name in ("splitsw", "pfmux", "routesw"):
        for fields in instances(ROOT / "cells" / f"{name}.spice"):
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            assert model.endswith(("_lvt", "_nvt", "cap_mim_m3_1")), f"{fields[0]} in {name}"
