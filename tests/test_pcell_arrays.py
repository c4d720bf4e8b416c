import itertools

import gdstk
import klayout.db as db
import pytest

from novwind import kit
from novwind.geometry import diode_array, mos_array, pcell
from tests.conftest import kit_drc, read_layout, region

NMOS = ("nmosHV", 20, 0.45, 2)
PMOS = ("pmosHV", 10, 0.4, 1)


@pytest.fixture(scope="module")
def cells():
    requests = [pcell.request(f"{model}_unit", diode_array.PCELL, model=model) for model in diode_array.MODELS]
    requests += [mos_array.request(*NMOS), mos_array.request(*PMOS)]
    return pcell.generate(requests)


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
    return path


def flat(cell, path):
    layout, top = read_layout(write(cell, path))
    top.flatten(True)
    return layout, top


def boxes(regions):
    return sorted(polygon.bbox().to_s() for polygon in regions.each())


def as_region(box):
    return db.Region(db.Box(*box))


# refusals

@pytest.mark.parametrize("model", ["nokit", "diodevdd_4kv"])
def test_diode_array_refuses_an_unknown_model(model):
    with pytest.raises(ValueError, match=model):
        diode_array.diode_array(model, 2)


@pytest.mark.parametrize("count", [0, -1, True, 2.0])
def test_diode_array_refuses_a_count_that_is_not_a_whole_unit(count):
    with pytest.raises(ValueError, match=f"not {count!r}"):
        diode_array.diode_array("diodevdd_2kv", count)


@pytest.mark.parametrize("model", ["nokit", "nmos"])
def test_mos_array_refuses_an_unknown_model(model):
    with pytest.raises(ValueError, match=model):
        mos_array.mos_array(model, 10, 0.45, 1)


@pytest.mark.parametrize("count,columns,message", [(0, 1, "devices of 1 or more, not 0"),
                                                   (True, 1, "devices of 1 or more, not True"),
                                                   (2, 3, "columns .* 1 to 2, not 3"), (2, 0, "columns .* not 0"),
                                                   (2, True, "columns .* not True")])
def test_mos_array_refuses_bad_counts_and_columns(count, columns, message):
    with pytest.raises(ValueError, match=message):
        mos_array.mos_array("nmosHV", 10, 0.45, 1, count=count, columns=columns)


@pytest.mark.parametrize("fingers", [0, True])
def test_mos_array_refuses_bad_fingers(fingers):
    with pytest.raises(ValueError, match=f"not {fingers!r}"):
        mos_array.mos_array("nmosHV", 10, 0.45, fingers)


@pytest.mark.parametrize("model,rule", [("nmosHV", "Gat.a3"), ("pmosHV", "Gat.a4")])
def test_gate_length_is_refused_just_under_its_rule_and_taken_at_it(model, rule):
    limit = kit.rule_nm(rule)
    with pytest.raises(kit.RuleError, match=rule.replace(".", r"\.")):
        mos_array.mos_array(model, 10, (limit - kit.GRID_NM) / 1000, 1)
    assert mos_array.check(model, 10, limit / 1000, 1) == 10000


def test_finger_under_the_pcell_least_finger_is_refused():
    with pytest.raises(kit.RuleError, match=r"0\.29 um .*least finger \(0\.3 um\)"):
        mos_array.mos_array("nmosHV", 0.58, 0.45, 2)
    assert mos_array.check("nmosHV", 0.6, 0.45, 2) == 300


def test_width_off_the_grid_is_refused():
    with pytest.raises(kit.RuleError, match="5 nm grid"):
        mos_array.mos_array("nmosHV", 10.002, 0.45, 1)


@pytest.mark.parametrize("width_um,fingers", [(10.005, 1), (10, 3)])
def test_finger_off_the_10_nm_step_is_refused(width_um, fingers):
    with pytest.raises(kit.RuleError, match="10 nm step"):
        mos_array.mos_array("nmosHV", width_um, 0.45, fingers)


def test_finger_on_the_10_nm_step_is_taken():
    assert mos_array.check("nmosHV", 3.33, 0.45, 1) == 3330
    assert mos_array.check("nmosHV", 9.99, 0.45, 3) == 3330


# pcell.generate

def test_unknown_pcell_fails():
    with pytest.raises(pcell.PcellError):
        pcell.generate([pcell.request("stray", "nokit_device")])


def test_unknown_pcell_is_named():
    with pytest.raises(pcell.PcellError, match="nokit_device"):
        pcell.generate([pcell.request("stray", "nokit_device")])


def test_missing_klayout_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(pcell.PcellError, match="klayout is not on the path"):
        pcell.generate([pcell.request("unit", diode_array.PCELL, model="diodevdd_2kv")])


def test_two_requests_sharing_a_name_fail():
    requests = [pcell.request("unit", diode_array.PCELL, model=model) for model in diode_array.MODELS]
    with pytest.raises(pcell.PcellError, match="share a name"):
        pcell.generate(requests)


# diode arrays

@pytest.mark.parametrize("model", diode_array.MODELS)
@pytest.mark.parametrize("count", [1, 2, 3, 5])
def test_diode_array_holds_whole_units(cells, model, count, tmp_path):
    array = diode_array.diode_array(model, count, cells=cells)
    assert len(array.cell.references) == count
    assert {reference.cell.name for reference in array.cell.references} == {f"{model}_unit"}
    assert len({id(reference.cell) for reference in array.cell.references}) == 1

    layout, top = flat(array.cell, tmp_path / "diodes.gds")
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Recog", "esd"))))
    assert bodies.count() == count
    assert sum(polygon.area() for polygon in bodies.each()) == bodies.merged().area()
    assert bodies.bbox() == db.Box(*array.body)
    assert boxes(bodies) == boxes(db.Region([db.Box(*unit) for unit in array.units]))


