import re

import klayout.db as db
import pytest

from novwind import kit
from novwind.views import lef

PORTS = ["A", "B", "C", "VSS"]


def draw(path, extra=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lef_case")

    def box(name, left, bottom, right, top_edge, purpose="drawing"):
        top.shapes(layout.layer(*kit.layer(name, purpose))).insert(db.DBox(left, bottom, right, top_edge))

    def label(name, text, x, y):
        top.shapes(layout.layer(*kit.layer(name, "text"))).insert(db.DText(text, x, y))

    # A on Metal2, down to a Metal1 stub through Via1
    box("Metal2", 0, 0, 10, 2)
    box("Via1", 8.5, 0.5, 8.69, 0.69)
    box("Metal1", 8, 0, 12, 2)
    label("Metal2", "A", 1, 1)

    # B and C on one Metal3 strip, split by a resistor marker
    box("Metal3", 0, 5, 12, 7)
    box("Metal3", 4, 5, 6, 7, "res")
    label("Metal3", "B", 2, 6)
    label("Metal3", "C", 9, 6)

    # inner nets, one of them labelled
    box("Metal1", 20, 0, 22, 10)
    box("Metal2", 15, 5, 18, 6)
    label("Metal2", "inner", 16, 5.5)

    # VSS ring around everything
    ring = db.DPolygon(db.DBox(-2, -2, 30, 12))
    ring.insert_hole(db.DBox(-1, -1, 29, 11))
    top.shapes(layout.layer(*kit.layer("Metal1"))).insert(ring)
    label("Metal1", "VSS", -1.5, 5)

    if extra:
        extra(box, label)
    layout.write(str(path))
    return path


@pytest.fixture
def case(tmp_path):
    return draw(tmp_path / "case.gds")


def parse(text):
    """{PIN name or 'OBS': {layer: [numbers of each RECT or POLYGON]}}."""
    found, owner, layer = {}, None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER" and owner:
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON") and owner:
            found.setdefault(owner, {}).setdefault(layer, []).append([float(word) for word in words[1:]])
        elif words[0] == "END" and len(words) == 1 and owner == "OBS":
            owner = None
    return found


def region(shapes):
    result = db.Region()
    for numbers in shapes:
        points = [db.Point(round(x * 1000), round(y * 1000)) for x, y in zip(numbers[::2], numbers[1::2])]
        result.insert(db.Box(*points) if len(points) == 2 else db.Polygon(points))
    result.merge()
    return result


def same(one, other):
    return (one ^ other).is_empty()


def test_size_and_origin_are_the_bounding_box(case):
    text = lef.write(case, PORTS)
    layout = db.Layout()
    layout.read(str(case))
    box = layout.top_cells()[0].dbbox()
    assert (box.left, box.bottom, box.width(), box.height()) == (-2, -2, 32, 14)
    assert "  ORIGIN 2.000 2.000 ;" in text
    assert "  SIZE 32.000 BY 14.000 ;" in text
    assert re.search(r"MACRO lef_case\n  CLASS BLOCK ;\n  FOREIGN lef_case ;", text)
    assert "MACRO other" in lef.write(case, PORTS, "other")


def test_pin_of_a_by_hand(case):
    # A is labelled at (1, 1) on the Metal2 bar from (0, 0) to (10, 2), which drops to Metal1 at x = 8 to 12
    pins = parse(lef.write(case, PORTS))
    assert pins["A"] == {"Metal1": [[8, 0, 12, 2]], "Metal2": [[0, 0, 10, 2]]}
    left, bottom, right, top = pins["A"]["Metal2"][0]
    assert left <= 1 <= right and bottom <= 1 <= top


def test_every_label_lies_in_its_own_pin(case):
    pins = parse(lef.write(case, PORTS))
    layout = db.Layout()
    layout.read(str(case))
    top = layout.top_cells()[0]
    checked = 0
    for metal in kit.METALS:
        for shape in top.shapes(layout.layer(*kit.layer(metal, "text"))).each():
            name = shape.text.string
            if name in PORTS:
                point = db.Point(shape.text.x, shape.text.y)
                assert region(pins[name][metal]).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1
                checked += 1
    assert checked == len(PORTS)


def test_resistor_marker_splits_b_from_c(case):
    pins = parse(lef.write(case, PORTS))
    assert pins["B"] == {"Metal3": [[0, 5, 4, 7]]}
    assert pins["C"] == {"Metal3": [[6, 5, 12, 7]]}


def test_obstructions_hold_the_other_metal(case):
    found = parse(lef.write(case, PORTS))
    assert same(region(found["OBS"]["Metal1"]), db.Region(db.Box(20000, 0, 22000, 10000)))
    assert same(region(found["OBS"]["Metal2"]), db.Region(db.Box(15000, 5000, 18000, 6000)))
    assert same(region(found["OBS"]["Metal3"]), db.Region(db.Box(4000, 5000, 6000, 7000)))
    assert set(found["OBS"]) == {"Metal1", "Metal2", "Metal3"}


def test_ring_is_written_without_holes(case):
    text = lef.write(case, PORTS)
    assert re.search(r"PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;", text)
    assert re.search(r"PIN A\n    DIRECTION INOUT ;\n    USE SIGNAL ;", text)
    ring = db.Region(db.Box(-2000, -2000, 30000, 12000)) - db.Region(db.Box(-1000, -1000, 29000, 11000))
    assert same(region(parse(text)["VSS"]["Metal1"]), ring)
    assert "POLYGON" not in text.split("PIN VSS")[1].split("END VSS")[0]


def test_missing_port_fails(case):
    with pytest.raises(lef.LefError, match="port D has no label"):
        lef.write(case, PORTS + ["D"])


def test_label_on_no_metal_fails(tmp_path):
    path = draw(tmp_path / "stray.gds", lambda box, label: label("Metal4", "D", 5, 5))
    with pytest.raises(lef.LefError, match="label D at \\(5, 5\\) um touches no Metal4"):
        lef.write(path, PORTS)


def test_two_ports_on_one_net_fail(tmp_path):
    path = draw(tmp_path / "twice.gds", lambda box, label: label("Metal1", "E", 10, 1))
    with pytest.raises(lef.LefError, match="ports A and E lie on one net"):
        lef.write(path, ["A", "E"])


def test_port_labelled_on_two_nets_fails(tmp_path):
    path = draw(tmp_path / "open.gds", lambda box, label: label("Metal1", "A", 21, 5))
    with pytest.raises(lef.LefError, match="port A is labelled on 2 nets"):
        lef.write(path, PORTS)


def test_missing_and_garbled_gds_fail(tmp_path, garbled_gds, capsys):
    assert lef.main([str(tmp_path / "none.gds"), str(tmp_path / "none.lef"), "--ports", "A"]) == 2
    assert "no layout at" in capsys.readouterr().err
    assert lef.main([str(garbled_gds), str(tmp_path / "garbled.lef"), "--ports", "A"]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "none.lef").exists() and not (tmp_path / "garbled.lef").exists()


def test_two_runs_are_identical(case, tmp_path):
    output = tmp_path / "views" / "case.lef"
    assert lef.main([str(case), str(output), "--ports", " ".join(PORTS)]) == 0
    assert output.read_text() == lef.write(case, PORTS)


def test_transformer_leads_are_their_own_pins(fst_gds):
    pins = parse(lef.write(fst_gds, ["P1", "P2", "P3", "P4"]))
    layout = db.Layout()
    layout.read(str(fst_gds))
    top = layout.top_cells()[0]
    labels = {shape.text.string: db.Point(shape.text.x, shape.text.y)
              for shape in top.shapes(layout.layer(*kit.layer("TopMetal2", "text"))).each()}
    for port, point in labels.items():
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        assert not region(pins[port]["TopMetal2"]).interacting(spot).is_empty()
    assert region(pins["P3"]["TopMetal2"]).interacting(db.Region(db.Box(labels["P1"], labels["P1"]).enlarged(1, 1))).is_empty()
    assert set(pins["P1"]) == {"TopMetal2"}


@pytest.mark.parametrize("edge, fails", [(5.001, False), (5.0005, True)])
def test_coordinates_off_the_nanometre_grid_fail(tmp_path, edge, fails):
    layout = db.Layout()
    layout.dbu = 0.0001
    top = layout.create_cell("fine")
    top.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.DBox(0, 0, edge, 1))
    top.shapes(layout.layer(*kit.layer("Metal1", "text"))).insert(db.DText("A", 1, 0.5))
    layout.write(str(tmp_path / "fine.gds"))
    if fails:
        with pytest.raises(lef.LefError, match="off the 1 nm grid"):
            lef.write(tmp_path / "fine.gds", ["A"])
    else:
        assert "RECT 0.000 0.000 5.001 1.000 ;" in lef.write(tmp_path / "fine.gds", ["A"])
