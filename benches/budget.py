"""Amplitude code of each section on the model, and the good-part budget over corners, mismatch, offset and sampling."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model

CLOCK = 20e6
CODE_BITS = 5
FINE_PERIODS = 32
RATIO_UNIT = 1024

# comparator input offset, one sigma, an estimate until the preamplifier has a mismatch run
OFFSET_SIGMA = 2.7e-3
OFFSET_SIGMAS = 3

# section ratio sigma under mismatch, from the osc testbench's 30 transistor samples at typical
SECTION_RATIO_SIGMA = 0.0014
SIGMAS = 4

TARGET = 1.3
FIGURES = ("s1_amp_mv", "s2_amp_mv", "step_mv", "s1_ratio", "s2_ratio", "s1_mhz", "s2_mhz",
           "s1_route_mhz", "s2_route_mhz", "gm_us")


class BudgetError(Exception):
    pass


# threshold step

def string_deck(code=31):
    return f"""threshold string at one code, pol low
{model.kit_includes()}
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vent ent 0 pwl(0 0 1u 0 1.001u {{vdd}})
ventb entb 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
xbias vdd 0 en nbias vcm bias
{chr(10).join(f"vthr{bit} thr{bit} 0 {{{{vdd*{(code >> bit) & 1}}}}}" for bit in range(5))}
vpol pol 0 0
xthr vdd 0 ent entb nbias pol thr0 thr1 thr2 thr3 thr4 thp thn thresh
.control
set num_threads=1
tran 10n 20u
let last = length(time) - 1
let vth = v(thp)[last] - v(thn)[last]
echo "vth = $&vth"
.endc
.end
"""


def threshold_step(folder, code=31):
    """Threshold step at the corner, from the string's own output at one code."""
    found = model.figures(model.simulate(folder, "threshold_string", string_deck(code)))
    if "vth" not in found or not found["vth"] > 0:
        raise BudgetError("the threshold string gave no positive threshold")
    return found["vth"] / code


# codes

def code(amplitude, step, offset=0.0):
    """The sequencer's code for one polarity: the largest code whose threshold the peak passes."""
    if not step > 0:
        raise BudgetError(f"no code for a step of {step}")
    return max(0, min(2 ** CODE_BITS - 1, math.floor((amplitude + offset) / step)))


def amplitude_code(amplitude, step, offset=0.0):
    """Sum of the codes for both polarities, in which the comparator offset cancels."""
    return code(amplitude, step, offset) + code(amplitude, step, -offset)


def sampling_loss(frequency):
    """Worst fraction of the peak that a 20 MHz sample sees within one period."""
    if not 0 < frequency < CLOCK / 2:
        raise BudgetError(f"no sampling loss for a frequency of {frequency}")
    return math.cos(math.pi * frequency / CLOCK)


def offset_residual(sigma_ratio, sigmas=OFFSET_SIGMAS, points=61):
    """Largest change of the amplitude code, in codes, over comparator offsets of up to sigmas
    sigma (sigma_ratio in steps), for peaks anywhere within one step."""
    worst = 0
    for shift in range(points):
        amplitude = 20 + shift / (points - 1)
        clean = amplitude_code(amplitude, 1.0)
        for index in range(points):
            offset = sigmas * sigma_ratio * (2 * index / (points - 1) - 1)
            worst = max(worst, abs(amplitude_code(amplitude, 1.0, offset) - clean))
    return worst


# budget and windows

def spread(samples, key):
    """Relative sigma of one figure over the mismatch samples."""
    values = [sample[key] for sample in samples]
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean


def check(corners, samples):
    if "typical" not in corners or len(samples) < 2:
        raise BudgetError("the budget needs the typical corner and at least two mismatch samples")