@pytest.mark.parametrize("model", diode_array.MODELS)
@pytest.mark.parametrize("count", [1, 2, 3, 4, 5])
def test_diode_array_spines_lie_on_unit_pins(cells, model, count, tmp_path):
    array = diode_array.diode_array(model, count, cells=cells)
    layout, top = flat(array.cell, tmp_path / "diodes.gds")
    pins = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal2", "pin"))))
    labels = db.Texts(top.begin_shapes_rec(layout.layer(*kit.layer("TEXT"))))
    pads = [text.position() for text in labels.each() if text.string == "PAD"]
    assert len(pads) == count
    pad_pins, rail_pins = db.Region(), db.Region()
    for polygon in pins.each():
        (pad_pins if any(polygon.inside(point) for point in pads) else rail_pins).insert(polygon)
    assert pad_pins.count() == count and rail_pins.count() == count

    pad_spines = db.Region([db.Box(*box) for box in array.pad_spines])
    rail_spines = db.Region([db.Box(*box) for box in array.rail_spines])
    assert boxes(pad_pins.merged()) == boxes(pad_spines.merged())
    assert boxes(rail_pins.merged()) == boxes(rail_spines.merged())
    assert (pad_spines & rail_spines).is_empty()

    # neighbours share: 0 alone on the west, then (1, 2), (3, 4) for PAD and (0, 1), (2, 3) for the rail
    assert len(array.pad_spines) == count // 2 + 1
    assert len(array.rail_spines) == (count + 1) // 2


@pytest.mark.parametrize("model", diode_array.MODELS)
@pytest.mark.parametrize("count", [1, 2, 3, 4, 5])
def test_diode_array_metal2_keeps_pad_and_rail_apart(cells, model, count, tmp_path):
    array = diode_array.diode_array(model, count, cells=cells)
    layout, top = flat(array.cell, tmp_path / "diodes.gds")
    metal2 = region(layout, top, kit.layer("Metal2"))
    assert metal2.count() == len(array.pad_spines) + len(array.rail_spines)
    for spine in array.pad_spines + array.rail_spines:
        assert metal2.interacting(as_region(spine)).count() == 1


# mos arrays

def nets(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*kit.layer(name)), name)
              for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    for lower, cut, upper in (("GatPoly", "Cont", "Metal1"), ("Metal1", "Via1", "Metal2")):
        for name in (lower, cut, upper):
            extractor.connect(layers[name])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def centre(box):
    return db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


@pytest.mark.parametrize("design,count,columns", [(NMOS, 2, 2), (NMOS, 3, 2), (PMOS, 1, 1)],
                         ids=["nmos_2_in_2_columns", "nmos_3_in_2_columns", "pmos_1"])
def test_mos_units_strap_into_three_nets(cells, design, count, columns, tmp_path):
    array = mos_array.mos_array(*design, count=count, columns=columns, cells=cells)
    assert len(array.units) == count
    layout, top = flat(array.cell, tmp_path / "mos.gds")
    metal2 = region(layout, top, kit.layer("Metal2"))
    extractor, layers = nets(layout, top)
    for first, second in itertools.combinations(array.units, 2):
        assert (as_region(first.extent) & as_region(second.extent)).is_empty()

    found = set()
    for unit in array.units:
        terminals = (unit.gate, unit.source, unit.drain)
        for box in terminals:
            assert (as_region(box) - metal2).is_empty()
        for first, second in itertools.combinations(terminals, 2):
            assert (as_region(first) & as_region(second)).is_empty()
        assert (metal2 & as_region(unit.extent)).merged().count() == 3

        probed = [extractor.probe_net(layers["Metal2"], centre(box)) for box in terminals]
        assert None not in probed
        found.update(net.cluster_id for net in probed)

        # every finger on the gate net, every stripe on one of the three
        inside = as_region(unit.extent)
        gate_poly = extractor.shapes_of_net(probed[0], layers["GatPoly"])
        assert ((layers["GatPoly"] & inside) - gate_poly).is_empty()
        strapped = db.Region()
        for net in probed:
            strapped += extractor.shapes_of_net(net, layers["Metal1"])
        assert ((layers["Metal1"] & inside) - strapped).is_empty()
    assert len(found) == 3 * count


# kit DRC; LU.a and LU.b fire on a bare device without ties

def diodevdd_three(cells):
    return diode_array.diode_array("diodevdd_2kv", 3, cells=cells).cell


def diodevss_two(cells):
    return diode_array.diode_array("diodevss_2kv", 2, cells=cells).cell


def nmos_two_columns(cells):
    return mos_array.mos_array(*NMOS, count=2, columns=2, cells=cells).cell


def pmos_one(cells):
    return mos_array.mos_array(*PMOS, cells=cells).cell


@pytest.mark.parametrize("build", [diodevdd_three, diodevss_two, nmos_two_columns, pmos_one],
                         ids=lambda build: build.__name__)
def test_kit_drc_finds_only_latch_up_ties(cells, build, tmp_path):
    cell = build(cells)
    violations = kit_drc(write(cell, tmp_path / "array.gds"), cell.name, tmp_path / "drc")
    assert set(violations) <= {"LU.a", "LU.b"}, violations
