"""The sequencer in d_cosim around the filter model, at the corner and under single deviations."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget
import coverage
import measure
import model

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "sequencer_cosim.so"
OSDI = ROOT / "build" / "model" / "filter.osdi"
RUN_TIME = 34e-6
START_TIME = 2e-6
POR_TIME = 50e-9
COUNT_SLACK = 2
RECORD = ("done", "pass1", "pass2", "count1", "count2")

# fine mode: both sections through count, route count and both polarities of the code search
FINE_COSIM = ROOT / "build" / "cosim" / "sequencer_fine_cosim.so"
FINE_RUN_TIME = 220e-6
FINE_RECORD = ("done", "pass1", "pass2", "fcount1", "fcount2", "rcount1", "rcount2", "amp1", "amp2")
FINE_FIELDS = {"done": (3, 1), "pass1": (4, 1), "pass2": (5, 1), "fcount1": (29, 10), "fcount2": (39, 10),
               "rcount1": (49, 10), "rcount2": (59, 10), "amp1": (69, 6), "amp2": (75, 6)}
FINE_DRIVES = {"test": 0, "sel": 1, "kick": 2, "route": 22, "pol": 23, "code0": 24, "code1": 25, "code2": 26,
               "code3": 27, "code4": 28}
FINE_BITS = 81
AMP_SLACK = 2


def deck(title, card1, card2, vdd, vcm):
    """Both sections of the model, each in its own oscillator mode, under one sequencer."""
    return f"""{title}
{card1}
{card2}

vsupply vdd 0 {vdd}
vinp inp 0 {vcm + 0.1}
vinn inn 0 {vcm - 0.1}
vroute route 0 0
vtrim trim 0 {model.TRIM_DEFAULT}
nsection1 inp inn out1p out1n sense1p sense1n kick1 0 route trim fmodel1
nsection2 inp inn out2p out2n sense2p sense2n kick2 0 route trim fmodel2

* bench clock, enable, start and power-on reset
vclock clockx 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
venable enablex 0 pwl(0 0 100n 0 101n {vdd})
vstart startx 0 pwl(0 0 {START_TIME} 0 {START_TIME + 1e-9} {vdd})
vpor porx 0 pwl(0 0 {POR_TIME} 0 {POR_TIME + 1e-9} {vdd})
abridgein [clockx enablex startx porx] [dclock denable dstart dpor] logic
.model logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)

* comparators on the sense pins
bsign1 sign1 0 v=v(sense1p)-v(sense1n)
bsign2 sign2 0 v=v(sense2p)-v(sense2n)
asign [sign1 sign2] [dcmp1 dcmp2] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)

* section selection
aselect dsel dseln inverter
acmp1 [dcmp1 dseln] dpick1 gate
acmp2 [dcmp2 dsel] dpick2 gate
acmp [dpick1 dpick2] dcmp either
akick1 [dkick dseln] dkick1 gate
akick2 [dkick dsel] dkick2 gate
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.model gate d_and(rise_delay=10p fall_delay=10p)
.model either d_or(rise_delay=10p fall_delay=10p)
abridgekick [dkick1 dkick2] [kick1 kick2] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=200p t_fall=200p)

* sequencer, most significant output bit first
aseq [dpor dcmp dstart denable dclock]
+ [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+  dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
+  dpass2 dpass1 ddone dkick dsel dtest] sequencer
.model sequencer d_cosim(simulation="{COSIM}" delay=10p)

* verdicts and counts for the record
abridgerec [ddone dpass1 dpass2 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0 dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0]
+ [done pass1 pass2 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0] record
.model record dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)

