import math
from dataclasses import dataclass

import gdstk

from novwind import kit
from novwind.kit import RuleError

SQRT2 = math.sqrt(2.0)


def diagonal_step(distance_nm):
    # a 45-degree offset of distance d moves x + y by d sqrt 2; snapping it up keeps
    # every 45-degree width and space at or above the axis-aligned one
    return kit.snap_up(distance_nm * SQRT2)


@dataclass(frozen=True)
class Track:
    inner: int
    outer: int
    inner_diagonal: int
    outer_diagonal: int

    @property
    def width(self):
        return self.outer - self.inner

    @property
    def diagonal_width(self):
        return (self.outer_diagonal - self.inner_diagonal) / SQRT2

    @property
    def centre(self):
        return (self.inner + self.outer) // 2

    def half_side(self, edge="inner"):
        if edge == "inner":
            return self.inner_diagonal - self.inner
        return self.outer_diagonal - self.outer


def check_width(metal, width_nm, what="width"):
    rule = kit.metal_rules(metal)["width"]
    if width_nm < kit.rule_nm(rule):
        raise RuleError(f"{metal} {what} {width_nm / 1000:g} um is below {rule} ({kit.rule_um(rule):g} um)")


def check_space(metal, space_nm, what="space"):
    rule = kit.metal_rules(metal)["space"]
    if space_nm < kit.rule_nm(rule):
        raise RuleError(f"{metal} {what} {space_nm / 1000:g} um is below {rule} ({kit.rule_um(rule):g} um)")


def tracks(inner_apothem_nm, count, width_nm, space_nm):
    for value in (inner_apothem_nm, width_nm, space_nm):
        if value % kit.GRID_NM:
            raise RuleError(f"{value} nm is off the {kit.GRID_NM} nm grid")
    if count < 1:
        raise RuleError("an octagon needs at least one track")

    result = []
    inner = inner_apothem_nm
    inner_diagonal = kit.snap_up(inner_apothem_nm * SQRT2)
    for _ in range(count):
        outer = inner + width_nm
        outer_diagonal = inner_diagonal + diagonal_step(width_nm)
        result.append(Track(inner, outer, inner_diagonal, outer_diagonal))
        inner = outer + space_nm
        inner_diagonal = outer_diagonal + diagonal_step(space_nm)
    return list(reversed(result))


def axis_point(side, coordinate, apothem):
    side %= 8
    if side == 0:
        return (apothem, coordinate)
    if side == 2:
        return (coordinate, apothem)
    if side == 4:
        return (-apothem, coordinate)
    if side == 6:
        return (coordinate, -apothem)
    raise RuleError(f"a cut must lie on an axis-aligned side, not on side {side}")


def vertex(index, apothem, diagonal):
    corner = diagonal - apothem
    points = [(apothem, corner), (corner, apothem), (-corner, apothem), (-apothem, corner),
              (-apothem, -corner), (-corner, -apothem), (corner, -apothem), (apothem, -corner)]
    return points[index % 8]


def _along(side, coordinate):
    # position along the counter-clockwise direction of an axis-aligned side
    return coordinate if side % 8 in (0, 6) else -coordinate


def band(track, start, stop):
    (start_side, start_at), (stop_side, stop_at) = start, stop
    if stop_side < start_side or (stop_side == start_side and _along(stop_side, stop_at) <= _along(start_side, start_at)):
        raise RuleError(f"band from {start} to {stop} runs backwards")
    for side, at in (start, stop):
        limit = track.half_side("inner")
        if abs(at) > limit:
            raise RuleError(f"cut at {at / 1000:g} um lies off the straight side (half length {limit / 1000:g} um)")

    outer = [axis_point(start_side, start_at, track.outer)]
    outer += [vertex(index, track.outer, track.outer_diagonal) for index in range(start_side, stop_side)]
    outer.append(axis_point(stop_side, stop_at, track.outer))
    inner = [axis_point(start_side, start_at, track.inner)]
    inner += [vertex(index, track.inner, track.inner_diagonal) for index in range(start_side, stop_side)]
    inner.append(axis_point(stop_side, stop_at, track.inner))
    return outer + list(reversed(inner))


def octagon_segment(inner_apothem, width, eighth, layer):
    if eighth not in range(8):
        raise RuleError(f"eighth index {eighth} is not 0..7")
    inner = kit.to_nm(inner_apothem)
    width_nm = kit.to_nm(width)
    check_width(layer, width_nm)
    track = tracks(inner, 1, width_nm, 0)[0]

    points = [vertex(eighth - 1, track.inner, track.inner_diagonal), vertex(eighth - 1, track.outer, track.outer_diagonal),
              vertex(eighth, track.outer, track.outer_diagonal), vertex(eighth, track.inner, track.inner_diagonal)]
    number, datatype = kit.layer(layer)
    return gdstk.Polygon([(x / 1000, y / 1000) for x, y in points], layer=number, datatype=datatype)
