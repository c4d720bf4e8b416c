import runpy
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from novwind import kit
from novwind.checks import guard_ring
from tests.conftest import ROOT

CASE_FOLDER = ROOT / "tests" / "cases"
GENERATOR = runpy.run_path(str(CASE_FOLDER / "make_guard_rings.py"))
CASES = tomllib.loads((CASE_FOLDER / "guard_rings.toml").read_text())["case"]


def named(name):
    return next(case for case in CASES if case["name"] == name)


def with_label(path, name, x_um, y_um):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*kit.layer("Metal1", "text"))).insert(db.DText(name, db.DTrans(db.DVector(x_um, y_um))))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_ring_case(case, tmp_path):
    report = guard_ring.check(GENERATOR["draw"](case, tmp_path / "ring.gds"))
    assert report.passed == (not case["message"]), report.lines()
    assert len(report.problems) == case["problems"], report.lines()
    if case["message"]:
        assert case["message"] in report.problems[0]
    if "shown_kind" in case:
        x, y = GENERATOR["label_point"]()
        assert [(ring.name, ring.kind) for ring in report.rings] == [(case["label"], case["shown_kind"])]
        assert report.rings[0].position == pytest.approx((x / 1000, y / 1000))
    else:
        assert report.rings == []


def test_open_ring_is_named_by_its_label_and_place(tmp_path):
    report = guard_ring.check(GENERATOR["draw"](named("ptap ring cut across every layer"), tmp_path / "cut.gds"))
    assert report.problems == ["ring VSS at (19.75, 33) um is open"]


def test_rings_are_listed_by_place_in_either_drawing_order(tmp_path):
    closed, cut = named("closed ptap ring"), named("ntap ring cut across every layer")
    low, high = (0, 0), (0, 20000)
    listings = []
    for placed in ([(closed, high), (cut, low)], [(cut, low), (closed, high)]):
        report = guard_ring.check(GENERATOR["draw_rings"](placed, tmp_path / "two.gds"))
        listings.append(([(ring.name, ring.kind, ring.activ) for ring in report.rings], report.problems))
    assert listings[0] == listings[1]
    assert listings[0] == ([("VDD", "ntap", "open"), ("VSS", "ptap", "closed")], ["ring VDD at (-0.25, 3) um is open"])


def test_two_names_on_one_ring_fail(tmp_path):
    path = with_label(GENERATOR["draw"](named("closed ptap ring"), tmp_path / "ring.gds"), "VDD", 25, 29.75)
    report = guard_ring.check(path)
    assert [(ring.name, ring.position) for ring in report.rings] == [("VDD, VSS", (25, 29.75))]
    assert report.problems == ["ring at (25, 29.75) um carries the labels VDD, VSS"]


def test_label_off_its_metal_fails(tmp_path):
    path = with_label(GENERATOR["draw"](named("Metal1 narrower than the contacts"), tmp_path / "ring.gds"), "VDD", 19.55, 33)
    report = guard_ring.check(path)
    assert report.problems[0] == "label VDD at (19.55, 33) um touches no Metal1"
    assert [ring.name for ring in report.rings] == ["VDD"]


def test_label_off_tap_activ_fails(tmp_path):
    report = guard_ring.check(GENERATOR["draw"](named("label inside the ring, off its Activ"), tmp_path / "inside.gds"))
    assert (report.rings, report.problems) == ([], ["label VSS at (25, 33) um lies on no tap Activ"])

    path = with_label(GENERATOR["draw"](named("closed ptap ring"), tmp_path / "stray.gds"), "VDD", 5, 5)
    report = guard_ring.check(path)
    assert [ring.name for ring in report.rings] == ["VSS"]
    assert report.problems == ["label VDD at (5, 5) um lies on no tap Activ"]
    assert report.lines()[-1] == "guard_ring: FAIL (1 problems)"


def test_label_on_activ_that_is_no_tap_fails(tmp_path):
    path = with_label(GENERATOR["draw"](named("closed ptap ring"), tmp_path / "island.gds"), "OUT", 5, 5)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cells()[0].shapes(layout.layer(*kit.layer("Activ"))).insert(db.DBox(4, 4, 6, 6))
    layout.write(str(path))
    report = guard_ring.check(path)
    assert [(ring.name, ring.kind) for ring in report.rings] == [("OUT", "n+ outside NWell"), ("VSS", "ptap")]
    assert report.problems[0] == "label OUT at (5, 5) um touches no Metal1"
    assert "ring OUT at (5, 5) um is n+ outside NWell, neither a ptap" in report.problems[1]


def test_half_nanometre_database_unit_gives_the_same_table(tmp_path):
    for name in ("closed ptap ring", "contact gap one step wider than a pitch", "contact gap of one pitch"):
        path = GENERATOR["draw"](named(name), tmp_path / "ring.gds")
        expected = guard_ring.check(path).lines()
        layout = db.Layout()
        layout.read(str(path))
        layout.transform(db.ICplxTrans(2.0))
        layout.dbu = 0.0005
        layout.write(str(tmp_path / "fine.gds"))
        assert guard_ring.check(tmp_path / "fine.gds").lines() == expected


def test_missing_garbled_and_wrong_kit_fail(tmp_path, garbled_gds):
    report = guard_ring.check(tmp_path / "absent.gds")
    assert not report.passed and "no layout" in report.problems[0]
    report = guard_ring.check(garbled_gds)
    assert not report.passed and "cannot read" in report.problems[0]
    path = GENERATOR["draw"](named("closed ptap ring"), tmp_path / "ring.gds")
    report = guard_ring.check(path, kit_name="nokit")
    assert not report.passed and "nokit" in report.problems[0]


def test_command_line_exit_codes(tmp_path, capsys):
    passing = GENERATOR["draw"](named("closed ntap ring"), tmp_path / "closed.gds")
    assert guard_ring.main([str(passing)]) == 0
    output = capsys.readouterr().out.strip().splitlines()
    assert output[-1] == "guard_ring: PASS"
    assert output[1].split()[:3] == ["VDD", "(19.75,", "33)"]

    failing = GENERATOR["draw"](named("contact gap one step wider than a pitch"), tmp_path / "gap.gds")
    assert guard_ring.main([str(failing)]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1] == "guard_ring: FAIL (1 problems)"
    result = subprocess.run([sys.executable, "-m", "novwind.checks.guard_ring", str(failing)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout.strip().endswith("guard_ring: FAIL (1 problems)")
    assert guard_ring.main([str(tmp_path / "absent.gds")]) == 1


def test_case_file_equals_its_generator():
    assert (CASE_FOLDER / "guard_rings.toml").read_text() == GENERATOR["cases"]()
