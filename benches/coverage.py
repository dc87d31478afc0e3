"""Model-predicted coverage of single-element deviations under the sequencer's own decision rule."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl/sequencer.sv"
CLOCK = 20e6
PERIODS = 8
WINDOW_NAMES = ("COUNT_MIN", "COUNT_MAX", "RATIO_DIV", "START_TIMEOUT")
DEVIATION = 0.2
ELEMENTS = ("gin", "gt1", "g12", "g21", "g23", "g32", "g34", "g43", "gt4", "pf", "c1", "c2", "c3", "c4")


class CoverageError(Exception):
    pass


def sequencer_windows(path):
    """The sequencer's count window, ratio divider and start time-out from its parameter defaults."""
    path = Path(path)
    if not path.exists():
        raise CoverageError(f"{path} is missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    windows = {}
    for name in WINDOW_NAMES:
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*([^,;)\s]+)\s*[,;)]", text)
        if len(found) != 1:
            raise CoverageError(f"{path} has {len(found)} defaults for {name}")
        if not re.fullmatch(r"\d+", found[0]):
            raise CoverageError(f"{path} gives {name} as {found[0]}, not a decimal integer")
        windows[name] = int(found[0])
    if not 0 < windows["COUNT_MIN"] < windows["COUNT_MAX"] or windows["RATIO_DIV"] < 1 or windows["START_TIMEOUT"] < 1:
        raise CoverageError(f"{path} gives an empty or inverted window: {windows}")
    return windows


def section_count(frequency):
    """Clock cycles over eight periods, as the sequencer counts them (the nearest whole count)."""
    if not frequency > 0:
        raise CoverageError(f"no count for a frequency of {frequency}")
    return int(math.floor(PERIODS * CLOCK / frequency + 0.5))


def sequencer_verdict(count1, count2, started1, started2, windows):
    """Pass of each section: started in time, count inside the window, counts within one
    RATIO_DIV-th of the larger."""
    low, high, divider = windows["COUNT_MIN"], windows["COUNT_MAX"], windows["RATIO_DIV"]
    valid1 = bool(started1) and count1 <= high
    valid2 = bool(started2) and count2 <= high
    larger, smaller = max(count1, count2), min(count1, count2)
    ratio = valid1 and valid2 and (larger - smaller) * divider <= larger
    pass1 = valid1 and low <= count1 <= high and ratio
    pass2 = valid2 and low <= count2 <= high and ratio
    return pass1, pass2


def section_reading(folder, parameters, mode, deviations, name, windows):
    """Count and start of one section, or a count of zero when it never qualifies."""
    time, differential = model.model_record(folder, parameters, mode, deviations, name)
    try:
        start, frequency, _ = measure.oscillation(time, differential, 0.0, model.MODEL_STOP, model.THRESHOLD)
    except measure.MeasureError:
        return 0, False, None
    timeout = windows["START_TIMEOUT"] / CLOCK
    return section_count(frequency), start <= timeout, frequency


def judge(folder, parameters, deviations, label, windows):
    readings = [section_reading(folder, parameters, mode, deviations, f"cov_{label}_s{mode}", windows)
                for mode in (1, 2)]
    verdict = sequencer_verdict(readings[0][0], readings[1][0], readings[0][1], readings[1][1], windows)
    return readings, verdict


def label(element, factor):
    return f"{element}{'+' if factor > 1 else '-'}{abs(factor - 1) * 100:.0f}"


def main(arguments):
    if arguments:
        raise CoverageError("usage: coverage.py")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    windows = sequencer_windows(SEQUENCER)
    parameters = model.characterise(folder)

    lines = ["case f1_mhz f2_mhz count1 count2 started1 started2 pass1 pass2"]

    def record(name, readings, verdict):
        frequencies = [f"{reading[2] * 1e-6:.4f}" if reading[2] else "none" for reading in readings]
        lines.append(f"{name} {frequencies[0]} {frequencies[1]} {readings[0][0]} {readings[1][0]} "
                     f"{int(readings[0][1])} {int(readings[1][1])} {int(verdict[0])} {int(verdict[1])}")

    nominal, verdict = judge(folder, parameters, None, "nominal", windows)
    record("nominal", nominal, verdict)
    if not all(verdict):
        (folder / "coverage.txt").write_text("\n".join(lines) + "\n")
        raise CoverageError(f"the fault-free model fails the sequencer's rule: counts {nominal[0][0]} and {nominal[1][0]}")

    misses, cases = [], 0
    for element in ELEMENTS:
        for factor in (1 + DEVIATION, 1 - DEVIATION):
            name = label(element, factor)
            readings, verdict = judge(folder, parameters, {element: factor}, name.replace("+", "up").replace("-", "down"), windows)
            record(name, readings, verdict)
            cases += 1
            if all(verdict):
                misses.append(name)
    (folder / "coverage.txt").write_text("\n".join(lines) + "\n")

    print(f"count1_nominal = {nominal[0][0]}")
    print(f"count2_nominal = {nominal[1][0]}")
    print(f"cases = {cases}")
    print(f"covered = {cases - len(misses)}")
    print(f"coverage_pct = {(cases - len(misses)) / cases * 100:.2f}")
    print(f"missed: {' '.join(misses) if misses else 'none'}")
    for name in misses:
        print(f"miss_{name.replace('+', '_up').replace('-', '_down')} = 1")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CoverageError, model.ModelError, measure.MeasureError) as error:
        print(f"coverage: {error}", file=sys.stderr)
        sys.exit(1)
