import klayout.db as db
import pytest

from novwind import kit
from novwind.blocks import fst
from novwind.geometry.via_stack import via_stack
from tests.conftest import region


def stack_layout(bottom, top, box):
    cell = via_stack(bottom, top, box, name="stack")
    layout = db.Layout()
    layout.dbu = 0.001
    target = layout.create_cell("stack")
    for polygon in cell.polygons:
        points = [db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
        target.shapes(layout.layer(polygon.layer, polygon.datatype)).insert(db.Polygon(points))
    return layout, target


def enclosure_met(layout, cell, metal, via, enclosure):
    cuts = region(layout, cell, kit.layer(via))
    metal_region = region(layout, cell, kit.layer(metal))
    return (cuts.sized(enclosure) - metal_region).is_empty() and not cuts.is_empty()


@pytest.mark.parametrize("bottom,box", [("Metal3", (0, 0, 2.0, 5.82)), ("Metal5", (0, 0, 2.0, 5.82)),
                                        ("TopMetal1", (0, 0, 4.99, 4.99)), ("Metal3", (0, 0, 6.0, 6.0))])
def test_every_via_layer_is_filled_and_enclosed(bottom, box):
    layout, cell = stack_layout(bottom, "TopMetal2", box)
    metals = kit.metals_between(bottom, "TopMetal2")
    for lower, upper in zip(metals, metals[1:]):
        via = kit.via_between(lower)
        rules = kit.via_rules(via)
        cuts = region(layout, cell, kit.layer(via))
        size = kit.rule_nm(rules["size"])
        assert cuts.count() >= 1
        assert all(polygon.bbox().width() == size and polygon.bbox().height() == size for polygon in cuts.each())
        assert enclosure_met(layout, cell, lower, via, kit.rule_nm(rules["below"]))
        assert enclosure_met(layout, cell, upper, via, kit.rule_nm(rules["above"]))
        assert cuts.space_check(kit.rule_nm(rules["space"])).is_empty()


def test_topvia2_count_in_a_track_wide_pad():
    layout, cell = stack_layout("TopMetal1", "TopMetal2", (0, 0, 4.99, 4.99))
    assert region(layout, cell, kit.layer("TopVia2")).count() == 4


def test_box_too_narrow_for_one_via_is_refused():
    with pytest.raises(kit.RuleError, match="V1.a"):
        via_stack("Metal1", "Metal2", (0, 0, 0.25, 1.0))


def test_box_under_metal_width_is_refused():
    with pytest.raises(kit.RuleError, match="TM1.a"):
        via_stack("TopMetal1", "TopMetal2", (0, 0, 1.6, 5.0))


def test_off_grid_and_reversed_stacks_are_refused():
    with pytest.raises(kit.RuleError, match="grid"):
        via_stack("Metal3", "TopMetal2", (0, 0, 2.001, 5.0))
    with pytest.raises(kit.RuleError, match="not below"):
        via_stack("TopMetal2", "Metal3", (0, 0, 2.0, 5.0))


def test_via_stacks_sit_on_axis_aligned_sides_only(fst_gds, design):
    from tests.conftest import read_layout
    layout, top = read_layout(fst_gds)
    tangent = 0.41421356
    # the port pads sit in the corners of the box, outside the outermost track's diagonals
    outermost = fst.frame(design).tracks[0]
    found = 0
    for via in kit.VIAS:
        for polygon in region(layout, top, kit.layer(via)).each():
            box = polygon.bbox()
            if abs(box.center().x) + abs(box.center().y) > outermost.outer_diagonal:
                continue
            for x, y in ((box.left, box.bottom), (box.right, box.top), (box.left, box.top), (box.right, box.bottom)):
                small, large = sorted((abs(x), abs(y)))
                assert small <= tangent * large, f"{via} at ({x}, {y}) nm lies off an axis-aligned side"
            found += 1
    assert found > 0
