"""Comparator trip point against the amplitude threshold code, with the preamplifier and StrongARM as transistors."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

ROOT = Path(__file__).resolve().parents[1]
CODES = (0, 1, 8, 16, 31)
POLARITIES = ("low", "high")
NOMINAL_STEP = 12.5e-3
PERIOD = 50e-9
# the bias and the string settle well inside 2.5 us, and every slot starts just after a falling clock edge
START = 2.53e-6
# slots held after a change of code or polarity before the first judged level
SETTLE = 4
LEVELS = 40
# The simulated comparator flips back and forth within up to a few mV of its trip at slow_cold,
# so the trip counts the low decisions of the last round, which steps 0.25 mV (0.02 step).
RESOLUTION = 0.25e-3
CHATTER = 5e-3
# the last rounds span this either side of the trip, so that the flips lie inside the staircase
MARGIN = 4e-3
ROUNDS = 8
PROCESSES = 5
SOURCE_RESISTANCE = "10k"
SENSE_CAPACITANCE = "1p"


def code_bits(code):
    if not 0 <= code < 32:
        raise measure.MeasureError(f"code {code} lies outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def slots(segments):
    """One clock period each: (differential level, code, polarity) for every segment's settling and levels."""
    result = []
    for code, polarity, levels in segments:
        result += [(levels[0], code, polarity)] * SETTLE
        result += [(level, code, polarity) for level in levels]
    return result


def pwl(values):
    """PWL points holding each slot's value for one period, with 1 ns changes."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values):
        change = START + index * PERIOD
        points.append((change, points[-1][1]))
        points.append((change + 1e-9, value))
    return " ".join(f"{time:.9g} {level:.9g}" for time, level in points)


def staircase(levels, centre, sign):
    """One sense rail for the given differential levels."""
    return pwl([centre + sign * level / 2 for level in levels])


def sample_times(count):
    """Just before each slot ends, after the rising edge that judged it."""
    return [START + (index + 1) * PERIOD - 2e-9 for index in range(count)]


def deck(segments, supply, record):
    timeline = slots(segments)
    stop = START + (len(timeline) + 1) * PERIOD
    levels = [slot[0] for slot in timeline]
    drives = [f"vpolx polx 0 pwl({pwl([supply if slot[2] == 'high' else 0.0 for slot in timeline])})",
              "rpol polx pol 200"]
    for bit in range(5):
        drives.append(f"vthr{bit}x thr{bit}x 0 pwl({pwl([supply * code_bits(slot[1])[bit] for slot in timeline])})")
        drives.append(f"rthr{bit} thr{bit}x thr{bit} 200")
    drives = "\n".join(drives)
    return f"""comparator trip points against the threshold code
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.option klu
vsup vdd 0 {{vdd}}

* logic inputs with real edges through a driver resistance
venx enx 0 pwl(0 0 100n 0 101n {{vdd}})
ren enx en 200
vtestx testx 0 {{vdd}}
rtest testx test 200
{drives}
vclkx clkx 0 pulse(0 {{vdd}} 0 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})
rclk clkx clk 200

* sense bus driven through the ladder node's impedance
vspx spx 0 pwl({staircase(levels, supply / 2, 1)})
vsnx snx 0 pwl({staircase(levels, supply / 2, -1)})
rsp spx sensep {SOURCE_RESISTANCE}
rsn snx sensen {SOURCE_RESISTANCE}
csp sensep 0 {SENSE_CAPACITANCE}
csn sensen 0 {SENSE_CAPACITANCE}

* the filter's bias, control, threshold and comparator
xbias vdd 0 en nbias vcm bias
xctrl vdd 0 en test 0 0 0 clk 0 0 0 0 0 vdd cut tie rt rtb ent entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 clkc
+ tr0 tr1 tr2 tr3 tr4 tr5 ctrl
xthr vdd 0 ent entb nbias pol thr0 thr1 thr2 thr3 thr4 thp thn thresh
xpre vdd 0 ent nbias sensep sensen thp thn cmpp cmpn preamp
xcmp vdd 0 clkc cmpp cmpn cmp strongarm
xcmpload cmp 0 0 vdd vdd cmpbuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
save cmp
tran 0.5n {stop:.6g} 0 1n
wrdata {record} v(cmp)
.endc
.end
"""


def decisions(times, values, count, supply):
    """The comparator's decision on each level, read from cmp just before the next level."""
    result = []
    for when in sample_times(count):
        points = measure.window(times, values, when - 1e-9, when)
        level = points[-1][1]
        if 0.2 * supply < level < 0.8 * supply:
            raise measure.MeasureError(f"cmp is at {level:.3f} V at {when * 1e6:.3f} us, neither low nor high")
        result.append(level > supply / 2)
    return result


