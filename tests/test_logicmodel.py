import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logicmodel
from measure import MeasureError

LINE = "record done=1 pass1=1 pass2=0 count1=103 count2=117"


def test_record_read():
    record = logicmodel.read_record(f"ngspice noise\n{LINE}\nmore noise\n")
    assert record == {"done": 1, "pass1": 1, "pass2": 0, "count1": 103, "count2": 117}


def test_record_keeps_section_order():
    swapped = "record done=1 pass1=0 pass2=1 count1=117 count2=103"
    record = logicmodel.read_record(swapped)
    assert (record["pass1"], record["pass2"], record["count1"], record["count2"]) == (0, 1, 117, 103)


@pytest.mark.parametrize("text", [
    "",
    f"{LINE}\n{LINE}",
    "record done=1 pass1=1 pass2=0 count1=103",
    "record done=1 pass1=1 pass2=0 count1=1o3 count2=117",
    "record done=1 pass1=0.5 pass2=0 count1=103 count2=117",
    "record done=1 pass1=2 pass2=0 count1=103 count2=117",
])
def test_record_garbled(text):
    with pytest.raises(MeasureError):
        logicmodel.read_record(text)


def record(pass1=1, pass2=1, count1=103, count2=105, done=1):
    return {"done": done, "pass1": pass1, "pass2": pass2, "count1": count1, "count2": count2}


def test_judge_agrees():
    assert logicmodel.judge(record(), True, [103, 104]) == []
    assert logicmodel.judge(record(pass2=0, count2=120), False, [103, 120]) == []


def test_judge_verdict_both_ways():
    assert len(logicmodel.judge(record(), False, [103, 105])) == 1
    assert len(logicmodel.judge(record(pass1=0), True, [103, 105])) == 1


def test_judge_count_slack():
    assert logicmodel.judge(record(count1=105), True, [103, 105]) == []
    assert len(logicmodel.judge(record(count1=106), True, [103, 105])) == 1
    assert len(logicmodel.judge(record(count2=102), True, [103, 105])) == 1
    assert logicmodel.judge(record(count2=0, pass2=0), False, [103, None]) == []


EDGE_WINDOWS = {"COUNT_MIN": 75, "COUNT_MAX": 150, "RATIO_DIV": 16}


def test_judge_reading_at_a_ratio_edge():
    # the model puts the sections at 91 and 84, one count outside the one-sixteenth edge; the sequencer
    # counts 90 and 85, inside it, and reads pass by its own counts
    assert logicmodel.judge(record(count1=90, count2=85), False, [91, 84], EDGE_WINDOWS) == []
    assert logicmodel.judge(record(count1=91, count2=84, pass1=0, pass2=0), True, [90, 85], EDGE_WINDOWS) == []
    # without the windows the same reading is a miss
    assert len(logicmodel.judge(record(count1=90, count2=85), False, [91, 84])) == 1


def test_judge_edge_needs_the_rule_and_one_count():
    # counts two away from the prediction
    assert len(logicmodel.judge(record(count1=89, count2=85), False, [91, 84], EDGE_WINDOWS)) == 1
    # a verdict that the sequencer's own counts do not give
    assert len(logicmodel.judge(record(count1=91, count2=84), False, [91, 84], EDGE_WINDOWS)) == 1
    # a section predicted dead is never at an edge
    assert len(logicmodel.judge(record(count1=90, count2=85), False, [91, None], EDGE_WINDOWS)) == 1


def test_judge_unfinished():
    assert logicmodel.judge(record(done=0), True, [103, 105]) == ["the sequencer did not finish"]


# fine mode

FINE_LINE = "record done=1 pass1=1 pass2=0 fcount1=412 fcount2=421 rcount1=293 rcount2=300 amp1=40 amp2=42"


def test_fine_record_read():
    record = logicmodel.read_fine_record(f"noise\n{FINE_LINE}\n")
    assert record == {"done": 1, "pass1": 1, "pass2": 0, "fcount1": 412, "fcount2": 421,
                      "rcount1": 293, "rcount2": 300, "amp1": 40, "amp2": 42}


@pytest.mark.parametrize("text", [
    "",
    FINE_LINE.replace(" amp2=42", ""),
    FINE_LINE.replace("amp1=40", "amp1=4O"),
    FINE_LINE.replace("fcount2=421", "fcount2=420.5"),
    FINE_LINE.replace("pass2=0", "pass2=3"),
])
def test_fine_record_garbled(text):
    with pytest.raises(MeasureError):
        logicmodel.read_fine_record(text)


