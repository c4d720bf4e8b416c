import tomllib
from pathlib import Path

import klayout.db as db

from novwind import kit
from novwind.checks import connectivity
from novwind.layout import reader

CASES = Path(__file__).resolve().parent / "cases" / "fst_layout_edits.toml"


def cases(check):
    with open(CASES, "rb") as handle:
        return [case for case in tomllib.load(handle)["case"] if case["check"] == check]


def _nm(value):
    return round(value * 1000)


def _point(pair):
    return db.Point(_nm(pair[0]), _nm(pair[1]))


def _labels(layout, top):
    index = layout.layer(*kit.layer("TopMetal2", "text"))
    return index, {shape.text.string: shape for shape in top.shapes(index).each()}


def _remove_vias(layout, top, edit):
    layers = kit.VIAS if edit["layer"] == "any" else (edit["layer"],)
    target = _point(edit["at"])
    found = []
    for via in layers:
        shapes = top.shapes(layout.layer(*kit.layer(via)))
        for shape in shapes.each():
            centre = shape.bbox().center()
            found.append((centre.distance(target), via, shape))
    found.sort(key=lambda entry: entry[0])
    assert len(found) >= edit["count"], f"fewer than {edit['count']} vias near {edit['at']}"
    for _, via, shape in found[:edit["count"]]:
        top.shapes(layout.layer(*kit.layer(via))).erase(shape)


def _shape_at(layout, top, layer, at):
    point = _point(at)
    shapes = top.shapes(layout.layer(*kit.layer(layer)))
    for shape in shapes.each():
        if shape.polygon.inside(point):
            return shapes, shape
    raise AssertionError(f"no {layer} shape at {at}")


def apply(layout, top, edits, source):
    for edit in edits:
        kind = edit["kind"]
        if kind == "remove_vias":
            _remove_vias(layout, top, edit)
        elif kind == "add_box":
            x0, y0, x1, y1 = (_nm(value) for value in edit["box"])
            top.shapes(layout.layer(*kit.layer(edit["layer"]))).insert(db.Box(x0, y0, x1, y1))
        elif kind == "cut":
            index = layout.layer(*kit.layer(edit["layer"]))
            x0, y0, x1, y1 = (_nm(value) for value in edit["box"])
            kept = db.Region(top.shapes(index)) - db.Region(db.Box(x0, y0, x1, y1))
            top.shapes(index).clear()
            top.shapes(index).insert(kept)
        elif kind == "move_shape":
            shapes, shape = _shape_at(layout, top, edit["layer"], edit["at"])
            polygon = shape.polygon
            shapes.erase(shape)
            top.shapes(layout.layer(*kit.layer(edit["to"]))).insert(polygon)
        elif kind == "move_label":
            index, texts = _labels(layout, top)
            shape = texts[edit["name"]]
            text = shape.text
            text.trans = db.Trans(text.trans.disp + db.Vector(_nm(edit["by"][0]), _nm(edit["by"][1])))
            shape.text = text
        elif kind == "swap_labels":
            index, texts = _labels(layout, top)
            first, second = (texts[name] for name in edit["names"])
            first_text, second_text = first.text, second.text
            first.text = db.Text(second_text.string, first_text.trans)
            second.text = db.Text(first_text.string, second_text.trans)
        elif kind == "delete_layer":
            top.shapes(layout.layer(*kit.layer(edit["layer"]))).clear()
        elif kind == "keep_net":
            _keep_net(layout, top, edit["name"], source)
        else:
            raise AssertionError(f"unknown edit {kind}")


def _keep_net(layout, top, name, source):
    # everything off the labelled net goes, and so do labels on other nets
    extraction = reader.extract_nets(source)
    net = next(net for label, _, _, net in extraction.labels if label == name)
    kept_labels = {label for label, _, _, other in extraction.labels if other and other.cluster_id == net.cluster_id}
    for layer_name in kit.METALS + kit.VIAS:
        layers = extraction.metals if layer_name in kit.METALS else extraction.cuts
        region = extraction.netlist.shapes_of_net(net, layers[layer_name], True)
        index = layout.layer(*kit.layer(layer_name))
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    index, texts = _labels(layout, top)
    for label, shape in texts.items():
        if label not in kept_labels:
            top.shapes(index).erase(shape)


def edited_copy(gds, edits, path):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    apply(layout, top, edits, gds)
    layout.write(str(path))
    return path


def assert_case_fails(check, gds, folder, case):
    path = edited_copy(gds, case["edits"], folder / "edited.gds")
    assert connectivity.check(path).passed is case["connected"]
    report = check(path)
    assert not report.passed
    for words in case["says"]:
        assert any(words in problem for problem in report.problems), (words, report.problems)
