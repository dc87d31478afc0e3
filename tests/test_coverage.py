import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import coverage

CASE = ROOT / "tests/cases/sequencer_fine.sv"


def test_fine_windows_of_the_case():
    windows = coverage.fine_windows(CASE)
    assert windows["FINE_RATIO_LOW"] == 1013 and windows["ROUTE_RATIO_HIGH"] == 750
    assert windows["AMP_DIFF"] == 10 and windows["START_TIMEOUT"] == 100
    assert coverage.sequencer_windows(CASE)["COUNT_MAX"] == 150


@pytest.mark.parametrize("old, new", [
    ("AMP_DIFF         = 10", "AMP_DIFF         = 10.5"),
    ("AMP_DIFF         = 10", "AMP_DIFF         = TEN"),
    ("parameter int ROUTE_RATIO_LOW  = 706,", ""),
    ("ROUTE_RATIO_LOW  = 706", "ROUTE_RATIO_LOW  = 800"),
    ("FINE_COUNT_MAX   = 573", "FINE_COUNT_MAX   = 1100"),
    ("AMP_MAX          = 50", "AMP_MAX          = 63"),
])
def test_garbled_fine_windows_fail(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    copy = tmp_path / "sequencer.sv"
    copy.write_text(text.replace(old, new))
    with pytest.raises(coverage.CoverageError):
        coverage.fine_windows(copy)


def test_fine_windows_missing_in_the_old_sequencer(tmp_path):
    copy = tmp_path / "sequencer.sv"
    copy.write_text((ROOT / "tests/cases/sequencer_garbled.sv").read_text().replace("15O", "150").replace("= ,", "= 16,"))
    with pytest.raises(coverage.CoverageError):
        coverage.fine_windows(copy)


@pytest.mark.parametrize("frequency, count", [(1.6e6, 400), (2e6, 320), (1.27e6, 504)])
def test_fine_count_of_a_known_frequency(frequency, count):
    assert coverage.fine_count(frequency) == count


WINDOWS = {"FINE_COUNT_MIN": 300, "FINE_COUNT_MAX": 560, "FINE_RATIO_LOW": 1013, "FINE_RATIO_HIGH": 1055,
           "ROUTE_RATIO_LOW": 711, "ROUTE_RATIO_HIGH": 741, "AMP_MIN": 33, "AMP_MAX": 48, "AMP_DIFF": 4,
           "START_TIMEOUT": 100}


def section(fcount=400, rcount=283, amp=40, started=True):
    return {"started": started, "fcount": fcount, "rcount": rcount, "amp": amp}


def verdict(first, second):
    return coverage.fine_verdict([first, second], WINDOWS)


def test_a_good_part_passes():
    assert verdict(section(), section(fcount=406, rcount=288)) == (True, True)


@pytest.mark.parametrize("inside, outside", [
    (dict(fcount=300, rcount=210), dict(fcount=299, rcount=210)),
    (dict(amp=33), dict(amp=32)),
    (dict(amp=48), dict(amp=49)),
    # 400 * 711 / 1024 is 277.7 and 400 * 741 / 1024 is 289.5
    (dict(rcount=278), dict(rcount=277)),
    (dict(rcount=289), dict(rcount=290)),
])
def test_own_window_edges_in_both_sections(inside, outside):
    good, bad = section(**inside), section(**outside)
    assert verdict(good, good) == (True, True)
    assert verdict(bad, good) == (False, True)
    assert verdict(good, bad) == (True, False)


def test_section_ratio_window_is_ordered():
    # 1013 / 1024 of 400 is 395.7 and 1055 / 1024 of 400 is 412.1
    assert verdict(section(), section(fcount=396, rcount=280)) == (True, True)
    assert verdict(section(), section(fcount=395, rcount=280)) == (False, False)
    assert verdict(section(), section(fcount=412, rcount=292)) == (True, True)
    assert verdict(section(), section(fcount=413, rcount=292)) == (False, False)
    # swapped, 400 against 412 no longer holds, because the window sits above one
    assert verdict(section(fcount=412, rcount=292), section()) == (False, False)


def test_amplitude_difference_in_both_orders():
    assert verdict(section(amp=40), section(amp=44)) == (True, True)
    assert verdict(section(amp=44), section(amp=40)) == (True, True)
    assert verdict(section(amp=40), section(amp=45)) == (False, False)
    assert verdict(section(amp=45), section(amp=40)) == (False, False)


def test_a_dead_or_late_section_fails_both_and_a_bad_route_its_own():
    dead = section(fcount=None, rcount=None, amp=0, started=False)
    assert verdict(dead, section()) == (False, False)
    assert verdict(section(), dead) == (False, False)
    assert verdict(section(started=False), section()) == (False, False)
    assert verdict(section(), section(fcount=400, rcount=None)) == (True, False)