.control
pre_osdi {OSDI}
set num_threads=1
save done pass1 pass2 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
tran 2n {RUN_TIME} 0 5n
let last = length(time) - 1
let done = v(done)[last]
let pass1 = v(pass1)[last]
let pass2 = v(pass2)[last]
let count1 = 128*v(c1_7)[last] + 64*v(c1_6)[last] + 32*v(c1_5)[last] + 16*v(c1_4)[last] + 8*v(c1_3)[last] + 4*v(c1_2)[last] + 2*v(c1_1)[last] + v(c1_0)[last]
let count2 = 128*v(c2_7)[last] + 64*v(c2_6)[last] + 32*v(c2_5)[last] + 16*v(c2_4)[last] + 8*v(c2_3)[last] + 4*v(c2_2)[last] + 2*v(c2_1)[last] + v(c2_0)[last]
echo "record done=$&done pass1=$&pass1 pass2=$&pass2 count1=$&count1 count2=$&count2"
.endc
.end
"""


def read_record(text):
    """The sequencer's outputs at the end of the run, from the deck's record line."""
    lines = [line for line in text.splitlines() if line.startswith("record ")]
    if len(lines) != 1:
        raise measure.MeasureError(f"expected one record line, found {len(lines)}")
    fields = dict(item.split("=", 1) for item in lines[0].split()[1:] if "=" in item)
    if set(fields) != set(RECORD):
        raise measure.MeasureError(f"the record line is incomplete: {lines[0]}")
    record = {}
    for name in RECORD:
        try:
            value = float(fields[name])
        except ValueError:
            raise measure.MeasureError(f"{name} is not a number: {fields[name]}")
        if abs(value - round(value)) > 0.01:
            raise measure.MeasureError(f"{name} is not a settled logic value: {value}")
        record[name] = int(round(value))
    for name in ("done", "pass1", "pass2"):
        if record[name] not in (0, 1):
            raise measure.MeasureError(f"{name} is not a bit: {record[name]}")
    return record


def at_edge(record, counts, windows, verdict):
    """A reading one count from the prediction on each section, on the other side of a window edge:
    the sequencer's own counts give its verdict by the rule, and the model's continuous frequency
    and the sampled count have only parted by a count."""
    if windows is None or None in counts:
        return False
    measured = [record["count1"], record["count2"]]
    if any(abs(read - predicted) > 1 for read, predicted in zip(measured, counts)):
        return False
    own = coverage.sequencer_verdict(measured[0], measured[1], True, True, windows)
    return all(own) == verdict and (record["pass1"], record["pass2"]) == tuple(int(value) for value in own)


def judge(record, expected_pass, counts, windows=None):
    """The ways in which the sequencer's reading differs from the prediction, as short texts.

    counts holds the predicted count of each section, or None where the section is not
    predicted to start or its count would pass the window's top. With the sequencer's windows
    given, a reading that lies at an edge within one count of the prediction stands."""
    faults = []
    if record["done"] != 1:
        return ["the sequencer did not finish"]
    verdict = record["pass1"] == 1 and record["pass2"] == 1
    if verdict != expected_pass and not at_edge(record, counts, windows, verdict):
        faults.append(f"read {'pass' if verdict else 'fail'}, predicted {'pass' if expected_pass else 'fail'}")
    for section, predicted in enumerate(counts, 1):
        measured = record[f"count{section}"]
        if predicted is not None and abs(measured - predicted) > COUNT_SLACK:
            faults.append(f"section {section} counted {measured}, predicted {predicted}")
    return faults


def simulate(folder, name, card1, card2, vdd, vcm):
    text = deck(f"sequencer around the filter model, {name}", card1, card2, vdd, vcm)
    return read_record(model.simulate(folder, f"logic_{name}", text))


def cases():
    yield "nominal", None
    for element in coverage.ELEMENTS:
        for factor in (1 + coverage.DEVIATION, 1 - coverage.DEVIATION):
            yield coverage.label(element, factor), {element: factor}


def fine_wiring():
    """The fine-mode sequencer's output vector, the recorded bits on both sides of their bridge,
    and the control lines that turn them into the record line."""
    names = {index: f"do{index}" for index in range(FINE_BITS)}
    for name, index in FINE_DRIVES.items():
        names[index] = f"d{name}"
    outputs = " ".join(names[index] for index in reversed(range(FINE_BITS)))
    recorded = [(name, bit) for name, (low, width) in FINE_FIELDS.items() for bit in range(width)]
    digital = " ".join(names[FINE_FIELDS[name][0] + bit] for name, bit in recorded)
    analog = " ".join(f"r_{name}_{bit}" for name, bit in recorded)
    values = []
    for name, (low, width) in FINE_FIELDS.items():
        terms = " + ".join(f"{2 ** bit}*v(r_{name}_{bit})[last]" for bit in range(width))
        values.append(f"let {name} = {terms}")
    echoes = " ".join(f"{name}=$&{name}" for name in FINE_FIELDS)
    return outputs, digital, analog, values, echoes


def fine_deck(title, card1, card2, vdd, vcm, step):
    """Both sections of the model under the fine-mode sequencer, with route and a threshold of
    code steps of either sign in front of a behavioural comparator."""
    outputs, digital, analog, values, echoes = fine_wiring()
    return f"""{title}
{card1}
{card2}

