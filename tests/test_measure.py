import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure


def grid(stop, steps):
    return [stop * index / steps for index in range(steps + 1)]


def test_settle_time_of_an_exponential():
    times = grid(10e-6, 5000)
    values = [0.2 * (1 - math.exp(-time / 1e-6)) for time in times]
    # 0.2 exp(-t/tau) = 2 mV at t = tau ln(100)
    assert measure.settle_time(times, values, 2e-3, final=0.2) == pytest.approx(1e-6 * math.log(100), rel=2e-3)


def test_settle_time_counts_from_the_start():
    times = grid(10e-6, 5000)
    values = [0.0 if time < 2e-6 else 0.2 * (1 - math.exp(-(time - 2e-6) / 1e-6)) for time in times]
    assert measure.settle_time(times, values, 2e-3, start=2e-6, final=0.2) == pytest.approx(1e-6 * math.log(100), rel=2e-3)


def test_settle_time_sees_a_late_excursion():
    times = grid(10e-6, 1000)
    values = [0.2 if not 6e-6 <= time <= 6.5e-6 else 0.21 for time in times]
    assert measure.settle_time(times, values, 2e-3) == pytest.approx(6.5e-6, abs=2e-8)


def test_settle_time_of_a_falling_step_is_not_negative():
    times = grid(10e-6, 5000)
    values = [-0.2 * (1 - math.exp(-time / 0.5e-6)) for time in times]
    assert measure.settle_time(times, values, 2e-3, final=-0.2) == pytest.approx(0.5e-6 * math.log(100), rel=2e-3)


def test_settle_time_fails_when_never_settled():
    times = grid(10e-6, 100)
    values = [0.0] * 98 + [1.0] * 3
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 2e-3)


def test_settle_time_rejects_mismatched_input():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, 1.0], [0.0], 1e-3)


def test_hd3_of_a_known_signal():
    frequency = 500e3
    times = grid(20e-6, 20000)
    values = [0.1 * math.sin(2 * math.pi * frequency * t) + 0.001 * math.sin(6 * math.pi * frequency * t) for t in times]
    assert measure.hd3_dbc(times, values, frequency, 10) == pytest.approx(-40.0, abs=0.05)


def test_hd3_ignores_the_second_harmonic_and_tracks_the_third():
    frequency = 500e3
    times = grid(20e-6, 20000)
    values = [0.1 * math.sin(2 * math.pi * frequency * t) + 0.01 * math.sin(4 * math.pi * frequency * t)
              + 0.0005 * math.cos(6 * math.pi * frequency * t) for t in times]
    assert measure.hd3_dbc(times, values, frequency, 10) == pytest.approx(-46.02, abs=0.05)


def test_hd3_on_a_nonuniform_grid():
    frequency = 500e3
    times = sorted(set(grid(20e-6, 7000) + grid(20e-6, 3001)))
    values = [0.1 * math.sin(2 * math.pi * frequency * t) + 0.002 * math.sin(6 * math.pi * frequency * t) for t in times]
    assert measure.hd3_dbc(times, values, frequency, 10) == pytest.approx(-33.98, abs=0.1)


def test_hd3_needs_the_whole_window():
    times = grid(5e-6, 1000)
    values = [math.sin(2 * math.pi * 500e3 * t) for t in times]
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc([t + 1e-6 for t in times], values, 500e3, 10)


def growing(times, start, frequency, final, rate):
    values = []
    for time in times:
        envelope = 0.005 if time < start else min(final, 0.005 * math.exp((time - start) * rate))
        values.append(envelope * math.sin(2 * math.pi * frequency * time))
    return values


def test_oscillation_start_frequency_and_amplitude():
    times = grid(20e-6, 40000)
    values = growing(times, 1e-6, 1.6e6, 0.2, 2e6)
    start, frequency, amplitude = measure.oscillation(times, values, 0.0, 20e-6, 0.05)
    # growth from 5 mV to 50 mV takes ln(10)/2e6 = 1.15 us after 1 us; the start is the crossing before that
    assert 2.15e-6 - 0.625e-6 <= start <= 2.15e-6 + 0.625e-6
    assert frequency == pytest.approx(1.6e6, rel=1e-3)
    assert amplitude == pytest.approx(0.2, rel=0.01)


