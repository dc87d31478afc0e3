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


def test_judge_unfinished():
    assert logicmodel.judge(record(done=0), True, [103, 105]) == ["the sequencer did not finish"]
