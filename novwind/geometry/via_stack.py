import gdstk

from novwind import kit
from novwind.kit import RuleError


def _box_polygon(x0, y0, x1, y1, layer):
    number, datatype = layer
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype)


def _array_positions(start, stop, size, space):
    length = stop - start
    count = (length + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    offset = kit.snap_down((length - used) // 2)
    return [start + offset + index * (size + space) for index in range(count)]


def via_array(via, box_nm):
    rules = kit.via_rules(via)
    size = kit.rule_nm(rules["size"])
    enclosure = max(kit.rule_nm(rules["below"]), kit.rule_nm(rules["above"]))
    x0, y0, x1, y1 = box_nm

    inner = (x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure)
    space = kit.rule_nm(rules["space"])
    columns = _array_positions(inner[0], inner[2], size, space)
    rows = _array_positions(inner[1], inner[3], size, space)
    if len(columns) > 3 and len(rows) > 3:
        space = kit.rule_nm(rules["array_space"])
        columns = _array_positions(inner[0], inner[2], size, space)
        rows = _array_positions(inner[1], inner[3], size, space)
    if not columns or not rows:
        raise RuleError(
            f"a {(x1 - x0) / 1000:g} x {(y1 - y0) / 1000:g} um box cannot hold one {via} "
            f"({rules['size']} {size / 1000:g} um with {rules['below']}/{rules['above']} "
            f"enclosure {enclosure / 1000:g} um)")
    return [(x, y, x + size, y + size) for x in columns for y in rows]


def via_stack_shapes(bottom, top, box_nm):
    x0, y0, x1, y1 = box_nm
    if x1 <= x0 or y1 <= y0:
        raise RuleError(f"via stack box {box_nm} is empty")
    for value in box_nm:
        if value % kit.GRID_NM:
            raise RuleError(f"via stack box {box_nm} nm is off the {kit.GRID_NM} nm grid")

    metals = kit.metals_between(bottom, top)
    shapes = []
    for metal in metals:
        width_rule = kit.metal_rules(metal)["width"]
        width = kit.rule_nm(width_rule)
        if min(x1 - x0, y1 - y0) < width:
            raise RuleError(
                f"via stack box {(x1 - x0) / 1000:g} x {(y1 - y0) / 1000:g} um is narrower than "
                f"{metal} minimum width ({width_rule} {width / 1000:g} um)")
        shapes.append((kit.layer(metal), box_nm))

    for metal in metals[:-1]:
        via = kit.via_between(metal)
        for cut in via_array(via, box_nm):
            shapes.append((kit.layer(via), cut))
    return shapes


def via_stack(bottom, top, box, name="via_stack"):
    box_nm = tuple(kit.to_nm(value) for value in box)
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in via_stack_shapes(bottom, top, box_nm):
        cell.add(_box_polygon(x0, y0, x1, y1, layer))
    return cell
