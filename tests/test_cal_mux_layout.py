import pytest

from novwind import kit
from novwind.blocks import cal_mux
from novwind.checks import guard_ring, kit_lvs, rules
from novwind.layout import reader
from tests.conftest import ROOT, kit_drc, read_layout, region

DESIGN = ROOT / "designs" / "cal_mux.toml"
SCHEMATIC = ROOT / "cells" / "cal_mux.cdl"
PORTS = {"IN_A": "Metal5", "IN_B": "Metal5", "OUT": "Metal3", "SEL": "Metal4", "VDD": "Metal1", "VSS": "Metal1"}


@pytest.fixture(scope="module")
def drawn():
    return cal_mux.build(cal_mux.read(DESIGN))


@pytest.fixture(scope="module")
def mux_gds(tmp_path_factory, drawn):
    path = tmp_path_factory.mktemp("cal_mux") / "cal_mux.gds"
    cal_mux.write_gds(drawn.cell, path)
    return path


def test_every_port_is_labelled_on_its_own_net(mux_gds):
    extraction = reader.extract_nets(mux_gds)
    found = {}
    for name, metal, point, net in extraction.labels:
        assert net is not None, f"label {name} at {point} touches no {metal}"
        assert PORTS[name] == metal
        found.setdefault(name, set()).add(net.cluster_id)
    assert sorted(found) == sorted(PORTS)
    assert all(len(ids) == 1 for ids in found.values())
    # metal alone leaves the gates' channels open, so the six ports are six nets
    assert len({next(iter(ids)) for ids in found.values()}) == 6


def test_rings_and_rules_pass(mux_gds, drawn):
    assert {ring.kind for ring in drawn.rings.values()} == {"ptap", "ntap"}
    report = guard_ring.check(mux_gds)
    assert report.passed, report.lines()
    assert len(report.rings) == 2
    ruled = rules.check(mux_gds)
    assert ruled.passed, ruled.lines()


def test_one_ptap_ring_holds_everything(mux_gds, drawn):
    layout, top = read_layout(mux_gds)
    inner = drawn.rings["outer"].inner
    assert drawn.rings["outer"].extent == (top.bbox().left, top.bbox().bottom, top.bbox().right, top.bbox().top)
    for name in ("GatPoly", "NWell"):
        box = region(layout, top, kit.layer(name)).bbox()
        assert inner[0] <= box.left and box.right <= inner[2] and inner[1] <= box.bottom and box.top <= inner[3]


def test_kit_lvs_and_drc(mux_gds, tmp_path):
    verdict = kit_lvs.run(mux_gds, SCHEMATIC, tmp_path / "lvs", top="cal_mux")
    assert verdict.passed, verdict.line()
    assert kit_drc(mux_gds, "cal_mux", tmp_path / "drc") == {}


def test_inputs_swapped_in_the_schematic_do_not_match(mux_gds, tmp_path):
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text(SCHEMATIC.read_text().replace("IN_A VSS", "IN_X VSS").replace("IN_B VSS", "IN_A VSS")
                       .replace("IN_X VSS", "IN_B VSS"))
    assert swapped.read_text() != SCHEMATIC.read_text()
    verdict = kit_lvs.run(mux_gds, swapped, tmp_path / "lvs", top="cal_mux")
    assert not verdict.passed


def test_build_is_byte_identical(drawn, mux_gds, tmp_path):
    again = tmp_path / "again.gds"
    cal_mux.write_gds(cal_mux.build(cal_mux.read(DESIGN)).cell, again)
    assert again.read_bytes() == mux_gds.read_bytes()


def test_command_writes_and_refuses(tmp_path, capsys):
    gds = tmp_path / "mux.gds"
    assert cal_mux.main([str(DESIGN), str(gds)]) == 0 and gds.is_file()
    assert "2 guard rings" in capsys.readouterr().out
    bad = tmp_path / "bad.toml"
    bad.write_text(DESIGN.read_text().replace("finger_width_um = 10.0", "finger_width_um = 0.1", 1))
    assert cal_mux.main([str(bad), str(tmp_path / "bad.gds")]) == 2
    assert capsys.readouterr().err.startswith("cal_mux: ")
    assert not (tmp_path / "bad.gds").exists()
    assert cal_mux.main([str(tmp_path / "absent.toml"), str(tmp_path / "absent.gds")]) == 2
