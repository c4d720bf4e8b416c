import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from novwind import kit
from novwind.checks import rules
from tests.conftest import ROOT

CASES = tomllib.loads((ROOT / "tests" / "cases" / "wide_lines.toml").read_text())["case"]
RULE_NAMES = [name for name, _, _ in rules.WIDE_LINE_RULES]


def case_boxes(case, origin=(0, 0)):
    wide, other = kit.to_nm(case["width_um"]), kit.to_nm(case["other_width_um"])
    space, run = kit.to_nm(case["space_um"]), kit.to_nm(case["run_um"])
    offset = kit.to_nm(case.get("offset_um", 0))
    first, second = (wide, other) if case["wide"] == "first" else (other, wide)
    x, y = origin

    # with an offset both lines grow by it and the second moves up by it, so the run stays
    length = run + offset
    return [db.Box(x, y, x + first, y + length),
            db.Box(x + first + space, y + offset, x + first + space + second, y + offset + length)]


def write_layout(path, shapes, dbu=0.001, tops=1):
    layout = db.Layout()
    layout.dbu = dbu
    for index in range(tops):
        cell = layout.create_cell(f"TOP{index}")
        for layer, box in shapes:
            cell.shapes(layout.layer(*kit.layer(layer))).insert(box)
    layout.write(str(path))
    return path


def failing_rules(report):
    return {finding.rule.name for finding in report.findings if finding.count}


def test_rule_table_reads_the_kit_values():
    table = {rule.name: (rule.layer, rule.space_nm, rule.wide_nm, rule.run_nm) for rule in rules.wide_rules()}
    assert table == {
        "M1.e": ("Metal1", 220, 300, 1000),
        "M1.f": ("Metal1", 600, 10000, 10000),
        **{f"M{n}.e": (f"Metal{n}", 240, 390, 1000) for n in range(2, 6)},
        **{f"M{n}.f": (f"Metal{n}", 600, 10000, 10000) for n in range(2, 6)},
        "TM2.bR": ("TopMetal2", 5000, 5000, 50000),
    }


def test_every_rule_has_cases_on_both_sides_in_both_orders():
    for name in RULE_NAMES:
        mine = [case for case in CASES if case["rule"] == name]
        assert {case["wide"] for case in mine} == {"first", "second"}
        assert {case["violation"] for case in mine} == {True, False}
        for which in ("first", "second"):
            assert len([case for case in mine if case["wide"] == which]) == 9


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_two_lines_against_the_rule(case, tmp_path):
    path = write_layout(tmp_path / "case.gds", [(case["layer"], box) for box in case_boxes(case)])
    report = rules.check(path)
    expected = {case["rule"]} if case["violation"] else set()
    assert failing_rules(report) == expected, report.lines()
    assert report.passed == (not case["violation"])


def test_first_violation_is_the_lowest_in_either_drawing_order(tmp_path):
    case = next(case for case in CASES if case["rule"] == "M2.e" and case["violation"])
    gap = kit.to_nm(case["width_um"]) + kit.to_nm(case["space_um"]) / 2
    low, high = case_boxes(case, (3000, -4000)), case_boxes(case, (0, 2000))
    for order in (low + high, high + low):
        report = rules.check(write_layout(tmp_path / "two.gds", [("Metal2", box) for box in order]))
        finding = next(finding for finding in report.findings if finding.rule.name == "M2.e")
        assert finding.count == 2
        assert finding.first == (3000 + gap, -4000 + kit.to_nm(case["run_um"]) / 2)
        assert report.problems[0].startswith("M2.e on Metal2: 2 spaces")
        assert report.problems[0].endswith("first at (3.5125, -3.4975) um")


def test_odd_width_limit_is_refused():
    line = db.Region(db.Box(0, 0, 400, 2000))
    with pytest.raises(ValueError, match="cannot be halved"):
        rules.wide_line_space(line, 395, 240, 1000)


