import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots
import tables

CASES = ROOT / "tests" / "cases"


def table_lines(text):
    """Rows of a generated list-table as lists of cells."""
    lines = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            lines.append([line[7:]])
        elif line.startswith("     -"):
            lines[-1].append(line[7:])
    return lines


def run_folder(tmp_path, values=CASES / "values.csv"):
    run = tmp_path / "build" / "signoff" / "pavetestfilter"
    (run / "spec").mkdir(parents=True)
    shutil.copy(values, run / "spec" / "values.csv")
    return run


def write_log(run, bench, corner, text, name="run.log"):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


# table generator

def test_values_land_in_their_corner_columns():
    rows = tables.load_rows(CASES / "limits.toml")
    values = tables.read_values(CASES / "values.csv")
    lines = table_lines(tables.rows_table(rows, values, True, "characteristics"))
    cutoff = next(line for line in lines if line[0] == "-3 dB cutoff")
    assert cutoff[1:4] == ["1.889", "1.541", "2.378"]
    assert cutoff[4] == "1.5 to 2.5"
    assert cutoff[6] == "extracted core in schematic filter"


def test_rows_on_one_figure_merge_their_limits():
    rows = tables.load_rows(CASES / "limits.toml")
    values = tables.read_values(CASES / "values.csv")
    lines = table_lines(tables.rows_table(rows, values, False, "characteristics"))
    hd3 = [line for line in lines if line[0] == "HD3 at 500 kHz"]
    assert len(hd3) == 1
    assert hd3[0][1:5] == ["-52.23", "-44.55", "-58.33", "at most -35; at most -40 (stretch)"]
    assert hd3[0][6] == "schematic"


def test_single_corner_rows_and_missing_benches():
    rows = tables.load_rows(CASES / "limits.toml")
    values = tables.read_values(CASES / "values.csv")
    lines = {line[0]: line for line in table_lines(tables.rows_table(rows, values, True, "characteristics"))}
    assert lines["output offset"][1:4] == ["3.614 (sigma of 30 samples)", "", ""]
    assert lines["supply current with enable low"][1:4] == ["", "", "0.004573"]
    assert lines["model cutoff against the transistors"][1:4] == ["not run"] * 3
    assert "self-checking bench" not in lines


def test_logic_rows_go_to_their_own_table():
    rows = tables.load_rows(CASES / "limits.toml")
    values = tables.read_values(CASES / "values.csv")
    lines = table_lines(tables.rows_table(rows, values, True, "logic"))
    assert lines[1][0] == "self-checking bench"
    assert lines[1][1:4] == ["0", "", ""]
    assert lines[1][6] == "RTL"


def test_a_missing_column_fails(tmp_path):
    text = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(",".join(line.split(",")[:3] + line.split(",")[4:]) for line in text[:2]) + "\n")
    with pytest.raises(tables.TableError, match="no column unit"):
        tables.read_values(path)


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncutoff,typical,1.8x,MHz,schematic\n")
    with pytest.raises(tables.TableError, match="not a number"):
        tables.read_values(path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_values(tmp_path / "values.csv")


def test_a_row_that_no_configuration_defines_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncutof,typical,1.8,MHz,schematic\n")
    with pytest.raises(tables.TableError, match="cutof"):
        tables.check_rows(tables.load_rows(CASES / "limits.toml"), tables.read_values(path))


def test_a_corner_missing_from_a_run_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncutoff,typical,1.8,MHz,schematic\ncutoff,fast_hot,2.3,MHz,schematic\n")
    rows = tables.load_rows(CASES / "limits.toml")
    with pytest.raises(tables.TableError, match="no value at slow_cold"):
        tables.rows_table(rows, tables.read_values(path), True, "characteristics")


def test_powerdown_adds_the_sequencer_current(tmp_path):
    run = run_folder(tmp_path)
    values = tables.read_values(run / "spec" / "values.csv")
    with pytest.raises(tables.TableError, match="no seqpower"):
        tables.powerdown_table(run, values)
    write_log(run, "seqpower", "fast_hot", "cells = 1243\nvccd_off_ua = 0.924\n", "command.log")
    with pytest.raises(tables.TableError, match="total_off_ua"):
        tables.powerdown_table(run, values)
    write_log(run, "seqpower", "fast_hot", "vccd_off_ua = 0.924\ntotal_off_ua = 0.929\n", "command.log")
    lines = table_lines(tables.powerdown_table(run, values))
    assert lines[1][1] == tables.number(0.00457344)
    assert lines[2][1] == "0.924"
    assert lines[3][1] == "0.929"


def test_printed_figures_by_corner(tmp_path):
    run = run_folder(tmp_path)
    for corner, count in (("typical", 102), ("slow_cold", 127), ("fast_hot", 82)):
        write_log(run, "selftest", corner, f"noise\nsections_passed = 2\ncount1 = {count}\ncount2 = {count + 2}\n")
    entries = [("selftest", "count1", "count 1"), ("selftest", "count2", "count 2")]
    lines = table_lines(tables.printed_table(run, entries))
    assert lines[1] == ["count 1", "102", "127", "82", "selftest"]
    assert lines[2] == ["count 2", "104", "129", "84", "selftest"]


def test_a_figure_not_printed_fails(tmp_path):
    run = run_folder(tmp_path)
    write_log(run, "selftest", "typical", "the sequencer did not finish within the run\n")
    with pytest.raises(tables.TableError, match="printed no count1"):
        tables.printed_table(run, [("selftest", "count1", "count 1")])


def test_a_garbled_figure_fails(tmp_path):
    run = run_folder(tmp_path)
    write_log(run, "model", "typical", "param_gm = 2.5e-5\nparam_go = nan%\n")
    with pytest.raises(tables.TableError, match="not a number"):
        tables.bench_table(run, "model", "param_")


def test_blocks_are_replaced_exactly_once():
    text = "a\n.. begin x table, generated by doc/tables.py\n\nold\n\n.. end x table\nb\n"
    assert "new" in tables.replace_block(text, "x", "new")
    assert "old" not in tables.replace_block(text, "x", "new")
    with pytest.raises(tables.TableError):
        tables.replace_block(text + text, "x", "new")
    with pytest.raises(tables.TableError):
        tables.replace_block("a\n", "x", "new")


# waveform readers

def write_record(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns)))


