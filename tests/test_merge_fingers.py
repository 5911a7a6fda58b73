import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "layout"))

import merge_fingers  # noqa: E402

CASE = (HERE / "cases" / "fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_counts():
    text, fingers, instances = merge_fingers.merge(CASE)
    assert (fingers, instances) == (7, 4)
    # X0 to X2 (one of them drawn source first), X3 with its larger drain, X4 with X5, X6 at another length
    assert sorted(words[-1] for words in devices(text)) == ["m=1", "m=1", "m=2", "m=3"]


def test_swapped_finger_joins_its_twins():
    text, _, _ = merge_fingers.merge(CASE)
    nmos = [words for words in devices(text) if words[5] == "sg13_lv_nmos"]
    three = next(words for words in nmos if words[-1] == "m=3")
    assert {three[1], three[3]} == {"out", "vss"} and three[2] == "a"


def test_areas_kept_per_finger():
    text, _, _ = merge_fingers.merge(CASE)
    odd = next(words for words in devices(text) if "ad=0.255p" in words or "as=0.255p" in words)
    assert odd[-1] == "m=1"


def test_other_lines_kept():
    text, _, _ = merge_fingers.merge(CASE)
    assert "X7 vdd vss cap_cmim w=5e-6 l=5e-6 m=1" in text
    assert "Cw0 out vss 1.5e-15" in text
    assert text.index(".subckt pair") < text.index("XF0") < text.index(".ends pair")


def test_existing_multiplier_fails():
    with pytest.raises(SystemExit):
        merge_fingers.merge(CASE.replace("w=0.75u l=0.13u pre_layout=0\nX1", "w=0.75u l=0.13u m=2\nX1"))
