"""Datasheet figures drawn from the waveform files that signoff leaves in its run folders."""
import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_columns  # noqa: E402

sys.path.insert(0, str(ROOT / "doc"))
from tables import TableError, folder_name, list_table, replace_block  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLORS = {"typical": "#1f77b4", "slow_cold": "#2c7c2c", "fast_hot": "#c62828"}
HD3_FREQUENCY = 500e3
HD3_PERIODS = 10
ENABLE_TIME = 100e-9
WAKE_SHOWN = 4e-6
SECTION_TIMES = {1: (2e-6, 16e-6), 2: (16e-6, 30e-6)}


class PlotError(Exception):
    pass


def find_record(runs, bench, corner, name):
    """The file spec/BENCH/CORNER/NAME and the one run folder among runs that holds it."""
    relative = Path("spec") / bench / corner / name
    holders = [run for run in runs if (run / relative).is_file()]
    if not holders:
        searched = ", ".join(str(run) for run in runs)
        raise PlotError(f"no run folder holds {relative} (searched {searched})")
    if len(holders) > 1:
        raise PlotError(f"{relative} is in more than one run folder: {', '.join(map(str, holders))}")
    return holders[0], holders[0] / relative


def read_record(path, count):
    """Columns of a wrdata file as arrays, with a rising first column."""
    try:
        columns = [np.array(column) for column in read_columns(path, count)]
    except MeasureError as error:
        raise PlotError(str(error)) from error
    if np.any(np.diff(columns[0]) <= 0):
        raise PlotError(f"{path}: the first column does not rise")
    return columns


def differential_gain_db(path):
    """Frequency and gain in dB of outp - outn from an ac wrdata file (real and imaginary parts)."""
    frequency, real_p, imaginary_p, real_n, imaginary_n = read_record(path, 5)
    difference = np.abs((real_p - real_n) + 1j * (imaginary_p - imaginary_n))
    if np.any(difference <= 0):
        raise PlotError(f"{path}: zero differential output")
    return frequency, 20 * np.log10(difference)


def model_gain_db(path):
    frequency, gain = read_record(path, 2)
    if frequency[0] <= 0:
        raise PlotError(f"{path}: frequencies must be positive")
    return frequency, gain


def spectrum_dbc(times, values, frequency, periods, points_per_period=256):
    """Spectrum of the last whole periods of a record against its fundamental.

    The record is resampled onto a uniform grid, so every harmonic falls on a bin and no window is needed."""
    begin = times[-1] - periods / frequency
    if begin < times[0]:
        raise PlotError(f"the record is shorter than {periods} periods")
    count = periods * points_per_period
    grid = begin + np.arange(count) / (frequency * points_per_period)
    amplitudes = np.abs(np.fft.rfft(np.interp(grid, times, values))) * 2 / count
    fundamental = amplitudes[periods]
    if fundamental <= 0:
        raise PlotError("no fundamental in the record")
    bins = np.arange(len(amplitudes)) * frequency / periods
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitudes / fundamental)
    return bins, np.maximum(levels, -200.0)


def model_bench_configured(config):
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    return any(bench.get("name") == "model" for bench in benches)


def ac_curves(runs, model_required):
    """Transistor and model curves at each corner, with their sources; a model curve is optional until required."""
    curves, sources = [], []
    for corner in CORNERS:
        run, path = find_record(runs, "ac", corner, "ac.txt")
        curves.append((corner, "transistors", *differential_gain_db(path)))
        sources.append(f"ac {corner} from {run}")
        try:
            model_run, model_path = find_record(runs, "model", corner, "model_ac.txt")
        except PlotError:
            if model_required:
                raise
            continue
        curves.append((corner, "model", *model_gain_db(model_path)))
        sources.append(f"model {corner} from {model_run}")
    return curves, sources


def plot_ac(runs, model_required, output, pyplot):
    curves, sources = ac_curves(runs, model_required)
    figure, axis = pyplot.subplots(figsize=(7, 4.2))
    for corner, netlist, frequency, gain in curves:
        axis.semilogx(frequency, gain, color=COLORS[corner], linestyle="--" if netlist == "model" else "-",
                      label=f"{corner}, {netlist}")
    axis.axhline(-3, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xlim(1e4, 2e7)
    axis.set_ylim(-80, 6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=8, loc="lower left")
    save(figure, output, pyplot)
    return sources


def plot_wake(runs, output, pyplot):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5.2))
    sources = []
    for corner in CORNERS:
        run, path = find_record(runs, "wake", corner, "wake.txt")
        time, outp, outn, vcm = read_record(path, 4)
        microseconds = time * 1e6
        top.plot(microseconds, (outp - outn) * 1e3, color=COLORS[corner], label=corner)
        bottom.plot(microseconds, (outp + outn) / 2, color=COLORS[corner], label=f"{corner}, output")
        bottom.plot(microseconds, vcm, color=COLORS[corner], linestyle=":", label=f"{corner}, vcm")
        sources.append(f"wake {corner} from {run}")
    for axis in (top, bottom):
        axis.axvline(ENABLE_TIME * 1e6, color="0.6", linewidth=0.8)
        axis.grid(True, color="0.9")
    bottom.set_xlim(0, WAKE_SHOWN * 1e6)
    top.set_ylabel("outp - outn (mV)")
    top.legend(fontsize=8)
    bottom.set_ylabel("output common mode (V)")
    bottom.set_xlabel("time (us), en rises at 0.1 us")
    bottom.legend(fontsize=7, ncol=3)
    save(figure, output, pyplot)
    return sources


