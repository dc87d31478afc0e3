"""Figures that ngspice's own measures cannot give, read from wrdata files."""
import cmath
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Read a wrdata file of x y pairs (set wr_singlescale off) into count columns of floats."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    columns = [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise MeasureError(f"{path}:{number} is not numeric: {line[:60]}")
        if len(values) != count:
            raise MeasureError(f"{path}:{number} has {len(values)} columns, expected {count}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    return columns


def settle_time(times, values, band, start=0.0, final=None, tail=0.1):
    """Time after start when the signal last leaves the band around its final value.

    The final value is the mean of the last share (tail) of the record, which must lie
    wholly inside the band."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("settle_time needs matching series of two or more points")
    if band <= 0:
        raise MeasureError("settle_time needs a positive band")
    tail_begin = times[-1] - tail * (times[-1] - start)
    tail_values = [value for time, value in zip(times, values) if time >= tail_begin]
    target = sum(tail_values) / len(tail_values) if final is None else final
    if any(abs(value - target) > band for value in tail_values):
        raise MeasureError("the signal is not settled over the end of the record")
    last_out = None
    for time, value in zip(times, values):
        if time >= start and abs(value - target) > band:
            last_out = time
    if last_out is None:
        return 0.0
    return last_out - start


def check_final(values, expected, share):
    """Refuse a record whose final value is not near the expected one (a dead or inverted circuit)."""
    if abs(values[-1] - expected) > share * abs(expected):
        raise MeasureError(f"final value {values[-1]:.4g} is not within {share:.0%} of {expected:.4g}")


def settled_mean(times, values, tail=0.1):
    """Mean over the last share (tail) of the record."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("settled_mean needs matching series of two or more points")
    begin = times[-1] - tail * (times[-1] - times[0])
    inside = [value for time, value in zip(times, values) if time >= begin]
    return sum(inside) / len(inside)


def excursion(supply, *series):
    """Lowest voltage of any series, and the supply less the highest, both in volts."""
    if not series or any(len(values) < 2 for values in series):
        raise MeasureError("excursion needs at least one series of two or more points")
    if supply <= 0:
        raise MeasureError("excursion needs a positive supply")
    lowest = min(min(values) for values in series)
    highest = max(max(values) for values in series)
    return lowest, supply - highest


def window(times, values, begin, end):
    """The record over [begin, end], linearly interpolated at both edges."""
    if end <= begin:
        raise MeasureError("the analysis window is empty")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("the record needs matching series of two or more points")
    if times[0] > begin + 1e-15 or times[-1] < end - 1e-15:
        raise MeasureError("the record does not cover the analysis window")

    def at(edge):
        for index in range(1, len(times)):
            if times[index] >= edge:
                span = times[index] - times[index - 1]
                share = 0.0 if span <= 0 else (edge - times[index - 1]) / span
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(begin, at(begin))]
    points += [(time, value) for time, value in zip(times, values) if begin < time < end]
    points.append((end, at(end)))
    return points


def coefficient(times, values, frequency, begin, end):
    """Complex Fourier coefficient of one frequency over [begin, end] on a nonuniform grid."""
    total = 0j
    previous = None
    for time, value in window(times, values, begin, end):
        point = value * cmath.exp(-2j * math.pi * frequency * time)
        if previous is not None:
            total += 0.5 * (point + previous[1]) * (time - previous[0])
        previous = (time, point)
    return total / (end - begin)


def tone(times, values, frequency, begin, end):
    """Amplitude of one frequency over [begin, end] by the trapezoid rule on a nonuniform grid."""
    return 2 * abs(coefficient(times, values, frequency, begin, end))


def spike(times, values, frequency, begin, end, harmonics=6):
    """Largest deviation from the smooth oscillation over [begin, end], which spans whole periods.

    The smooth oscillation is its mean and first harmonics, so a fast periodic disturbance
    counts in full except for its own mean."""
    terms = [coefficient(times, values, index * frequency, begin, end) for index in range(harmonics + 1)]
    worst = 0.0
    for time, value in zip(times, values):
        if begin <= time <= end:
            smooth = terms[0].real + sum(2 * (term * cmath.exp(2j * math.pi * index * frequency * time)).real
                                         for index, term in enumerate(terms[1:], 1))
            worst = max(worst, abs(value - smooth))
    return worst


def hd3_dbc(times, values, frequency, periods):
    """Third harmonic against the fundamental over the last whole periods of the record."""
    end = times[-1]
    begin = end - periods / frequency
    fundamental = tone(times, values, frequency, begin, end)
    third = tone(times, values, 3 * frequency, begin, end)
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    if third <= 0:
        return -300.0
    return 20 * math.log10(third / fundamental)