def locate(levels, judged):
    """Where the decisions turn from low to high on an evenly rising staircase.

    Returns ("below", None, 0) when most of the first quarter of the decisions are already high,
    ("above", None, 0) when most of the last quarter are still low, and otherwise ("inside", trip, band),
    where the trip counts the low decisions and the band is the span over which they flip back and forth."""
    if len(levels) != len(judged) or len(levels) < 2:
        raise measure.MeasureError("levels and decisions must match and number two or more")
    spacing = levels[1] - levels[0]
    if spacing <= 0 or any(abs(later - earlier - spacing) > 1e-6 * abs(spacing)
                           for earlier, later in zip(levels, levels[1:])):
        raise measure.MeasureError("the staircase must rise in even steps")
    quarter = max(1, len(judged) // 4)
    if 2 * sum(judged[:quarter]) > quarter:
        return "below", None, 0.0
    if 2 * judged[-quarter:].count(False) > quarter:
        return "above", None, 0.0
    first_high = judged.index(True)
    last_low = len(judged) - 1 - judged[::-1].index(False)
    band = max(0.0, levels[last_low] - levels[first_high])
    if band > CHATTER:
        raise measure.MeasureError("the comparator's decisions flip back and forth over more than "
                                   f"{CHATTER * 1e3:g} mV: " + "".join("1" if value else "0" for value in judged))
    lows = judged.count(False)
    return "inside", levels[0] + (lows - 0.5) * spacing, band


def even_levels(low, high):
    """A rising staircase over the window, no finer than the resolution needs."""
    if high <= low:
        raise measure.MeasureError("the search window is empty")
    count = max(3, min(LEVELS, math.ceil((high - low) / RESOLUTION) + 1))
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def fit(points):
    """Least-squares line through (signed code, trip) points: step, intercept and the largest deviation in steps."""
    if len(points) < 2 or len({code for code, _ in points}) < 2:
        raise measure.MeasureError("the fit needs trips at two or more codes")
    count = len(points)
    mean_x = sum(code for code, _ in points) / count
    mean_y = sum(trip for _, trip in points) / count
    spread = sum((code - mean_x) ** 2 for code, _ in points)
    step = sum((code - mean_x) * (trip - mean_y) for code, trip in points) / spread
    if step <= 0:
        raise measure.MeasureError(f"the trip falls with the code (step {step * 1e3:.3f} mV)")
    intercept = mean_y - step * mean_x
    deviation = max(abs(trip - (intercept + step * code)) for code, trip in points) / step
    return step, intercept, deviation


def signed(code, polarity):
    if polarity not in POLARITIES:
        raise measure.MeasureError(f"unknown polarity {polarity}")
    return code if polarity == "low" else -code


def summary(trips):
    """Figures from the trip points, keyed by (code, polarity), in volts."""
    for polarity in POLARITIES:
        if (0, polarity) not in trips:
            raise measure.MeasureError(f"the code 0 trip at polarity {polarity} is missing")
    step, _, deviation = fit([(signed(code, polarity), trip) for (code, polarity), trip in trips.items()])
    offset = (trips[(0, "low")] + trips[(0, "high")]) / 2
    return {"step_mv": step * 1e3, "deviation_steps": deviation, "offset_mv": offset * 1e3}


def batches(segments, count=PROCESSES):
    """The segments in order, split into at most count runs whose lengths differ by one at most."""
    count = min(count, len(segments))
    size, extra = divmod(len(segments), count)
    result, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        result.append(segments[start:end])
        start = end
    return result


def simulate_together(folder, decks):
    """Every deck in its own ngspice process at once, failing if any of them fails or writes no decisions."""
    running = {}
    try:
        for name, text in decks.items():
            (folder / f"{name}.sp").write_text(text)
            (folder / f"{name}.txt").unlink(missing_ok=True)
            log = open(folder / f"{name}.log", "w")
            running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                              stderr=subprocess.STDOUT), log)
    finally:
        for process, log in running.values():
            process.wait()
            log.close()

    records = {}
    for name, (process, _) in running.items():
        if process.returncode != 0:
            raise measure.MeasureError(f"ngspice failed in {name}")
        for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
            if re.match(r"^\s*error\b", line, re.I) or "simulation(s) aborted" in line.lower():
                raise measure.MeasureError(f"{name}: {line.strip()}")
        target = folder / f"{name}.txt"
        if not target.exists():
            raise measure.MeasureError(f"ngspice wrote no decisions in {name}")
        records[name] = measure.read_columns(target, 2)
    return records


