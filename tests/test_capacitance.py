import math
import runpy

import pytest

from novwind import kit
from novwind.extract import capacitance
from novwind.extract.capacitance import ExtractionError, extract
from novwind.model import stack
from tests.conftest import ROOT

GENERATOR = runpy.run_path(str(ROOT / "tests" / "cases" / "make_capacitance.py"))
NOMINAL = stack.NOMINAL

# typical ITF: Trench, fox and nitride under dummyOx, oxide of permittivity 4.1 from 0.84 um up
EPSILON0 = 8.8541878e-3  # fF/um
OXIDE = 4.1
UNDER_OXIDE = 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5
TOP_HEIGHT = 11.63
TOP_PER_AREA = EPSILON0 / (UNDER_OXIDE + (TOP_HEIGHT - 0.84) / OXIDE)
METAL1_BOTTOM, METAL1_TOP = 1.48, 1.90
METAL1_PER_AREA = EPSILON0 / (UNDER_OXIDE + (METAL1_BOTTOM - 0.84) / OXIDE)
METAL2_BOTTOM = 2.40


def drawn(tmp_path, shapes, name="case.gds", child=()):
    boxes, labels = shapes
    return GENERATOR["draw"](tmp_path / name, boxes, labels, child)


def over_plane(per_area, side, height):
    # plate plus Palmer's edge term for the wire and its image twice the height down, doubled; the
    # square taken as a strip of width 2A/P
    area, perimeter = side ** 2, 4 * side
    edge = height / math.pi * (1 + math.log(1 + math.pi * (2 * area / perimeter) / height))
    return per_area * (area + perimeter * edge)


def sakurai_tamaru(width, space):
    ratio = (METAL1_TOP - METAL1_BOTTOM) / METAL1_BOTTOM
    bracket = 0.03 * width / METAL1_BOTTOM + 0.83 * ratio - 0.07 * ratio ** 0.222
    return OXIDE * EPSILON0 * bracket * (space / METAL1_BOTTOM) ** -1.34


# substrate

def test_square_to_substrate_matches_hand_figure(tmp_path):
    result = extract(drawn(tmp_path, GENERATOR["square"](80)), NOMINAL)
    [coupling] = result.couplings
    assert coupling.nets == ("A", capacitance.SUBSTRATE)
    assert coupling.plate_ff == pytest.approx(TOP_PER_AREA * 6400, rel=0.005)
    assert result.of("A") == pytest.approx(over_plane(TOP_PER_AREA, 80, TOP_HEIGHT), rel=0.02)

    small = extract(drawn(tmp_path, GENERATOR["square"](40), "small.gds"), NOMINAL)
    assert 0.25 < small.of("A") / result.of("A") < 0.5


def test_strip_to_substrate_matches_strip_over_plane(tmp_path):
    # Hammerstad's closed form for a thin strip over a plane (Equations for microstrip circuit design)
    width, length = 3.0, 200.0
    ratio = width / METAL1_BOTTOM
    per_length = METAL1_PER_AREA * METAL1_BOTTOM * (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))
    result = extract(drawn(tmp_path, GENERATOR["lines"](1.0, ("A",), width, length)), NOMINAL)
    assert result.of("A") == pytest.approx(per_length * length, rel=0.1)


# overlap

def test_overlap_plate_is_the_same_in_either_order(tmp_path):
    # ox1 between the top of Metal1 and the bottom of Metal2
    plate = OXIDE * EPSILON0 / (METAL2_BOTTOM - METAL1_TOP) * 400
    totals = []
    for upper, lower in (("A", "B"), ("B", "A")):
        shapes = GENERATOR["concentric"]((upper, "Metal2", 20), (lower, "Metal1", 30))
        result = extract(drawn(tmp_path, shapes, f"{upper}.gds"), NOMINAL)
        [coupling] = [coupling for coupling in result.couplings if coupling.layers == ("Metal2", "Metal1")]
        assert coupling.nets == (upper, lower)
        assert coupling.plate_ff == pytest.approx(plate, rel=0.005)
        assert sorted(result.between()) == sorted([("A", "B"), tuple(sorted((lower, "substrate")))])
        totals.append(result.between()[("A", "B")])
    assert plate < totals[0] < 1.15 * plate
    assert totals[0] == pytest.approx(totals[1], rel=1e-9)


def test_net_between_shields_the_one_below(tmp_path):
    upper, middle, lower = ("A", "Metal3", 20), ("C", "Metal2", 26), ("B", "Metal1", 30)
    bare = extract(drawn(tmp_path, GENERATOR["concentric"](upper, lower)), NOMINAL).between()
    shielded = extract(drawn(tmp_path, GENERATOR["concentric"](upper, middle, lower), "shield.gds"), NOMINAL).between()
    assert bare[("A", "B")] > 5 and shielded.get(("A", "B"), 0.0) < 0.01 * bare[("A", "B")]
    assert shielded[("A", "C")] > bare[("A", "B")] and shielded[("B", "C")] > 0


def test_plate_areas_sum_to_the_drawn_area(tmp_path):
    shapes = ([("Metal2", (0, 0, 20, 20)), ("Metal1", (-5, 9.5, 25, 10.5))],
              [("A", "Metal2", (5, 5)), ("B", "Metal1", (-4, 10))])
    result = extract(drawn(tmp_path, shapes), NOMINAL)
    assert sum(coupling.area_um2 for coupling in result.couplings if coupling.nets[0] == "A") == pytest.approx(400)