vsupply vdd 0 {vdd}
vinp inp 0 {vcm + 0.1}
vinn inn 0 {vcm - 0.1}
vtrim trim 0 {model.TRIM_DEFAULT}
nsection1 inp inn out1p out1n sense1p sense1n kick1 0 route trim fmodel1
nsection2 inp inn out2p out2n sense2p sense2n kick2 0 route trim fmodel2

* bench clock, enable, start, fine and power-on reset
vclock clockx 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
venable enablex 0 pwl(0 0 100n 0 101n {vdd})
vstart startx 0 pwl(0 0 {START_TIME} 0 {START_TIME + 1e-9} {vdd})
vfine finex 0 {vdd}
vpor porx 0 pwl(0 0 {POR_TIME} 0 {POR_TIME + 1e-9} {vdd})
abridgein [clockx enablex startx finex porx] [dclock denable dstart dfine dpor] logic
.model logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)

* threshold of code steps, positive for pol low and negative for pol high
abridgecode [dcode4 dcode3 dcode2 dcode1 dcode0 dpol] [c4 c3 c2 c1 c0 polarity] unit
.model unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)
bthreshold threshold 0 v=(1 - 2*v(polarity)) * (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) * {step:.6g}

* comparators on the sense pins less the threshold
bsign1 sign1 0 v=v(sense1p)-v(sense1n)-v(threshold)
bsign2 sign2 0 v=v(sense2p)-v(sense2n)-v(threshold)
asign [sign1 sign2] [dcmp1 dcmp2] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)

* section selection
aselect dsel dseln inverter
acmp1 [dcmp1 dseln] dpick1 gate
acmp2 [dcmp2 dsel] dpick2 gate
acmp [dpick1 dpick2] dcmp either
akick1 [dkick dseln] dkick1 gate
akick2 [dkick dsel] dkick2 gate
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.model gate d_and(rise_delay=10p fall_delay=10p)
.model either d_or(rise_delay=10p fall_delay=10p)
abridgekick [dkick1 dkick2 droute] [kick1 kick2 route] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=200p t_fall=200p)

* sequencer, most significant bit first on both vectors
aseq [dpor dfine dcmp dstart denable dclock]
+ [{outputs}] sequencer
.model sequencer d_cosim(simulation="{FINE_COSIM}" delay=10p)

* results for the record
abridgerec [{digital}]
+ [{analog}] record
.model record dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)

