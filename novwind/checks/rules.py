import math
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from novwind import kit
from novwind.checks import run_command
from novwind.layout import reader

# rule name, layer, key of the rule in the kit's rule file
WIDE_LINE_RULES = (
    ("M1.e", "Metal1", "M1.e"),
    ("M1.f", "Metal1", "M1.f"),
    *((f"M{number}.{suffix}", f"Metal{number}", f"Mn.{suffix}") for number in range(2, 6) for suffix in "ef"),
    # the kit's deck leaves TopMetal2 under the inductor marker (ind_drw) out of TM2.bR, this check does not
    ("TM2.bR", "TopMetal2", "TM2.bR"),
)

# latch-up, its distance read from the kit's rule table as LU_b
LATCHUP_RULE = "LU.b"


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    space_nm: int
    wide_nm: int
    run_nm: int


@dataclass
class Finding:
    rule: Rule
    count: int = 0
    first: tuple = None


@dataclass
class Latchup:
    limit_nm: int
    areas: int = 0
    ties: int = 0
    offending: int = 0
    worst: tuple = None
    distance_nm: float = None


@dataclass
class Report:
    findings: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    latchup: Latchup = None

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        header = ("rule", "layer", "space um", "wider than um", "run above um", "violations", "first at um")
        result = []
        if self.findings:
            result = _table([header] + [_row(finding) for finding in self.findings])
        if self.latchup:
            result += _table([("rule", "N+ areas", "ties", "within um", "offending", "farthest at um", "distance um"),
                              _latchup_row(self.latchup)])
        result += [f"rules: FAIL: {problem}" for problem in self.problems]
        result.append("rules: PASS" if self.passed else f"rules: FAIL ({len(self.problems)} problems)")
        return result


def _table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def _um(value_nm):
    return f"{value_nm / 1000:.4f}".rstrip("0").rstrip(".")


def _row(finding):
    rule = finding.rule
    first = f"({_um(finding.first[0])}, {_um(finding.first[1])})" if finding.first else "-"
    return (rule.name, rule.layer, _um(rule.space_nm), _um(rule.wide_nm), _um(rule.run_nm), str(finding.count), first)


def _latchup_row(latchup):
    worst = f"({_um(latchup.worst[0])}, {_um(latchup.worst[1])})" if latchup.worst else "-"
    if latchup.distance_nm is not None:
        distance = f"{latchup.distance_nm / 1000:.3f}"
    else:
        distance = "no tie" if latchup.offending else "-"
    return (LATCHUP_RULE, str(latchup.areas), str(latchup.ties), _um(latchup.limit_nm), str(latchup.offending), worst, distance)


def wide_rules(kit_name=kit.KIT_NAME):
    return tuple(Rule(name, layer, kit.rule_nm(key, kit_name), kit.rule_nm(f"{key}_w", kit_name), kit.rule_nm(f"{key}_cr", kit_name))
                 for name, layer, key in WIDE_LINE_RULES)


def wide_line_space(region, wide_nm, space_nm, run_nm):
    # lines wider than wide_nm need space_nm to any neighbour over a parallel run above run_nm
    if wide_nm % 2:
        raise ValueError(f"a wide-line width of {wide_nm} nm cannot be halved on the 1 nm database unit")
    half = wide_nm // 2
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    return region.separation_check(wide, space_nm, False, db.Region.Euclidian, None, run_nm + 1, None)


def _metal(layout, cell, name, kit_name=kit.KIT_NAME):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name, kit=kit_name))))
    region.merge()
    return region


def topmetal2_wide_space(layout, cell):
    rule = next(rule for rule in wide_rules() if rule.name == "TM2.bR")
    return wide_line_space(_metal(layout, cell, rule.layer), rule.wide_nm, rule.space_nm, rule.run_nm)


def read_layout(path):
    layout, top = reader.read_layout(path)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path} has a database unit of {layout.dbu:g} um, expected 0.001")
    return layout, top


def _first(pairs):
    centres = [((box.left + box.right) / 2, (box.bottom + box.top) / 2) for box in (pair.bbox() for pair in pairs.each())]
    return min(centres, key=lambda centre: (centre[1], centre[0]))


def measure(layout, top, rules, kit_name=kit.KIT_NAME):
    regions = {name: _metal(layout, top, name, kit_name) for name in dict.fromkeys(rule.layer for rule in rules)}
    if all(region.is_empty() for region in regions.values()):
        raise ValueError(f"no shape on {', '.join(regions)}, so no wide-line space can be measured")

    findings = []
    for rule in rules:
        pairs = wide_line_space(regions[rule.layer], rule.wide_nm, rule.space_nm, rule.run_nm)
        finding = Finding(rule, pairs.count())
        if finding.count:
            finding.first = _first(pairs)
        findings.append(finding)
    return findings


