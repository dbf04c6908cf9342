"""Tests of the merge of Magic's finger-by-finger extraction (layout/merge_fingers.py)"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

EXTRACTED = """* NGSPICE file created from mirror_array.ext - technology: ihp-sg13g2

.subckt mirror_array d1 vss en0
+ g1
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.798p pd=4.96u as=0.483p ps=2.56u w=2.1u l=1.1u
X1 s1 g1 d1 vss sg13_lv_nmos ad=0.483p pd=2.56u as=0.483p ps=2.56u w=2.1u l=1.1u
X2 d1 g1 s1 vss sg13_lv_nmos ad=0.483p pd=2.56u as=0.798p ps=4.96u w=2.1u l=1.1u
X3 s1 en0 vss vss sg13_lv_nmos ad=0.46p pd=2.46u as=0.46p ps=2.46u w=2u l=0.13u
X4 d1 g1 s1 vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1.05u l=1.1u
C0 d1 vss 1.5f
C1 d1 g1 0.25f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_device():
    text, (fingers, count) = merge_fingers.merge(EXTRACTED)
    assert (fingers, count) == (5, 3)
    merged = devices(text)
    three = next(words for words in merged if params(words)["ng"] == "3")
    # two of the three fingers have d1 as drain, so the device keeps that; the turned
    # finger's source area counts as drain area
    assert three[1:6] == ["d1", "g1", "s1", "vss", "sg13_lv_nmos"]
    values = params(three)
    assert values["w"] == "6.3u" and values["l"] == "1.1u"
    assert float(values["ad"].rstrip("p")) == pytest.approx(0.798 + 0.483 + 0.483)
    assert float(values["as"].rstrip("p")) == pytest.approx(0.483 + 0.483 + 0.798)
    assert float(values["pd"].rstrip("u")) == pytest.approx(4.96 + 2.56 + 2.56)
    # a finger of another width or length stays apart, and no device has m
    assert sorted(params(words)["w"] for words in merged) == ["1.05u", "2u", "6.3u"]
    assert not any("m" in params(words) for words in merged)


def test_capacitors_and_ports_are_kept():
    text, _ = merge_fingers.merge(EXTRACTED)
    assert ".subckt mirror_array d1 vss en0 g1" in text
    assert "C0 d1 vss 1.5f" in text and "C1 d1 g1 0.25f" in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("damage", ["no_width", "garbled", "no_device"])
def test_bad_extraction_fails(damage):
    text = {
        "no_width": EXTRACTED.replace(" w=2u", ""),
        "garbled": EXTRACTED.replace("w=2.1u l=1.1u\nX1", "w=2.1q l=1.1u\nX1"),
        "no_device": "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X")),
    }[damage]
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)
