from dataclasses import dataclass
from functools import lru_cache

import gdstk
import numpy as np

from novwind import kit
from novwind.kit import RuleError

NETS = {"ptap": "VSS", "ntap": "VDD"}
WELLS = ("ring", "filled")

# neighbouring contacts along a row sit at Cnt.b plus at most this much
GAP_SLACK_NM = 10


@dataclass(frozen=True)
class Ring:
    cell: gdstk.Cell
    kind: str
    net: str
    inner: tuple
    outer: tuple
    extent: tuple
    label: tuple


def least_width_nm():
    contact_row = kit.rule_nm("Cnt.a") + 2 * kit.rule_nm("Cnt.c")
    return max(kit.snap_up(contact_row), kit.rule_nm("Act.a"))


def _rectangle(box, layer):
    x0, y0, x1, y1 = box
    number, datatype = layer
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype)


def _grown(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def _frame(outer, inner, layer):
    x0, y0, x1, y1 = outer
    hole_x0, hole_y0, hole_x1, hole_y1 = inner
    sides = [(x0, y0, x1, hole_y0), (x0, hole_y1, x1, y1), (x0, hole_y0, hole_x0, hole_y1), (hole_x1, hole_y0, x1, hole_y1)]
    return [_rectangle(side, layer) for side in sides]


def _check_opening(kind, well, inner):
    x0, y0, x1, y1 = inner
    if x1 <= x0 or y1 <= y0:
        raise RuleError(f"guard ring opening {tuple(value / 1000 for value in inner)} um is empty")

    holes = [("Activ", 0, "Act.b", "Act.e")]
    if kind == "ptap":
        holes.append(("pSD", kit.rule_nm("pSD.c1"), "pSD.b", "pSD.l"))
    elif well == "ring":
        holes.append(("NWell", kit.rule_nm("NW.e"), "NW.b", None))
    for layer, margin, space_rule, area_rule in holes:
        width, height = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
        if min(width, height) < kit.rule_nm(space_rule):
            raise RuleError(
                f"a {(x1 - x0) / 1000:g} x {(y1 - y0) / 1000:g} um opening leaves a {width / 1000:g} x "
                f"{height / 1000:g} um {layer} hole, under {space_rule} ({kit.rule_um(space_rule):g} um)")
        if area_rule and width * height < kit.rule_um(area_rule) * 1e6:
            raise RuleError(
                f"a {(x1 - x0) / 1000:g} x {(y1 - y0) / 1000:g} um opening leaves a {layer} hole of "
                f"{width * height / 1e6:g} um2, under {area_rule} ({kit.rule_um(area_rule):g} um2)")


@lru_cache(maxsize=None)
def _corner_offsets(size, space, slack):
    # how far the row (across) and the column (up) stop short of the loop corner,
    # with a contact in the corner itself first
    offsets = []
    reach = size + space + slack
    for across in range(0, reach + 1, kit.GRID_NM):
        for up in range(0, reach + 1, kit.GRID_NM):
            gap_x, gap_y = max(0, across - size), max(0, up - size)
            if space ** 2 <= gap_x ** 2 + gap_y ** 2 <= (space + slack) ** 2:
                offsets.append((across, up))
    offsets.sort(key=lambda offset: (min(offset), max(offset)))
    return np.array(offsets, dtype=np.int64)


def _fits(spans, pitch, slack):
    counts = spans // pitch
    return (spans == 0) | ((counts >= 1) & (spans <= counts * (pitch + slack)))


def _loop_corners(width, height, size, space):
    pitch = size + space
    tables = []
    for slack in range(0, GAP_SLACK_NM + 1, kit.GRID_NM):
        offsets = _corner_offsets(size, space, slack)
        across, up = offsets[:, 0], offsets[:, 1]
        rows = _fits(width - across[:, None] - across[None, :], pitch, slack)
        columns = _fits(height - up[:, None] - up[None, :], pitch, slack)
        tables.append((offsets, rows, columns))

    # alike corners first, so that every row sits centred on its side
    for offsets, rows, columns in tables:
        alike = np.flatnonzero(np.diagonal(rows) & np.diagonal(columns))
        if alike.size:
            return (tuple(offsets[alike[0]]),) * 4

    # corners in the order bottom left, bottom right, top right, top left
    for offsets, rows, columns in tables:
        halfway = (rows.astype(np.int32) @ columns.astype(np.int32)) > 0
        closed = np.argwhere(halfway & halfway.T)
        if closed.size:
            first, third = closed[0]
            second = np.flatnonzero(rows[first] & columns[:, third])[0]
            fourth = np.flatnonzero(rows[third] & columns[:, first])[0]
            return tuple(tuple(offsets[index]) for index in (first, second, third, fourth))
    return None


def _spread(start, stop, pitch):
    span = stop - start
    if span == 0:
        return [start]
    count = span // pitch
    steps = span // kit.GRID_NM
    return [start + kit.GRID_NM * (steps * index // count) for index in range(count + 1)]


def _loop_contacts(left, bottom, right, top, size, space):
    corners = _loop_corners(right - left, top - bottom, size, space)
    if corners is None:
        raise RuleError(
            f"no contact spacing from Cnt.b to Cnt.b + {GAP_SLACK_NM} nm closes a contact loop of "
            f"{(right - left + size) / 1000:g} x {(top - bottom + size) / 1000:g} um")

    pitch = size + space
    (bl_x, bl_y), (br_x, br_y), (tr_x, tr_y), (tl_x, tl_y) = (tuple(int(value) for value in corner) for corner in corners)
    places = set()
    places.update((x, bottom) for x in _spread(left + bl_x, right - br_x, pitch))
    places.update((right, y) for y in _spread(bottom + br_y, top - tr_y, pitch))
    places.update((x, top) for x in _spread(left + tl_x, right - tr_x, pitch))
    places.update((left, y) for y in _spread(bottom + bl_y, top - tl_y, pitch))
    return places


def _ring_contacts(outer, width):
    size = kit.rule_nm("Cnt.a")
    enclosure = kit.rule_nm("Cnt.c")
    along = kit.rule_nm("Cnt.b")

    # rows across the width, wider apart in a large array
    available = width - 2 * enclosure
    space = along
    rows = (available + space) // (size + space)
    if rows > int(kit.rule_um("Cnt.b1.nr")):
        space = kit.rule_nm("Cnt.b1")
        rows = (available + space) // (size + space)
    margin = enclosure + kit.snap_down((available - rows * size - (rows - 1) * space) // 2)

    x0, y0, x1, y1 = outer
    places = set()
    for row in range(rows):
        inset = margin + row * (size + space)
        places |= _loop_contacts(x0 + inset, y0 + inset, x1 - inset - size, y1 - inset - size, size, along)
    return [(x, y, x + size, y + size) for x, y in sorted(places)]


def guard_ring(kind, inner_box, width=None, net=None, name=None, well="ring"):
    if kind not in NETS:
        raise ValueError(f"guard ring kind {kind!r} is unknown; kinds are {', '.join(NETS)}")
    if well not in WELLS:
        raise ValueError(f"guard ring well {well!r} is unknown; wells are {', '.join(WELLS)}")
    if kind == "ptap" and well == "filled":
        raise ValueError("a ptap ring sits outside NWell, so well='filled' is for ntap rings only")

    least = least_width_nm()
    width_nm = least if width is None else kit.to_nm(width)
    if width_nm < least:
        raise RuleError(
            f"guard ring width {width_nm / 1000:g} um is under the {least / 1000:g} um that holds one contact row "
            f"(Cnt.a + 2 x Cnt.c, at least Act.a)")
    inner = tuple(kit.to_nm(value) for value in inner_box)
    _check_opening(kind, well, inner)
    outer = _grown(inner, width_nm)
    net = net or NETS[kind]
    cell = gdstk.Cell(name or f"{kind}_ring")

    # tap, metal and contacts
    for layer in ("Activ", "Metal1"):
        cell.add(*_frame(outer, inner, kit.layer(layer)))
    cell.add(*(_rectangle(contact, kit.layer("Cont")) for contact in _ring_contacts(outer, width_nm)))

    # implant and well
    if kind == "ptap":
        margin = kit.rule_nm("pSD.c1")
        cell.add(*_frame(_grown(outer, margin), _grown(inner, -margin), kit.layer("pSD")))
    else:
        margin = kit.rule_nm("NW.e")
        cell.add(*_frame(outer, inner, kit.layer("nSD")))
        if well == "ring":
            cell.add(*_frame(_grown(outer, margin), _grown(inner, -margin), kit.layer("NWell")))
        else:
            cell.add(_rectangle(_grown(outer, margin), kit.layer("NWell")))

    label = (kit.snap_down((outer[0] + outer[2]) // 2), kit.snap_down(outer[1] + width_nm // 2))
    number, texttype = kit.layer("Metal1", "text")
    cell.add(gdstk.Label(net, (label[0] / 1000, label[1] / 1000), layer=number, texttype=texttype))
    return Ring(cell=cell, kind=kind, net=net, inner=inner, outer=outer, extent=_grown(outer, margin), label=label)
