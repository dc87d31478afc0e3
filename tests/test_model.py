import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import coverage
import measure
import model

WINDOWS = {"COUNT_MIN": 75, "COUNT_MAX": 150, "RATIO_DIV": 16, "START_TIMEOUT": 100}


# sequencer parameters

def test_windows_of_the_sequencer():
    assert coverage.sequencer_windows(ROOT / "rtl/sequencer.sv") == WINDOWS


def test_garbled_windows_fail():
    with pytest.raises(coverage.CoverageError):
        coverage.sequencer_windows(ROOT / "tests/cases/sequencer_garbled.sv")


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(coverage.CoverageError):
        coverage.sequencer_windows(tmp_path / "sequencer.sv")


def test_repeated_default_fails(tmp_path):
    text = (ROOT / "rtl/sequencer.sv").read_text()
    copy = tmp_path / "sequencer.sv"
    copy.write_text(text.replace("parameter int HALF_MAX", "parameter int COUNT_MIN = 80,\n  parameter int HALF_MAX"))
    with pytest.raises(coverage.CoverageError):
        coverage.sequencer_windows(copy)


def test_inverted_window_fails(tmp_path):
    text = (ROOT / "rtl/sequencer.sv").read_text()
    copy = tmp_path / "sequencer.sv"
    copy.write_text(text.replace("COUNT_MIN     = 75", "COUNT_MIN     = 160"))
    with pytest.raises(coverage.CoverageError):
        coverage.sequencer_windows(copy)


# counts and verdict

@pytest.mark.parametrize("frequency, count", [(1.6e6, 100), (2e6, 80), (1e6, 160), (1.23e6, 130)])
def test_count_of_a_known_frequency(frequency, count):
    assert coverage.section_count(frequency) == count


def test_count_of_no_frequency_fails():
    with pytest.raises(coverage.CoverageError):
        coverage.section_count(0.0)


def verdict(first, second, started=(True, True)):
    return coverage.sequencer_verdict(first, second, started[0], started[1], WINDOWS)


@pytest.mark.parametrize("inside, outside, other", [(75, 74, 76), (150, 151, 145)])
def test_absolute_window_edges_in_both_orders(inside, outside, other):
    assert verdict(inside, other) == (True, True)
    assert verdict(other, inside) == (True, True)
    low_edge = outside < 75
    # a count beyond the top aborts the section, which voids the ratio for both
    assert verdict(outside, other) == ((False, True) if low_edge else (False, False))
    assert verdict(other, outside) == ((True, False) if low_edge else (False, False))


def test_ratio_window_edges_in_both_orders():
    # one sixteenth of 112 is 7
    assert verdict(112, 105) == (True, True)
    assert verdict(105, 112) == (True, True)
    assert verdict(112, 104) == (False, False)
    assert verdict(104, 112) == (False, False)


def test_a_late_start_fails_both_sections():
    assert verdict(100, 100, (False, True)) == (False, False)
    assert verdict(100, 100, (True, False)) == (False, False)


# characterisation arithmetic

def test_describing_function_of_a_line_and_a_limiter():
    assert model.describing(lambda voltage: 3e-5 * voltage, 0.2) == pytest.approx(3e-5, rel=1e-3)
    # an ideal limiter of current I driven hard gives 4 I / (pi A)
    hard = model.describing(lambda voltage: 5e-6 if voltage > 0 else -5e-6, 0.4, points=400)
    assert hard == pytest.approx(4 * 5e-6 / (math.pi * 0.4), rel=1e-3)


SWEEP = [index / 100 for index in range(-50, 51)]


@pytest.mark.parametrize("sharpness", [0.0, 0.1, 0.4])
def test_pfota_fit_recovers_the_curve(sharpness):
    currents = [model.pfota_curve(40e-6, 5e-6, sharpness)(voltage) for voltage in SWEEP]
    limit, fitted = model.fit_pfota(SWEEP, currents, 40e-6)
    assert limit == pytest.approx(5e-6, rel=0.01)
    assert fitted == pytest.approx(sharpness, abs=0.01)