def crossings(times, values, level=0.0, rising=True, hysteresis=0.0):
    """Interpolated times where the signal crosses the level in one direction.

    With hysteresis, a crossing counts only once the signal has been beyond level minus
    hysteresis (for a rising crossing) since the last one, so glitches near the level are ignored."""
    sign = 1.0 if rising else -1.0
    found = []
    armed = hysteresis == 0.0
    for index in range(1, len(times)):
        low, high = sign * (values[index - 1] - level), sign * (values[index] - level)
        if low <= -hysteresis:
            armed = True
        if armed and low < 0 <= high:
            share = low / (low - high)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
            armed = hysteresis == 0.0
    return found


def oscillation(times, values, begin, end, threshold, periods=8):
    """Start time, frequency and amplitude of an oscillation selected at begin.

    The start is the first rising crossing after which every one of the next periods
    swings beyond the threshold on both sides and lasts at most 1.5 times the final period.
    The frequency is taken over the last periods before end."""
    window = [(time, value) for time, value in zip(times, values) if begin <= time <= end]
    if len(window) < 3:
        raise MeasureError("no samples in the oscillation window")
    times = [time for time, _ in window]
    values = [value for _, value in window]
    edges = crossings(times, values, hysteresis=threshold)
    if len(edges) < periods + 1:
        raise MeasureError(f"only {len(edges)} rising crossings after selection")
    peaks = []
    for first, second in zip(edges, edges[1:]):
        inside = [value for time, value in zip(times, values) if first <= time < second]
        peaks.append((max(inside), -min(inside)))
    last = edges[-(periods + 1):]
    frequency = periods / (last[-1] - last[0])

    # a crossing left by the mode change, followed by a slow swell, spans one long "period" that
    # reaches the threshold, so every period of the run must also be near the final one
    start = None
    for index in range(len(peaks) - periods + 1):
        spans = [second - first for first, second in zip(edges[index:index + periods], edges[index + 1:index + periods + 1])]
        if (all(high >= threshold and low >= threshold for high, low in peaks[index:index + periods])
                and max(spans) * frequency <= 1.5):
            start = edges[index]
            break
    if start is None:
        raise MeasureError(f"the swing never stays beyond {threshold} for {periods} periods")
    amplitude = min(min(high, low) for high, low in peaks[-periods:])
    return start - begin, frequency, amplitude


def phase_margin(frequencies, loop_gains, integrating=False):
    """Phase margin in degrees of a loop gain T, which is positive at the lowest frequency, or
    an integrator there (within 45 deg of -90) when integrating is set."""
    if len(frequencies) != len(loop_gains) or len(frequencies) < 2:
        raise MeasureError("phase_margin needs matching series")
    if abs(loop_gains[0]) <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if integrating:
        if abs(math.degrees(cmath.phase(loop_gains[0])) + 90) >= 45:
            raise MeasureError("the loop is not an integrator at the lowest frequency")
    elif loop_gains[0].real <= 0:
        raise MeasureError("the loop is not negative feedback at the lowest frequency")
    phases = [math.degrees(cmath.phase(loop_gains[0]))]
    for gain in loop_gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + (step + 180.0) % 360.0 - 180.0)
    for index in range(1, len(frequencies)):
        high, low = abs(loop_gains[index - 1]), abs(loop_gains[index])
        if low <= 1 < high:
            share = math.log(high) / (math.log(high) - math.log(low))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            # a resonance below the crossover can carry the unwrapped phase a whole turn away
            return (360.0 + phase) % 360.0 - 180.0
    raise MeasureError("the loop gain never falls below one")


