import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sensitivity

NOMINAL = {"s1_f": 1.6e6, "s1_f_route": 2.2e6, "s1_amp": 0.2, "s2_f": 1.5e6, "s2_f_route": 2.1e6, "s2_amp": 0.25}


def test_changes_in_percent_by_column():
    case = dict(NOMINAL, s1_f=1.68e6, s2_f_route=1.89e6, s2_amp=0.3)
    lines = sensitivity.table(NOMINAL, [("g12+20", case)])
    assert lines[0] == "case s1_f_pct s1_f_route_pct s1_amp_pct s2_f_pct s2_f_route_pct s2_amp_pct"
    assert lines[1] == "g12+20 +5.00 +0.00 +0.00 +0.00 -10.00 +20.00"


def test_a_dead_section_is_named():
    case = dict(NOMINAL, s2_f=None, s2_amp=None, s2_f_route=None)
    assert sensitivity.table(NOMINAL, [("pf-20", case)])[1] == "pf-20 +0.00 +0.00 +0.00 dead dead dead"