def test_built_transformer_passes(fst_gds):
    report = rules.check(fst_gds)
    assert report.passed, report.lines()
    assert [finding.rule.name for finding in report.findings] == RULE_NAMES


def test_layout_without_measured_metal_fails(tmp_path):
    report = rules.check(write_layout(tmp_path / "empty.gds", []))
    assert not report.passed and "no shape on Metal1" in report.problems[0]
    report = rules.check(write_layout(tmp_path / "top1.gds", [("TopMetal1", db.Box(0, 0, 10000, 10000))]))
    assert not report.passed and "no shape on" in report.problems[0]


def test_top_cell_count_and_database_unit_are_checked(tmp_path):
    line = [("Metal2", db.Box(0, 0, 1000, 1000))]
    report = rules.check(write_layout(tmp_path / "two.gds", line, tops=2))
    assert not report.passed and "2 top cells" in report.problems[0]
    report = rules.check(write_layout(tmp_path / "none.gds", [], tops=0))
    assert not report.passed and "0 top cells" in report.problems[0]
    report = rules.check(write_layout(tmp_path / "fine.gds", line, dbu=0.0005))
    assert not report.passed and "database unit" in report.problems[0]


def test_garbled_truncated_and_missing_layouts_fail(fst_gds, tmp_path, garbled_gds):
    report = rules.check(garbled_gds)
    assert not report.passed and "cannot read" in report.problems[0]
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(fst_gds.read_bytes()[:5000])
    report = rules.check(truncated)
    assert not report.passed and "cannot read" in report.problems[0]
    report = rules.check(tmp_path / "absent.gds")
    assert not report.passed and "no layout" in report.problems[0]


def test_wrong_kit_fails(fst_gds):
    report = rules.check(fst_gds, kit_name="nokit")
    assert not report.passed and "nokit" in report.problems[0]


def copied_kit(tmp_path, edit):
    source = kit.kit_root()
    target = tmp_path / kit.KIT_NAME
    for name in (kit.RULE_FILE, kit.LAYER_MAP, kit.LAYER_PROPERTIES):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    rule_file = target / kit.RULE_FILE
    rule_file.write_text(edit(rule_file.read_text()))
    return tmp_path


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace('"M1_e_cr"', '"M1_e_cr_gone"'), "M1.e_cr is not in"),
    (lambda text: text.replace('"TM2_bR_w": 5.0', '"TM2_bR_w": "5.0"'), "not a number"),
    (lambda text: text[: len(text) // 2], "cannot be read"),
])
def test_broken_rule_file_fails(fst_gds, tmp_path, monkeypatch, edit, message):
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path, edit)))
    report = rules.check(fst_gds)
    assert not report.passed and message in report.problems[0]


def test_command_line_exit_codes(fst_gds, tmp_path, capsys):
    assert rules.main([str(fst_gds)]) == 0
    output = capsys.readouterr().out.strip().splitlines()
    assert output[-1] == "rules: PASS"
    assert [line.split()[0] for line in output[1:-1]] == RULE_NAMES + ["rule", "LU.b"]

    case = next(case for case in CASES if case["rule"] == "TM2.bR" and case["violation"])
    path = write_layout(tmp_path / "tm2.gds", [("TopMetal2", box) for box in case_boxes(case)])
    assert rules.main([str(path)]) == 1
    output = capsys.readouterr().out.strip().splitlines()
    assert output[-2].startswith("rules: FAIL: TM2.bR on TopMetal2: 1 spaces under 5 um")
    assert output[-1] == "rules: FAIL (1 problems)"

    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    result = subprocess.run([sys.executable, "-m", "novwind.checks.rules", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout.strip().endswith("rules: FAIL (1 problems)")


def test_case_file_equals_its_generator():
    import runpy

    generator = runpy.run_path(str(ROOT / "tests" / "cases" / "make_wide_lines.py"))
    assert (ROOT / "tests" / "cases" / "wide_lines.toml").read_text() == generator["cases"]()
