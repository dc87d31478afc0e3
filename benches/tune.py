"""Cutoff search of the sequencer around the filter model, then the transistors' cutoff at the code it chose."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "sequencer_tune_cosim.so"
OSDI = ROOT / "build" / "model" / "filter.osdi"
START_TIME = 2e-6
# six trials of up to 32 periods at the slowest crossing's section frequency
RUN_TIME = 160e-6
RECORD = ("done", "tuned", "code", "count")
BITS = 6
TARGET = 2.0e6
# the wake testbench enables at 100 ns and holds 200 mV differential at its input
WAKE_ENABLE = 100e-9
WAKE_OUTPUT = 0.2


def deck(card, vdd, vcm):
    """Section 1 of the model under the sequencer in its cutoff search, the trim pin following the code."""
    trim = " ".join(f"dtrim{bit}" for bit in reversed(range(BITS)))
    count = " ".join(f"dcount{bit}" for bit in reversed(range(10)))
    levels = " ".join(f"t{bit}" for bit in reversed(range(BITS)))
    counts = " ".join(f"n{bit}" for bit in reversed(range(10)))
    code = " + ".join(f"{2 ** bit}*v(t{bit})" for bit in range(BITS))
    total = " + ".join(f"{2 ** bit}*v(n{bit})[last]" for bit in range(10))
    return f"""section 1 of the filter model under the sequencer's cutoff search
{card}

vsupply vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vroute route 0 0
nsection inp inn outp outn sensep sensen kick 0 route trim fmodel

* bench clock, enable, power-on reset, start and tune
vclock clockx 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
venable enablex 0 pwl(0 0 100n 0 101n {vdd})
vreset resetx 0 pwl(0 0 50n 0 51n {vdd})
vstart startx 0 pwl(0 0 {START_TIME} 0 {START_TIME + 1e-9} {vdd})
vtune tunex 0 {vdd}
abridgein [clockx enablex startx resetx tunex] [dclock denable dstart dreset dtune] logic
.model logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)

* comparator on the sense pins
bsign difference 0 v=v(sensep)-v(sensen)
asign [difference] [dcmp] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)

* sequencer, most significant bit first on both vectors
aseq [dtune dreset dcmp dstart denable dclock]
+ [{count} {trim} dtuned ddone dkick dsel dtest] sequencer
.model sequencer d_cosim(simulation="{COSIM}" delay=10p)

* kick and the trim code, the code as a voltage on the model's trim pin
abridgekick [dkick] [kick] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=200p t_fall=200p)
abridgetrim [{trim}] [{levels}] unit
.model unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)
btrim trim 0 v={code}

* results for the record
abridgerec [ddone dtuned {count}] [done tuned {counts}] unit

.control
pre_osdi {OSDI}
set num_threads=1
save done tuned {levels} {counts} sensep sensen
tran 2n {RUN_TIME:g} 0 5n
wrdata tune_search.txt {" ".join(f"v(t{bit})" for bit in range(BITS))} v(sensep) v(sensen)
let last = length(time) - 1
let done = v(done)[last]
let tuned = v(tuned)[last]
let code = {" + ".join(f"{2 ** bit}*v(t{bit})[last]" for bit in range(BITS))}
let count = {total}
echo "record done=$&done tuned=$&tuned code=$&code count=$&count"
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
    for name in ("done", "tuned"):
        if record[name] not in (0, 1):
            raise measure.MeasureError(f"{name} is not a bit: {record[name]}")
    if not 0 <= record["code"] < 2 ** BITS:
        raise measure.MeasureError(f"code {record['code']} lies outside {BITS} bits")
    return record


def transistor_deck(bench, code):
    """A testbench of benches/ with the trim code altered before its first run."""
    body, count = re.subn(r"^\.control$", f".control\nalterparam code={code}\nreset", model.bench_body(bench), flags=re.M)
    if count != 1:
        raise measure.MeasureError(f"benches/{bench}.sp has no single control block")
    return f"{bench} testbench at trim code {code}\n{model.kit_includes()}{body}"


def best_code(cutoff_at, target=TARGET):
    """The code whose cutoff lies nearest the target, for a cutoff that falls as the code rises.

    Bisection for the last code at or above the target, so that a few model runs suffice."""
    low, high = 0, 2 ** BITS - 1
    top, bottom = cutoff_at(low), cutoff_at(high)
    if not top > bottom:
        raise measure.MeasureError(f"the cutoff does not fall from code {low} to code {high}")
    if top <= target:
        return low
    if bottom >= target:
        return high
    # cutoff_at(low) > target > cutoff_at(high)
    while high - low > 1:
        middle = (low + high) // 2
        if cutoff_at(middle) >= target:
            low = middle
        else:
            high = middle
    return low if cutoff_at(low) - target <= target - cutoff_at(high) else high


def settling(folder, expected):
    """Settling of the wake testbench's record to 2 mV of its own final value.

    A dead or inverted output is refused. A passband gain that is off but alive is still
    timed, so that a fault in the ladder reaches the cutoff row instead of ending the run."""
    time, outp, outn, _ = measure.read_columns(Path(folder) / "wake.txt", 4)
    differential = [p - n for p, n in zip(outp, outn)]
    if not 0.5 * expected <= differential[-1] <= 2 * expected:
        raise measure.MeasureError(f"final value {differential[-1]:.3g} is not within half to twice {expected:.3g}")
    return measure.settle_time(time, differential, 2e-3, WAKE_ENABLE)


def main(arguments):
    if arguments:
        raise measure.MeasureError("usage: tune.py")
    for path in (COSIM, OSDI):
        if not path.exists():
            raise measure.MeasureError(f"{path} is missing; run make cosim model")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "tune"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = model.characterise(folder)
    card = model.model_card("fmodel", parameters, 1)
    record = read_record(model.simulate(folder, "search", deck(card, vdd, parameters["vcm"])))
    if record["done"] != 1:
        raise measure.MeasureError("the search did not finish within the run")
    print(f"tuned = {record['tuned']}")
    print(f"code = {record['code']}")
    print(f"last_count = {record['count']}")

    fc_default = model.model_cutoff(folder, parameters)
    cutoffs = {}

    def cutoff_at(code):
        if code not in cutoffs:
            cutoffs[code] = model.model_cutoff(folder, parameters, code, f"model_ac_code{code}")
        return cutoffs[code]

    fc_model = cutoff_at(record["code"])
    best = best_code(cutoff_at)
    print(f"best_code = {best}")
    print(f"code_steps = {abs(record['code'] - best)}")

    # the transistors at the chosen code: the cutoff, and the wake-up of a later frame
    model.simulate_together(folder, {"ac_trimmed": transistor_deck("ac", record["code"]),
                                     "wake_trimmed": transistor_deck("wake", record["code"])})
    found = model.figures((folder / "ac_trimmed.log").read_text())
    if "f3db_mhz" not in found:
        raise measure.MeasureError("the transistor ac response at the chosen code has no -3 dB point")
    print(f"fc_model_default_mhz = {fc_default * 1e-6:.5f}")
    print(f"fc_model_mhz = {fc_model * 1e-6:.5f}")
    print(f"fc_mhz = {found['f3db_mhz']:.5f}")
    print(f"fc_err_pct = {model.error_pct(found['f3db_mhz'] * 1e6, fc_model):.3f}")
    print(f"settle_us = {settling(folder, WAKE_OUTPUT) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, model.ModelError, KeyError, OSError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