def test_pfota_fit_of_a_dead_cell_fails():
    with pytest.raises(model.ModelError):
        model.fit_pfota(SWEEP, [0.0] * len(SWEEP), 40e-6)
    with pytest.raises(model.ModelError):
        model.fit_pfota(SWEEP, SWEEP, 0.0)


def test_fit_needs_a_sweep_beyond_the_amplitudes():
    short = [voltage for voltage in SWEEP if abs(voltage) <= 0.3]
    with pytest.raises(model.ModelError):
        model.fit_range(short, [25e-6 * voltage for voltage in short], 25e-6)


@pytest.mark.parametrize("linear_range", [0.35, 0.7, 2.0])
def test_cell_range_fit_recovers_the_curve(linear_range):
    currents = [25e-6 * linear_range * math.tanh(voltage / linear_range) for voltage in SWEEP]
    assert model.fit_range(SWEEP, currents, 25e-6) == pytest.approx(linear_range, rel=0.01)


def test_lag_of_a_first_order_pole():
    frequencies = [1e5 * 1.2 ** index for index in range(40)]
    tau = 2e-9
    values = [25e-6 / (1 + 2j * math.pi * frequency * tau) for frequency in frequencies]
    assert model.lag(frequencies, values, 2e6) == pytest.approx(tau, rel=0.02)


def test_interpolation_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.interpolate([1.0, 2.0], [3.0, 4.0], 2.5)


def test_node_capacitance_takes_out_the_termination(tmp_path):
    parameters = {"gm": 25e-6, "go": 0.25e-6, "tau": 1e-9, "gpf": 0.0, "gopf": 0.0, "taupf": 0.0}
    frequencies = [1e5 * 1.1 ** index for index in range(50)]
    with open(tmp_path / "admittance_n1_0.txt", "w") as record:
        for frequency in frequencies:
            omega = 2 * math.pi * frequency
            admittance = 1j * omega * 1.5e-12 + 4 * 0.25e-6 + 25e-6 / (1 + 1j * omega * 1e-9)
            record.write(f"{frequency} {admittance.real} {admittance.imag}\n")
    capacitance, measured, expected = model.node_capacitance(tmp_path, parameters, "n1", 0, 2e6)
    assert capacitance == pytest.approx(1.5e-12, rel=1e-3)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_missing_admittance_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.node_capacitance(tmp_path, {}, "n2", 0, 2e6)


# MIM elements

NETLIST = """* two nodes
.subckt other a b
xcx n1p n1n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends other
.subckt core vdd vss n1p n1n n2p n2n kp1
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 n1p n1n sky130_fd_pr__cap_mim_m3_1 l=20.11
+ w=20.11
X3 kp1 n1p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 n1n cmc sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X5 n2p vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20 $ grounded unit
X6 vss n2n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=2
X7 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends core
"""


def test_mim_instances_of_each_pair():
    assert model.mim_instances(NETLIST, "core", "n1p", "n1n") == [("n1p", "n1n", 20.11, 20.11, 1.0)]
    assert model.mim_instances(NETLIST, "core", "n2p", "n2n") == [
        ("n2p", "vss", 20.0, 20.0, 1.0), ("vss", "n2n", 20.0, 20.0, 2.0), ("n2p", "n2n", 24.0, 24.0, 1.0)]


def test_mim_instances_only_in_the_named_subcircuit():
    assert model.mim_instances(NETLIST, "other", "n1p", "n1n") == [("n1p", "n1n", 50.0, 50.0, 1.0)]
    with pytest.raises(model.ModelError):
        model.mim_instances(NETLIST, "filter", "n1p", "n1n")


@pytest.mark.parametrize("old, new", [("l=20.11", "l=2o.11"), ("l=20.11", "20.11"), ("w=24 l=24", "w=24 l=24 ad=4"),
                                      (".ends core", "")])
def test_garbled_mim_instance_fails(old, new):
    with pytest.raises(model.ModelError):
        model.mim_instances(NETLIST.replace(old, new), "core", "n2p", "n2n")


