import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "layout"))
sys.path.insert(0, str(HERE / "cases"))

import rule_cases  # noqa: E402
import rules  # noqa: E402


@pytest.mark.parametrize("name", sorted(rule_cases.CASES))
def test_case(name, tmp_path):
    path = rule_cases.write(name, tmp_path / f"{name}.gds")
    _, tie_count, wide_count = rule_cases.CASES[name]
    layout, cell = rules.load(path)
    assert rules.tie_distance(layout, cell).count() == tie_count
    assert len(rules.wide_spacing(layout, cell)) == wide_count
    assert rules.check(path) == tie_count + wide_count


def test_far_part_only(tmp_path):
    # only the stretch of the long N+ bar beyond 20 um of the tie is reported
    path = rule_cases.write("long_nplus", tmp_path / "long.gds")
    layout, cell = rules.load(path)
    far = rules.tie_distance(layout, cell)
    left = far.bbox().left * layout.dbu
    assert 18.9 < left < 19.1


def test_spacing_figure(tmp_path):
    path = rule_cases.write("m2_wide_at_0p23", tmp_path / "m2.gds")
    layout, cell = rules.load(path)
    (name, _, pair), = rules.wide_spacing(layout, cell)
    assert name == "Metal2"
    assert pair.distance() * layout.dbu == pytest.approx(0.23)


def test_missing_file(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.load(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds stream")
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.load(path)


def test_unknown_cell(tmp_path):
    path = rule_cases.write("no_tie", tmp_path / "one.gds")
    with pytest.raises(rules.RuleError, match="no cell"):
        rules.load(path, "nokit_cell")


def test_no_diffusion(tmp_path):
    layout = rule_cases.db.Layout()
    cell = layout.create_cell("metal_only")
    rule_cases.box(cell, layout, rule_cases.M1, 0, 0, 5, 0.5)
    path = tmp_path / "metal.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="no diffusion"):
        rules.check(path)
