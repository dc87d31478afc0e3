import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure
import threshold

STEP = 12.5e-3
OFFSET = 1.5e-3


def line_trips(step=STEP, offset=OFFSET):
    return {(code, polarity): offset + threshold.signed(code, polarity) * step
            for code in threshold.CODES for polarity in threshold.POLARITIES}


def pwl_value(text, when):
    values = [float(field) for field in text.split()]
    points = list(zip(values[::2], values[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


# figures

def test_summary_of_a_straight_line():
    figures = threshold.summary(line_trips())
    assert figures["step_mv"] == pytest.approx(12.5, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=1e-9)
    assert figures["deviation_steps"] == pytest.approx(0.0, abs=1e-9)


def test_one_long_segment_shows_as_deviation():
    trips = line_trips()
    for code in (8, 16, 31):
        trips[(code, "low")] += 5 * STEP
    assert threshold.summary(trips)["deviation_steps"] > 1.0


def test_worst_deviation_in_both_orders():
    points = [(threshold.signed(code, polarity), OFFSET + threshold.signed(code, polarity) * STEP)
              for code in threshold.CODES for polarity in threshold.POLARITIES]
    points[2] = (points[2][0], points[2][1] + 0.6 * STEP)
    points[7] = (points[7][0], points[7][1] - 0.2 * STEP)
    forward = threshold.fit(points)[2]
    backward = threshold.fit(list(reversed(points)))[2]
    assert forward == pytest.approx(backward)
    assert 0.4 < forward < 0.6


def test_swapped_polarity_fails():
    trips = {key: OFFSET - threshold.signed(*key) * STEP for key in line_trips()}
    with pytest.raises(measure.MeasureError):
        threshold.summary(trips)


def test_missing_code_zero_fails():
    trips = line_trips()
    del trips[(0, "high")]
    with pytest.raises(measure.MeasureError):
        threshold.summary(trips)


def test_fit_needs_two_codes():
    with pytest.raises(measure.MeasureError):
        threshold.fit([(0, 0.0), (0, 1e-3)])


# decisions

def test_locate_counts_the_low_decisions():
    levels = [index * 1e-3 for index in range(24)]
    judged = [level > 10.5e-3 for level in levels]
    assert threshold.locate(levels, judged) == ("inside", pytest.approx(10.5e-3), 0.0)


def test_a_flip_beside_the_trip_is_counted():
    levels = [index * 0.1e-3 for index in range(24)]
    judged = [level > 1.05e-3 for level in levels]
    judged[12] = False
    assert threshold.locate(levels, judged) == ("inside", pytest.approx(1.15e-3), pytest.approx(0.1e-3))


def test_locate_outside_the_window():
    levels = [index * 1e-3 for index in range(24)]
    assert threshold.locate(levels, [False] * len(levels)) == ("above", None, 0.0)
    assert threshold.locate(levels, [True] * len(levels)) == ("below", None, 0.0)
    assert threshold.locate(levels, [True] * 4 + [False] * 20) == ("below", None, 0.0)
    assert threshold.locate(levels, [False] * 20 + [True] * 2 + [False] * 2) == ("above", None, 0.0)


def test_flips_at_the_top_end_are_counted():
    levels = [index * 0.25e-3 for index in range(40)]
    judged = [level > 5.05e-3 for level in levels]
    judged[-1] = False
    assert threshold.locate(levels, judged)[0] == "inside"


def test_chattering_decisions_fail():
    levels = [index * 1e-3 for index in range(24)]
    judged = [level > 10.5e-3 for level in levels]
    judged[4] = True
    with pytest.raises(measure.MeasureError):
        threshold.locate(levels, judged)


def test_uneven_or_falling_staircase_fails():
    with pytest.raises(measure.MeasureError):
        threshold.locate([2e-3, 1e-3], [False, True])
    with pytest.raises(measure.MeasureError):
        threshold.locate([0.0, 1e-3, 3e-3], [False, False, True])


def test_decisions_read_before_each_change():
    count = 4
    times, values = [0.0], [0.0]
    for index, high in enumerate([False, True, True, False]):
        change = threshold.START + index * threshold.PERIOD + 25e-9
        times += [change, change + 1e-9]
        values += [values[-1], 1.8 if high else 0.0]
    times.append(threshold.START + (count + 1) * threshold.PERIOD)
    values.append(values[-1])
    assert threshold.decisions(times, values, count, 1.8) == [False, True, True, False]


def test_undecided_output_fails():
    times = [0.0, threshold.START + 10 * threshold.PERIOD]
    with pytest.raises(measure.MeasureError):
        threshold.decisions(times, [0.9, 0.9], 4, 1.8)


def test_short_record_fails():
    with pytest.raises(measure.MeasureError):
        threshold.decisions([0.0, threshold.START], [0.0, 0.0], 4, 1.8)


# stimulus

def test_staircase_holds_each_level_at_its_decision():
    levels = [-3e-3, 1e-3, 4e-3, 9e-3]
    positive = threshold.staircase(levels, 0.9, 1)
    negative = threshold.staircase(levels, 0.9, -1)
    for index, level in enumerate(levels):
        decision = threshold.START + index * threshold.PERIOD + 20e-9
        difference = pwl_value(positive, decision) - pwl_value(negative, decision)
        assert difference == pytest.approx(level, abs=1e-9)
        assert (pwl_value(positive, decision) + pwl_value(negative, decision)) / 2 == pytest.approx(0.9)


def test_levels_change_between_a_falling_and_a_rising_edge():
    for index in range(3):
        phase = (threshold.START + index * threshold.PERIOD) % threshold.PERIOD
        assert threshold.PERIOD / 2 < phase < threshold.PERIOD - 5e-9
    for when in threshold.sample_times(3):
        assert (when % threshold.PERIOD) > threshold.PERIOD / 2


def test_code_bits():
    assert threshold.code_bits(19) == [1, 1, 0, 0, 1]
    assert threshold.code_bits(0) == [0] * 5
    with pytest.raises(measure.MeasureError):
        threshold.code_bits(32)


def test_levels_follow_the_resolution():
    assert len(threshold.even_levels(0.0, 1.0)) == threshold.LEVELS
    fine = threshold.even_levels(0.0, 3 * threshold.RESOLUTION)
    assert len(fine) == 4 and fine[1] - fine[0] == pytest.approx(threshold.RESOLUTION)
    with pytest.raises(measure.MeasureError):
        threshold.even_levels(1e-3, 1e-3)


def test_narrow_towards_the_trip():
    coarse = [index * 1e-3 for index in range(11)]
    window, trip, _ = threshold.narrow((0.0, 10e-3), coarse, [level > 2e-3 for level in coarse], 1.8)
    assert window == (pytest.approx(2.5e-3 - threshold.MARGIN), pytest.approx(2.5e-3 + threshold.MARGIN)) and trip is None
    fine = [index * threshold.RESOLUTION for index in range(11)]
    judged = [level > 1.1e-3 for level in fine]
    assert threshold.narrow((0.0, 10 * threshold.RESOLUTION), fine, judged, 1.8) == (None, pytest.approx(1.125e-3), 0.0)


def test_narrow_beyond_the_window():
    coarse = [index * 1e-3 for index in range(12)]
    above, _, _ = threshold.narrow((0.0, 11e-3), coarse, [False] * 12, 1.8)
    below, _, _ = threshold.narrow((0.0, 11e-3), coarse, [True] * 12, 1.8)
    assert above == (pytest.approx(-2e-3), pytest.approx(42e-3))
    assert below == (pytest.approx(-31e-3), pytest.approx(13e-3))


def test_trip_in_an_outer_quarter_stays_in_the_next_window():
    coarse = [index * 1e-3 for index in range(12)]
    for trip in (0.5e-3, 1.5e-3, 9.5e-3, 10.5e-3):
        window, _, _ = threshold.narrow((0.0, 11e-3), coarse, [level > trip for level in coarse], 1.8)
        levels = threshold.even_levels(*window)
        assert threshold.locate(levels, [level > trip for level in levels])[0] == "inside", trip


def test_search_stops_at_the_sense_range():
    coarse = [1.0 + index * 0.1 for index in range(9)]
    with pytest.raises(measure.MeasureError):
        threshold.narrow((1.0, 1.8), coarse, [False] * 9, 1.8)
    window, _, _ = threshold.narrow((0.2, 1.0), [0.2 + index * 0.1 for index in range(9)], [False] * 9, 1.8)
    assert window[1] == pytest.approx(1.8)


def test_first_windows_hold_the_nominal_trip():
    for code in threshold.CODES:
        for polarity in threshold.POLARITIES:
            low, high = threshold.first_window(code, polarity)
            assert low < threshold.signed(code, polarity) * threshold.NOMINAL_STEP < high


def test_deck_drives_each_segment_code_and_polarity(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    segments = [(19, "high", [0.0, 1e-3]), (8, "low", [2e-3, 3e-3])]
    text = threshold.deck(segments, 1.8, "round0_0.txt")
    assert "wrdata round0_0.txt v(cmp)" in text
    sources = {line.split()[0]: line[line.index("pwl(") + 4:-1] for line in text.splitlines() if "pwl(" in line}
    first = threshold.START + (threshold.SETTLE + 1) * threshold.PERIOD + 20e-9
    second = threshold.START + (2 * threshold.SETTLE + 3) * threshold.PERIOD + 20e-9
    expected = {"vthr0x": (1.8, 0.0), "vthr1x": (1.8, 0.0), "vthr2x": (0.0, 0.0), "vthr3x": (0.0, 1.8),
                "vthr4x": (1.8, 0.0), "vpolx": (1.8, 0.0)}
    for name, (at_first, at_second) in expected.items():
        assert pwl_value(sources[name], first) == pytest.approx(at_first), name
        assert pwl_value(sources[name], second) == pytest.approx(at_second), name
    difference = pwl_value(sources["vspx"], second) - pwl_value(sources["vsnx"], second)
    assert difference == pytest.approx(3e-3)


# search

def synthetic(trips):
    """A comparator that decides high above each case's trip, standing in for a round of transients."""
    def judge(folder, round_number, segments, supply):
        return [[level > trips[(code, polarity)] for level in levels] for code, polarity, levels in segments]
    return judge


def run_search(monkeypatch, trips):
    monkeypatch.setattr(threshold, "judge", synthetic(trips))
    windows = {case: threshold.first_window(*case) for case in trips}
    return threshold.search(Path("."), windows, 1.9)


def test_trip_at_the_first_window_edge_converges(monkeypatch):
    # long string segment at fast_hot: each trip lies in an outer quarter of the first window
    trips = line_trips(step=16e-3, offset=0.0)
    trips[(8, "low")] = 0.196
    trips[(8, "high")] = -0.196
    trips[(16, "low")] = 0.343
    found, bands = run_search(monkeypatch, trips)
    for case, trip in trips.items():
        assert found[case] == pytest.approx(trip, abs=threshold.RESOLUTION), case
        assert bands[case] == 0.0
    assert threshold.summary(found)["deviation_steps"] > 0.5


def test_trip_outside_the_first_window_is_found(monkeypatch):
    trips = line_trips()
    trips[(1, "low")] = 0.15
    trips[(16, "high")] = -0.02
    for case in ((1, "low"), (16, "high")):
        low, high = threshold.first_window(*case)
        assert not low < trips[case] < high
    found, _ = run_search(monkeypatch, trips)
    for case, trip in trips.items():
        assert found[case] == pytest.approx(trip, abs=threshold.RESOLUTION), case


def test_search_reports_a_trip_it_cannot_reach(monkeypatch):
    trips = line_trips()
    trips[(31, "low")] = 5.0
    with pytest.raises(measure.MeasureError):
        run_search(monkeypatch, trips)


# parallel transients

def test_batches_keep_the_order_within_five_processes():
    segments = [(code, polarity, [0.0, 1e-3]) for code in threshold.CODES for polarity in threshold.POLARITIES]
    groups = threshold.batches(segments)
    assert [[segment[:2] for segment in group] for group in groups] == \
        [[(code, "low"), (code, "high")] for code in threshold.CODES]
    assert [len(group) for group in threshold.batches(segments[:7])] == [2, 2, 1, 1, 1]
    assert threshold.batches(segments[:3]) == [[segment] for segment in segments[:3]]


def fake_ngspice(monkeypatch, script):
    """ngspice replaced by a Python process that runs script with the deck's name."""
    real = threshold.subprocess.Popen

    def popen(command, **options):
        return real([sys.executable, "-c", script, command[-1]], **options)
    monkeypatch.setattr(threshold.subprocess, "Popen", popen)


RECORD = """
import sys
name = sys.argv[1][:-3]
{action}
"""


def test_parallel_transients_return_every_record(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, RECORD.format(action="open(name + '.txt', 'w').write('0 0\\n1e-6 1.8\\n')"))
    records = threshold.simulate_together(tmp_path, {"round0_0": "a", "round0_1": "b"})
    assert records == {"round0_0": [[0.0, 1e-6], [0.0, 1.8]], "round0_1": [[0.0, 1e-6], [0.0, 1.8]]}
    assert (tmp_path / "round0_1.sp").read_text() == "b"


def test_parallel_transients_fail_with_one_process(tmp_path, monkeypatch):
    action = ("open(name + '.txt', 'w').write('0 0\\n1e-6 1.8\\n')\n"
              "if name.endswith('_1'):\n    sys.exit(1)")
    fake_ngspice(monkeypatch, RECORD.format(action=action))
    with pytest.raises(measure.MeasureError, match="round0_1"):
        threshold.simulate_together(tmp_path, {"round0_0": "a", "round0_1": "b", "round0_2": "c"})


def test_parallel_transients_fail_on_an_error_line(tmp_path, monkeypatch):
    action = ("open(name + '.txt', 'w').write('0 0\\n1e-6 1.8\\n')\n"
              "if name.endswith('_0'):\n    print('Error: no such vector cmp')")
    fake_ngspice(monkeypatch, RECORD.format(action=action))
    with pytest.raises(measure.MeasureError, match="round0_0"):
        threshold.simulate_together(tmp_path, {"round0_0": "a", "round0_1": "b"})


def test_parallel_transients_fail_without_decisions(tmp_path, monkeypatch):
    (tmp_path / "round1_1.txt").write_text("0 0\n1e-6 1.8\n")
    action = "if not name.endswith('_1'):\n    open(name + '.txt', 'w').write('0 0\\n1e-6 1.8\\n')"
    fake_ngspice(monkeypatch, RECORD.format(action=action))
    with pytest.raises(measure.MeasureError, match="no decisions in round1_1"):
        threshold.simulate_together(tmp_path, {"round1_0": "a", "round1_1": "b"})
