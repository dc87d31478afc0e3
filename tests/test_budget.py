import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import budget


def test_code_of_one_polarity():
    assert budget.code(0.2049, 0.01) == 20
    assert budget.code(0.2049, 0.01, 0.003) == 20
    assert budget.code(0.2049, 0.01, -0.005) == 19
    assert budget.code(0.5, 0.01) == 31
    assert budget.code(0.001, 0.01, -0.003) == 0


def test_offset_cancels_between_the_polarities():
    assert budget.amplitude_code(0.2049, 0.01) == 40
    assert budget.amplitude_code(0.2049, 0.01, 0.003) == 40
    assert budget.amplitude_code(0.2049, 0.01, -0.003) == 40
    assert budget.amplitude_code(0.2, 0.01, 0.0035) == 39


def test_code_of_no_step_fails():
    with pytest.raises(budget.BudgetError):
        budget.code(0.2, 0.0)


def test_sampling_loss_at_the_fastest_section():
    assert 1 - budget.sampling_loss(2.09e6) == pytest.approx(0.0535, abs=0.0005)
    assert budget.sampling_loss(1.27e6) > budget.sampling_loss(2.09e6)
    with pytest.raises(budget.BudgetError):
        budget.sampling_loss(10e6)


def test_offset_residual_is_one_code():
    assert budget.offset_residual(0.3) == 1
    assert budget.offset_residual(0.0) == 0


def figures(s1_ratio, s2_ratio, s1_mhz, s2_mhz, step_mv=10.0, gm_us=25.0):
    return {"s1_ratio": s1_ratio, "s2_ratio": s2_ratio, "s1_mhz": s1_mhz, "s2_mhz": s2_mhz,
            "s1_route_mhz": s1_mhz * 1.41, "s2_route_mhz": s2_mhz * 1.41, "step_mv": step_mv, "gm_us": gm_us}


CORNERS = {"typical": figures(20.0, 20.5, 1.55, 1.52),
           "slow_cold": figures(19.0, 19.5, 1.27, 1.27, 8.0),
           "fast_hot": figures(21.0, 22.0, 1.96, 1.93, 12.0)}
SAMPLES = [figures(19.8, 20.3, 1.55, 1.52, gm_us=24.9), figures(20.2, 20.7, 1.56, 1.52, gm_us=25.1),
           figures(20.0, 20.5, 1.55, 1.53)]


def test_budget_takes_the_extremes():
    result = budget.budget(CORNERS, SAMPLES)
    assert result["mismatch_high"] == pytest.approx(20.2 / 20.0, rel=1e-6)
    assert result["ratio_high"] == pytest.approx(22.0 * 20.2 / 20.0, rel=1e-6)
    assert result["ratio_low"] == pytest.approx(19.0 * math.cos(math.pi * 1.27 / 20) * 19.8 / 20.0, rel=1e-6)
    # 2 r spans 36.87 to 44.44
    assert result["code_high"] == 44 and result["code_low"] == 35
    assert result["code_max_min"] == pytest.approx(44 / 35)


def test_budget_in_either_corner_order():
    reordered = dict(reversed(list(CORNERS.items())))
    assert budget.budget(reordered, list(reversed(SAMPLES))) == budget.budget(CORNERS, SAMPLES)


def test_windows_are_centred_on_typical():
    proposal, derivation = budget.windows(CORNERS, SAMPLES)
    # 32 periods at 1.55 and 1.52 MHz read 412.9 and 421.1, centred on 417.0, and 1.96 MHz reads 326.5
    low, high = proposal["FINE_COUNT_MIN"], proposal["FINE_COUNT_MAX"]
    assert low < 326.5 and high > 504
    assert (low + high) / 2 == pytest.approx(417.0, abs=1)
    # the section ratio fcount2 / fcount1 sits at 1.55 / 1.52 at typical
    assert (proposal["FINE_RATIO_LOW"] + proposal["FINE_RATIO_HIGH"]) / 2 / 1024 == pytest.approx(1.55 / 1.52, abs=0.002)
    assert (proposal["ROUTE_RATIO_LOW"] + proposal["ROUTE_RATIO_HIGH"]) / 2 / 1024 == pytest.approx(1 / 1.41, abs=0.002)
    assert proposal["AMP_MIN"] < 35 and proposal["AMP_MAX"] > 44
    assert proposal["AMP_DIFF"] >= 2 + 2
    assert set(derivation) == {"FINE_COUNT", "FINE_RATIO", "ROUTE_RATIO", "AMP", "AMP_DIFF"}


def test_budget_needs_typical_and_samples():
    with pytest.raises(budget.BudgetError):
        budget.budget({key: value for key, value in CORNERS.items() if key != "typical"}, SAMPLES)
    with pytest.raises(budget.BudgetError):
        budget.budget(CORNERS, SAMPLES[:1])


LOG = ("s1_amp_mv = 203\ns2_amp_mv = 210\nstep_mv = 10\ns1_ratio = 20.3\ns2_ratio = 21\ns1_mhz = 1.55\ns2_mhz = 1.52\n"
       "s1_route_mhz = 2.18\ns2_route_mhz = 2.15\ngm_us = 24.9\n")


def test_run_read_and_garbled(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    assert budget.read_run(path)["s2_ratio"] == 21
    with pytest.raises(budget.BudgetError):
        budget.collect_samples(tmp_path)
    (tmp_path / "typical_sample_3").mkdir()
    (tmp_path / "typical_sample_3" / "command.log").write_text(LOG)
    assert len(budget.collect_samples(tmp_path)) == 1
    path.write_text(LOG.replace("s2_ratio = 21", "s2_ratio = twenty"))
    with pytest.raises(budget.BudgetError):
        budget.read_run(path)
    with pytest.raises(budget.BudgetError):
        budget.collect_samples(tmp_path / "none")


def test_corners_by_folder(tmp_path):
    for corner, ratio in (("typical", 20.3), ("slow_cold", 19.1)):
        (tmp_path / "spec" / "amplitude" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "amplitude" / corner / "command.log").write_text(LOG.replace("20.3", str(ratio)))
    corners = budget.collect_corners(tmp_path)
    assert corners["slow_cold"]["s1_ratio"] == 19.1 and corners["typical"]["s1_ratio"] == 20.3
    assert corners["typical"]["s2_route_mhz"] == 2.15
