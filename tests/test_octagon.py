import math

import klayout.db as db
import pytest

from novwind import kit
from novwind.geometry import octagon


def ring_region(tracks):
    result = db.Region()
    for track in tracks:
        result.insert(db.Polygon([db.Point(x, y) for x, y in octagon.band(track, (0, 0), (8, 0))]))
        result.insert(db.Polygon([db.Point(x, y) for x, y in octagon.band(track, (8, 0), (16, 0))]))
    result.merge()
    return result


def diagonal_gaps(tracks):
    widths = [(track.outer_diagonal - track.inner_diagonal) / math.sqrt(2) for track in tracks]
    spaces = [(inner.outer_diagonal - outer.inner_diagonal) for outer, inner in zip(tracks, tracks[1:])]
    return widths, [-space / math.sqrt(2) for space in spaces]


@pytest.mark.parametrize("inner_um", [20.0, 37.505, 50.0, 80.135])
def test_45_degree_width_and_space_hold_the_rule_at_several_radii(inner_um):
    width, space = kit.rule_nm("TM2.a"), kit.rule_nm("TM2.b")
    tracks = octagon.tracks(kit.to_nm(inner_um), 4, width, space)
    rings = ring_region(tracks)
    assert rings.width_check(width).is_empty()
    assert rings.space_check(space).is_empty()

    widths, spaces = diagonal_gaps(tracks)
    assert min(widths) >= width and max(widths) < width + kit.GRID_NM
    assert min(spaces) >= space and max(spaces) < space + kit.GRID_NM


def test_per_segment_rounding_would_break_the_rule():
    # rounding each edge alone to the grid leaves some 45-degree widths under the rule
    width = kit.rule_nm("TM2.a")
    rounded, snapped = [], []
    for inner in range(20000, 80000, 5):
        inner_diagonal = round(inner * math.sqrt(2) / 5) * 5
        outer_diagonal = round((inner + width) * math.sqrt(2) / 5) * 5
        rounded.append((outer_diagonal - inner_diagonal) / math.sqrt(2))
        snapped.append(octagon.tracks(inner, 1, width, 0)[0].diagonal_width)
    assert min(rounded) < width
    assert min(snapped) >= width


def test_segments_join_into_one_ring():
    segments = [octagon.octagon_segment(40.0, 5.0, eighth, "Metal3") for eighth in range(8)]
    ring = db.Region()
    for polygon in segments:
        ring.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    ring.merge()
    assert ring.count() == 1
    assert ring[0].holes() == 1
    assert ring.width_check(5000).is_empty()


def test_segment_under_the_width_rule_is_refused():
    with pytest.raises(kit.RuleError, match="TM2.a"):
        octagon.octagon_segment(40.0, 1.995, 2, "TopMetal2")
    with pytest.raises(kit.RuleError, match="Mn.a"):
        octagon.octagon_segment(40.0, 0.195, 2, "Metal3")


def test_bad_eighth_and_cut_are_refused():
    with pytest.raises(kit.RuleError, match="eighth"):
        octagon.octagon_segment(40.0, 5.0, 8, "Metal3")
    track = octagon.tracks(40000, 1, 5000, 0)[0]
    with pytest.raises(kit.RuleError, match="axis-aligned"):
        octagon.band(track, (1, 0), (2, 0))
    with pytest.raises(kit.RuleError, match="off the straight side"):
        octagon.band(track, (0, 30000), (2, 0))
    with pytest.raises(kit.RuleError, match="backwards"):
        octagon.band(track, (2, 0), (0, 0))
