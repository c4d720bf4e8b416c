import math

import klayout.db as db
import pytest

from novwind import kit
from novwind.blocks import fst
from novwind.geometry.guard_ring import guard_ring, least_width_nm
from tests.conftest import kit_drc, region

SHAPES = [("ptap", (0, 0, 5, 5), None, "ring"), ("ntap", (0, 0, 80, 30), None, "ring"),
          ("ptap", (0, 0, 80, 30), 2.0, "ring"), ("ntap", (0, 0, 5.005, 4.985), 2.0, "filled"),
          ("ptap", (-1.2, 0.4, 0.2, 2.855), 0.68, "ring"), ("ntap", (0, 0, 1.1, 1.1), 1.0, "ring")]
NAMES = ["small", "long", "wide", "odd", "two_rows", "least_nwell_hole"]


def ring_layout(ring):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ring.cell.name)
    for polygon in ring.cell.polygons:
        points = [db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
        top.shapes(layout.layer(polygon.layer, polygon.datatype)).insert(db.Polygon(points))
    for label in ring.cell.labels:
        x, y = label.origin
        top.shapes(layout.layer(label.layer, label.texttype)).insert(db.Text(label.text, round(x * 1000), round(y * 1000)))
    return layout, top


def contact_loops(ring, contacts):
    # each loop keeps one distance to the outer edge of the Activ
    x0, y0, x1, y1 = ring.outer
    loops = {}
    for box in (polygon.bbox() for polygon in contacts.each()):
        inset = min(box.left - x0, box.bottom - y0, x1 - box.right, y1 - box.top)
        loops.setdefault(inset, []).append(box)
    middle = ((x0 + x1) / 2, (y0 + y1) / 2)
    for boxes in loops.values():
        boxes.sort(key=lambda box: math.atan2(box.center().y - middle[1], box.center().x - middle[0]))
    return [loops[inset] for inset in sorted(loops)]


def gap(first, second):
    across = max(0, first.left - second.right, second.left - first.right)
    up = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(across, up)


@pytest.mark.parametrize("kind,box,width,well", SHAPES[:4], ids=NAMES[:4])
def test_ring_is_kit_drc_clean(kind, box, width, well, tmp_path):
    ring = guard_ring(kind, box, width=width, well=well, name="ring")
    gds = tmp_path / "ring.gds"
    fst.write_gds(ring.cell, gds)
    assert kit_drc(gds, "ring", tmp_path / "drc") == {}


@pytest.mark.parametrize("kind,box,width,well", SHAPES, ids=NAMES)
def test_activ_is_one_closed_loop_under_metal1(kind, box, width, well):
    ring = guard_ring(kind, box, width=width, well=well)
    layout, top = ring_layout(ring)
    activ = region(layout, top, kit.layer("Activ"))
    assert activ.count() == 1 and activ[0].holes() == 1
    assert activ.bbox() == db.Box(*ring.outer)
    assert db.Polygon(list(activ[0].each_point_hole(0))).bbox() == db.Box(*ring.inner)
    assert (activ ^ region(layout, top, kit.layer("Metal1"))).is_empty()


@pytest.mark.parametrize("kind,box,width,well", SHAPES, ids=NAMES)
def test_contacts_are_enclosed_and_evenly_spaced(kind, box, width, well):
    ring = guard_ring(kind, box, width=width, well=well)
    layout, top = ring_layout(ring)
    contacts = region(layout, top, kit.layer("Cont"))
    size, space = kit.rule_nm("Cnt.a"), kit.rule_nm("Cnt.b")
    assert all(polygon.bbox().width() == size and polygon.bbox().height() == size for polygon in contacts.each())
    assert (contacts.sized(kit.rule_nm("Cnt.c")) - region(layout, top, kit.layer("Activ"))).is_empty()

    # rows across the width, at Cnt.b1 in an array of more than Cnt.b1.nr rows
    across = (kit.to_nm(width) if width else least_width_nm()) - 2 * kit.rule_nm("Cnt.c")
    rows = (across + space) // (size + space)
    if rows > kit.rule_um("Cnt.b1.nr"):
        rows = (across + kit.rule_nm("Cnt.b1")) // (size + kit.rule_nm("Cnt.b1"))
    loops = contact_loops(ring, contacts)
    assert len(loops) == rows
    for boxes in loops:
        gaps = [gap(first, second) for first, second in zip(boxes, boxes[1:] + boxes[:1])]
        assert space <= min(gaps) and max(gaps) <= space + 10, f"gaps {min(gaps):.1f} to {max(gaps):.1f} nm"


@pytest.mark.parametrize("kind,well,implant,margin", [("ptap", "ring", "pSD", "pSD.c1"), ("ntap", "ring", "NWell", "NW.e"),
                                                      ("ntap", "filled", "NWell", "NW.e")])
def test_implant_well_extent_and_label(kind, well, implant, margin):
    ring = guard_ring(kind, (0, 0, 5, 3), well=well)
    layout, top = ring_layout(ring)
    grown = region(layout, top, kit.layer(implant))
    assert grown.bbox() == db.Box(*ring.outer).enlarged(kit.rule_nm(margin))
    assert db.Box(*ring.extent) == top.bbox()
    holes = 0 if well == "filled" else 1
    assert grown.count() == 1 and grown[0].holes() == holes
    if kind == "ntap":
        assert (region(layout, top, kit.layer("nSD")) ^ region(layout, top, kit.layer("Activ"))).is_empty()

    assert ring.cell.name == f"{kind}_ring" and ring.net == {"ptap": "VSS", "ntap": "VDD"}[kind]
    [label] = ring.cell.labels
    assert (label.text, (label.layer, label.texttype)) == (ring.net, kit.layer("Metal1", "text"))
    assert ring.label == (round(label.origin[0] * 1000), round(label.origin[1] * 1000)) == (2500, -150)


def test_least_width_is_drawn_and_one_step_under_is_refused():
    least = least_width_nm()
    assert guard_ring("ptap", (0, 0, 5, 5), width=least / 1000).outer == (-least, -least, 5000 + least, 5000 + least)
    with pytest.raises(kit.RuleError, match=r"Cnt\.a \+ 2 x Cnt\.c"):
        guard_ring("ptap", (0, 0, 5, 5), width=(least - kit.GRID_NM) / 1000)


@pytest.mark.parametrize("kind,box,well,words", [
    ("ptap", (0, 0, 5.002, 5), "ring", "grid"),
    ("ntap", (5, 0, 0, 5), "ring", "empty"),
    ("ptap", (0, 0, 0.37, 0.8), "ring", r"pSD\.l"),
    ("ptap", (0, 0, 0.365, 2), "ring", r"pSD\.b"),
    ("ntap", (0, 0, 1.095, 2), "ring", r"NW\.b"),
    ("ntap", (0, 0, 0.205, 2), "filled", r"Act\.b"),
])
def test_bad_openings_are_refused_naming_the_rule(kind, box, well, words):
    with pytest.raises(kit.RuleError, match=words):
        guard_ring(kind, box, well=well)


def test_unknown_kind_and_well_are_refused():
    with pytest.raises(ValueError, match="ptap, ntap"):
        guard_ring("nwell", (0, 0, 5, 5))
    with pytest.raises(ValueError, match="ntap rings only"):
        guard_ring("ptap", (0, 0, 5, 5), well="filled")
    with pytest.raises(ValueError, match="ring, filled"):
        guard_ring("ntap", (0, 0, 5, 5), well="open")