def test_mim_elements_need_a_capacitor_on_every_node(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("n2p vss", "n2x vss").replace("vss n2n", "vss n2x").replace("n2p n2n s", "n2x n2x s"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(model.ModelError):
        model.mim_elements()
    netlist.write_text(NETLIST)
    assert len(model.mim_elements()["n2"]) == 3
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(model.ModelError):
        model.mim_elements()


def test_mim_elements_of_the_schematic(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells/core.spice"))
    elements = model.mim_elements()
    assert elements["n1"] == [("n1p", "n1n", 7.94, 7.94, 1.0), ("n1n", "n1p", 7.94, 7.94, 1.0)]
    assert len(elements["n2"]) == 2 and len(elements["n3"]) == 2
    assert elements["n4"] == [("outp", "outn", 8.97, 8.97, 1.0), ("outn", "outp", 8.97, 8.97, 1.0)]


# model card

def card_parameters():
    fc, gm = 2e6, 25e-6
    first, second = 0.7654 * gm / (2 * math.pi * fc), 1.8478 * gm / (2 * math.pi * fc)
    nodes = {"c1": first, "c2": second, "c3": second, "c4": first}
    parameters = {"vcm": 0.9, "gm": gm, "go": 0.0, "tau": 0.0, "cin": 0.0, "vota": 1e3, "gpf": 30e-6, "ipf": 5e-6, "kpf": 0.0,
                  "gopf": 0.0, "taupf": 0.0, "ckick": 10e-15, "croute": 0.0, "vroute": 0.9}
    parameters.update(nodes)
    parameters.update({f"{name}t": value for name, value in nodes.items()})
    parameters.update({f"cm{index}": nodes[f"c{index}"] / 2 for index in range(1, 5)})
    parameters.update({"trimdef": 32, **{f"ct{index}": nodes[f"c{index}"] / 100 for index in range(1, 5)}})
    return parameters


def test_card_carries_mode_and_deviation():
    card = model.model_card("fmodel", card_parameters(), 2, {"g43": 1.2})
    assert card.startswith(".model fmodel filter mode=2")
    assert "dev_g43=1.2" in card and "c4t=" in card


def test_card_refuses_an_unknown_element():
    with pytest.raises(model.ModelError):
        model.model_card("fmodel", card_parameters(), 0, {"g24": 1.2})


def test_card_refuses_a_missing_parameter():
    parameters = card_parameters()
    del parameters["gm"]
    with pytest.raises(model.ModelError):
        model.model_card("fmodel", parameters, 0)


# compiled model with textbook values

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "filter.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/filter.va"), "-o", str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def test_textbook_ladder_cuts_off_at_the_design_frequency(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    assert model.model_cutoff(tmp_path, card_parameters()) == pytest.approx(2e6, rel=0.01)
    frequency, gain = measure.read_columns(tmp_path / "model_ac.txt", 2)
    assert gain[0] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("mode", [1, 2])
def test_textbook_sections_oscillate_at_their_resonance(compiled, tmp_path, monkeypatch, mode):
    monkeypatch.setattr(model, "OSDI", compiled)
    start, frequency, amplitude = model.model_oscillation(tmp_path, card_parameters(), mode)
    assert frequency == pytest.approx(2e6 / math.sqrt(0.7654 * 1.8478), rel=0.03)
    assert start < 5e-6 and amplitude > 0.05


def test_trim_code_scales_every_node(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    parameters = card_parameters()
    # each step is 1% of the node, so code 0 leaves 0.68 of it and code 63 holds 1.31
    assert model.model_cutoff(tmp_path, parameters, 0, "low") == pytest.approx(2e6 / 0.68, rel=0.01)
    assert model.model_cutoff(tmp_path, parameters, 63, "high") == pytest.approx(2e6 / 1.31, rel=0.01)
    _, frequency, _ = model.model_oscillation(tmp_path, parameters, 1, code=0)
    assert frequency == pytest.approx(2e6 / math.sqrt(0.7654 * 1.8478) / 0.68, rel=0.03)


def test_capacitor_fault_moves_its_element_only(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    parameters = card_parameters()
    _, nominal, _ = model.model_oscillation(tmp_path, parameters, 1)
    _, faulty, _ = model.model_oscillation(tmp_path, parameters, 1, {"c2": 1.2})
    # half the node is MIM, so +20% on the element is +10% on the node
    assert faulty / nominal == pytest.approx(1 / math.sqrt(1.1), rel=0.01)
    parameters["cm2"] = 0.0
    _, unmoved, _ = model.model_oscillation(tmp_path, parameters, 1, {"c2": 1.2})
    assert unmoved / nominal == pytest.approx(1.0, rel=0.003)


@pytest.mark.parametrize("mode, coupler", [(1, "g32"), (2, "g23")])
def test_route_adds_the_cut_coupler(compiled, tmp_path, monkeypatch, mode, coupler):
    monkeypatch.setattr(model, "OSDI", compiled)
    parameters = card_parameters()
    _, alone, amplitude = model.model_oscillation(tmp_path, parameters, mode)
    _, routed, routed_amplitude = model.model_oscillation(tmp_path, parameters, mode, route=True)
    assert routed / alone == pytest.approx(math.sqrt(2), rel=0.01)
    assert routed_amplitude == pytest.approx(amplitude, rel=0.05)
    _, faulty, _ = model.model_oscillation(tmp_path, parameters, mode, {coupler: 1.2}, route=True)
    assert faulty / routed == pytest.approx(math.sqrt(2.2 / 2), rel=0.01)
    _, unrouted, _ = model.model_oscillation(tmp_path, parameters, mode, {coupler: 1.2})
    assert unrouted / alone == pytest.approx(1.0, rel=0.003)


def test_route_loads_the_oscillating_node(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    parameters = card_parameters()
    _, routed, _ = model.model_oscillation(tmp_path, parameters, 1, route=True)
    parameters["croute"] = parameters["c1t"] / 10
    _, loaded, _ = model.model_oscillation(tmp_path, parameters, 1, route=True)
    assert loaded / routed == pytest.approx(1 / math.sqrt(1.1), rel=0.01)


def test_sharper_curves_raise_the_amplitude(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    parameters = card_parameters()
    _, _, soft = model.model_oscillation(tmp_path, parameters, 1)
    parameters["kpf"] = 0.2
    _, _, sharp = model.model_oscillation(tmp_path, parameters, 1)
    parameters["vota"] = 0.3
    _, _, compressed = model.model_oscillation(tmp_path, parameters, 1)
    assert sharp > 1.05 * soft and compressed > 1.02 * sharp


def test_lost_gain_stops_the_oscillation(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    with pytest.raises(measure.MeasureError):
        model.model_oscillation(tmp_path, card_parameters(), 1, {"pf": 0.5})


def test_a_dead_section_reads_as_not_started(compiled, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", compiled)
    assert coverage.section_reading(tmp_path, card_parameters(), 2, {"pf": 0.5}, "dead", WINDOWS) == (0, False, None)
    count, started, frequency = coverage.section_reading(tmp_path, card_parameters(), 2, None, "alive", WINDOWS)
    assert started and count == coverage.section_count(frequency)
    assert count == pytest.approx(8 * 20e6 * math.sqrt(0.7654 * 1.8478) / 2e6, abs=4)


def test_osc_testbench_split_per_section(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    decks = model.section_decks(model.bench_body("osc"))
    for section, text in decks.items():
        assert "tran 2n 16u 0 5n" in text and "30u" not in text
        assert f"wrdata osc_s{section}.txt" in text and f"wrdata osc_s{section}_cmp.txt" in text
        assert "wrdata osc.txt" not in text
    assert "vselx selx 0 pwl(0 0 16u" in decks[1]
    assert "vselx selx 0 {vdd}\n" in decks[2]


def test_osc_testbench_split_refuses_another_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    body = model.bench_body("osc")
    with pytest.raises(model.ModelError):
        model.section_decks(body.replace("tran 2n 30u 0 5n", "tran 2n 40u 0 5n"))
    with pytest.raises(model.ModelError):
        model.section_decks(body.replace("vselx", "vsel"))
