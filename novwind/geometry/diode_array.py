import math
from dataclasses import dataclass

import gdstk

from novwind import kit
from novwind.geometry import pcell
from novwind.kit import RuleError

MODELS = ("diodevdd_2kv", "diodevss_2kv")
PCELL = "esd"
SLIVER_NM = 100


@dataclass(frozen=True)
class DiodeArray:
    cell: gdstk.Cell
    model: str
    count: int
    pitch: int
    body: tuple
    extent: tuple
    pad_spines: tuple
    rail_spines: tuple
    units: tuple
    pad_metal: tuple


def _box_nm(box):
    (x0, y0), (x1, y1) = box
    return tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1))


def _spines(unit):
    # the unit's two Metal2 pins: the emitter's (PAD) on the west, the well or ring's on the east
    boxes = sorted((_box_nm(polygon.bounding_box()) for polygon in unit.polygons
                    if (polygon.layer, polygon.datatype) == kit.layer("Metal2", "pin")), key=lambda box: box[0])
    if len(boxes) != 2:
        raise RuleError(f"the kit's {PCELL} PCell drew {len(boxes)} Metal2 pins, expected the PAD and rail pins")
    return boxes


def _body(unit):
    marks = [_box_nm(polygon.bounding_box()) for polygon in unit.polygons
             if (polygon.layer, polygon.datatype) == kit.layer("Recog", "esd")]
    if len(marks) != 1:
        raise RuleError(f"the kit's {PCELL} PCell drew {len(marks)} ESD recognition shapes, expected one")
    return marks[0]


def _comb(unit, pin):
    # the unit's Metal2 polygon that carries the pin
    centre = ((pin[0] + pin[2]) / 2000, (pin[1] + pin[3]) / 2000)
    combs = [polygon for polygon in unit.polygons
             if (polygon.layer, polygon.datatype) == kit.layer("Metal2") and polygon.contain(centre)]
    if len(combs) != 1:
        raise RuleError(f"the kit's {PCELL} PCell has {len(combs)} Metal2 polygons under its pin, expected one")
    return [(int(round(x * 1000)), int(round(y * 1000))) for x, y in combs[0].points]


def _slabs(polygon):
    """Cut an axis-parallel polygon into rectangles, one band of y at a time."""
    points = polygon.points
    ys = sorted({round(y * 1000) for _, y in points})
    edges = [(round(a[0] * 1000), round(a[1] * 1000), round(b[1] * 1000))
             for a, b in zip(points, list(points[1:]) + [points[0]]) if abs(a[0] - b[0]) < 1e-9]
    boxes = []
    for low, high in zip(ys, ys[1:]):
        middle = (low + high) / 2
        crossings = sorted(x for x, y0, y1 in edges if min(y0, y1) < middle < max(y0, y1))
        boxes += [(crossings[index], low, crossings[index + 1], high) for index in range(0, len(crossings) - 1, 2)]
    return boxes


def _close(boxes):
    # the PCell's combs carry 5 nm jogs: their slivers go, and the slab below grows up to the next one
    kept = [box for box in boxes if box[3] - box[1] > SLIVER_NM]
    closed = []
    for box in kept:
        above = [other[1] for other in kept if 0 < other[1] - box[3] <= SLIVER_NM
                 and other[0] < box[2] and other[2] > box[0]]
        closed.append((box[0], box[1], box[2], min(above)) if above else box)
    return closed


def diode_array(model, count, name=None, cells=None):
    """Whole units of the kit's esd PCell in one row, every other unit mirrored so that
    neighbours share their PAD or rail spine on Metal2."""
    if model not in MODELS:
        raise ValueError(f"unknown ESD diode {model!r}; the units are {', '.join(MODELS)}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"an ESD diode array needs a whole number of units of 1 or more, not {count!r}")

    unit_name = f"{model}_unit"
    cells = cells if cells is not None else pcell.generate([pcell.request(unit_name, PCELL, model=model)])
    unit = cells[unit_name]
    body = _body(unit)
    pad, rail = _spines(unit)

    # units come in pairs that abut on their rail spines, one the other's mirror; pairs stand apart
    # by what makes the PAD spines of neighbouring pairs fall exactly on each other
    width = body[2] - body[0]
    pitch = 2 * width - (pad[0] - body[0]) - (pad[2] - body[0])
    if pitch < 2 * width:
        raise RuleError(f"the {model} unit's PAD spine lies off its body's edge, so pairs of units cannot share it")
    array = gdstk.Cell(name or f"{model}_x{count}")
    pad_spines, rail_spines, units, combs = [], [], [], []
    comb = _comb(unit, pad)
    for index in range(count):
        shift = (index // 2) * pitch
        left = body[0] + shift + (index % 2) * width
        units.append((left, body[1], left + width, body[3]))
        if index % 2 == 0:
            array.add(gdstk.Reference(unit, (shift / 1000, 0)))
            place = lambda box: (box[0] + shift, box[1], box[2] + shift, box[3])
            combs.append([((x + shift) / 1000, y / 1000) for x, y in comb])
        else:
            # x -> east - x: a reflection about the x axis turned by 180 degrees
            east = 2 * body[2] + shift
            array.add(gdstk.Reference(unit, (east / 1000, 0), rotation=math.pi, x_reflection=True))
            place = lambda box: (east - box[2], box[1], east - box[0], box[3])
            combs.append([((east - x) / 1000, y / 1000) for x, y in comb])
        pad_spines.append(place(pad))
        rail_spines.append(place(rail))

    # the gap between pairs takes the units' own well where it reaches their edges
    gap = pitch - 2 * width
    well = [_box_nm(polygon.bounding_box()) for polygon in unit.polygons
            if (polygon.layer, polygon.datatype) == kit.layer("NWell")]
    if gap and any(box[0] <= body[0] and box[2] >= body[2] for box in well):
        number, datatype = kit.layer("NWell")
        for pair in range(1, (count + 1) // 2):
            x0 = body[0] + pair * pitch - gap
            array.add(gdstk.rectangle((x0 / 1000, body[1] / 1000), ((x0 + gap) / 1000, body[3] / 1000),
                                      layer=number, datatype=datatype))

    extent = _box_nm(array.bounding_box())
    east_body = body[0] + (count // 2) * pitch + (count % 2) * width - (gap if count % 2 == 0 else 0)
    total_body = (body[0], body[1], east_body, body[3])
    merged = gdstk.boolean([gdstk.Polygon(points) for points in combs], [], "or", precision=1e-3)
    pad_metal = tuple(_close(sorted(box for polygon in merged for box in _slabs(polygon))))
    return DiodeArray(array, model, count, pitch, total_body, extent, tuple(_merge(pad_spines)),
                      tuple(_merge(rail_spines)), tuple(units), pad_metal)


def _merge(boxes):
    merged = []
    for box in sorted(boxes):
        if merged and box[0] <= merged[-1][2] and box[1] == merged[-1][1] and box[3] == merged[-1][3]:
            last = merged[-1]
            merged[-1] = (last[0], last[1], max(last[2], box[2]), last[3])
        else:
            merged.append(box)
    return merged
