import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import targets  # noqa: E402
import tune  # noqa: E402


# targets

def test_target_is_the_count_half_a_step_slow():
    # section at 0.8 of the cutoff: 400 counts at 2 MHz, and a 1% step adds half a percent
    target, ratio, step = targets.target_count(1.6e6, 2.0e6, 2.0e6 / 1.01)
    assert ratio == pytest.approx(0.8)
    assert step == pytest.approx(0.01)
    assert target == pytest.approx(402.0, abs=0.05)
    faster, _, _ = targets.target_count(3.2e6, 2.0e6, 2.0e6 / 1.01)
    assert faster == pytest.approx(201.0, abs=0.05)


def test_target_step_reads_either_neighbour():
    above, _, _ = targets.target_count(1.6e6, 2.0e6, 2.0e6 * 1.01)
    below, _, _ = targets.target_count(1.6e6, 2.0e6, 2.0e6 / 1.01)
    assert above == pytest.approx(below, abs=0.01)


def test_target_refuses_a_dead_section():
    with pytest.raises(targets.TargetError):
        targets.target_count(0.0, 2.0e6, 2.02e6)


def test_interpolation_between_knots():
    knots = {0: 300.0, 16: 340.0, 32: 350.0, 48: 355.0, 63: 360.0}
    assert targets.interpolate(knots, 8) == pytest.approx(320.0)
    assert targets.interpolate(knots, 63) == pytest.approx(360.0)
    assert targets.interpolate(knots, 40) == pytest.approx(352.5)
    with pytest.raises(targets.TargetError):
        targets.interpolate(knots, 64)


def test_combine_takes_every_corner_and_reports_the_residual():
    flat = {f"target_code{code}": 350.0 for code in targets.CODES}
    bent = dict(flat, target_code24=357.0, target_code32=352.0)
    high = dict(flat, target_code32=356.0)
    result = targets.combine({"typical": flat, "slow_cold": bent, "fast_hot": high})
    assert result["TARGET_0"] == result["TARGET_63"] == 350
    # midway between 350 and 356, whatever the third corner reads
    assert result["TARGET_32"] == 353
    # code 24 lies between knots 350 and 353, so 357 misses it by 5.5 counts
    assert result["residual_pct"] == pytest.approx(5.5 / 357 * 100, rel=0.01)
    with pytest.raises(targets.TargetError):
        targets.combine({"typical": {"target_code0": 350.0}})
    with pytest.raises(targets.TargetError):
        targets.combine({})


def test_collect_needs_command_logs(tmp_path):
    with pytest.raises(targets.TargetError):
        targets.collect(tmp_path)
    corner = tmp_path / "spec" / "targets" / "typical"
    corner.mkdir(parents=True)
    (corner / "command.log").write_text("target_code0 = 330.5\nnoise\n")
    assert targets.collect(tmp_path) == {"typical": {"target_code0": 330.5}}


# search record

def test_record_reads_the_search():
    text = "noise\nrecord done=1 tuned=1 code=37 count=391\n"
    assert tune.read_record(text) == {"done": 1, "tuned": 1, "code": 37, "count": 391}


@pytest.mark.parametrize("text", [
    "",
    "record done=1 tuned=1 code=37\n",
    "record done=1 tuned=1 code=37.4 count=391\n",
    "record done=1 tuned=2 code=37 count=391\n",
    "record done=1 tuned=1 code=64 count=391\n",
    "record done=1 tuned=1 code=x count=391\n",
    "record done=1 tuned=1 code=37 count=391\nrecord done=1 tuned=1 code=37 count=391\n",
])
def test_garbled_or_missing_record_fails(text):
    with pytest.raises(measure.MeasureError):
        tune.read_record(text)


def test_transistor_deck_alters_the_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = tune.transistor_deck("ac", 41)
    assert ".control\nalterparam code=41\nreset\n" in text
    assert text.count(".control") == 1 and "f3db_mhz" in text
    wake = tune.transistor_deck("wake", 7)
    assert ".control\nalterparam code=7\nreset\n" in wake and "wrdata wake.txt" in wake


# best code from the model

def falling(step=0.01, default=2.2e6):
    """A cutoff that falls by one step of the default capacitance per code, as the banks do."""
    calls = []

    def cutoff_at(code):
        calls.append(code)
        return default / (1 + step * (code - 32))
    return cutoff_at, calls


def test_best_code_is_the_nearest_to_2_mhz():
    cutoff_at, calls = falling()
    # 2.2 / (1 + 0.01 (c - 32)) = 2.0 at c = 42
    assert tune.best_code(cutoff_at) == 42
    assert len(calls) <= 10
    slower, _ = falling(default=1.6e6)
    # 1.6 / 2.0 = 0.8, c = 12
    assert tune.best_code(slower) == 12


def test_best_code_picks_the_nearer_neighbour_either_side():
    # cutoffs straddle 2 MHz between codes 20 and 21; the nearer one wins, whichever it is
    def shaped(near_low):
        def cutoff_at(code):
            if code <= 20:
                return 2.0e6 + (1e3 if near_low else 9e3) + 10e3 * (20 - code)
            return 2.0e6 - (9e3 if near_low else 1e3) - 10e3 * (code - 21)
        return cutoff_at
    assert tune.best_code(shaped(True)) == 20
    assert tune.best_code(shaped(False)) == 21


def test_best_code_at_the_ends_and_on_a_rising_cutoff():
    assert tune.best_code(lambda code: 1.9e6 - 1e3 * code) == 0
    assert tune.best_code(lambda code: 2.5e6 - 1e3 * code) == 63
    with pytest.raises(measure.MeasureError):
        tune.best_code(lambda code: 1.5e6 + 1e4 * code)


def test_settling_reads_the_wake_record(tmp_path):
    lines = []
    for index in range(401):
        time = index * 20e-9
        # output reaches 200 mV differential 1 us after the 100 ns enable, then holds
        differential = 0.0 if time < 1.1e-6 else 0.2
        lines.append(f"{time:.6e} {0.9 + differential / 2:.6e} {0.9 - differential / 2:.6e} 0.9")
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    assert tune.settling(tmp_path, 0.2) == pytest.approx(1.0e-6, abs=25e-9)
    # a gain 30% high is timed; an output under half or over twice the expected one, or inverted, is refused
    assert tune.settling(tmp_path, 0.26) == pytest.approx(1.0e-6, abs=25e-9)
    for expected in (0.5, 0.09, -0.2):
        with pytest.raises(measure.MeasureError):
            tune.settling(tmp_path, expected)
    (tmp_path / "wake.txt").write_text("0 0.9\n")
    with pytest.raises(measure.MeasureError):
        tune.settling(tmp_path, 0.2)


def test_search_deck_sums_the_code_onto_the_trim_pin():
    text = tune.deck(".model fmodel filter mode=1", 1.8, 0.9)
    assert "btrim trim 0 v=1*v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)" in text
    assert "nsection inp inn outp outn sensep sensen kick 0 route trim fmodel" in text
    assert "aseq [dtune dreset dcmp dstart denable dclock]" in text