def test_oscillation_rejects_a_decaying_ring():
    times = grid(20e-6, 40000)
    values = [0.2 * math.exp(-time / 2e-6) * math.sin(2 * math.pi * 1.6e6 * time) for time in times]
    with pytest.raises(measure.MeasureError):
        measure.oscillation(times, values, 0.0, 20e-6, 0.05)


def test_oscillation_below_threshold_fails():
    times = grid(20e-6, 40000)
    values = [0.01 * math.sin(2 * math.pi * 1.6e6 * time) for time in times]
    with pytest.raises(measure.MeasureError):
        measure.oscillation(times, values, 0.0, 20e-6, 0.05)


def test_oscillation_in_two_windows_keeps_them_apart():
    times = grid(40e-6, 80000)
    values = [0.1 * math.sin(2 * math.pi * (1.6e6 if time < 20e-6 else 1.4e6) * time) for time in times]
    first = measure.oscillation(times, values, 0.0, 20e-6, 0.05)
    second = measure.oscillation(times, values, 20e-6, 40e-6, 0.05)
    assert first[1] == pytest.approx(1.6e6, rel=2e-3)
    assert second[1] == pytest.approx(1.4e6, rel=2e-3)


def single_pole_pair(frequencies, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (3 + index / 100) for index in range(600)]
    gains = single_pole_pair(frequencies, 1000.0, 1e4, 1e7)
    # crossover near 3 MHz: phase -90 - atan(fc/1e7)
    crossing = next(f for f, g in zip(frequencies, gains) if abs(g) <= 1)
    expected = 180 - 90 - math.degrees(math.atan(crossing / 1e7))
    assert measure.phase_margin(frequencies, gains) == pytest.approx(expected, abs=0.5)


def test_phase_margin_orders_poles_either_way():
    frequencies = [10 ** (3 + index / 100) for index in range(600)]
    close = measure.phase_margin(frequencies, single_pole_pair(frequencies, 1000.0, 1e4, 2e6))
    far = measure.phase_margin(frequencies, single_pole_pair(frequencies, 1000.0, 1e4, 2e7))
    assert close < far
    # |T| = 1 where x sqrt(1 + x^2) = 5 with x = f / 2 MHz
    ratio = math.sqrt((math.sqrt(101) - 1) / 2)
    assert close == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.5)


def test_phase_margin_refuses_positive_feedback():
    frequencies = [10 ** (3 + index / 100) for index in range(600)]
    gains = [-gain for gain in single_pole_pair(frequencies, 1000.0, 1e4, 1e7)]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, gains)


def test_phase_margin_of_three_poles_past_minus_180():
    frequencies = [10 ** (3 + index / 100) for index in range(700)]
    gains = [1e4 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e6) * (1 + 1j * f / 2e6)) for f in frequencies]
    assert measure.phase_margin(frequencies, gains) < 0


def test_phase_margin_needs_gain_above_one():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([1.0, 2.0], [0.5, 0.2])


