"""Model-predicted coverage of single-element deviations under the sequencer's own decision rules."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget
import measure
import model

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl/sequencer.sv"
CLOCK = 20e6
PERIODS = 8
WINDOW_NAMES = ("COUNT_MIN", "COUNT_MAX", "RATIO_DIV", "START_TIMEOUT")
FINE_WINDOW_NAMES = ("FINE_COUNT_MIN", "FINE_COUNT_MAX", "FINE_RATIO_LOW", "FINE_RATIO_HIGH", "ROUTE_RATIO_LOW",
                     "ROUTE_RATIO_HIGH", "AMP_MIN", "AMP_MAX", "AMP_DIFF", "START_TIMEOUT")
FINE_PERIODS = budget.FINE_PERIODS
FINE_COUNT_LIMIT = 1023
RATIO_UNIT = budget.RATIO_UNIT
DEVIATION = 0.2
ELEMENTS = ("gin", "gt1", "g12", "g21", "g23", "g32", "g34", "g43", "gt4", "pf", "c1", "c2", "c3", "c4")


class CoverageError(Exception):
    pass


def parameter_defaults(path, names):
    """Decimal defaults of the named int parameters of a sequencer text."""
    path = Path(path)
    if not path.exists():
        raise CoverageError(f"{path} is missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    windows = {}
    for name in names:
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*([^,;)\s]+)\s*[,;)]", text)
        if len(found) != 1:
            raise CoverageError(f"{path} has {len(found)} defaults for {name}")
        if not re.fullmatch(r"\d+", found[0]):
            raise CoverageError(f"{path} gives {name} as {found[0]}, not a decimal integer")
        windows[name] = int(found[0])
    return windows


def sequencer_windows(path):
    """The sequencer's count window, ratio divider and start time-out from its parameter defaults."""
    windows = parameter_defaults(path, WINDOW_NAMES)
    if not 0 < windows["COUNT_MIN"] < windows["COUNT_MAX"] or windows["RATIO_DIV"] < 1 or windows["START_TIMEOUT"] < 1:
        raise CoverageError(f"{path} gives an empty or inverted window: {windows}")
    return windows


def fine_windows(path):
    """The fine mode's count, ratio and amplitude windows from the sequencer's parameter defaults."""
    windows = parameter_defaults(path, FINE_WINDOW_NAMES)
    ordered = (0 < windows["FINE_COUNT_MIN"] < windows["FINE_COUNT_MAX"] <= FINE_COUNT_LIMIT
               and 0 < windows["FINE_RATIO_LOW"] < windows["FINE_RATIO_HIGH"]
               and 0 < windows["ROUTE_RATIO_LOW"] < windows["ROUTE_RATIO_HIGH"]
               and 0 <= windows["AMP_MIN"] < windows["AMP_MAX"] <= 2 * (2 ** budget.CODE_BITS - 1)
               and windows["AMP_DIFF"] >= 0 and windows["START_TIMEOUT"] >= 1)
    if not ordered:
        raise CoverageError(f"{path} gives an empty or inverted fine window: {windows}")
    return windows


def fine_count(frequency, periods=FINE_PERIODS):
    """Clock cycles over the given periods, the nearest whole count."""
    if not frequency > 0:
        raise CoverageError(f"no count for a frequency of {frequency}")
    return int(math.floor(periods * CLOCK / frequency + 0.5))


def fine_verdict(sections, windows):
    """Pass of each section by the fine mode's rule.

    Each section is a dict of started, fcount, rcount and amp, with fcount and rcount None
    where the section never qualifies."""
    own = []
    for section in sections:
        fcount, rcount = section["fcount"], section["rcount"]
        valid = bool(section["started"]) and fcount is not None and fcount <= windows["FINE_COUNT_MAX"]
        own.append(valid and rcount is not None
                   and windows["FINE_COUNT_MIN"] <= fcount
                   and fcount * windows["ROUTE_RATIO_LOW"] <= rcount * RATIO_UNIT <= fcount * windows["ROUTE_RATIO_HIGH"]
                   and windows["AMP_MIN"] <= section["amp"] <= windows["AMP_MAX"])
    # the section ratio and the code difference bear on both sections alike
    first, second = sections
    joint = (all(bool(section["started"]) and section["fcount"] is not None for section in sections)
             and first["fcount"] * windows["FINE_RATIO_LOW"] <= second["fcount"] * RATIO_UNIT
             <= first["fcount"] * windows["FINE_RATIO_HIGH"]
             and abs(first["amp"] - second["amp"]) <= windows["AMP_DIFF"])
    return own[0] and joint, own[1] and joint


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


