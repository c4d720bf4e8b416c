from dataclasses import dataclass

import gdstk

from novwind import kit
from novwind.geometry import pcell
from novwind.kit import RuleError

MODELS = {"nmosHV": ("sg13_hv_nmos", "Gat.a3"), "pmosHV": ("sg13_hv_pmos", "Gat.a4")}
# the PCells' own least finger; under it, or off a 10 nm step, they draw fingers without contacts
FINGER_MIN_NM = 300
FINGER_STEP_NM = 10
SPACING_NM = 1000

# straps beyond the PCell, in nm from the finger's ends
SOURCE_BAR = (-2100, -600)
POLY_STRAP = (180, 850)
GATE_CONTACT = (550, 710)
GATE_METAL = (480, 780)
DRAIN_BAR = (1000, 2500)
BAR_MIN_NM = 1000
GATE_LANDING = 500
GATE_CLEARANCE = 300


@dataclass(frozen=True)
class MosUnit:
    gate: tuple
    source: tuple
    drain: tuple
    extent: tuple


@dataclass(frozen=True)
class MosArray:
    cell: gdstk.Cell
    model: str
    width_um: float
    length_um: float
    fingers: int
    units: tuple
    extent: tuple


def unit_name(model, width_um, length_um, fingers):
    def text(value):
        return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")
    return f"{model}_w{text(width_um)}_l{text(length_um)}_ng{fingers}"


def request(model, width_um, length_um, fingers):
    return pcell.request(unit_name(model, width_um, length_um, fingers), model,
                         w=f"{width_um:.3f}u", l=f"{length_um:.3f}u", ng=fingers)


def _box(x0, y0, x1, y1, layer):
    number, datatype = kit.layer(layer)
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype)


def _nm_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1))


def _on(cell, layer):
    key = kit.layer(layer)
    return sorted((_nm_box(polygon) for polygon in cell.polygons if (polygon.layer, polygon.datatype) == key),
                  key=lambda box: (box[0], box[1]))


