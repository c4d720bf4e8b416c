import os
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from novwind import kit
from novwind.blocks import esd_pad
from novwind.checks import guard_ring, kit_lvs, rules
from novwind.layout import reader
from tests.conftest import ROOT, kit_drc, read_layout, region

DESIGN = ROOT / "designs" / "esd_pad.toml"
SCHEMATIC = ROOT / "cells" / "esd_pad.cdl"
SIGNOFF = ROOT / "signoff" / "esd_pad.toml"


@pytest.fixture(scope="module")
def drawn():
    return esd_pad.build(esd_pad.read(DESIGN))


@pytest.fixture(scope="module")
def pad_gds(tmp_path_factory, drawn):
    path = tmp_path_factory.mktemp("esd_pad") / "esd_pad.gds"
    esd_pad.write_gds(drawn.cell, path)
    return path


def test_ports_are_labelled_on_their_metal_in_the_top_cell(pad_gds):
    extraction = reader.extract_nets(pad_gds)
    ports = {"PAD": "TopMetal2", "VDD": "TopMetal1", "VSS": "TopMetal1"}
    inner = {"gate": "Metal3", "stage1": "Metal3", "stage2": "Metal3", "timer": "TopMetal1"}
    found = [(name, metal) for name, metal, _, _ in extraction.labels if metal != "Metal1"]
    assert sorted(found) == sorted({**ports, **inner}.items())
    nets = {}
    for name, _, point, net in extraction.labels:
        assert net is not None, f"label {name} at {point} touches no metal"
        nets.setdefault(name, set()).add(net.cluster_id)
    # every label of one name on one net, and every net apart
    assert all(len(ids) == 1 for ids in nets.values())
    assert len({next(iter(ids)) for ids in nets.values()}) == 7


def test_size_and_rings(drawn):
    assert (drawn.width_um, drawn.height_um) == (341.38, 191.39)
    assert len(drawn.rings) == 6
    assert {ring.net for ring in drawn.rings.values()} == {"VDD", "VSS"}


def test_guard_ring_check_and_rules_pass_on_the_pad(pad_gds):
    report = guard_ring.check(pad_gds)
    assert report.passed, report.lines()
    assert len(report.rings) == 6
    ruled = rules.check(pad_gds)
    assert ruled.passed, ruled.lines()


def test_passivation_keeps_clear_of_active(pad_gds):
    layout, top = read_layout(pad_gds)
    passiv = region(layout, top, kit.layer("Passiv"))
    activ = region(layout, top, kit.layer("Activ"))
    assert passiv.count() == 1
    assert activ.interacting(passiv.sized(esd_pad.PAD_TO_ACTIV_NM - kit.GRID_NM)).is_empty()
    # the pad keeps the opening inside its TopMetal2 by the inset
    pad = region(layout, top, kit.layer("TopMetal2"))
    assert (passiv.sized(esd_pad.PASSIV_INSET_NM) - pad).is_empty()


def test_build_is_byte_identical(drawn, pad_gds, tmp_path):
    again = tmp_path / "again.gds"
    esd_pad.write_gds(esd_pad.build(esd_pad.read(DESIGN)).cell, again)
    assert again.read_bytes() == pad_gds.read_bytes()


def test_committed_cdl_is_the_scripts_output(tmp_path):
    written = tmp_path / "esd_pad.cdl"
    subprocess.run(["python3", "cells/esd_pad_spice.py", "designs/esd_pad.toml", str(written)], check=True,
                   cwd=ROOT, capture_output=True)
    assert written.read_text() == SCHEMATIC.read_text()


def test_kit_lvs_matches_the_schematic(pad_gds, tmp_path):
    verdict = kit_lvs.run(pad_gds, SCHEMATIC, tmp_path / "lvs", top="esd_pad")
    assert verdict.passed, verdict.line()


def test_kit_lvs_fails_with_a_diode_less(pad_gds, tmp_path):
    lines = SCHEMATIC.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith("D"))
    short = tmp_path / "short.cdl"
    short.write_text("".join(lines[:first] + lines[first + 1:]))
    verdict = kit_lvs.run(pad_gds, short, tmp_path / "lvs", top="esd_pad")
    assert not verdict.passed
    assert verdict.message == "netlists don't match"


def test_kit_drc_is_clean(pad_gds, tmp_path):
    assert kit_drc(pad_gds, "esd_pad", tmp_path / "drc") == {}


def test_main_writes_and_refuses(tmp_path, capsys):
    gds = tmp_path / "pad.gds"
    assert esd_pad.main([str(DESIGN), str(gds)]) == 0
    assert gds.is_file()
    assert "341.38 x 191.39 um, 6 guard rings" in capsys.readouterr().out
    bad = tmp_path / "bad.toml"
    bad.write_text(DESIGN.read_text().replace("[", "[[", 1))
    assert esd_pad.main([str(bad), str(tmp_path / "bad.gds")]) == 2
    assert capsys.readouterr().err.startswith("esd_pad: ")
    assert not (tmp_path / "bad.gds").exists()


def test_missing_klayout_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    gds = tmp_path / "pad.gds"
    assert esd_pad.main([str(DESIGN), str(gds)]) == 2
    assert not gds.exists()


def fault(name):
    with open(SIGNOFF, "rb") as handle:
        faults = tomllib.load(handle)["fault"]
    return next(entry for entry in faults if entry["name"] == name)


def test_clamp_ring_broken_is_caught(tmp_path):
    entry = fault("clamp_ring_broken")
    patch = ROOT / entry["patch"]
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")
    copy = tmp_path / "project"
    for folder in ("novwind", "designs"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                              "--reject-file=-", "--input", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, PYTHONPATH=str(copy))
    gds = copy / "build" / "gds" / "esd_pad.gds"
    built = subprocess.run(["python3", "-m", "novwind.blocks.esd_pad", "designs/esd_pad.toml", str(gds)], cwd=copy,
                           env=environment, capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stderr
    checked = subprocess.run(["python3", "-m", "novwind.checks.guard_ring", str(gds)], cwd=copy, env=environment,
                             capture_output=True, text=True, timeout=600)
    assert checked.returncode != 0
    assert entry["says"] in checked.stdout + checked.stderr