def grown(region, distance):
    # grown by a disc, not by sized(), whose square corners would reach 41 % further along the diagonal;
    # the disc's corners lie on the circle and its sides fall under 1 database unit inside it
    if distance < 1:
        raise ValueError(f"cannot grow a region by {distance} database units")
    sides = 8 * math.ceil(math.pi / math.acos(1 - 1 / distance) / 8)
    angles = 2 * math.pi * np.arange(sides) / sides
    disc = db.Polygon([db.Point(round(distance * math.cos(angle)), round(distance * math.sin(angle))) for angle in angles])
    result = region.minkowski_sum(disc)
    result.merge()
    return result


def distances(points, region):
    # from each point to the nearest edge of the region, in database units
    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()], dtype=float)
    start, direction = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    points = np.asarray(points, dtype=float)
    result = np.empty(len(points))
    for first in range(0, len(points), 256):
        chunk = points[first:first + 256, None, :]
        along = np.clip(((chunk - start) * direction).sum(axis=2) / length, 0, 1)
        nearest = start + along[..., None] * direction
        result[first:first + 256] = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    return result


def latchup_regions(layout, top, kit_name=kit.KIT_NAME):
    activ, psd, nwell, contact = (_metal(layout, top, name, kit_name) for name in ("Activ", "pSD", "NWell", "Cont"))
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(contact)
    return nplus, ties


def measure_latchup(layout, top, kit_name=kit.KIT_NAME):
    nplus, ties = latchup_regions(layout, top, kit_name)
    latchup = Latchup(kit.rule_nm(LATCHUP_RULE, kit_name), nplus.count(), ties.count())
    if nplus.is_empty():
        return latchup
    beyond = nplus.dup() if ties.is_empty() else nplus - grown(ties, latchup.limit_nm)
    if beyond.is_empty():
        return latchup
    beyond.merge()
    latchup.offending = nplus.overlapping(beyond).count()

    # the farthest point of an uncovered part is looked for at its corners and at its box centre
    points = []
    for polygon in beyond.each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        centre = polygon.bbox().center()
        if polygon.inside(centre):
            points.append((centre.x, centre.y))
    if ties.is_empty():
        latchup.worst = min(points, key=lambda point: (point[1], point[0]))
        return latchup
    reach = distances(points, ties)
    index = min(range(len(points)), key=lambda index: (-round(reach[index], 3), points[index][1], points[index][0]))
    latchup.worst, latchup.distance_nm = points[index], float(reach[index])
    return latchup


def _latchup_problem(latchup):
    where = f"({_um(latchup.worst[0])}, {_um(latchup.worst[1])}) um"
    if latchup.distance_nm is None:
        return (f"{LATCHUP_RULE}: {latchup.offending} N+ areas outside NWell and no substrate tie "
                f"(Activ under pSD, outside NWell, with a Cont), first at {where}")
    return (f"{LATCHUP_RULE}: {latchup.offending} N+ areas outside NWell reach beyond {_um(latchup.limit_nm)} um "
            f"of a substrate tie, farthest {latchup.distance_nm / 1000:.3f} um at {where}")


def _problem(finding):
    rule = finding.rule
    return (f"{rule.name} on {rule.layer}: {finding.count} spaces under {_um(rule.space_nm)} um beside lines wider than "
            f"{_um(rule.wide_nm)} um over runs above {_um(rule.run_nm)} um, first at ({_um(finding.first[0])}, {_um(finding.first[1])}) um")


def check(path, kit_name=kit.KIT_NAME):
    report = Report()
    try:
        rules = wide_rules(kit_name)
        layout, top = read_layout(path)
    except (OSError, ValueError, kit.KitError) as error:
        report.problems.append(str(error))
        return report
    try:
        report.findings = measure(layout, top, rules, kit_name)
    except (ValueError, kit.KitError) as error:
        report.problems.append(str(error))
    report.problems += [_problem(finding) for finding in report.findings if finding.count]

    try:
        report.latchup = measure_latchup(layout, top, kit_name)
    except (ValueError, kit.KitError) as error:
        report.problems.append(str(error))
    else:
        if report.latchup.offending:
            report.problems.append(_latchup_problem(report.latchup))
    return report


def main(argv=None):
    return run_command(check, "novwind-rules", "wide-line space rules and LU.b of the kit, measured on a layout", argv)


if __name__ == "__main__":
    sys.exit(main())
