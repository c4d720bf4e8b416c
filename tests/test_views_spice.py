import re

from novwind.blocks import cal_mux, esd_pad
from novwind.views import spice
from tests.conftest import ROOT


def subckts(text):
    return re.findall(r"(?m)^\.subckt (\S+) (.+)$", text)


def test_transformer_view_holds_one_model_per_corner(fst_gds):
    text = spice.transformer("fst", fst_gds)
    assert text.startswith("* fst SPICE view, written by python3 -m novwind.views.spice")
    assert subckts(text) == [(f"fst_{corner}", "P1 P2 P3 P4 SUB") for corner in ("nominal", "thin", "thick")]
    assert text.count(".ends") == 3
    assert spice.transformer("fst", fst_gds) == text


def test_block_views_are_the_schematics():
    for cell, module in (("esd_pad", esd_pad), ("cal_mux", cal_mux)):
        text = spice.view(cell)
        assert text.splitlines()[0] == (f"* {cell} SPICE view, written by python3 -m novwind.views.spice from "
                                       f"designs/{cell}.toml; do not edit")
        schematic = (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
        assert text.splitlines()[1:] == schematic[1:]
        assert subckts(text) == [(cell, module.PORTS)]


def test_unknown_cell_and_missing_layout_are_refused(tmp_path, capsys):
    assert spice.main(["nokit_cell", str(tmp_path / "x.spice")]) == 2
    assert "unknown cell 'nokit_cell'" in capsys.readouterr().err
    assert not (tmp_path / "x.spice").exists()
    try:
        spice.view("fst", root=tmp_path)
    except spice.ViewError as error:
        assert "no build/gds/fst.gds" in str(error)
    else:
        raise AssertionError("a missing layout was not refused")