def test_read_columns_rejects_garbled_lines(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text("0 1 2\n1 2 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 3)


def test_read_columns_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "none.txt", 3)


def test_read_columns_rejects_wrong_width(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 3)


def test_check_final_refuses_a_dead_output():
    with pytest.raises(measure.MeasureError):
        measure.check_final([0.0, 0.0001], 0.2, 0.25)


def test_check_final_refuses_an_inverted_output():
    with pytest.raises(measure.MeasureError):
        measure.check_final([0.0, -0.19], 0.2, 0.25)


def test_check_final_accepts_a_near_value():
    measure.check_final([0.0, 0.19], 0.2, 0.25)


def write_wake_record(path, common, reference=0.9):
    rows = []
    for time in grid(8e-6, 4000):
        level = 0.0 if time < 1e-7 else 0.19 * (1 - math.exp(-(time - 1e-7) / 0.3e-6))
        rows.append(f"{time:.6e} {common + level / 2:.9e} {common - level / 2:.9e} {reference:.9e}")
    path.write_text("\n".join(rows) + "\n")


def wake_figures(tmp_path, monkeypatch, capsys, supply="1.8"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    measure.main(["wake", "100e-9", "0.2"])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_wake_command_reads_a_record(tmp_path, monkeypatch, capsys):
    write_wake_record(tmp_path / "wake.txt", 0.9)
    figures = wake_figures(tmp_path, monkeypatch, capsys)
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(95), rel=0.01)
    assert figures["cm_mv"] == pytest.approx(900, abs=0.01)
    assert figures["cm_err_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("common, reference", [(0.84, 0.9), (0.9, 0.84)])
def test_wake_command_gives_the_common_mode_distance_either_side(tmp_path, monkeypatch, capsys, common, reference):
    write_wake_record(tmp_path / "wake.txt", common, reference)
    figures = wake_figures(tmp_path, monkeypatch, capsys)
    assert figures["cm_mv"] == pytest.approx(common * 1e3, abs=0.01)
    assert figures["vcm_mv"] == pytest.approx(reference * 1e3, abs=0.01)
    assert figures["cm_err_mv"] == pytest.approx(60, abs=0.01)


def test_wake_command_takes_the_settled_common_mode(tmp_path, monkeypatch, capsys):
    times = grid(8e-6, 4000)
    rows = [f"{time:.6e} {0.92 - 0.3 * math.exp(-time / 0.2e-6):.9e} {0.72 - 0.3 * math.exp(-time / 0.2e-6):.9e} 0.85"
            for time in times]
    (tmp_path / "wake.txt").write_text("\n".join(rows) + "\n")
    figures = wake_figures(tmp_path, monkeypatch, capsys)
    assert figures["cm_mv"] == pytest.approx(820, abs=0.1)
    assert figures["cm_err_mv"] == pytest.approx(30, abs=0.1)


def test_wake_command_refuses_a_record_without_vcm(tmp_path, monkeypatch):
    rows = [f"{time:.6e} 0.95 0.85" for time in grid(8e-6, 400)]
    (tmp_path / "wake.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["wake", "100e-9", "0.2"])


def thevenin_ratios(gain, driver, load):
    """Injection ratios of a loop whose driver is -gain times the sense voltage behind an impedance."""
    ratio = driver / load
    return gain + ratio, (gain + 1) / ratio


@pytest.mark.parametrize("driver, load", [(1.0, 1e6), (1e6, 1.0), (3.0 - 2j, 5.0 + 1j), (5.0 + 1j, 3.0 - 2j)])
def test_tian_recovers_the_loaded_loop_gain(driver, load):
    gain = 40.0 - 25j
    voltage, current = thevenin_ratios(gain, driver, load)
    assert measure.tian(voltage, current) == pytest.approx(gain * load / (driver + load), rel=1e-9)


def test_tian_differs_from_the_voltage_ratio_alone():
    voltage, current = thevenin_ratios(10.0, 2.0, 1.0)
    assert measure.tian(voltage, current) == pytest.approx(10.0 / 3.0)
    assert voltage == pytest.approx(12.0)


def test_phase_margin_after_a_resonance_below_the_crossover():
    frequencies = [10 ** (3 + index / 20) for index in range(120)]
    gains = []
    for f in frequencies:
        resonance = (1 - (f / 5e5) ** 2 + 0.05j * f / 5e5) / (1 - (f / 6e5) ** 2 + 0.05j * f / 6e5)
        gains.append(100.0 * resonance / (1 + 1j * f / 1e5))
    crossing = next(index for index, gain in enumerate(gains) if abs(gain) <= 1)
    assert measure.phase_margin(frequencies, gains) == pytest.approx(90.0, abs=3.0)


def test_crossings_with_hysteresis_ignore_glitches():
    times = grid(10e-6, 20000)
    values = []
    for time in times:
        value = 0.1 * math.sin(2 * math.pi * 1e6 * time)
        if abs(value) < 0.01 and int(time * 4e7) % 2:
            value = -value
        values.append(value)
    assert len(measure.crossings(times, values)) > 10
    assert len(measure.crossings(times, values, hysteresis=0.02)) == 10


def test_falling_crossings_are_half_a_period_away():
    times = grid(4e-6, 8000)
    values = [math.sin(2 * math.pi * 1e6 * time) for time in times]
    rising = measure.crossings(times, values, hysteresis=0.1)
    falling = measure.crossings(times, values, rising=False, hysteresis=0.1)
    assert falling[0] - rising[0] == pytest.approx(0.5e-6, abs=1e-9) or rising[0] - falling[0] == pytest.approx(0.5e-6, abs=1e-9)


def test_oscillation_ignores_a_bounce_at_a_falling_crossing():
    times = grid(20e-6, 40000)
    values = []
    for time in times:
        value = 0.3 * math.sin(2 * math.pi * 1.25e6 * time)
        phase = (time * 1.25e6) % 1.0
        # after the signal has fallen to about -30 mV, a kickback lifts it above zero for a moment
        if 0.516 <= phase < 0.53 and int(time * 1.25e6) % 5 == 0:
            value += 0.05
        values.append(value)
    start, frequency, amplitude = measure.oscillation(times, values, 0.0, 20e-6, 0.05)
    assert frequency == pytest.approx(1.25e6, rel=2e-3)
    assert start <= 0.81e-6


def write_sense_record(path, times, values):
    rows = [f"{time:.6e} {0.9 + value / 2:.9e} {0.9 - value / 2:.9e}" for time, value in zip(times, values)]
    path.write_text("\n".join(rows) + "\n")


def test_start_command_reads_one_section(tmp_path, monkeypatch, capsys):
    times = grid(16e-6, 32000)
    write_sense_record(tmp_path / "section1.txt", times, [0.0 if time < 2e-6 else value
                                                           for time, value in zip(times, growing(times, 3e-6, 1.5e6, 0.2, 2e6))])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["start", "section1.txt", "0.05", "2e-6", "16e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # growth from 5 mV to 50 mV takes 1.15 us after the 3 us kick, 2.15 us after selection
    assert float(figures["start_us"]) == pytest.approx(2.15, abs=0.7)
    assert float(figures["freq_mhz"]) == pytest.approx(1.5, rel=2e-3)
    assert float(figures["amp_mv"]) == pytest.approx(200, rel=0.02)


def test_start_command_refuses_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["start", "section1.txt", "0.05", "2e-6", "16e-6"])


def test_start_command_refuses_a_dead_section(tmp_path, monkeypatch):
    times = grid(16e-6, 3200)
    write_sense_record(tmp_path / "section1.txt", times, [0.0] * len(times))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["start", "section1.txt", "0.05", "2e-6", "16e-6"])


def write_two_sections(path, first, second):
    times = grid(30e-6, 60000)
    values = []
    for time in times:
        # the phase runs on without a jump when the section changes at 16 us
        phase = first * min(time, 16e-6) + second * max(time - 16e-6, 0.0)
        values.append(0.0 if time < 2e-6 else 0.2 * math.sin(2 * math.pi * phase))
    write_sense_record(path, times, values)


@pytest.mark.parametrize("first, second", [(1.6e6, 1.5e6), (1.5e6, 1.6e6)])
def test_osc_command_prints_section_2_over_section_1(tmp_path, monkeypatch, capsys, first, second):
    write_two_sections(tmp_path / "osc.txt", first, second)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["osc", "0.05", "2e-6", "16e-6", "16e-6", "30e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ratio"]) == pytest.approx(second / first, abs=2e-3)


def test_osc_command_refuses_a_dead_second_section(tmp_path, monkeypatch):
    times = grid(30e-6, 30000)
    write_sense_record(tmp_path / "osc.txt", times,
                       [0.2 * math.sin(2 * math.pi * 1.6e6 * time) if time < 16e-6 else 0.0 for time in times])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["osc", "0.05", "2e-6", "16e-6", "16e-6", "30e-6"])


