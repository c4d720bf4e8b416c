import re

import pytest

from novwind import kit
from novwind.checks import kit_lvs
from tests.conftest import ROOT, bridge_east_crossing, read_layout, region

SCHEMATIC = ROOT / "cells" / "fst.cdl"


@pytest.mark.parametrize("log,passed,message", [
    ("INFO : Congratulations! Netlists match.\n", True, "netlists match"),
    ("ERROR : Netlists don't match\n", False, "netlists don't match"),
    ("INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n", False, "netlists don't match"),
    ("ERROR : Netlists don't match\nINFO : Congratulations! Netlists match.\n", False, "netlists don't match"),
    ("Netlists match\n", False, "no verdict"),
    ("", False, "no verdict"),
])
def test_verdict_comes_only_from_the_deck_words(log, passed, message):
    verdict = kit_lvs.judge(log)
    assert verdict.passed is passed
    assert message in verdict.message


def test_built_transformer_matches_its_schematic(fst_gds, tmp_path):
    verdict = kit_lvs.run(fst_gds, SCHEMATIC, tmp_path / "lvs")
    assert verdict.passed, verdict.line()


def test_bridged_coils_do_not_match(fst_gds, tmp_path):
    layout, top = read_layout(fst_gds)
    bridge_east_crossing(layout, top)
    bridged = tmp_path / "bridged.gds"
    layout.write(str(bridged))
    verdict = kit_lvs.run(bridged, SCHEMATIC, tmp_path / "lvs")
    assert not verdict.passed
    assert verdict.message == "netlists don't match"


def test_missing_and_garbled_schematics_fail(fst_gds, tmp_path):
    assert "no schematic" in kit_lvs.run(fst_gds, tmp_path / "absent.cdl", tmp_path / "a").message
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(".SUBCKT fst P1 P2\nR1 P1 res_topmetal2 w=\n")
    verdict = kit_lvs.run(fst_gds, garbled, tmp_path / "b")
    assert not verdict.passed and verdict.message == "the schematic has a parameter with no value at line 2"
    twice = tmp_path / "twice.cdl"
    twice.write_text(".SUBCKT fst P1 P2 P3 P4\n" + SCHEMATIC.read_text())
    verdict = kit_lvs.run(fst_gds, twice, tmp_path / "c")
    assert not verdict.passed and verdict.message.startswith("the deck failed with status 1")


def test_a_failed_deck_without_verdict_is_no_pass():
    assert kit_lvs.judge("ERROR : KLayout run failed\nStatus PASS\n", 1).message == \
        "the deck failed with status 1: ERROR : KLayout run failed"
    assert not kit_lvs.judge("Status PASS\n", 0).passed


def test_missing_kit_fails(fst_gds, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    verdict = kit_lvs.run(fst_gds, SCHEMATIC, tmp_path / "lvs")
    assert not verdict.passed and "PDK_ROOT" in verdict.message


def test_schematic_links_carry_the_drawn_marker_size(fst_gds):
    layout, top = read_layout(fst_gds)
    markers = region(layout, top, kit.layer("TopMetal2", "res"))
    sizes = sorted((polygon.bbox().width(), polygon.bbox().height()) for polygon in markers.each())
    links = re.findall(r"res_topmetal2\s+w=([\d.]+)u\s+l=([\d.]+)u", SCHEMATIC.read_text())
    assert len(links) == len(sizes) == 2
    for (width, length), (drawn_width, drawn_length) in zip(links, sizes):
        assert round(float(width) * 1000) == drawn_width
        assert round(float(length) * 1000) == drawn_length
