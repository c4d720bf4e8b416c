
import klayout.db as db
import pytest

from novwind.checks import symmetry
from novwind.layout import coils
from tests.conftest import VARIANTS
from tests.layout_edits import assert_case_fails, cases


def test_built_transformer_is_symmetrical(fst_gds):
    report = symmetry.check(fst_gds)
    assert report.passed, report.lines()
    rows = {(layer, quantity): (first, second) for layer, quantity, first, second, _ in report.rows}
    assert rows[("TopVia2", "vias")] == (32, 32)
    assert rows[("TopVia1", "vias")] == (48, 48)
    assert set(layer for layer, _ in rows) == {"Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"}
    for first, second in rows.values():
        assert first == pytest.approx(second, abs=symmetry.LENGTH_TOLERANCE_UM) and first > 0


@pytest.mark.parametrize("case", cases("symmetry"), ids=lambda case: case["name"])
def test_edited_copy_fails_naming_the_layer(fst_gds, tmp_path, case):
    assert_case_fails(symmetry.check, fst_gds, tmp_path, case)


def _coil(name, points, vias=None):
    first, second = name.split("-")
    return coils.Coil(first, second, {}, vias or {}, [("TopMetal2", x, y) for x, y in points])


def _recovery(length_one, length_two, vias_one=None, vias_two=None):
    one = _coil("P1-P3", [(0.0, 10.0), (-length_one, 10.0)], vias_one)
    two = _coil("P2-P4", [(0.0, -10.0), (length_two, -10.0)], vias_two)
    labels = {"P1": ("TopMetal2", (0.0, 10.0)), "P3": ("TopMetal2", (-5.0, 10.0)),
              "P2": ("TopMetal2", (0.0, -10.0)), "P4": ("TopMetal2", (5.0, -10.0))}
    return coils.Recovery(db.Box(-20000, -20000, 20000, 20000), [one, two], labels)


def _with_metal(recovery):
    for coil in recovery.coils:
        coil.polygons["TopMetal2"] = db.Region()
    return recovery


@pytest.mark.parametrize("one,two", [(10.0, 10.006), (10.006, 10.0)])
def test_length_just_past_the_tolerance_fails_in_both_orders(one, two):
    report = symmetry.compare(_with_metal(_recovery(one, two)))
    assert [problem.split(" (")[0] for problem in report.problems] == \
        [f"TopMetal2: centreline length differs by {two - one:+.3f} um"]


@pytest.mark.parametrize("one,two", [(10.0, 10.004), (10.004, 10.0)])
def test_length_just_inside_the_tolerance_passes(one, two):
    assert symmetry.compare(_with_metal(_recovery(one, two))).passed


@pytest.mark.parametrize("one,two", [(3, 4), (4, 3)])
def test_unequal_via_counts_fail_in_both_orders(one, two):
    recovery = _with_metal(_recovery(5.0, 5.0, {"TopVia2": one}, {"TopVia2": two}))
    for coil in recovery.coils:
        coil.polygons["TopVia2"] = db.Region()
    report = symmetry.compare(recovery)
    assert report.problems == [f"TopVia2: via count differs (coil P1-P3 {one}, coil P2-P4 {two})"]


def test_missing_and_garbled_layouts_fail(tmp_path, garbled_gds):
    assert "cannot read" in symmetry.check(garbled_gds).problems[0]
    assert "no layout" in symmetry.check(tmp_path / "absent.gds").problems[0]


def test_command_line_prints_the_table_and_exit_codes(fst_gds, tmp_path, capsys):
    assert symmetry.main([str(fst_gds)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[0].split() == ["layer", "quantity", "P1-P3", "P2-P4", "difference", "xor", "um2"]
    assert output[-1] == "symmetry: PASS"
    assert symmetry.main([str(tmp_path / "absent.gds")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "symmetry: FAIL (1 problems)"


@pytest.mark.parametrize("turns,inner,lower", VARIANTS)
def test_other_turn_counts_and_lower_metals_are_symmetrical(fst_variant, turns, inner, lower):
    path = fst_variant(turns, inner, lower)
    report = symmetry.check(path)
    assert report.passed, report.lines()
    assert {layer for layer, *_ in report.rows} >= {lower, "TopMetal1", "TopMetal2"}
