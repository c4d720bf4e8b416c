import subprocess
from collections import Counter

import klayout.db as db
import pytest

from novwind import kit
from novwind.blocks import cal_mux, esd_pad
from novwind.checks import kit_lvs
from tests import draw_edits
from tests.conftest import ROOT, kit_drc

CASES = draw_edits.load()
BLOCKS = {"esd_pad": esd_pad, "cal_mux": cal_mux}
STRIP = [213.55, 9.7, 213.95, 12.1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    paths = {}
    for name, block in BLOCKS.items():
        paths[name] = folder / f"{name}.gds"
        block.write_gds(block.build(block.read(ROOT / "designs" / f"{name}.toml")).cell, paths[name])
    return paths


@pytest.fixture(scope="module")
def edited(tmp_path_factory, built):
    folder = tmp_path_factory.mktemp("edited")
    return {name: draw_edits.apply(name, built[case["block"]], folder / f"{name}.gds") for name, case in CASES.items()}


def shape_counts(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(-1, True)
    counts = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        counts[(info.layer, info.datatype)] = top.shapes(index).size()
    return counts


def written(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def one_edit(layer, window, count, block="esd_pad"):
    return (f"[[case]]\nname = 'probe'\nblock = '{block}'\nremoved = {{ {layer} = {count} }}\n"
            f"edits = [{{ kind = 'remove_shapes', layer = '{layer}', window = {window}, count = {count} }}]\n")


# cases on the fresh build

def test_both_findings_are_cases():
    assert set(CASES) == {"contact_drop", "gate_via_cut"}


@pytest.mark.parametrize("name", sorted(CASES))
def test_each_case_removes_exactly_its_counts(built, edited, name):
    case = CASES[name]
    before, after = shape_counts(built[case["block"]]), shape_counts(edited[name])
    expected = Counter({kit.layer(layer): count for layer, count in case["removed"].items()})
    assert before - after == expected
    assert after - before == Counter()


def test_contact_drop_takes_7_of_29_contacts_from_each_strip(built, edited):
    def column(path):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        top.flatten(-1, True)
        strip = db.Box(*(round(value * 1000) for value in (STRIP[0], 2.1, STRIP[2], 12.1)))
        shapes = top.shapes(layout.layer(*kit.layer("Cont")))
        return sum(1 for shape in shapes.each() if shape.bbox().inside(strip))
    assert (column(built["esd_pad"]), column(edited["contact_drop"])) == (29, 22)


# refusals

@pytest.mark.parametrize("count,found", [(6, 7), (8, 7)])
def test_a_count_one_off_is_refused_either_way(built, tmp_path, count, found):
    cases = written(tmp_path, one_edit("Cont", STRIP, count))
    with pytest.raises(draw_edits.EditError, match=f"{found} Cont shapes lie in .* the case says {count}"):
        draw_edits.apply("probe", built["esd_pad"], tmp_path / "out.gds", cases=cases)
    assert not (tmp_path / "out.gds").exists()


def test_an_edit_that_finds_no_shape_fails(built, tmp_path):
    cases = written(tmp_path, one_edit("Cont", [-50.0, -50.0, -49.0, -49.0], 1))
    with pytest.raises(draw_edits.EditError, match="0 Cont shapes lie in"):
        draw_edits.apply("probe", built["esd_pad"], tmp_path / "out.gds", cases=cases)
    assert not (tmp_path / "out.gds").exists()


def test_a_shape_left_under_the_removed_one_is_refused(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cal_mux")
    metal = top.shapes(layout.layer(*kit.layer("Metal3")))
    metal.insert(db.Box(0, 0, 1000, 1000))
    metal.insert(db.Box(-2000, -2000, 3000, 3000))
    gds = tmp_path / "doubled.gds"
    layout.write(str(gds))
    cases = written(tmp_path, one_edit("Metal3", [-0.1, -0.1, 1.1, 1.1], 1, block="cal_mux"))
    with pytest.raises(draw_edits.EditError, match="Metal3 still covers"):
        draw_edits.apply("probe", gds, tmp_path / "out.gds", cases=cases)


def test_a_case_for_another_block_is_refused(built, tmp_path):
    with pytest.raises(draw_edits.EditError, match="edits esd_pad, but cal_mux.gds has the top cells cal_mux"):
        draw_edits.apply("contact_drop", built["cal_mux"], tmp_path / "out.gds")


def test_missing_and_garbled_inputs_fail(built, tmp_path, garbled_gds):
    with pytest.raises(draw_edits.EditError, match="no case 'nokit'"):
        draw_edits.apply("nokit", built["cal_mux"], tmp_path / "out.gds")
    with pytest.raises(draw_edits.EditError, match="can't read the case file"):
        draw_edits.apply("gate_via_cut", built["cal_mux"], tmp_path / "out.gds", cases=tmp_path / "none.toml")
    with pytest.raises(draw_edits.EditError, match="can't read the layout"):
        draw_edits.apply("gate_via_cut", tmp_path / "none.gds", tmp_path / "out.gds")
    with pytest.raises(draw_edits.EditError, match="can't read the layout"):
        draw_edits.apply("gate_via_cut", garbled_gds, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


GOOD = one_edit("Cont", STRIP, 7)


@pytest.mark.parametrize("text,words", [
    (GOOD.replace("[[case]]", "[[case]"), "garbled"),
    ("title = 'draw'\n", r"no \[\[case\]\] tables"),
    (GOOD + GOOD, "given twice"),
    (GOOD.replace("name = 'probe'\n", ""), "needs a name"),
    (GOOD.replace("block = 'esd_pad'\n", ""), "names no block"),
    (GOOD.replace("edits = [", "edits = []\nold = ["), "has no edits"),
    (GOOD.replace("'remove_shapes'", "'move_shape'"), "unknown edit 'move_shape'"),
    (GOOD.replace("layer = 'Cont'", "layer = 'nokit'"), "nokit.drawing is not in the layer files"),
    (GOOD.replace("window = [213.55, 9.7, 213.95, 12.1]", "window = [213.95, 9.7, 213.55, 12.1]"), "x0 < x1"),
    (GOOD.replace("window = [213.55, 9.7, 213.95, 12.1]", "window = [213.55, 9.7, 213.95]"), "the window must be"),
    (GOOD.replace("count = 7 }]", "count = 0 }]"), "count must be a whole number"),
    (GOOD.replace("count = 7 }]", "count = true }]"), "count must be a whole number"),
    (GOOD.replace("{ Cont = 7 }", "{ Cont = 8 }"), "its edits remove"),
    (GOOD.replace("{ Cont = 7 }", "{ Cont = 7, Via1 = 7 }"), "its edits remove"),
    (GOOD.replace("removed = { Cont = 7 }\n", ""), "no removed counts"),
])
def test_garbled_case_file_fails(built, tmp_path, text, words):
    with pytest.raises(draw_edits.EditError, match=words):
        draw_edits.apply("probe", built["esd_pad"], tmp_path / "out.gds", cases=written(tmp_path, text))
    assert not (tmp_path / "out.gds").exists()


# what the checks see

def test_gate_via_cut_fails_kit_drc_and_lvs(edited, tmp_path):
    assert kit_drc(edited["gate_via_cut"], "cal_mux", tmp_path / "drc") == {"M3.c1": 1, "V3.c1": 1}
    verdict = kit_lvs.run(edited["gate_via_cut"], ROOT / "cells" / "cal_mux.cdl", tmp_path / "lvs", top="cal_mux")
    assert not verdict.passed
    assert verdict.message == "netlists don't match"


def test_flattened_mux_without_the_cut_passes_kit_drc_and_lvs(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built["cal_mux"]))
    layout.top_cell().flatten(-1, True)
    flat = tmp_path / "cal_mux.gds"
    layout.write(str(flat))
    assert kit_drc(flat, "cal_mux", tmp_path / "drc") == {}
    verdict = kit_lvs.run(flat, ROOT / "cells" / "cal_mux.cdl", tmp_path / "lvs", top="cal_mux")
    assert verdict.passed, verdict.line()


def test_contact_drop_passes_kit_drc_and_lvs(edited, tmp_path):
    # the finding: neither of the kit's decks sees 21 contacts and 7 Via1 gone
    assert kit_drc(edited["contact_drop"], "esd_pad", tmp_path / "drc") == {}
    verdict = kit_lvs.run(edited["contact_drop"], ROOT / "cells" / "esd_pad.cdl", tmp_path / "lvs", top="esd_pad")
    assert verdict.passed, verdict.line()


@pytest.mark.parametrize("check", ["guard_ring", "rules"])
def test_contact_drop_passes_the_guard_ring_and_rule_checks(edited, check):
    result = subprocess.run(["python3", "-m", f"novwind.checks.{check}", str(edited["contact_drop"])], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().splitlines()[-1] == f"{check}: PASS"
