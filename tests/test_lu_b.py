import runpy
import tomllib

import klayout.db as db
import pytest

from novwind import kit
from novwind.checks import rules
from tests.conftest import ROOT, without_key

CASE_FOLDER = ROOT / "tests" / "cases"
GENERATOR = runpy.run_path(str(CASE_FOLDER / "make_lu_b.py"))
CASES = tomllib.loads((CASE_FOLDER / "lu_b.toml").read_text())["case"]


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_n_plus_areas_against_the_rule(case, tmp_path):
    report = rules.check(GENERATOR["draw"](case, tmp_path / "case.gds"))
    latchup = report.latchup
    assert (latchup.areas, latchup.ties, latchup.offending) == (case["areas"], case["ties"], case["offending"]), report.lines()
    assert report.passed == (not case["offending"]), report.lines()
    if "farthest_at_um" in case:
        assert latchup.worst == tuple(kit.to_nm(value) for value in case["farthest_at_um"])
        assert report.problems[-1].startswith(f"LU.b: {case['offending']} N+ areas outside NWell")
    if "distance_um" in case:
        assert latchup.distance_nm == pytest.approx(case["distance_um"] * 1000, abs=0.1)
    assert not [finding for finding in report.findings if finding.count]


def test_limit_is_the_kit_value():
    assert kit.rule_nm(rules.LATCHUP_RULE) == GENERATOR["LIMIT_NM"]


def test_transformer_has_no_n_plus_area(fst_gds):
    report = rules.check(fst_gds)
    assert report.passed, report.lines()
    assert (report.latchup.areas, report.latchup.offending) == (0, 0)
    assert report.lines()[-2].split()[:6] == ["LU.b", "0", "0", "20", "0", "-"]


def test_latch_up_is_measured_when_the_metal_is_missing(tmp_path):
    case = next(case for case in CASES if case["name"] == "N+ area one step past the limit")
    path = GENERATOR["draw"](case, tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.layer(*kit.layer("Metal1")))
    layout.write(str(path))
    report = rules.check(path)
    assert "no shape on Metal1" in report.problems[0]
    assert report.latchup.offending == 1 and report.problems[1].startswith("LU.b: 1 N+ areas")


def test_rule_missing_from_the_kit_fails(tmp_path, monkeypatch):
    case = next(case for case in CASES if case["name"] == "N+ area at the limit")
    path = GENERATOR["draw"](case, tmp_path / "case.gds")
    without_key(monkeypatch, kit, "_rules", "LU_b")
    report = rules.check(path)
    assert not report.passed and report.latchup is None
    assert report.problems == [f"rule LU.b is not in {kit.RULE_FILE} of {kit.KIT_NAME}"]


def test_garbled_and_missing_layouts_fail(tmp_path, garbled_gds):
    for path in (garbled_gds, tmp_path / "absent.gds"):
        report = rules.check(path)
        assert not report.passed and report.latchup is None


def test_command_line_fails_past_the_limit(tmp_path, capsys):
    case = next(case for case in CASES if case["name"] == "N+ area one step past the limit")
    assert rules.main([str(GENERATOR["draw"](case, tmp_path / "case.gds"))]) == 1
    output = capsys.readouterr().out.strip().splitlines()
    assert output[-2] == ("rules: FAIL: LU.b: 1 N+ areas outside NWell reach beyond 20 um of a substrate tie, "
                          "farthest 20.005 um at (22.005, 0.5) um")
    assert output[-1] == "rules: FAIL (1 problems)"


def test_case_file_equals_its_generator():
    assert (CASE_FOLDER / "lu_b.toml").read_text() == GENERATOR["cases"]()
