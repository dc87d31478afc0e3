"""Change in each section's frequency, with and without route, and amplitude for every single deviation."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coverage
import measure
import model

COLUMNS = ("s1_f", "s1_f_route", "s1_amp", "s2_f", "s2_f_route", "s2_amp")


def features(folder, parameters, deviations, tag):
    """Frequency and frequency with route, and amplitude without, of each section, or None where it does not oscillate."""
    found = {}
    for mode in (1, 2):
        for route in (False, True):
            name = f"sens_{tag}_s{mode}{'_route' if route else ''}"
            try:
                _, frequency, amplitude = model.model_oscillation(folder, parameters, mode, deviations, name, route)
            except measure.MeasureError:
                frequency, amplitude = None, None
            if route:
                found[f"s{mode}_f_route"] = frequency
            else:
                found[f"s{mode}_f"] = frequency
                found[f"s{mode}_amp"] = amplitude
    return found


def change_pct(value, nominal):
    return None if value is None else (value / nominal - 1) * 100


def table(nominal, cases):
    """Text table of the percentage change of every feature, one row a case."""
    lines = ["case " + " ".join(f"{column}_pct" for column in COLUMNS)]
    for name, found in cases:
        changes = [change_pct(found[column], nominal[column]) for column in COLUMNS]
        lines.append(name + " " + " ".join("dead" if change is None else f"{change:+.2f}" for change in changes))
    return lines


def main(arguments):
    if arguments:
        raise model.ModelError("usage: sensitivity.py")
    if not model.OSDI.exists():
        raise model.ModelError(f"{model.OSDI} is missing (make model)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parameters = model.characterise(folder)

    nominal = features(folder, parameters, None, "nominal")
    if any(value is None for value in nominal.values()):
        raise model.ModelError("the fault-free model does not oscillate in every mode")
    cases = []
    for element in coverage.ELEMENTS:
        for factor in (1 + coverage.DEVIATION, 1 - coverage.DEVIATION):
            name = coverage.label(element, factor)
            cases.append((name, features(folder, parameters, {element: factor}, name.replace("+", "up").replace("-", "down"))))

    lines = table(nominal, cases)
    (folder / "sensitivity.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    for mode in (1, 2):
        print(f"s{mode}_mhz = {nominal[f's{mode}_f'] * 1e-6:.5f}")
        print(f"s{mode}_route_mhz = {nominal[f's{mode}_f_route'] * 1e-6:.5f}")
        print(f"s{mode}_route_ratio = {nominal[f's{mode}_f_route'] / nominal[f's{mode}_f']:.5f}")
        print(f"s{mode}_amp_mv = {nominal[f's{mode}_amp'] * 1e3:.2f}")
    print(f"cases = {len(cases)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.ModelError, measure.MeasureError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        sys.exit(1)