def plot_hd3(runs, output, pyplot):
    figure, axis = pyplot.subplots(figsize=(7, 4.2))
    sources = []
    for offset, corner in ((-12e3, "typical"), (12e3, "slow_cold")):
        run, path = find_record(runs, "hd3", corner, "hd3.txt")
        time, outp, outn = read_record(path, 3)
        bins, levels = spectrum_dbc(time, outp - outn, HD3_FREQUENCY, HD3_PERIODS)
        shown = bins <= 5e6
        third = levels[3 * HD3_PERIODS]
        axis.vlines(bins[shown] + offset, -160, levels[shown], color=COLORS[corner], linewidth=1.2,
                    label=f"{corner}, HD3 {third:.1f} dBc")
        sources.append(f"hd3 {corner} from {run}")
    axis.set_xlim(0, 5e6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outp - outn (dBc)")
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8)
    save(figure, output, pyplot)
    return sources


def plot_osc(runs, output, pyplot):
    run, path = find_record(runs, "osc", "typical", "osc.txt")
    comparator_run, comparator_path = find_record(runs, "osc", "typical", "osc_cmp.txt")
    time, sensep, sensen = read_record(path, 3)
    comparator_time, comparator = read_record(comparator_path, 2)
    sense = (sensep - sensen) * 1e3

    figure, axes = pyplot.subplots(3, 1, figsize=(7, 7))
    axes[0].plot(time * 1e6, sense, color="#1f77b4", linewidth=0.6)
    axes[0].set_ylabel("sensep - sensen (mV)")
    axes[0].set_xlabel("time (us), test rises at 2 us, sel at 16 us")
    axes[0].grid(True, color="0.9")
    for axis, section in zip(axes[1:], (1, 2)):
        end = SECTION_TIMES[section][1]
        window = (end - 1.5e-6, end)
        inside = (time >= window[0]) & (time <= window[1])
        axis.plot(time[inside] * 1e6, sense[inside], color="#1f77b4", label="sense bus")
        axis.set_ylabel(f"section {section} (mV)")
        axis.grid(True, color="0.9")
        comparator_axis = axis.twinx()
        inside = (comparator_time >= window[0]) & (comparator_time <= window[1])
        comparator_axis.plot(comparator_time[inside] * 1e6, comparator[inside], color="#c62828",
                             linewidth=0.8, label="cmp")
        comparator_axis.set_ylabel("cmp (V)")
        comparator_axis.set_ylim(-0.2, 2.2)
    axes[2].set_xlabel("time (us)")
    save(figure, output, pyplot)
    return [f"osc typical from {run}", f"osc_cmp typical from {comparator_run}"]


def sources_table(drawn):
    lines = []
    for name, sources in drawn.items():
        for source in sources:
            what, _, run = source.partition(" from ")
            lines.append([name, what, f"``{folder_name(Path(run))}``"])
    return list_table(["figure", "record", "run folder"], lines, [12, 20, 40])


def save(figure, output, pyplot):
    figure.tight_layout()
    figure.savefig(output, dpi=80, metadata={"Software": None, "Description": "generated by doc/plots.py"})
    pyplot.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=["build/signoff/pavetestfilter"],
                        help="signoff run folders to read (default: the whole run)")
    parser.add_argument("--config", default=str(ROOT / "signoff/pavetestfilter.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.rst"),
                        help="rst file whose plots block lists the run folders (none to skip)")
    options = parser.parse_args(arguments)

    runs = [Path(run) for run in options.runs]
    for run in runs:
        if not (run / "spec").is_dir():
            raise PlotError(f"{run} is not a signoff run folder (no spec/)")
    model_required = model_bench_configured(options.config)

    # matplotlib is loaded only here, so that the readers above can be tested where it is not installed
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(options.out)
    drawn = {
        "ac.png": plot_ac(runs, model_required, out / "ac.png", pyplot),
        "wake.png": plot_wake(runs, out / "wake.png", pyplot),
        "hd3.png": plot_hd3(runs, out / "hd3.png", pyplot),
        "osc.png": plot_osc(runs, out / "osc.png", pyplot),
    }
    for name, sources in drawn.items():
        print(f"{folder_name(out / name)}:")
        for source in sources:
            print(f"  {source}")

    if options.datasheet != "none":
        path = Path(options.datasheet)
        body = sources_table(drawn)
        try:
            path.write_text(replace_block(path.read_text(), "plots", body, "doc/plots.py"))
        except TableError as error:
            raise PlotError(str(error)) from error
        print(f"{folder_name(path)}: plot sources written")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