def judge(folder, round_number, segments, supply):
    """The decisions on each segment's levels, from one round of transients side by side."""
    groups = batches(segments)
    names = [f"round{round_number}_{index}" for index in range(len(groups))]
    records = simulate_together(folder, {name: deck(group, supply, f"{name}.txt")
                                         for name, group in zip(names, groups)})
    result = []
    for name, group in zip(names, groups):
        judged = decisions(*records[name], len(slots(group)), supply)
        position = 0
        for _, _, levels in group:
            position += SETTLE
            result.append(judged[position:position + len(levels)])
            position += len(levels)
    return result


def narrow(window, levels, judged, reach):
    """The next window of a case, or its trip and flip band once the staircase is fine enough."""
    where, trip, band = locate(levels, judged)
    low, high = window
    if where == "inside":
        spacing = levels[1] - levels[0]
        if spacing <= RESOLUTION * 1.001:
            return None, trip, band
        margin = max(2 * spacing, MARGIN)
        return (trip - margin, trip + margin), None, None

    # A trip judged outside can still lie in the outer quarter that locate read. The levels known to lie
    # on its near side become the middle half of the next window, so the trip cannot fall in an outer quarter
    # again and send the search back.
    quarter = max(1, len(levels) // 4)
    if where == "above":
        if high >= reach:
            raise measure.MeasureError(f"the trip lies above the sense range of {reach * 1e3:.0f} mV")
        lower = levels[-quarter]
        upper = high if judged[-1] else lower + 2 * (high - low)
    else:
        if low <= -reach:
            raise measure.MeasureError(f"the trip lies below the sense range of {-reach * 1e3:.0f} mV")
        upper = levels[quarter - 1]
        lower = low if not judged[0] else upper - 2 * (high - low)
    half = (upper - lower) / 2
    return (max(lower - half, -reach), min(upper + half, reach)), None, None


def search(folder, windows, supply):
    """Trip point and flip band of every case, each round running the open cases as parallel transients."""
    trips, bands = {}, {}
    for round_number in range(ROUNDS):
        open_cases = [case for case in windows if case not in trips]
        if not open_cases:
            return trips, bands
        segments = [(code, polarity, even_levels(*windows[(code, polarity)])) for code, polarity in open_cases]
        for (code, polarity, levels), judged in zip(segments, judge(folder, round_number, segments, supply)):
            windows[(code, polarity)], trip, band = narrow(windows[(code, polarity)], levels, judged, supply)
            if trip is not None:
                trips[(code, polarity)] = trip
                bands[(code, polarity)] = band
    missing = [f"code {code} polarity {polarity}" for code, polarity in windows if (code, polarity) not in trips]
    if missing:
        raise measure.MeasureError(f"no trip found within {ROUNDS} rounds at " + ", ".join(missing))
    return trips, bands


def first_window(code, polarity):
    """Search window from the nominal step, wide enough for the corners' spread of I R and the offset."""
    ends = sorted(scale * signed(code, polarity) * NOMINAL_STEP for scale in (0.6, 1.6))
    return ends[0] - 30e-3, ends[1] + 30e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if variable not in os.environ:
            raise measure.MeasureError(f"{variable} is not set")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise measure.MeasureError("SIGNOFF_VDD is not a number")
    windows = {(code, polarity): first_window(code, polarity) for code in CODES for polarity in POLARITIES}
    trips, bands = search(folder, windows, supply)
    for code in CODES:
        for polarity in POLARITIES:
            print(f"trip_{polarity}_{code}_mv = {trips[(code, polarity)] * 1e3:.3f}")
    for name, value in summary(trips).items():
        print(f"{name} = {value:.4f}")
    print(f"chatter_mv = {max(bands.values()) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"thresh: {error}", file=sys.stderr)
        sys.exit(1)
