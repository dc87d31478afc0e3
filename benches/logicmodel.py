"""The sequencer in d_cosim around the filter model, at the corner and under single deviations."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coverage
import measure
import model

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "sequencer_cosim.so"
OSDI = ROOT / "build" / "model" / "filter.osdi"
RUN_TIME = 34e-6
START_TIME = 2e-6
COUNT_SLACK = 2
RECORD = ("done", "pass1", "pass2", "count1", "count2")


def deck(title, card1, card2, vdd, vcm):
    """Both sections of the model, each in its own oscillator mode, under one sequencer."""
    return f"""{title}
{card1}
{card2}

vsupply vdd 0 {vdd}
vinp inp 0 {vcm + 0.1}
vinn inn 0 {vcm - 0.1}
vroute route 0 0
nsection1 inp inn out1p out1n sense1p sense1n kick1 0 route fmodel1
nsection2 inp inn out2p out2n sense2p sense2n kick2 0 route fmodel2

* bench clock, enable and start
vclock clockx 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
venable enablex 0 pwl(0 0 100n 0 101n {vdd})
vstart startx 0 pwl(0 0 {START_TIME} 0 {START_TIME + 1e-9} {vdd})
abridgein [clockx enablex startx] [dclock denable dstart] logic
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
aseq [dcmp dstart denable dclock]
+ [dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc1_7 dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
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


def judge(record, expected_pass, counts):
    """The ways in which the sequencer's reading differs from the prediction, as short texts.

    counts holds the predicted count of each section, or None where the section is not
    predicted to start or its count would pass the window's top."""
    faults = []
    if record["done"] != 1:
        return ["the sequencer did not finish"]
    verdict = record["pass1"] == 1 and record["pass2"] == 1
    if verdict != expected_pass:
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logicmodel"))
    folder.mkdir(parents=True, exist_ok=True)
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
        faults = judge(record, expected, counts)
        failures += len(faults) > 0
        status = "; ".join(faults) if faults else "as predicted"
        print(f"{name}: verdicts {record['pass1']} {record['pass2']}, "
              f"counts {record['count1']} {record['count2']}, {status}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, coverage.CoverageError, model.ModelError, KeyError, OSError) as error:
        print(f"logicmodel: {error}", file=sys.stderr)
        sys.exit(1)
