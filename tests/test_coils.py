import math

import klayout.db as db
import pytest

from novwind import kit
from novwind.blocks import fst
from novwind.layout import coils
from tests.conftest import VARIANTS


def _octagon_perimeter(apothem):
    return 16 * apothem * math.tan(math.pi / 8)


def test_centrelines_run_from_first_to_second_port(fst_gds):
    recovery = coils.recover(fst_gds)
    assert not recovery.problems
    assert recovery.centre == (0.0, 0.0)
    for coil in recovery.coils:
        for end, port in ((coil.path[0], coil.first), (coil.path[-1], coil.second)):
            metal, (x, y) = recovery.labels[port]
            assert end == (metal, pytest.approx(x, abs=1e-3), pytest.approx(y, abs=1e-3))


def test_centreline_length_against_the_drawn_octagons(fst_gds, design):
    # hand sum: one centre octagon per turn, less the arc of the outer track between its first step
    # and the P1 lead on its north-west diagonal, plus the P1 lead and the underpass to P3; the steps
    # add what the gaps beside them take away, and the lane jogs add 0.8 um a crossing
    recovery = coils.recover(fst_gds)
    f = fst.frame(design)
    pitch = design.width_um + design.space_um
    apothems = [design.inner_diameter_um / 2 + design.width_um / 2 + index * pitch for index in range(design.turns)]
    outer = f.tracks[0]
    diagonal = (outer.inner_diagonal + outer.outer_diagonal) / 2000
    corner = diagonal - apothems[-1]
    lead_x, lead_y = recovery.labels["P1"][1]
    missing = (f.steps[1] / 1000 + corner) + (-corner - lead_x) * 2 ** 0.5
    lead = lead_y - (diagonal + lead_x)
    pad_x, pad_y = recovery.labels["P3"][1]
    underpass = (pad_y - apothems[0]) + (f.steps[-1] / 1000 - pad_x)
    hand = sum(_octagon_perimeter(apothem) for apothem in apothems) - missing + lead + underpass
    for coil in recovery.coils:
        assert sum(coil.lengths().values()) == pytest.approx(hand, rel=0.01)


def test_via_counts_hops_and_layers(fst_gds, design):
    recovery = coils.recover(fst_gds)
    for coil in recovery.coils:
        assert coil.vias == {"TopVia1": 48, "TopVia2": 32}
        assert set(coil.polygons) == {"Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"}
        # two hops at each of the two crossings of every turn, one at each end of the underpass
        assert len(coil.hops()) == 4 * design.turns + 2
        for lower, upper, _, _ in coil.hops():
            assert abs(kit.METALS.index(lower) - kit.METALS.index(upper)) == 1


def test_second_coil_starts_at_its_own_port(fst_gds):
    one, two = coils.recover(fst_gds).coils
    assert (one.first, two.first) == ("P1", "P2")
    assert [(layer, -x, -y) for layer, x, y in one.path] == \
        [(layer, pytest.approx(x, abs=1e-3), pytest.approx(y, abs=1e-3)) for layer, x, y in two.path]


@pytest.mark.parametrize("turns,inner,lower", VARIANTS)
def test_variants_recover_every_crossing(fst_variant, turns, inner, lower):
    # the stack from the lower metal to TopMetal2 has one hop per metal above the lower one
    stack = len(kit.metals_between(lower, "TopMetal2")) - 1
    path = fst_variant(turns, inner, lower)
    recovery = coils.recover(path)
    assert not recovery.problems
    for coil in recovery.coils:
        assert len(coil.hops()) == 2 * stack * turns + 2


def test_garbled_and_missing_layouts_raise(tmp_path, garbled_gds):
    with pytest.raises(coils.RecoveryError, match="cannot read"):
        coils.recover(garbled_gds)
    with pytest.raises(coils.RecoveryError, match="no layout"):
        coils.recover(tmp_path / "absent.gds")


def _step_with_link(path, link_nm):
    # two 4.99 um strips joined by a link shorter than half their width
    layout = db.Layout()
    top = layout.create_cell("link")
    metal = layout.layer(*kit.layer("TopMetal2"))
    text = layout.layer(*kit.layer("TopMetal2", "text"))
    top.shapes(metal).insert(db.Box(0, 0, 40000, 4990))
    top.shapes(metal).insert(db.Box(35010, 4990, 40000, 4990 + link_nm))
    top.shapes(metal).insert(db.Box(35010, 4990 + link_nm, 75000, 9980 + link_nm))
    top.shapes(text).insert(db.Text("P1", db.Trans(db.Point(2000, 2495))))
    top.shapes(text).insert(db.Text("P3", db.Trans(db.Point(73000, 7485 + link_nm))))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("link_nm", [1000, 2000, 3010])
def test_link_shorter_than_half_the_width_is_still_walked(tmp_path, link_nm):
    recovery = coils.recover(_step_with_link(tmp_path / "link.gds", link_nm), coils=(("P1", "P3"),))
    assert not recovery.problems
    hand = (37.505 - 2.0) + (4.99 + link_nm / 1000) + (73.0 - 37.505)
    assert sum(recovery.coils[0].lengths().values()) == pytest.approx(hand, rel=0.05)
