import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import tables  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_setting_after_the_corner_is_kept_apart(tmp_path):
    values = tables.read_values(write(tmp_path, "hd3,typical,-51.8,dBc,schematic\n"
                                                "hd3_ends,typical code=0,-55.4,dBc,schematic\n"
                                                "hd3_ends,typical code=63,-50.6,dBc,schematic\n"))
    assert values[("hd3", "typical", "")][0] == -51.8
    assert values[("hd3_ends", "typical", "code=0")][0] == -55.4
    assert values[("hd3_ends", "typical", "code=63")][0] == -50.6


@pytest.mark.parametrize("line", [
    "hd3,nokit_corner,-51.8,dBc,schematic\n",
    "hd3,typical code,-51.8,dBc,schematic\n",
    "hd3,typical,minus,dBc,schematic\n",
    "hd3,typical\n",
    "hd3,typical,-51.8,dBc,schematic\nhd3,typical,-50.0,dBc,schematic\n",
])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, line))


def test_a_row_with_settings_takes_a_line_for_each():
    rows = [{"name": "hd3", "figure": "hd3.hd3_dbc", "max": -35, "unit": "dBc", "about": "hd3"},
            {"name": "hd3_ends", "figure": "hd3.hd3_dbc", "max": -40, "unit": "dBc", "about": "hd3 at the ends",
             "at": {"code": [0, 63]}}]
    values = {}
    for corner, base in zip(tables.CORNERS, (-51.8, -44.5, -60.0)):
        values[("hd3", corner, "")] = (base, "", "schematic")
        values[("hd3_ends", corner, "code=63")] = (base + 1, "", "schematic")
        values[("hd3_ends", corner, "code=0")] = (base - 1, "", "schematic")
    text = tables.rows_table(rows, values, True, "characteristics")
    lines = text.splitlines()
    # the plain row first, then code 0 before code 63, each with its own limit
    first = lines.index("   * - hd3")
    low = lines.index("   * - hd3 at the ends (code 0)")
    high = lines.index("   * - hd3 at the ends (code 63)")
    assert first < low < high
    assert lines[first + 1:first + 5] == ["     - -51.8", "     - -44.5", "     - -60", "     - at most -35"]
    assert lines[low + 1:low + 5] == ["     - -52.8", "     - -45.5", "     - -61", "     - at most -40"]
    assert lines[high + 1:high + 2] == ["     - -50.8"]
    del values[("hd3_ends", "fast_hot", "code=0")]
    with pytest.raises(tables.TableError):
        tables.rows_table(rows, values, True, "characteristics")
