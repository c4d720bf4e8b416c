import klayout.db as db

from novwind import kit
from novwind.checks import connectivity
from tests.conftest import bridge_east_crossing, read_layout


def edited(fst_gds, tmp_path, edit):
    layout, top = read_layout(fst_gds)
    edit(layout, top)
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return connectivity.check(path)


def text_shapes(layout, top):
    index = layout.layer(*kit.layer("TopMetal2", "text"))
    return index, {shape.text.string: shape for shape in top.shapes(index).each()}


def test_built_transformer_has_exactly_two_nets(fst_gds):
    report = connectivity.check(fst_gds)
    assert report.passed, report.lines()
    assert sorted(sorted(labels) for labels in report.nets.values()) == [["P1", "P3"], ["P2", "P4"]]


def test_bridge_between_crossing_lanes_is_a_short(fst_gds, tmp_path):
    report = edited(fst_gds, tmp_path, bridge_east_crossing)
    assert not report.passed
    assert any(problem.startswith("short:") for problem in report.problems)


def test_missing_crossing_vias_are_an_open(fst_gds, tmp_path):
    def cut(layout, top):
        layer = layout.layer(*kit.layer("TopVia2"))
        shapes = top.shapes(layer)
        doomed = [shape for shape in shapes.each() if shape.bbox().center().x > 70000 and abs(shape.bbox().center().y) < 4000]
        assert doomed
        for shape in doomed:
            shapes.erase(shape)
    report = edited(fst_gds, tmp_path, cut)
    assert not report.passed
    assert any(problem.startswith("open:") for problem in report.problems)


def test_missing_port_label_fails(fst_gds, tmp_path):
    def unlabel(layout, top):
        index, texts = text_shapes(layout, top)
        top.shapes(index).erase(texts["P3"])
    report = edited(fst_gds, tmp_path, unlabel)
    assert "port P3 has no label on metal" in report.problems


def test_label_off_metal_and_stray_label_fail(fst_gds, tmp_path):
    def move(layout, top):
        index, texts = text_shapes(layout, top)
        texts["P1"].text = db.Text("P1", db.Trans(db.Point(0, 0)))
        top.shapes(index).insert(db.Text("P9", db.Trans(texts["P2"].text.trans.disp)))
    report = edited(fst_gds, tmp_path, move)
    assert any("label P1" in problem and "touches no TopMetal2" in problem for problem in report.problems)
    assert "label P9 is not a port of this block" in report.problems


def test_floating_island_is_an_extra_net(fst_gds, tmp_path):
    def island(layout, top):
        top.shapes(layout.layer(*kit.layer("Metal3"))).insert(db.Box(0, 0, 1000, 1000))
    report = edited(fst_gds, tmp_path, island)
    assert "3 nets, expected exactly 2" in report.problems


def test_garbled_and_missing_layouts_fail(tmp_path, garbled_gds):
    report = connectivity.check(garbled_gds)
    assert not report.passed and "cannot read" in report.problems[0]
    report = connectivity.check(tmp_path / "absent.gds")
    assert not report.passed and "no layout" in report.problems[0]


def test_command_line_exit_codes(fst_gds, tmp_path, capsys):
    assert connectivity.main([str(fst_gds)]) == 0
    assert capsys.readouterr().out.strip().endswith("connectivity: PASS")
    assert connectivity.main([str(tmp_path / "absent.gds")]) == 1
