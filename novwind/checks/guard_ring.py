import sys
from dataclasses import dataclass, field

import klayout.db as db

from novwind import kit
from novwind.checks import run_command
from novwind.checks.rules import grown
from novwind.layout.reader import read_layout

REQUIRED_LAYERS = ("Activ", "Cont", "Metal1")
PSD_WORDS = {"all": "p+", "none": "n+", "part": "p+ and n+"}
NWELL_WORDS = {"all": "in NWell", "none": "outside NWell", "part": "partly in NWell"}


@dataclass
class Ring:
    name: str
    position: tuple
    kind: str = "-"
    activ: str = "-"
    contacts: int = 0
    contact_row: str = "-"
    metal: str = "-"


@dataclass
class Report:
    rings: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        result = []
        if self.rings:
            rows = [("ring", "at um", "kind", "Activ", "contacts", "contact row", "Metal1")]
            rows += [(ring.name, _point(ring.position), ring.kind, ring.activ, str(ring.contacts), ring.contact_row, ring.metal)
                     for ring in self.rings]
            widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
            result = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
        result += [f"guard_ring: FAIL: {problem}" for problem in self.problems]
        result.append("guard_ring: PASS" if self.passed else f"guard_ring: FAIL ({len(self.problems)} problems)")
        return result


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _point(position):
    return f"({_um(position[0])}, {_um(position[1])})"


def _lowest(positions):
    return min(positions, key=lambda position: (position[1], position[0]))


def _region(layout, top, name, kit_name):
    region = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name, kit=kit_name))))
    region.merge()
    return region


def _share(part, whole):
    if part.is_empty():
        return "none"
    return "all" if (whole - part).is_empty() else "part"


def _encloses(region, hole):
    # a loop round the hole is a polygon of the region whose outline holds the whole hole
    for polygon in region.each():
        if (hole - db.Region(db.Polygon(list(polygon.each_point_hull())))).is_empty():
            return True
    return False


def labels(layout, top, kit_name=kit.KIT_NAME):
    index = layout.find_layer(*kit.layer("Metal1", "text", kit=kit_name))
    if index is None:
        return []
    return [(shape.text.string, db.Point(shape.text.x, shape.text.y)) for shape in top.shapes(index).each() if shape.is_text()]


def judge(ring, polygon, regions, pitch, dbu):
    where = f"ring {ring.name} at {_point(ring.position)} um"
    problems = []
    activ = db.Region(polygon)

    # kind
    psd = _share(activ & regions["pSD"], activ)
    nwell = _share(activ & regions["NWell"], activ)
    if (psd, nwell) == ("all", "none"):
        ring.kind = "ptap"
    elif (psd, nwell) == ("none", "all"):
        ring.kind = "ntap"
    else:
        ring.kind = f"{PSD_WORDS[psd]} {NWELL_WORDS[nwell]}"
        problems.append(f"{where} is {ring.kind}, neither a ptap (p+ outside NWell) nor an ntap (n+ in NWell)")

    contacts = regions["Cont"].overlapping(activ)
    ring.contacts = contacts.count()

    # one closed loop
    holes = polygon.holes()
    if holes != 1:
        ring.activ = "open" if holes == 0 else f"{holes} holes"
        problems.append(f"{where} is open" if holes == 0 else f"{where} has {holes} holes in its Activ, expected one")
        return problems
    ring.activ = "closed"
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))

    # contact row
    if contacts.is_empty():
        ring.contact_row = "none"
        problems.append(f"{where} has no contact")
    elif _encloses(grown(contacts, pitch // 2 + 1) & activ, hole):
        ring.contact_row = "closed"
    else:
        ring.contact_row = "gap"
        problems.append(f"{where} has a gap in its contact row wider than the contact pitch ({_um(pitch * dbu)} um)")

    # Metal1 over the ring
    metal = regions["Metal1"]
    closed = _encloses(metal & activ, hole)
    bare = contacts.not_inside(metal).count()
    ring.metal = ("closed" if closed else "open") + (f", {bare} contacts bare" if bare else "")
    if not closed:
        problems.append(f"{where} has no closed Metal1 loop over it")
    if bare:
        problems.append(f"{where} has {bare} contacts not covered by Metal1")
    return problems


def measure(layout, top, kit_name=kit.KIT_NAME):
    pitch_nm = kit.rule_nm("Cnt.a", kit_name) + kit.rule_nm("Cnt.b", kit_name)
    pitch = round(pitch_nm * 1e-3 / layout.dbu)
    regions = {name: _region(layout, top, name, kit_name) for name in ("Activ", "pSD", "NWell", "Cont", "Metal1")}
    problems = [f"no shape on {name}" for name in REQUIRED_LAYERS if regions[name].is_empty()]

    # every Metal1 label in the top cell names a ring
    polygons = list(regions["Activ"].each())
    found = sorted(labels(layout, top, kit_name), key=lambda label: (label[1].y, label[1].x, label[0]))
    named = {}
    for name, point in found:
        position = (point.x * layout.dbu, point.y * layout.dbu)
        owner = next((index for index, polygon in enumerate(polygons) if polygon.inside(point)), None)
        if owner is None:
            problems.append(f"label {name} at {_point(position)} um lies on no tap Activ")
            continue
        if regions["Metal1"].interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty():
            problems.append(f"label {name} at {_point(position)} um touches no Metal1")
        named.setdefault(owner, []).append((name, position))
    if not found:
        problems.append("no guard ring label (no Metal1 text in the top cell)")

    rings = []
    for owner, entries in named.items():
        names = sorted({name for name, _ in entries})
        rings.append((Ring(", ".join(names), _lowest(position for _, position in entries)), polygons[owner], len(names)))
    rings.sort(key=lambda item: (item[0].position[1], item[0].position[0]))
    for ring, polygon, count in rings:
        if count > 1:
            problems.append(f"ring at {_point(ring.position)} um carries the labels {ring.name}")
        problems += judge(ring, polygon, regions, pitch, layout.dbu)
    return [ring for ring, _, _ in rings], problems


def check(path, kit_name=kit.KIT_NAME):
    report = Report()
    try:
        layout, top = read_layout(path)
        report.rings, report.problems = measure(layout, top, kit_name)
    except (OSError, ValueError, kit.KitError) as error:
        report.problems.append(str(error))
    return report


def main(argv=None):
    return run_command(check, "novwind-guard-ring", "guard rings of a layout: closed Activ, kind, contact row and Metal1", argv)


if __name__ == "__main__":
    sys.exit(main())