def injected_response(frequencies, capacitance, gain, pole, feedthrough=0.0):
    """Common-mode impedance of a node of the given capacitance closed by a loop K / (s (1 + s/p))."""
    impedances, loops = [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        loop = gain / (s * (1 + s / pole)) + feedthrough / (s * capacitance)
        impedances.append(1 / (s * capacitance * (1 + loop)))
        loops.append(loop)
    return impedances, loops


def two_pole_margin(gain, pole):
    # |T| = 1 where w^2 (1 + w^2/p^2) = K^2
    x = (-1 + math.sqrt(1 + 4 * gain ** 2 / pole ** 2)) / 2
    return 90 - math.degrees(math.atan(math.sqrt(x)))


SWEEP = [10 ** (4 + index / 40) for index in range(201)]


def test_injected_loop_gain_recovers_a_two_pole_loop():
    pole = 2 * math.pi * 20e6
    impedances, loops = injected_response(SWEEP, 0.6e-12, 2 * math.pi * 30e6, pole)
    recovered = measure.injected_loop_gain(SWEEP, impedances)
    for index in (0, 80, 120, 160):
        assert abs(recovered[index] - loops[index]) < 0.02 * abs(loops[index]) + 0.01
    margin = measure.phase_margin(SWEEP, recovered, integrating=True)
    assert margin == pytest.approx(two_pole_margin(2 * math.pi * 30e6, pole), abs=1.0)
    assert 40 < margin < 60


def test_injected_margin_does_not_depend_on_the_node_capacitance():
    pole = 2 * math.pi * 20e6
    small = measure.phase_margin(SWEEP, measure.injected_loop_gain(SWEEP, injected_response(SWEEP, 0.6e-12, 4e8, pole)[0]), integrating=True)
    large = measure.phase_margin(SWEEP, measure.injected_loop_gain(SWEEP, injected_response(SWEEP, 5e-12, 4e8, pole)[0]), integrating=True)
    assert small == pytest.approx(large, abs=0.2)


def test_injected_margin_counts_a_damping_feedthrough():
    pole = 2 * math.pi * 20e6
    bare = measure.phase_margin(SWEEP, measure.injected_loop_gain(SWEEP, injected_response(SWEEP, 1e-12, 4e8, pole)[0]), integrating=True)
    damped = measure.phase_margin(SWEEP, measure.injected_loop_gain(SWEEP, injected_response(SWEEP, 1e-12, 4e8, pole, 100e-6)[0]), integrating=True)
    assert damped > bare + 5


def test_injected_loop_gain_refuses_a_node_that_does_not_move():
    with pytest.raises(measure.MeasureError):
        measure.injected_loop_gain(SWEEP, [0j] * len(SWEEP))


def test_injected_loop_gain_refuses_an_inductive_top():
    impedances = [2j * math.pi * frequency * 1e-6 for frequency in SWEEP]
    with pytest.raises(measure.MeasureError):
        measure.injected_loop_gain(SWEEP, impedances)


def test_injected_loop_gain_needs_a_decade_above_the_start():
    with pytest.raises(measure.MeasureError):
        measure.injected_loop_gain(SWEEP[:30], injected_response(SWEEP[:30], 1e-12, 4e8, 1e8)[0])


def test_integrating_margin_refuses_a_proportional_loop():
    gains = single_pole_pair(SWEEP, 1000.0, 1e6, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(SWEEP, gains, integrating=True)


def test_oscillation_start_skips_a_long_first_period():
    times = grid(20e-6, 40000)
    values = []
    for time in times:
        if time < 0.01e-6:
            values.append(-0.06)
        elif time < 1e-6:
            # slow swell after the mode change, below the threshold but for one excursion
            values.append(0.02 * math.sin(2 * math.pi * 0.7e6 * time) + (0.07 if 0.5e-6 <= time < 0.55e-6 else 0.0)
                          - (0.07 if 0.75e-6 <= time < 0.8e-6 else 0.0))
        else:
            values.append(0.2 * math.sin(2 * math.pi * 1.6e6 * (time - 1e-6)))
    start, frequency, _ = measure.oscillation(times, values, 0.0, 20e-6, 0.05)
    assert frequency == pytest.approx(1.6e6, rel=2e-3)
    assert start >= 0.95e-6


def spike_train(times, height, width=3e-9, period=25e-9, offset=7e-9):
    return [height if (time - offset) % period < width - 1e-13 else 0.0 for time in times]


def test_spike_of_a_clean_oscillation_is_small():
    times = grid(8e-6, 16000)
    values = [0.15 * math.sin(2 * math.pi * 1.25e6 * t) + 0.02 * math.sin(6 * math.pi * 1.25e6 * t) for t in times]
    assert measure.spike(times, values, 1.25e6, 1.6e-6, 8e-6) < 1e-3


@pytest.mark.parametrize("height", [0.1, -0.05])
def test_spike_finds_a_clock_rate_disturbance(height):
    times = grid(8e-6, 16000)
    kicks = spike_train(times, height)
    values = [0.15 * math.sin(2 * math.pi * 1.25e6 * t) + kick for t, kick in zip(times, kicks)]
    # the smooth fit takes up the train's own mean, 3/25 of its height
    assert measure.spike(times, values, 1.25e6, 1.6e-6, 8e-6) == pytest.approx(abs(height) * 22 / 25, rel=0.05)


def write_osc_record(path, first, second, common):
    times = grid(14e-6, 28000)
    rows = []
    for time, kick_first, kick_second, kick_common in zip(times, spike_train(times, first), spike_train(times, second),
                                                           spike_train(times, common)):
        kick = kick_first if time < 8e-6 else kick_second
        envelope = 0.0 if time < 2.5e-6 or 8e-6 <= time < 8.5e-6 else 0.3
        value = envelope * math.sin(2 * math.pi * 2e6 * time) + kick
        rows.append(f"{time:.6e} {0.9 + value / 2 + kick_common:.9e} {0.9 - value / 2 + kick_common:.9e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("first, second", [(0.04, 0.01), (0.01, 0.04)])
def test_osc_command_prints_the_larger_spike_of_the_two_sections(tmp_path, monkeypatch, capsys, first, second):
    write_osc_record(tmp_path / "osc.txt", first, second, 0.03)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["osc", "0.05", "2e-6", "8e-6", "8e-6", "14e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["spike_mv"]) == pytest.approx(40 * 22 / 25, rel=0.05)
    assert float(figures["spike_cm_mv"]) == pytest.approx(30 * 22 / 25, rel=0.05)
    assert float(figures["s1_freq_mhz"]) == pytest.approx(2.0, rel=2e-3)


def test_osc_command_refuses_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["osc", "0.05", "2e-6", "8e-6", "8e-6", "14e-6"])


@pytest.mark.parametrize("first, second", [((0.1, -0.07, 0.9), (0.2, 1.55, 0.9)), ((0.2, 1.55, 0.9), (0.1, -0.07, 0.9))])
def test_excursion_takes_the_extremes_of_either_output(first, second):
    floor, headroom = measure.excursion(1.9, list(first), list(second))
    assert floor == pytest.approx(-0.07)
    assert headroom == pytest.approx(0.35)


def test_excursion_refuses_an_empty_record():
    with pytest.raises(measure.MeasureError):
        measure.excursion(1.8, [0.9])
    with pytest.raises(measure.MeasureError):
        measure.excursion(0.0, [0.9, 0.9])


def test_wake_command_gives_the_output_excursion(tmp_path, monkeypatch, capsys):
    times = grid(8e-6, 4000)
    rows = []
    for time in times:
        dip = -0.3 if 0.3e-6 <= time < 0.32e-6 else 0.0
        peak = 0.5 if 0.6e-6 <= time < 0.62e-6 else 0.0
        level = 0.0 if time < 1e-7 else 0.19
        rows.append(f"{time:.6e} {0.9 + level / 2 + dip:.9e} {0.9 - level / 2 + peak:.9e} 0.9")
    (tmp_path / "wake.txt").write_text("\n".join(rows) + "\n")
    figures = wake_figures(tmp_path, monkeypatch, capsys, supply="1.9")
    assert figures["floor_mv"] == pytest.approx(0.9e3 + 95 - 300, abs=0.01)
    assert figures["headroom_mv"] == pytest.approx(1.9e3 - 1.305e3, abs=0.01)


def test_wake_command_needs_the_supply(tmp_path, monkeypatch):
    write_wake_record(tmp_path / "wake.txt", 0.9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.main(["wake", "100e-9", "0.2"])


@pytest.mark.parametrize("phase", [0.0, 0.7, 1.5, 2.2])
def test_hd3_window_between_samples(phase):
    step = 9.3e-9
    times = [index * step for index in range(int(24e-6 / step))]
    values = [0.1 * math.sin(2 * math.pi * 500e3 * time + phase)
              + 0.1 * 10 ** (-50 / 20) * math.sin(2 * math.pi * 1.5e6 * time + 1.1) for time in times]
    assert measure.hd3_dbc(times, values, 500e3, 10) == pytest.approx(-50.0, abs=0.01)


def test_window_interpolates_both_edges():
    points = measure.window([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 20.0, 30.0], 0.25, 2.5)
    assert points == [(0.25, 2.5), (1.0, 10.0), (2.0, 20.0), (2.5, 25.0)]
    with pytest.raises(measure.MeasureError):
        measure.window([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.window([0.0, 1.0], [0.0, 1.0], 0.8, 0.2)