def fine_section(folder, parameters, mode, deviations, name, windows, step):
    """What the fine mode reads from one section: start, both counts and the amplitude code."""
    time, differential = model.model_record(folder, parameters, mode, deviations, name)
    try:
        start, frequency, amplitude = measure.oscillation(time, differential, 0.0, model.MODEL_STOP, model.THRESHOLD)
        _, routed, _ = model.model_oscillation(folder, parameters, mode, deviations, f"{name}_route", route=True)
    except measure.MeasureError:
        return {"started": False, "fcount": None, "rcount": None, "amp": 0, "frequency": None}
    fcount = fine_count(frequency)
    return {"started": start <= windows["START_TIMEOUT"] / CLOCK,
            "fcount": fcount if fcount <= windows["FINE_COUNT_MAX"] else None,
            "rcount": fine_count(routed), "amp": budget.amplitude_code(amplitude, step), "frequency": frequency}


def fine_judge(folder, parameters, deviations, tag, windows, step):
    sections = [fine_section(folder, parameters, mode, deviations, f"fine_{tag}_s{mode}", windows, step)
                for mode in (1, 2)]
    return sections, fine_verdict(sections, windows)


def label(element, factor):
    return f"{element}{'+' if factor > 1 else '-'}{abs(factor - 1) * 100:.0f}"


def tag(name):
    return name.replace("+", "up").replace("-", "down")


def cases():
    for element in ELEMENTS:
        for factor in (1 + DEVIATION, 1 - DEVIATION):
            yield label(element, factor), {element: factor}


def main(arguments):
    sequencer = SEQUENCER
    if arguments[:1] == ["--sequencer"] and len(arguments) == 2:
        sequencer = Path(arguments[1])
    elif arguments:
        raise CoverageError("usage: coverage.py [--sequencer FILE]")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    windows = sequencer_windows(sequencer)
    fine = fine_windows(sequencer)
    parameters = model.characterise(folder)
    step = budget.threshold_step(folder)

    lines = ["case f1_mhz f2_mhz count1 count2 pass1 pass2 fcount1 fcount2 rcount1 rcount2 amp1 amp2 fine1 fine2"]

    def record(name, readings, verdict, sections, fine_pass):
        frequencies = [f"{reading[2] * 1e-6:.4f}" if reading[2] else "none" for reading in readings]
        counts = [str(section[key]) if section[key] is not None else "none"
                  for key in ("fcount", "rcount") for section in sections]
        lines.append(f"{name} {frequencies[0]} {frequencies[1]} {readings[0][0]} {readings[1][0]} "
                     f"{int(verdict[0])} {int(verdict[1])} {counts[0]} {counts[1]} {counts[2]} {counts[3]} "
                     f"{sections[0]['amp']} {sections[1]['amp']} {int(fine_pass[0])} {int(fine_pass[1])}")

    def write():
        (folder / "coverage.txt").write_text("\n".join(lines) + "\n")

    nominal, verdict = judge(folder, parameters, None, "nominal", windows)
    good, fine_pass = fine_judge(folder, parameters, None, "nominal", fine, step)
    record("nominal", nominal, verdict, good, fine_pass)
    if not all(verdict) or not all(fine_pass):
        write()
        raise CoverageError(f"the fault-free model fails a sequencer rule: counts {nominal[0][0]} and {nominal[1][0]}, "
                            f"fine {[(section['fcount'], section['rcount'], section['amp']) for section in good]}")

    misses, fine_misses, count = [], [], 0
    for name, deviations in cases():
        readings, verdict = judge(folder, parameters, deviations, tag(name), windows)
        sections, fine_pass = fine_judge(folder, parameters, deviations, tag(name), fine, step)
        record(name, readings, verdict, sections, fine_pass)
        count += 1
        if all(verdict):
            misses.append(name)
        if all(fine_pass):
            fine_misses.append(name)
    write()

    print(f"step_mv = {step * 1e3:.4f}")
    print(f"count1_nominal = {nominal[0][0]}")
    print(f"count2_nominal = {nominal[1][0]}")
    for index, section in enumerate(good, 1):
        print(f"fcount{index}_nominal = {section['fcount']}")
        print(f"rcount{index}_nominal = {section['rcount']}")
        print(f"amp{index}_nominal = {section['amp']}")
    print(f"cases = {count}")
    print(f"covered = {count - len(fine_misses)}")
    print(f"coverage_pct = {(count - len(fine_misses)) / count * 100:.2f}")
    print(f"spec_covered = {count - len(misses)}")
    print(f"spec_coverage_pct = {(count - len(misses)) / count * 100:.2f}")
    print(f"missed: {' '.join(fine_misses) if fine_misses else 'none'}")
    print(f"missed by the eight-period count: {' '.join(misses) if misses else 'none'}")
    for name in fine_misses:
        print(f"miss_{name.replace('+', '_up').replace('-', '_down')} = 1")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CoverageError, model.ModelError, measure.MeasureError) as error:
        print(f"coverage: {error}", file=sys.stderr)
        sys.exit(1)