def test_deck_orders_the_vectors():
    text = logicmodel.deck("title", "* card1", "* card2", 1.8, 0.9)
    lines = text.splitlines()
    start = lines.index("aseq [dpor dcmp dstart denable dclock]")
    nodes = " ".join(line.lstrip("+") for line in lines[start + 1:start + 4]).strip(" []").split("] sequencer")[0].split()
    assert len(nodes) == 28
    # out[27] first, so the trim code leads and test (out[0]) is last
    assert nodes[:6] == ["dtrim5", "dtrim4", "dtrim3", "dtrim2", "dtrim1", "dtrim0"]
    assert nodes[-1] == "dtest" and nodes[-4] == "ddone" and nodes[27 - 6] == "dc1_0"
    assert "vpor porx 0 pwl(0 0 5e-08 0 5.1e-08 1.8)" in text
    assert "[clockx enablex startx porx] [dclock denable dstart dpor]" in text


def test_fine_deck_orders_the_vectors():
    text = logicmodel.fine_deck("title", "* card1", "* card2", 1.8, 0.9, 0.01)
    outputs = next(line for line in text.splitlines() if line.startswith("+ [do80"))
    nodes = outputs.strip("+ []").split("] sequencer")[0].split()
    assert len(nodes) == 81
    # out[80] first, so out[0] (test) is last and route sits at out[22]
    assert nodes[-1] == "dtest" and nodes[-2] == "dsel" and nodes[-3] == "dkick"
    assert nodes[80 - 22] == "droute" and nodes[80 - 23] == "dpol" and nodes[80 - 28] == "dcode4"
    assert "aseq [dpor dfine dcmp dstart denable dclock]" in text
    assert "vpor porx 0 pwl(0 0 5e-08 0 5.1e-08 1.8)" in text
    assert "let amp2 = 1*v(r_amp2_0)[last] + 2*v(r_amp2_1)[last]" in text
    assert "(1 - 2*v(polarity)) * (16*v(c4)" in text and "* 0.01\n" in text


def fine_record(**changes):
    record = {"done": 1, "pass1": 1, "pass2": 1, "fcount1": 412, "fcount2": 421, "rcount1": 293, "rcount2": 300,
              "amp1": 40, "amp2": 42}
    record.update(changes)
    return record


PREDICTED = [{"fcount": 412, "rcount": 292, "amp": 41}, {"fcount": 421, "rcount": 300, "amp": 42}]


def test_fine_judge_agrees_and_disagrees():
    assert logicmodel.judge_fine(fine_record(), True, PREDICTED) == []
    assert len(logicmodel.judge_fine(fine_record(), False, PREDICTED)) == 1
    assert len(logicmodel.judge_fine(fine_record(pass1=0), True, PREDICTED)) == 1
    assert len(logicmodel.judge_fine(fine_record(rcount1=295), True, PREDICTED)) == 1
    assert len(logicmodel.judge_fine(fine_record(amp2=39), True, PREDICTED)) == 1
    assert logicmodel.judge_fine(fine_record(amp1=39, fcount2=423), True, PREDICTED) == []
    assert logicmodel.judge_fine(fine_record(done=0), True, PREDICTED) == ["the sequencer did not finish"]


def test_fine_judge_skips_a_dead_section():
    dead = [{"fcount": None, "rcount": None, "amp": 0}, PREDICTED[1]]
    assert logicmodel.judge_fine(fine_record(pass1=0, pass2=0, fcount1=0, amp1=0), False, dead) == []


def model_pins():
    import re
    text = (Path(__file__).resolve().parents[1] / "model" / "filter.va").read_text()
    return len(re.search(r"^module filter\(([^)]*)\);", text, re.M).group(1).split(","))


def test_every_model_instance_carries_every_pin():
    import tune
    card = ".model fmodel1 filter mode=1\n.model fmodel2 filter mode=2"
    decks = [logicmodel.deck("title", card, "", 1.8, 0.9), tune.deck(".model fmodel filter mode=1", 1.8, 0.9)]
    decks.append(logicmodel.fine_deck("title", card, "", 1.8, 0.9, 0.012))
    for text in decks:
        instances = [line.split() for line in text.splitlines() if line[:1].lower() == "n"]
        assert instances
        for fields in instances:
            assert len(fields) - 2 == model_pins(), fields
