import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))
import esd_pad_draw as draw  # noqa: E402

CASES = ROOT / "tests" / "cases" / "draw"
PAD = draw.Bound("pad", "esd", "v_pad_pos_v", 6.0, "max")
INDUCTANCE = draw.Bound("inductance", "rf", "l_pri_nh", 2.5, "min")


def written(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# rows

def test_rows_keep_sense_stretch_and_conditions():
    bounds = {bound.name: bound for bound in draw.rows(CASES / "rows.toml")}
    assert bounds["pad"] == draw.Bound("pad", "esd", "v_pad_pos_v", 6.0, "max", True)
    assert bounds["leak"].at == (("temp", 85), ("vdd", 3.3))
    assert bounds["inductance"].sense == "min"


def test_locked_pad_rows_are_all_read():
    names = {bound.name for bound in draw.rows(draw.PAD_CONFIG)}
    assert {"v_pad_pos", "v_pad_neg", "leakage", "c_pad", "supply_current", "ramp_trigger"} <= names


@pytest.mark.parametrize("text,words", [
    ("[[spec]]\nname = 'a'\nfigure = 'esd.x'\n", "exactly one numeric max or min"),
    ("[[spec]]\nname = 'a'\nfigure = 'esd.x'\nmax = 1\nmin = 0\n", "exactly one numeric max or min"),
    ("[[spec]]\nname = 'a'\nfigure = 'x'\nmax = 1\n", "names no bench.figure"),
    ("[[spec]]\nname = 'a'\nfigure = 'esd.x'\nmax = 1\nat = {cload = 1}\n", "can't set"),
    ("[[spec]\nname = 'a'\n", "limits.toml"),
    ("kind = 'analog'\n", r"no \[\[spec\]\] rows"),
])
def test_garbled_rows_fail(tmp_path, text, words):
    with pytest.raises(draw.DrawError, match=words):
        draw.rows(written(tmp_path, text))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(draw.DrawError, match="no such file"):
        draw.rows(tmp_path / "none.toml")


# judging

def test_bounds_just_inside_and_just_past():
    assert PAD.holds(6.0) and not PAD.holds(6.001)
    assert INDUCTANCE.holds(2.5) and not INDUCTANCE.holds(2.499)


def test_moved_most_in_either_order():
    small, large = ("a", "tt", 1.0, 1.1), ("b", "ss", 2.0, 1.0)
    assert draw.moved_most([small, large]) == large
    assert draw.moved_most([large, small]) == large
    with pytest.raises(draw.DrawError):
        draw.moved_most([])


def test_only_a_bound_that_held_on_the_clean_design_counts():
    results = {("clean", "ss", "esd", ()): {"v_pad_pos_v": 5.9}, ("case", "ss", "esd", ()): {"v_pad_pos_v": 6.1},
               ("clean", "ff", "esd", ()): {"v_pad_pos_v": 6.2}, ("case", "ff", "esd", ()): {"v_pad_pos_v": 6.3}}
    assert draw.newly_failed([PAD], results, "case", ("ss", "ff")) == [(PAD, "ss", 6.1)]


def test_missing_figure_fails_the_table():
    results = {("clean", "ss", "esd", ()): {"v_pad_pos_v": 5.9}, ("case", "ss", "esd", ()): {}}
    with pytest.raises(draw.DrawError, match="printed no v_pad_pos_v"):
        draw.newly_failed([PAD], results, "case", ("ss",))
    with pytest.raises(draw.DrawError, match="printed no v_pad_pos_v"):
        draw.pad_table("case", [PAD], results, ("ss",), {"esd": None})


# cases

@pytest.mark.parametrize("name", draw.PAD_CASES)
def test_each_pad_case_changes_the_schematic(tmp_path, name):
    text = draw.case_netlist(CASES / f"{name}.patch", tmp_path)
    assert text.splitlines()[1:] != draw.SCHEMATIC.read_text().splitlines()[1:]


def test_garbled_patch_fails(tmp_path):
    patch = tmp_path / "garbled.patch"
    patch.write_text("--- a/cells/esd_pad.spice\n+++ b/cells/esd_pad.spice\n@@ -1,1 +1,1 @@\n-no such line\n+x\n")
    with pytest.raises(draw.DrawError, match="does not apply"):
        draw.case_netlist(patch, tmp_path / "copy")


def test_hand_sum_of_a_dropped_stack():
    # 6 TopVia1 left with 2 add a third of the per-via value, 3 TopVia2 left with 1 add two thirds
    per_via = draw.stack.via_resistance(0)
    added = draw.hand_via_ohm({"TopVia1": 6, "TopVia2": 3}, {"TopVia1": 2, "TopVia2": 1}, 0)
    assert added == pytest.approx(per_via["TopVia1"].value / 3 + 2 * per_via["TopVia2"].value / 3)
    with pytest.raises(draw.DrawError, match="open"):
        draw.hand_via_ohm({"TopVia2": 3}, {"TopVia2": 0}, 0)