def check(model, width_um, length_um, fingers):
    if model not in MODELS:
        raise ValueError(f"unknown MOS PCell {model!r}; the arrays take {', '.join(MODELS)}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"a MOS array needs a whole number of fingers of 1 or more, not {fingers!r}")
    width_nm = kit.to_nm(width_um)
    finger_nm = width_nm / fingers
    if finger_nm != int(finger_nm) or int(finger_nm) % FINGER_STEP_NM:
        raise RuleError(f"{width_um} um in {fingers} fingers gives fingers of {finger_nm / 1000:g} um, "
                        f"off the PCell's {FINGER_STEP_NM} nm step")
    if finger_nm < FINGER_MIN_NM:
        raise RuleError(f"fingers of {finger_nm / 1000:g} um are under the PCell's least finger "
                        f"({FINGER_MIN_NM / 1000:g} um)")
    rule = MODELS[model][1]
    if kit.to_nm(length_um) < kit.rule_nm(rule):
        raise RuleError(f"gate length {length_um} um is under rule {rule} ({kit.rule_um(rule)} um)")
    return int(finger_nm)


def _strap(device, finger):
    """The device's fingers joined: sources to a bar below, drains to a Metal2 bar above, gates to a
    poly strap with a Metal1 strap between the two."""
    cell = gdstk.Cell(f"{device.name}_strapped")
    cell.add(gdstk.Reference(device))

    stripes = [box for box in _on(device, "Metal1") if box[1] <= 0 and box[3] >= finger]
    gates = [box for box in _on(device, "GatPoly") if box[3] - box[1] > finger]
    if len(stripes) != len(gates) + 1 or not gates:
        raise RuleError(f"{device.name}: the PCell drew {len(stripes)} source and drain stripes for "
                        f"{len(gates)} gates")

    via = kit.rule_nm("V1.a")
    enclosure = kit.rule_nm("V1.c1")
    via_space = kit.rule_nm("V1.b")
    half = via // 2 + enclosure
    sources, drains = stripes[0::2], stripes[1::2]

    # sources down to their bar
    for x0, y0, x1, y1 in sources:
        cell.add(_box(x0, SOURCE_BAR[1], x1, y0, "Metal1"))
    left, right = _bar_span(sources, half)
    for layer in ("Metal1", "Metal2"):
        cell.add(_box(left, SOURCE_BAR[0], right, SOURCE_BAR[1], layer))
    source = (left, SOURCE_BAR[0], right, SOURCE_BAR[1])
    _via_row(cell, (left, SOURCE_BAR[0], right, SOURCE_BAR[1]), via, enclosure, kit.rule_nm("V1.b1"))

    # drains up to a Metal2 bar, through a column of Via1 on each
    for x0, y0, x1, y1 in drains:
        centre = (x0 + x1) // 2
        cell.add(_box(centre - half, y0, centre + half, y1, "Metal1"))
        cell.add(_box(centre - half, y0, centre + half, finger + DRAIN_BAR[0], "Metal2"))
        count = (y1 - y0 - 2 * enclosure + via_space) // (via + via_space)
        start = y0 + (y1 - y0 - count * via - (count - 1) * via_space) // 2
        start -= start % kit.GRID_NM
        for index in range(count):
            bottom = start + index * (via + via_space)
            cell.add(_box(centre - via // 2, bottom, centre + via // 2, bottom + via, "Via1"))
    left, right = _bar_span(drains, half)
    cell.add(_box(left, finger + DRAIN_BAR[0], right, finger + DRAIN_BAR[1], "Metal2"))
    drain = (left, finger + DRAIN_BAR[0], right, finger + DRAIN_BAR[1])

    # gates: poly strap over the finger ends, a contact on each finger
    contact = kit.rule_nm("Cnt.a")
    cell.add(_box(gates[0][0], finger + POLY_STRAP[0], gates[-1][2], finger + POLY_STRAP[1], "GatPoly"))
    for x0, y0, x1, y1 in gates:
        centre = (x0 + x1) // 2
        centre -= centre % kit.GRID_NM
        cell.add(_box(centre - contact // 2, finger + GATE_CONTACT[0], centre + contact // 2,
                      finger + GATE_CONTACT[1], "Cont"))
    first = (gates[0][0] + gates[0][2]) // 2
    last = (gates[-1][0] + gates[-1][2]) // 2
    first -= first % kit.GRID_NM
    last -= last % kit.GRID_NM
    # the strap reaches west of the device to a Via1 landing clear of the drain bar
    (device_left, _), _ = device.bounding_box()
    landing_right = int(round(device_left * 1000)) - GATE_CLEARANCE
    landing_right -= landing_right % kit.GRID_NM
    landing = (landing_right - GATE_LANDING, finger + GATE_METAL[0] - 100, landing_right,
               finger + GATE_METAL[1] + 100)
    right = _bar_span([(first, 0, first, 0), (last, 0, last, 0)], contact // 2 + enclosure)[1]
    cell.add(_box(landing[0], finger + GATE_METAL[0], right, finger + GATE_METAL[1], "Metal1"))
    cell.add(_box(*landing, "Metal1"))
    cell.add(_box(*landing, "Metal2"))
    middle_x = (landing[0] + landing[2]) // 2
    middle_y = (landing[1] + landing[3]) // 2
    middle_x -= middle_x % kit.GRID_NM
    middle_y -= middle_y % kit.GRID_NM
    cell.add(_box(middle_x - via // 2, middle_y - via // 2, middle_x + via // 2, middle_y + via // 2, "Via1"))
    return cell, landing, source, drain


def _bar_span(stripes, half):
    left = (stripes[0][0] + stripes[0][2]) // 2 - half
    right = (stripes[-1][0] + stripes[-1][2]) // 2 + half
    if right - left < BAR_MIN_NM:
        grow = (BAR_MIN_NM - (right - left) + 2 * kit.GRID_NM - 1) // (2 * kit.GRID_NM) * kit.GRID_NM
        left, right = left - grow, right + grow
    return left, right


def _via_row(cell, box, via, enclosure, space):
    x0, y0, x1, y1 = box
    columns = (x1 - x0 - 2 * enclosure + space) // (via + space)
    rows = (y1 - y0 - 2 * enclosure + space) // (via + space)
    start_x = x0 + (x1 - x0 - columns * via - (columns - 1) * space) // 2
    start_y = y0 + (y1 - y0 - rows * via - (rows - 1) * space) // 2
    start_x -= start_x % kit.GRID_NM
    start_y -= start_y % kit.GRID_NM
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * (via + space)
            y = start_y + row * (via + space)
            cell.add(_box(x, y, x + via, y + via, "Via1"))


def mos_array(model, width_um, length_um, fingers, count=1, columns=1, name=None, cells=None):
    """count whole devices of one SG13_dev PCell in a grid, each with its fingers strapped."""
    finger = check(model, width_um, length_um, fingers)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"a MOS array needs a whole number of devices of 1 or more, not {count!r}")
    if isinstance(columns, bool) or not isinstance(columns, int) or not 1 <= columns <= count:
        raise ValueError(f"columns must be a whole number from 1 to {count}, not {columns!r}")

    wanted = request(model, width_um, length_um, fingers)
    cells = cells if cells is not None else pcell.generate([wanted])
    device = cells[wanted.name]
    strapped, gate, source, drain = _strap(device, finger)
    (x0, y0), (x1, y1) = strapped.bounding_box()
    extent = tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1))
    pitch_x = extent[2] - extent[0] + SPACING_NM
    pitch_y = extent[3] - extent[1] + SPACING_NM
    pitch_x += -pitch_x % kit.GRID_NM
    pitch_y += -pitch_y % kit.GRID_NM

    array = gdstk.Cell(name or f"{wanted.name}_x{count}")
    units = []
    for index in range(count):
        dx = (index % columns) * pitch_x
        dy = (index // columns) * pitch_y
        array.add(gdstk.Reference(strapped, (dx / 1000, dy / 1000)))

        def moved(box):
            return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
        units.append(MosUnit(moved(gate), moved(source), moved(drain), moved(extent)))
    (x0, y0), (x1, y1) = array.bounding_box()
    total = tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1))
    return MosArray(array, model, width_um, length_um, fingers, tuple(units), total)