def test_spectrum_finds_a_known_third_harmonic():
    rng = np.random.default_rng(1)
    times = np.sort(np.concatenate([[0.0, 24e-6], rng.uniform(0, 24e-6, 8000)]))
    for level in (-40.0, -34.0):
        values = 0.1 * np.sin(2 * np.pi * 5e5 * times + 0.7) + 0.1 * 10 ** (level / 20) * np.sin(2 * np.pi * 1.5e6 * times)
        bins, levels = plots.spectrum_dbc(times, values, 5e5, 10)
        assert bins[30] == pytest.approx(1.5e6)
        assert levels[10] == pytest.approx(0.0)
        assert levels[30] == pytest.approx(level, abs=0.05)


def test_spectrum_needs_the_whole_window():
    times = np.linspace(0, 10e-6, 1000)
    with pytest.raises(plots.PlotError, match="shorter"):
        plots.spectrum_dbc(times, np.sin(2 * np.pi * 5e5 * times), 5e5, 10)


def test_differential_gain_of_a_known_response(tmp_path):
    path = tmp_path / "ac.txt"
    frequency = np.array([1e4, 1e5, 1e6])
    write_record(path, [frequency, [0.5, 0.05, 0.0], [0.0, 0.0, 0.005], [-0.5, -0.05, 0.0], [0.0, 0.0, -0.005]])
    _, gain = plots.differential_gain_db(path)
    assert gain == pytest.approx([0.0, -20.0, -40.0])


def test_a_common_mode_response_is_refused(tmp_path):
    path = tmp_path / "ac.txt"
    write_record(path, [[1e4, 1e5], [0.5, 0.5], [0.0, 0.0], [0.5, 0.5], [0.0, 0.0]])
    with pytest.raises(plots.PlotError, match="zero differential"):
        plots.differential_gain_db(path)


def test_garbled_and_missing_records_fail(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text(" 0.0 1.0 1.0 0.9\n 1e-9 1.0 oops 0.9\n")
    with pytest.raises(plots.PlotError, match="not numeric"):
        plots.read_record(path, 4)
    path.write_text(" 0.0 1.0 1.0\n 1e-9 1.0 1.0\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_record(path, 4)
    path.write_text(" 0.0 1.0 1.0 0.9\n 0.0 1.0 1.0 0.9\n")
    with pytest.raises(plots.PlotError, match="does not rise"):
        plots.read_record(path, 4)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_record(tmp_path / "hd3.txt", 3)


def ac_runs(tmp_path, model_corners):
    run = tmp_path / "run"
    frequency = [1e4, 1e6, 1e7]
    for corner in plots.CORNERS:
        write_record(run / "spec" / "ac" / corner / "ac.txt", [frequency, [0.5] * 3, [0.0] * 3, [-0.5] * 3, [0.0] * 3])
    for corner in model_corners:
        write_record(run / "spec" / "model" / corner / "model_ac.txt", [frequency, [0.0, -3.0, -60.0]])
    return [run]


def test_the_model_curve_is_optional_until_its_bench_exists(tmp_path):
    curves, sources = plots.ac_curves(ac_runs(tmp_path, []), model_required=False)
    assert [curve[:2] for curve in curves] == [(corner, "transistors") for corner in plots.CORNERS]
    assert len(sources) == 3


def test_the_model_curve_is_required_once_its_bench_exists(tmp_path):
    runs = ac_runs(tmp_path, ["typical", "slow_cold"])
    with pytest.raises(plots.PlotError, match="model/fast_hot/model_ac.txt"):
        plots.ac_curves(runs, model_required=True)
    curves, _ = plots.ac_curves(ac_runs(tmp_path / "all", plots.CORNERS), model_required=True)
    assert [curve[1] for curve in curves].count("model") == 3


def test_a_record_in_two_runs_is_refused(tmp_path):
    runs = ac_runs(tmp_path / "a", []) + ac_runs(tmp_path / "b", [])
    with pytest.raises(plots.PlotError, match="more than one"):
        plots.find_record(runs, "ac", "typical", "ac.txt")


def test_the_model_bench_is_found_in_the_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\n')
    assert not plots.model_bench_configured(config)
    config.write_text(config.read_text() + '[[bench]]\nname = "model"\ncommand = "python3 benches/model.py"\n')
    assert plots.model_bench_configured(config)