.control
pre_osdi {OSDI}
set num_threads=1
save {analog}
tran 2n {FINE_RUN_TIME} 0 5n
let last = length(time) - 1
{chr(10).join(values)}
echo "record {echoes}"
.endc
.end
"""


def read_fine_record(text):
    """The fine-mode sequencer's outputs at the end of the run, from the deck's record line."""
    lines = [line for line in text.splitlines() if line.startswith("record ")]
    if len(lines) != 1:
        raise measure.MeasureError(f"expected one record line, found {len(lines)}")
    fields = dict(item.split("=", 1) for item in lines[0].split()[1:] if "=" in item)
    if set(fields) != set(FINE_RECORD):
        raise measure.MeasureError(f"the record line is incomplete: {lines[0]}")
    record = {}
    for name in FINE_RECORD:
        try:
            value = float(fields[name])
        except ValueError:
            raise measure.MeasureError(f"{name} is not a number: {fields[name]}")
        if abs(value - round(value)) > 0.01:
            raise measure.MeasureError(f"{name} is not a settled logic value: {value}")
        record[name] = int(round(value))
    for name in ("done", "pass1", "pass2"):
        if record[name] not in (0, 1):
            raise measure.MeasureError(f"{name} is not a bit: {record[name]}")
    return record


def judge_fine(record, expected_pass, sections):
    """The ways in which the fine-mode reading differs from coverage.py's prediction, as short texts.

    sections holds the prediction of each section (fcount, rcount, amp), with fcount None where
    the section is not predicted to qualify."""
    if record["done"] != 1:
        return ["the sequencer did not finish"]
    faults = []
    verdict = record["pass1"] == 1 and record["pass2"] == 1
    if verdict != expected_pass:
        faults.append(f"read {'pass' if verdict else 'fail'}, predicted {'pass' if expected_pass else 'fail'}")
    for index, section in enumerate(sections, 1):
        if section["fcount"] is None:
            continue
        for name, slack in (("fcount", COUNT_SLACK), ("rcount", COUNT_SLACK), ("amp", AMP_SLACK)):
            measured = record[f"{name}{index}"]
            if section[name] is not None and abs(measured - section[name]) > slack:
                faults.append(f"section {index} read {name} {measured}, predicted {section[name]}")
    return faults


def fine_pass(folder, parameters, vdd, sequencer):
    """Every case under the fine-mode sequencer, against the prediction; the count of disagreements."""
    windows = coverage.fine_windows(sequencer)
    step = budget.threshold_step(folder)
    failures = 0
    for name, deviations in cases():
        tag = name.replace("+", "up").replace("-", "down")
        sections, verdict = coverage.fine_judge(folder, parameters, deviations, f"logic_{tag}", windows, step)
        card1 = model.model_card("fmodel1", parameters, 1, deviations)
        card2 = model.model_card("fmodel2", parameters, 2, deviations)
        text = fine_deck(f"fine-mode sequencer around the filter model, {name}", card1, card2, vdd, parameters["vcm"], step)
        record = read_fine_record(model.simulate(folder, f"logicfine_{tag}", text))
        faults = judge_fine(record, all(verdict), sections)
        failures += len(faults) > 0
        status = "; ".join(faults) if faults else "as predicted"
        print(f"{name}: verdicts {record['pass1']} {record['pass2']}, counts {record['fcount1']} {record['fcount2']}, "
              f"route {record['rcount1']} {record['rcount2']}, codes {record['amp1']} {record['amp2']}, {status}")
    return failures


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logicmodel"))
    folder.mkdir(parents=True, exist_ok=True)
    if arguments[:1] == ["--fine"] and len(arguments) in (1, 3) and arguments[1:2] in ([], ["--sequencer"]):
        sequencer = Path(arguments[2]) if len(arguments) == 3 else coverage.SEQUENCER
        for path in (FINE_COSIM, OSDI):
            if not path.exists():
                raise measure.MeasureError(f"{path} is missing; run make cosim model")
        parameters = model.characterise(folder)
        print(f"failures = {fine_pass(folder, parameters, float(os.environ['SIGNOFF_VDD']), sequencer)}")
        return
    if arguments:
        raise measure.MeasureError("usage: logicmodel.py [--fine [--sequencer FILE]]")
    for path in (COSIM, OSDI):
        if not path.exists():
            raise measure.MeasureError(f"{path} is missing; run make cosim model")
    vdd = float(os.environ["SIGNOFF_VDD"])
    windows = coverage.sequencer_windows(coverage.SEQUENCER)
    parameters = model.characterise(folder)
    vcm = parameters["vcm"]

    failures = 0
    for name, deviations in cases():
        tag = name.replace("+", "up").replace("-", "down")
        readings, verdict = coverage.judge(folder, parameters, deviations, f"logic_{tag}", windows)
        expected = all(verdict)
        counts = [count if started and count <= windows["COUNT_MAX"] else None
                  for count, started, _ in readings]
        card1 = model.model_card("fmodel1", parameters, 1, deviations)
        card2 = model.model_card("fmodel2", parameters, 2, deviations)
        record = simulate(folder, tag, card1, card2, vdd, vcm)
        faults = judge(record, expected, counts, windows)
        failures += len(faults) > 0
        edge = not faults and (record["pass1"] == 1 and record["pass2"] == 1) != expected
        status = "; ".join(faults) if faults else ("at an edge, by its own counts" if edge else "as predicted")
        print(f"{name}: verdicts {record['pass1']} {record['pass2']}, "
              f"counts {record['count1']} {record['count2']}, {status}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, coverage.CoverageError, budget.BudgetError, model.ModelError, KeyError, OSError) as error:
        print(f"logicmodel: {error}", file=sys.stderr)
        sys.exit(1)
