"""Section 1 counts that mark a 2 MHz cutoff at each trim code, at the corners."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model
import tune

CUTOFF = 2.0e6
CLOCK = 20e6
PERIODS = 32
# the sequencer interpolates between the knots; the codes between them show what that leaves
KNOTS = (0, 16, 32, 48, 63)
CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
LAST_CODE = 63


class TargetError(Exception):
    pass


def target_count(section, cutoff, neighbour):
    """32-period count of section 1 when the cutoff is half a code step below 2 MHz.

    A trial keeps its bit while its count is at most this, so the search ends within half a step of 2 MHz."""
    if not section > 0 or not cutoff > 0 or not neighbour > 0:
        raise TargetError("a frequency is not positive")
    ratio = section / cutoff
    step = max(cutoff, neighbour) / min(cutoff, neighbour) - 1
    return PERIODS * CLOCK / (CUTOFF * ratio) * (1 + step / 2), ratio, step


def transistor_cutoff(folder, code):
    found = model.figures(model.simulate(folder, f"ac_code{code}", tune.transistor_deck("ac", code)))
    if "f3db_mhz" not in found:
        raise TargetError(f"the ac response at code {code} has no -3 dB point")
    return found["f3db_mhz"] * 1e6


def measure_corner(folder):
    """Cutoff from the transistors' ac testbench at each code, section 1 from the model, which agrees with the
    transistors' section within the model's own rows while its cutoff runs about 1% high."""
    parameters = model.characterise(folder)
    values = {f"param_{key}": parameters[key] for key in model.CARD_ORDER}
    for code in CODES:
        neighbour = code - 1 if code == LAST_CODE else code + 1
        cutoff = transistor_cutoff(folder, code)
        other = transistor_cutoff(folder, neighbour)
        _, section, _ = model.model_oscillation(folder, parameters, 1, name=f"model_osc_code{code}", code=code)
        target, ratio, step = target_count(section, cutoff, other)
        values[f"fc_code{code}_mhz"] = cutoff * 1e-6
        values[f"ratio_code{code}"] = ratio
        values[f"step_code{code}_pct"] = step * 100
        values[f"target_code{code}"] = target
    return values


def interpolate(knots, code):
    """Count at a code, linear between the two knots around it."""
    codes = sorted(knots)
    if not codes[0] <= code <= codes[-1]:
        raise TargetError(f"code {code} lies outside the knots")
    for low, high in zip(codes, codes[1:]):
        if low <= code <= high:
            return knots[low] + (knots[high] - knots[low]) * (code - low) / (high - low)
    return knots[codes[0]]


def combine(corners):
    """The sequencer's knot counts, each midway between the corners' extremes so that the worst corner misses
    by the least, and the worst residual of any corner's code."""
    if not corners:
        raise TargetError("no corners")
    values = {}
    for name, found in corners.items():
        for code in CODES:
            key = f"target_code{code}"
            if key not in found:
                raise TargetError(f"{name} lacks {key}")
            values.setdefault(code, []).append(found[key])
    knots = {code: round((min(values[code]) + max(values[code])) / 2) for code in KNOTS}
    residual = max(abs(value - interpolate(knots, code)) / value for code in CODES for value in values[code])
    result = {f"TARGET_{code}": count for code, count in knots.items()}
    result["residual_pct"] = residual * 100
    return result


def collect(folder):
    logs = sorted(Path(folder).glob("**/command.log"))
    if not logs:
        raise TargetError(f"no command logs under {folder}")
    return {log.parent.name: model.figures(log.read_text()) for log in logs}


def main(arguments):
    if arguments[:1] == ["--combine"] and len(arguments) == 2:
        corners = collect(arguments[1])
        for name, found in sorted(corners.items()):
            print(name, " ".join(f"{code}:{found.get(f'target_code{code}', float('nan')):.1f}" for code in CODES))
        for name, value in combine(corners).items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
        return 0
    if arguments:
        raise TargetError("usage: targets.py, or targets.py --combine RUN")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in measure_corner(folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TargetError, model.ModelError, measure.MeasureError) as error:
        print(f"targets: {error}", file=sys.stderr)
        sys.exit(1)