def budget(corners, samples):
    """Good-part extremes of the amplitude code.

    corners maps a corner to its figures and samples lists the figures of the mismatch samples
    at typical. The samples' extremes relative to their mean are applied at every corner, and the
    low end also takes the sampling loss."""
    check(corners, samples)
    shares = []
    for section in (1, 2):
        mean = sum(sample[f"s{section}_ratio"] for sample in samples) / len(samples)
        shares += [sample[f"s{section}_ratio"] / mean for sample in samples]
    highest = max(found[f"s{section}_ratio"] for found in corners.values() for section in (1, 2)) * max(shares)
    lowest = min(found[f"s{section}_ratio"] * sampling_loss(found[f"s{section}_mhz"] * 1e6)
                 for found in corners.values() for section in (1, 2)) * min(shares)

    # a comparator offset moves the two polarities' codes apart, so the sum spans from 2r - 2 to 2r
    code_high = math.floor(2 * highest)
    code_low = math.ceil(2 * lowest) - 2
    if code_low < 1:
        raise BudgetError(f"the lowest good part reads code {code_low}")
    return {"ratio_high": highest, "ratio_low": lowest, "mismatch_high": max(shares), "mismatch_low": min(shares),
            "code_high": code_high, "code_low": code_low, "code_max_min": code_high / code_low}


def centred(nominal, values, margin):
    """Low and high edge of a window centred on nominal that holds every value with margin beside it."""
    half = max(abs(value - nominal) for value in values) + margin
    return nominal - half, nominal + half


def fine_counts(found, section):
    return (FINE_PERIODS * CLOCK / (found[f"s{section}_mhz"] * 1e6),
            FINE_PERIODS * CLOCK / (found[f"s{section}_route_mhz"] * 1e6))


def windows(corners, samples):
    """Proposed fine-mode windows, each centred on the typical corner's value, with the margins that set them."""
    check(corners, samples)
    typical = corners["typical"]
    derivation = {}

    counts = [fine_counts(found, section)[0] for found in corners.values() for section in (1, 2)]
    nominal = sum(fine_counts(typical, section)[0] for section in (1, 2)) / 2
    frequency_sigma = max(spread(samples, "s1_mhz"), spread(samples, "s2_mhz"))
    low, high = centred(nominal, counts, SIGMAS * frequency_sigma * max(counts) + 1)
    derivation["FINE_COUNT"] = f"centre {nominal:.1f}, corners {min(counts):.1f} to {max(counts):.1f}, " \
                               f"mismatch {frequency_sigma * 100:.3f}% sigma, one count"
    proposal = {"FINE_COUNT_MIN": math.floor(low), "FINE_COUNT_MAX": math.ceil(high)}

    # section ratio, fcount2 over fcount1
    shortest = min(counts)
    ratios = [fine_counts(found, 2)[0] / fine_counts(found, 1)[0] for found in corners.values()]
    nominal = fine_counts(typical, 2)[0] / fine_counts(typical, 1)[0]
    low, high = centred(nominal, ratios, nominal * (SIGMAS * SECTION_RATIO_SIGMA + 2 / shortest))
    derivation["FINE_RATIO"] = f"centre {nominal:.4f}, corners {min(ratios):.4f} to {max(ratios):.4f}, " \
                               f"mismatch {SECTION_RATIO_SIGMA * 100:.2f}% sigma, one count in each section"
    proposal.update({"FINE_RATIO_LOW": math.floor(low * RATIO_UNIT), "FINE_RATIO_HIGH": math.ceil(high * RATIO_UNIT)})

    # route ratio, rcount over fcount; one cell against another, so sqrt(1 + G32 / G12) moves by a quarter of their ratio
    routes = [fine_counts(found, section)[1] / fine_counts(found, section)[0] for found in corners.values() for section in (1, 2)]
    nominal = sum(fine_counts(typical, section)[1] / fine_counts(typical, section)[0] for section in (1, 2)) / 2
    shortest_route = min(fine_counts(found, section)[1] for found in corners.values() for section in (1, 2))
    cell_sigma = spread(samples, "gm_us")
    low, high = centred(nominal, routes, nominal * (SIGMAS * math.sqrt(2) / 4 * cell_sigma + 1 / shortest_route + 1 / shortest))
    derivation["ROUTE_RATIO"] = f"centre {nominal:.4f}, corners {min(routes):.4f} to {max(routes):.4f}, " \
                                f"cell gm {cell_sigma * 100:.2f}% sigma, one count in each reading"
    proposal.update({"ROUTE_RATIO_LOW": math.floor(low * RATIO_UNIT), "ROUTE_RATIO_HIGH": math.ceil(high * RATIO_UNIT)})

    # amplitude code, from the budget
    result = budget(corners, samples)
    nominal = typical["s1_ratio"] + typical["s2_ratio"]
    low, high = centred(nominal, [result["code_low"], result["code_high"]], 1)
    derivation["AMP"] = f"centre {nominal:.1f}, good parts {result['code_low']} to {result['code_high']}, one code"
    proposal.update({"AMP_MIN": max(0, math.floor(low)), "AMP_MAX": min(2 * (2 ** CODE_BITS - 1), math.ceil(high))})

    # difference of the two sections' codes: corners, a mismatch of Gt1 against Gt4, and each code's own quantisation
    differences = [2 * abs(found["s1_ratio"] - found["s2_ratio"]) for found in corners.values()]
    amplitude_sigma = max(spread(samples, "s1_ratio"), spread(samples, "s2_ratio"))
    difference = max(differences) + SIGMAS * math.sqrt(2) * amplitude_sigma * 2 * typical["s1_ratio"] + 2
    derivation["AMP_DIFF"] = f"corners up to {max(differences):.2f}, amplitude {amplitude_sigma * 100:.2f}% sigma, two codes"
    proposal["AMP_DIFF"] = math.ceil(difference)
    return proposal, derivation


