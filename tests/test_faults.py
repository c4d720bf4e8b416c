import difflib

import klayout.db as db
import pytest

from novwind import kit
from novwind.blocks import fst
from novwind.checks import connectivity, direction, symmetry
from novwind.layout import reader
from tests.conftest import ROOT, kit_drc, patched_layout, read_layout, region

FAULTS = ROOT / "tests" / "faults"
CONDUCTORS = kit.METALS + kit.VIAS

# patch: the coil it changes, the coil it must leave alone (each named by its outer port)
CHANGES = {
    "underpass_thinner": ("P2", "P1"),
    "reverse_quadrant": ("P1", "P2"),
}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    built = {}

    def layout(name):
        if name not in built:
            built[name] = patched_layout(FAULTS / f"{name}.patch", tmp_path_factory.mktemp(name))
        return built[name]
    return layout


@pytest.fixture(params=sorted(CHANGES))
def fault(request, layouts):
    return request.param, layouts(request.param)


@pytest.fixture
def thin_gds(layouts):
    return layouts("underpass_thinner")


@pytest.fixture
def quarter_gds(layouts):
    return layouts("reverse_quadrant")


def coil_layers(path):
    # conducting shapes of the net under each port label, layer by layer
    extraction = reader.extract_nets(path)
    layers = {**extraction.metals, **extraction.cuts}
    coils = {}
    for name, metal, _, net in extraction.labels:
        assert net is not None, f"label {name} touches no {metal} in {path}"
        coils[name] = {layer: extraction.netlist.shapes_of_net(net, layers[layer], True).merged() for layer in CONDUCTORS}
    return coils


def differing_layers(first, second):
    return [name for name in CONDUCTORS if not (first[name] ^ second[name]).is_empty()]


def other_layers(path):
    layout, top = read_layout(path)
    conducting = {kit.layer(name) for name in CONDUCTORS}
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in conducting:
            result[(info.layer, info.datatype)] = region(layout, top, (info.layer, info.datatype))
    labels = db.Texts(top.begin_shapes_rec(layout.layer(*kit.layer("TopMetal2", "text"))))
    return result, sorted((text.string, text.x, text.y) for text in labels.each())


def test_fault_keeps_exactly_two_nets(fault):
    name, path = fault
    report = connectivity.check(path)
    assert report.passed, (name, report.lines())
    assert sorted(sorted(labels) for labels in report.nets.values()) == [["P1", "P3"], ["P2", "P4"]]


def test_fault_leaves_the_other_coil_alone(fault, fst_gds):
    name, path = fault
    changed, kept = CHANGES[name]
    assert differing_layers(coil_layers(fst_gds)[kept], coil_layers(path)[kept]) == [], name

    clean_shapes, clean_labels = other_layers(fst_gds)
    fault_shapes, fault_labels = other_layers(path)
    assert fault_labels == clean_labels
    for layer in set(clean_shapes) | set(fault_shapes):
        empty = db.Region()
        assert (clean_shapes.get(layer, empty) ^ fault_shapes.get(layer, empty)).is_empty(), (name, layer)


def test_fault_changes_its_coil(fault, fst_gds):
    name, path = fault
    changed, kept = CHANGES[name]
    assert differing_layers(coil_layers(fst_gds)[changed], coil_layers(path)[changed]), name


def long_pieces(shapes, longest):
    return [polygon for polygon in shapes.each() if max(polygon.bbox().width(), polygon.bbox().height()) > longest]


def test_thinner_underpass_runs_on_metal4(thin_gds, fst_gds, design):
    # no via stack of a coil holds TopMetal1 longer than a crossing stack
    longest = fst.frame(design).via_length
    clean, faulty = coil_layers(fst_gds)["P2"], coil_layers(thin_gds)["P2"]
    assert long_pieces(clean["TopMetal1"], longest)
    assert not long_pieces(faulty["TopMetal1"], longest)
    assert clean["Metal4"].is_empty()
    assert not faulty["Metal4"].is_empty()
    assert long_pieces(faulty["Metal4"], longest)


def test_thinner_underpass_is_drc_clean(thin_gds, tmp_path):
    assert kit_drc(thin_gds, "fst", tmp_path / "drc") == {}


def test_reversed_quadrant_is_cut_from_the_step(quarter_gds, fst_gds, design):
    f = fst.frame(design)
    track = f.tracks[0]
    diagonal = (track.inner_diagonal + track.outer_diagonal) // 2
    quarter = db.Point(diagonal // 2, diagonal - diagonal // 2)
    step = db.Point(f.steps[1], track.centre)

    def joined(gds):
        shapes = coil_layers(gds)["P1"]["TopMetal2"]
        holders = [polygon for polygon in shapes.each() if polygon.inside(quarter)]
        assert len(holders) == 1, gds
        return holders[0].inside(step)

    assert joined(fst_gds)
    assert not joined(quarter_gds)


def garbled_patch(folder):
    path = folder / "garbled.patch"
    path.write_text("--- a/novwind/blocks/fst.py\n+++ b/novwind/blocks/fst.py\n@@ -1,2 +1,2 @@\n"
                    "-import nothing\n+import something\n import tomllib\n")
    return path


def breaking_patch(folder):
    source = (ROOT / "novwind" / "blocks" / "fst.py").read_text().splitlines(keepends=True)
    anchor = source.index('def build(parameters, name="fst"):\n')
    broken = source[:anchor + 1] + ['    raise SystemExit("no layout")\n'] + source[anchor + 1:]
    path = folder / "breaking.patch"
    path.write_text("".join(difflib.unified_diff(source, broken, "a/novwind/blocks/fst.py", "b/novwind/blocks/fst.py")))
    return path


def test_patch_that_does_not_apply_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="does not apply"):
        patched_layout(garbled_patch(tmp_path), tmp_path / "copy")


def test_missing_patch_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no patch"):
        patched_layout(tmp_path / "absent.patch", tmp_path / "copy")


def test_patch_that_breaks_the_build_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="does not build"):
        patched_layout(breaking_patch(tmp_path), tmp_path / "copy")


def test_each_check_catches_its_fault(thin_gds, quarter_gds):
    problems = symmetry.check(thin_gds).problems
    assert "TopMetal1: coil P2-P4 is not coil P1-P3 turned 180 degrees (482.945 um2 differ)" in problems
    problems = direction.check(quarter_gds).problems
    assert problems == ["coil P1-P3: 3 segments (90.14 um) run clockwise against its counter-clockwise sense, "
                        "in quadrant NE"]
    assert direction.check(thin_gds).passed
