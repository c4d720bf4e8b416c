import gdstk

from novwind import kit


def draw(path, boxes, labels=(), child=()):
    """Boxes (layer name, (x0, y0, x1, y1) in um) in the top cell, child boxes in one cell placed at the
    origin, and labels (text, metal, (x, y) in um) on the metal's text layer of the top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("TOP")
    holders = [(top, boxes)]
    if child:
        holders.append((library.new_cell("WIRES"), child))
        top.add(gdstk.Reference(holders[-1][0], (0, 0)))
    for cell, shapes in holders:
        for name, (x0, y0, x1, y1) in shapes:
            layer = kit.layer(name)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for text, metal, point in labels:
        layer = kit.layer(metal, "text")
        top.add(gdstk.Label(text, point, layer=layer[0], texttype=layer[1]))
    library.write_gds(str(path))
    return path


def square(side, metal="TopMetal2", name="A", at=(0, 0)):
    x, y = at
    return [(metal, (x, y, x + side, y + side))], [(name, metal, (x + side / 2, y + side / 2))]


def concentric(*wires):
    """Squares (net, metal, side in um) centred on the origin, each labelled near its lower left corner."""
    boxes, labels = [], []
    for name, metal, side in wires:
        low = -side / 2
        boxes.append((metal, (low, low, -low, -low)))
        labels.append((name, metal, (low + 0.5, low + 0.5)))
    return boxes, labels


def lines(space, names=("A", "B"), width=0.5, length=50, metal="Metal1"):
    """Parallel lines along x, one per net, bottom up and a space apart."""
    boxes, labels = [], []
    for index, name in enumerate(names):
        low = index * (width + space)
        boxes.append((metal, (0, low, length, low + width)))
        labels.append((name, metal, (length / 2, low + width / 2)))
    return boxes, labels


def over_well(well_right=25):
    """A Metal1 square A over NWell that reaches to well_right, and the well's tie B far beside it."""
    boxes = [("Metal1", (0, 0, 20, 20)), ("NWell", (-5, -5, well_right, 25)), ("Metal1", (100, 0, 110, 10))]
    return boxes, [("A", "Metal1", (5, 5)), ("B", "Metal1", (105, 5))]