# runs

def measure_corner(folder):
    parameters = model.characterise(folder)
    step = threshold_step(folder)
    values = {"step_mv": step * 1e3, "gm_us": parameters["gm"] * 1e6}
    for mode in (1, 2):
        _, frequency, amplitude = model.model_oscillation(folder, parameters, mode)
        _, routed, _ = model.model_oscillation(folder, parameters, mode, name=f"model_osc_s{mode}_route", route=True)
        values[f"s{mode}_amp_mv"] = amplitude * 1e3
        values[f"s{mode}_ratio"] = amplitude / step
        values[f"s{mode}_mhz"] = frequency * 1e-6
        values[f"s{mode}_route_mhz"] = routed * 1e-6
    return values


def read_run(path):
    """Figures of one corner or sample from the command log that the run left."""
    found = model.figures(Path(path).read_text())
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BudgetError(f"{path} lacks {', '.join(missing)}")
    return found


def logs(folder):
    found = sorted(Path(folder).glob("**/command.log"))
    if not found:
        raise BudgetError(f"no command logs under {folder}")
    return found


def collect_corners(folder):
    """Each corner's figures, by the corner's folder name."""
    return {log.parent.name: read_run(log) for log in logs(folder)}


def collect_samples(folder):
    """Figures of every mismatch sample, whose folders signoff names CORNER_sample_N."""
    samples = [read_run(log) for log in logs(folder) if "_sample_" in log.parent.name]
    if not samples:
        raise BudgetError(f"no mismatch samples under {folder}")
    return samples


def main(arguments):
    if arguments[:1] == ["--combine"] and len(arguments) == 3:
        corners = collect_corners(arguments[1])
        samples = collect_samples(arguments[2])
        for name, found in sorted(corners.items()):
            codes = [amplitude_code(found[f"s{section}_ratio"], 1.0) for section in (1, 2)]
            loss = 1 - sampling_loss(max(found["s1_mhz"], found["s2_mhz"]) * 1e6)
            print(f"{name}: codes {codes[0]} and {codes[1]}, step {found['step_mv']:.3f} mV, sampling loss {loss * 100:.2f}%")
        result = budget(corners, samples)
        proposal, derivation = windows(corners, samples)
        print(f"corners = {len(corners)}")
        print(f"samples = {len(samples)}")
        for name, value in result.items():
            print(f"{name} = {value:.4f}")
        print(f"offset_residual_codes = {offset_residual(OFFSET_SIGMA / (corners['typical']['step_mv'] * 1e-3))}")
        for name, value in proposal.items():
            print(f"{name} = {value}")
        for name, text in derivation.items():
            print(f"{name}: {text}")
        if result["code_max_min"] >= TARGET:
            print(f"budget: good-part max/min {result['code_max_min']:.3f} is not below {TARGET}", file=sys.stderr)
            return 1
        return 0
    if arguments:
        raise BudgetError("usage: budget.py, or budget.py --combine CORNER_RUN SAMPLE_RUN")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in measure_corner(folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BudgetError, model.ModelError, measure.MeasureError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