def injected_loop_gain(frequencies, impedances, decades=1.0):
    """Loop gain of a node's common-mode loop from its closed-loop impedance to an injected current.

    Far above the crossover the feedback has faded and the node is its own capacitance, so
    jwC fitted over the top decades of the sweep stands for the node with the loop dead, and
    the loop gain is that admittance's ratio to the closed-loop one, less one."""
    if len(frequencies) != len(impedances) or len(frequencies) < 2:
        raise MeasureError("injected_loop_gain needs matching series")
    if any(impedance == 0 for impedance in impedances):
        raise MeasureError("the node does not move under the injected current")
    top = [(frequency, 1 / impedance) for frequency, impedance in zip(frequencies, impedances)
           if frequency >= frequencies[-1] / 10 ** decades]
    if len(top) < 3 or top[0][0] <= frequencies[0]:
        raise MeasureError("the sweep has too few points above the crossover")
    capacitances = sorted(admittance.imag / (2 * math.pi * frequency) for frequency, admittance in top)
    capacitance = capacitances[len(capacitances) // 2]
    if capacitance <= 0:
        raise MeasureError("the node is not capacitive at the top of the sweep")
    return [1 / (impedance * 2j * math.pi * frequency * capacitance) - 1
            for frequency, impedance in zip(frequencies, impedances)]


def tian(voltage_ratio, current_ratio):
    """Loop gain from the voltage ratio Tv = -v(driver side)/v(sense side) and the current ratio
    Ti of a double injection at one break point."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def main(arguments):
    if len(arguments) < 1:
        raise MeasureError("usage: measure.py KIND")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kind = arguments[0]
    if kind == "wake":
        time, outp, outn, vcm = read_columns(folder / "wake.txt", 4)
        differential = [p - n for p, n in zip(outp, outn)]
        if len(arguments) != 3:
            raise MeasureError("wake needs the enable time and the expected output")
        start, expected = float(arguments[1]), float(arguments[2])
        check_final(differential, expected, 0.25)
        print(f"settle_us = {settle_time(time, differential, 2e-3, start) * 1e6:.4f}")
        common = settled_mean(time, [(p + n) / 2 for p, n in zip(outp, outn)])
        reference = settled_mean(time, vcm)
        print(f"cm_mv = {common * 1e3:.2f}")
        print(f"vcm_mv = {reference * 1e3:.2f}")
        print(f"cm_err_mv = {abs(common - reference) * 1e3:.2f}")
        try:
            supply = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise MeasureError("SIGNOFF_VDD is missing or not a number")
        floor, headroom = excursion(supply, outp, outn)
        print(f"floor_mv = {floor * 1e3:.2f}")
        print(f"headroom_mv = {headroom * 1e3:.2f}")
    elif kind == "hd3":
        time, outp, outn = read_columns(folder / "hd3.txt", 3)
        differential = [p - n for p, n in zip(outp, outn)]
        if len(arguments) != 4:
            raise MeasureError("hd3 needs the frequency, the periods and the expected amplitude")
        frequency, periods, expected = float(arguments[1]), int(arguments[2]), float(arguments[3])
        end = time[-1]
        fundamental = tone(time, differential, frequency, end - periods / frequency, end)
        check_final([fundamental], expected, 0.5)
        print(f"hd3_dbc = {hd3_dbc(time, differential, frequency, periods):.3f}")
    elif kind == "osc":
        threshold = float(arguments[1])
        spans = [float(item) for item in arguments[2:]]
        if len(spans) != 4:
            raise MeasureError("osc needs the threshold and two begin/end pairs")
        time, sensep, sensen = read_columns(folder / "osc.txt", 3)
        differential = [p - n for p, n in zip(sensep, sensen)]
        frequencies = []
        common = [(p + n) / 2 for p, n in zip(sensep, sensen)]
        spikes, common_spikes = [], []
        for section, (begin, end) in enumerate(zip(spans[0::2], spans[1::2]), 1):
            start, frequency, amplitude = oscillation(time, differential, begin, end, threshold)
            frequencies.append(frequency)
            print(f"s{section}_start_us = {start * 1e6:.4f}")
            print(f"s{section}_freq_mhz = {frequency * 1e-6:.5f}")
            print(f"s{section}_amp_mv = {amplitude * 1e3:.2f}")
            window = (end - 8 / frequency, end)
            spikes.append(spike(time, differential, frequency, *window))
            common_spikes.append(spike(time, common, frequency, *window))
        print(f"ratio = {frequencies[1] / frequencies[0]:.5f}")
        print(f"spike_mv = {max(spikes) * 1e3:.2f}")
        print(f"spike_cm_mv = {max(common_spikes) * 1e3:.2f}")
    elif kind == "start":
        if len(arguments) != 5:
            raise MeasureError("start needs the record, the threshold and one begin/end pair")
        threshold, begin, end = (float(item) for item in arguments[2:])
        time, sensep, sensen = read_columns(folder / arguments[1], 3)
        differential = [p - n for p, n in zip(sensep, sensen)]
        start, frequency, amplitude = oscillation(time, differential, begin, end, threshold)
        print(f"start_us = {start * 1e6:.4f}")
        print(f"freq_mhz = {frequency * 1e-6:.5f}")
        print(f"amp_mv = {amplitude * 1e3:.2f}")
    elif kind == "cmfb":
        worst = None
        for path in sorted(folder.glob("loop_*.txt")):
            frequency, real, imaginary = read_columns(path, 3)
            gains = [complex(re, im) for re, im in zip(real, imaginary)]
            margin = phase_margin(frequency, gains)
            print(f"pm_{path.stem[5:]}_deg = {margin:.2f}")
            worst = margin if worst is None else min(worst, margin)
        if worst is None:
            raise MeasureError("no loop_*.txt files")
        print(f"pm_deg = {worst:.2f}")
    else:
        raise MeasureError(f"unknown kind {kind}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