# lateral

def test_lateral_coupling_matches_sakurai_tamaru(tmp_path):
    found = {}
    for space in (0.3, 1.0):
        pairs = extract(drawn(tmp_path, GENERATOR["lines"](space), f"{space}.gds"), NOMINAL).between()
        found[space] = pairs[("A", "B")]
        # the extractor takes the wire as wide as it is thick, under 1 % below the drawn 0.5 um here
        assert found[space] == pytest.approx(sakurai_tamaru(0.5, space) * 50, rel=0.02)
    assert found[0.3] > 4 * found[1.0]


@pytest.mark.parametrize("space, couples", [(1.995, True), (2.005, False)])
def test_lateral_range_ends_at_its_limit(tmp_path, space, couples):
    assert capacitance.LATERAL_NM == 2000
    assert (("A", "B") in extract(drawn(tmp_path, GENERATOR["lines"](space)), NOMINAL).between()) == couples


def test_wire_between_shields_lateral_coupling(tmp_path):
    pairs = extract(drawn(tmp_path, GENERATOR["lines"](0.3, ("A", "C", "B"))), NOMINAL).between()
    assert pairs.get(("A", "B"), 0.0) < 0.05 * pairs[("A", "C")]


# labels

def test_unlabelled_net_is_reported_apart(tmp_path):
    boxes, labels = GENERATOR["square"](10, "Metal1")
    twin, _ = GENERATOR["square"](10, "Metal1", at=(50, 0))
    result = extract(drawn(tmp_path, (boxes + twin, labels)))
    [(name, value)] = result.unnamed.items()
    assert name.startswith("unnamed") and value == pytest.approx(result.of("A"), rel=1e-9)


LABEL_FAULTS = {
    "two labels on one net": ([("A", "Metal1", (5, 5)), ("B", "Metal1", (6, 6))], "one net carries the labels A, B"),
    "label on no metal": ([("A", "Metal1", (5, 5)), ("B", "Metal1", (30, 30))],
                          r"label B at \(30, 30\) um lies on no Metal1"),
    "no label": ([], "no net is labelled in the top cell"),
}


@pytest.mark.parametrize("labels, message", LABEL_FAULTS.values(), ids=LABEL_FAULTS)
def test_label_faults_fail(tmp_path, labels, message):
    with pytest.raises(ExtractionError, match=message):
        extract(drawn(tmp_path, (GENERATOR["square"](10, "Metal1")[0], labels)))


def test_one_label_on_two_pieces_counts_both(tmp_path):
    single = extract(drawn(tmp_path, GENERATOR["square"](10, "Metal1")), NOMINAL).of("A")
    boxes, labels = GENERATOR["square"](10, "Metal1")
    other, other_labels = GENERATOR["square"](10, "Metal1", at=(50, 0))
    assert extract(drawn(tmp_path, (boxes + other, labels + other_labels), "two.gds"), NOMINAL).of("A") == \
        pytest.approx(2 * single, rel=1e-6)


def test_child_cell_gives_the_flat_figure(tmp_path):
    boxes, labels = GENERATOR["square"](40)
    tie, tie_labels = GENERATOR["square"](10, "Metal1", "B", at=(100, 0))
    flat = extract(drawn(tmp_path, (boxes + tie, labels + tie_labels)), NOMINAL).between()
    placed = extract(drawn(tmp_path, (tie, labels + tie_labels), "child.gds", child=boxes), NOMINAL).between()
    assert placed == pytest.approx(flat)


# inputs

def test_missing_and_garbled_layout_fail(tmp_path, garbled_gds):
    with pytest.raises(FileNotFoundError, match="no layout"):
        extract(tmp_path / "absent.gds")
    with pytest.raises(ValueError, match="cannot read"):
        extract(garbled_gds)


# well

def test_wire_over_nwell_couples_to_the_well(tmp_path):
    path = drawn(tmp_path, GENERATOR["over_well"]())
    plain, welled = extract(path, NOMINAL).between(), extract(path, NOMINAL, well="B").between()
    assert plain[("A", "substrate")] == pytest.approx(over_plane(METAL1_PER_AREA, 20, METAL1_BOTTOM), rel=0.02)
    assert ("A", "B") not in plain and ("A", "substrate") not in welled
    assert welled[("A", "B")] == pytest.approx(plain[("A", "substrate")], rel=1e-9)
    with pytest.raises(ExtractionError, match="well's net C is not labelled"):
        extract(path, well="C")


def test_well_edge_under_a_wire_adds_nothing(tmp_path):
    path = drawn(tmp_path, GENERATOR["over_well"](well_right=10))
    whole = extract(path, NOMINAL).of("A")
    assert extract(path, NOMINAL, well="B").of("A") == pytest.approx(whole, rel=0.01)


# corners

def test_thin_corner_lowers_every_metal_and_raises_capacitance(tmp_path):
    thin, nominal = capacitance.heights(stack.THIN), capacitance.heights(NOMINAL)
    assert nominal["TopMetal2"][0] == pytest.approx(TOP_HEIGHT)
    assert nominal["Metal1"] == pytest.approx((METAL1_BOTTOM, METAL1_TOP))
    for metal in kit.METALS:
        assert thin[metal][0] < nominal[metal][0] and thin[metal][1] < nominal[metal][1]
    path = drawn(tmp_path, GENERATOR["square"](80))
    assert extract(path).of("A") == extract(path, stack.THIN).of("A") > extract(path, NOMINAL).of("A")
