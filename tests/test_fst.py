import dataclasses

import klayout.db as db
import pytest

from novwind import kit
from novwind.blocks import fst
from novwind.checks import connectivity, rules
from tests.conftest import kit_drc, read_layout, region


def test_box_stays_within_180_um(fst_gds):
    layout, top = read_layout(fst_gds)
    box = top.dbbox()
    assert box.width() <= 180 and box.height() <= 180


def test_coil_two_is_coil_one_turned_half_a_turn(fst_gds):
    layout, top = read_layout(fst_gds)
    turn = db.Trans(db.Trans.R180)
    for index in layout.layer_indexes():
        shapes = region(layout, top, (layout.get_info(index).layer, layout.get_info(index).datatype))
        assert (shapes ^ shapes.transformed(turn)).is_empty(), layout.get_info(index).to_s()


def test_ports_are_labelled_on_topmetal2(fst_gds):
    layout, top = read_layout(fst_gds)
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*kit.layer("TopMetal2", "text"))))
    assert sorted(text.string for text in texts.each()) == ["P1", "P2", "P3", "P4"]


def test_each_coil_carries_the_metal_resistor_marker(fst_gds):
    layout, top = read_layout(fst_gds)
    markers = region(layout, top, kit.layer("TopMetal2", "res"))
    metal = region(layout, top, kit.layer("TopMetal2"))
    assert markers.count() == 2
    assert (markers - metal).is_empty()


@pytest.mark.parametrize("turns,inner", [(2, 60.0), (4, 100.0)])
@pytest.mark.parametrize("lower", ["Metal3", "Metal5"])
def test_transformer_nets_at_two_and_four_turns(design, tmp_path, turns, inner, lower):
    parameters = dataclasses.replace(design, turns=turns, inner_diameter_um=inner, lower_metal=lower)
    path = tmp_path / "fst.gds"
    fst.write_gds(fst.build(parameters), path)
    report = connectivity.check(path)
    assert report.passed, report.lines()


@pytest.mark.parametrize("count", [2, 4])
def test_crossing_cell_alone_is_drc_clean_and_connected(design, tmp_path, count):
    path = tmp_path / "crossing.gds"
    cell = fst.crossing_test(design, count)
    fst.write_gds(cell, path)
    expected = []
    for index in range(count):
        expected += [(f"A{index}_S", f"A{index}_N"), (f"B{index}_S", f"B{index}_N")]
    report = connectivity.check(path, tuple(expected))
    assert report.passed, report.lines()
    assert kit_drc(path, cell.name, tmp_path / "drc") == {}


def test_drawn_topmetal2_keeps_the_wide_line_space(fst_gds):
    layout, top = read_layout(fst_gds)
    assert rules.topmetal2_wide_space(layout, top).is_empty()


def test_wide_tracks_with_wide_space_pass_the_own_measurement(design, tmp_path):
    parameters = dataclasses.replace(design, width_um=5.01, space_um=5.0, inner_diameter_um=130.0)
    path = tmp_path / "wide.gds"
    fst.write_gds(fst.build(parameters), path)
    layout, top = read_layout(path)
    tm2 = region(layout, top, kit.layer("TopMetal2"))
    assert not tm2.sized(-2500).is_empty()
    assert rules.topmetal2_wide_space(layout, top).is_empty()


def wide_pair(width, space, run):
    pair = db.Region()
    pair.insert(db.Box(0, 0, width, run))
    pair.insert(db.Box(width + space, 0, width + space + 2000, run))
    return rules.wide_line_space(pair, kit.rule_nm("TM2.bR_w"), kit.rule_nm("TM2.bR"), kit.rule_nm("TM2.bR_cr")).count()


def test_wide_line_measurement_just_inside_and_just_past_the_rule():
    assert wide_pair(5005, 4995, 60000) == 1
    assert wide_pair(5005, 5000, 60000) == 0
    assert wide_pair(5000, 3000, 60000) == 0
    assert wide_pair(5005, 4995, 50000) == 0
    assert wide_pair(5005, 4995, 50005) == 1


@pytest.mark.parametrize("change,rule", [
    (dict(width_um=5.0, space_um=3.0), "TM2.bR"),
    (dict(width_um=1.99, space_um=6.01), "TM2.a"),
    (dict(space_um=1.99), "TM2.b"),
    (dict(space_um=3.0), "pitch"),
    (dict(inner_diameter_um=50.0), "too small for the steps"),
    (dict(lower_metal="TopMetal1"), "crossings need"),
    (dict(underpass_metal="Metal4"), "must lie between"),
    (dict(turns=0), "turns"),
    (dict(width_um=4.995), "multiple of 10 nm"),
    (dict(inner_diameter_um=100.001), "grid"),
])
def test_bad_parameters_are_refused_with_the_rule_named(design, change, rule):
    with pytest.raises(kit.RuleError, match=rule):
        fst.build(dataclasses.replace(design, **change))


def test_unknown_design_key_is_refused(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[fst]\nturns = 4\nwidth = 5.0\n")
    with pytest.raises(kit.RuleError, match="unknown fst parameter"):
        fst.FstParameters.from_toml(path)


@pytest.mark.parametrize("turns, inner, lower", [(3, 70.0, "Metal5"), (5, 110.0, "Metal4"), (6, 130.0, "Metal3")])
def test_drawn_variants_are_drc_clean(design, tmp_path, turns, inner, lower):
    import dataclasses

    from tests.conftest import kit_drc

    parameters = dataclasses.replace(design, turns=turns, inner_diameter_um=inner, lower_metal=lower)
    path = tmp_path / "fst.gds"
    fst.write_gds(fst.build(parameters), path)
    assert kit_drc(path, "fst", tmp_path / "drc") == {}


def test_ports_sit_inside_the_octagons_square(fst_gds, design):
    from tests.conftest import read_layout

    layout, top = read_layout(fst_gds)
    box = top.bbox()
    outer = fst.frame(design).tracks[0].outer
    assert (box.bottom, box.top) == (-outer, outer)
    assert box.right - outer <= 1000
