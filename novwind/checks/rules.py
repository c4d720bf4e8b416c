import sys
from dataclasses import dataclass, field

import klayout.db as db

from novwind import kit
from novwind.checks import connectivity, run_command

# rule name, layer, key of the rule in the kit's rule file
WIDE_LINE_RULES = (
    ("M1.e", "Metal1", "M1.e"),
    ("M1.f", "Metal1", "M1.f"),
    *((f"M{number}.{suffix}", f"Metal{number}", f"Mn.{suffix}") for number in range(2, 6) for suffix in "ef"),
    # the kit's deck leaves TopMetal2 under the inductor marker (ind_drw) out of TM2.bR, this check does not
    ("TM2.bR", "TopMetal2", "TM2.bR"),
)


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
class Report:
    findings: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        header = ("rule", "layer", "space um", "wider than um", "run above um", "violations", "first at um")
        result = []
        if self.findings:
            rows = [header] + [_row(finding) for finding in self.findings]
            widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
            result = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
        result += [f"rules: FAIL: {problem}" for problem in self.problems]
        result.append("rules: PASS" if self.passed else f"rules: FAIL ({len(self.problems)} problems)")
        return result


def _um(value_nm):
    return f"{value_nm / 1000:.4f}".rstrip("0").rstrip(".")


def _row(finding):
    rule = finding.rule
    first = f"({_um(finding.first[0])}, {_um(finding.first[1])})" if finding.first else "-"
    return (rule.name, rule.layer, _um(rule.space_nm), _um(rule.wide_nm), _um(rule.run_nm), str(finding.count), first)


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
    layout, top = connectivity.read_layout(path)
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


def _problem(finding):
    rule = finding.rule
    return (f"{rule.name} on {rule.layer}: {finding.count} spaces under {_um(rule.space_nm)} um beside lines wider than "
            f"{_um(rule.wide_nm)} um over runs above {_um(rule.run_nm)} um, first at ({_um(finding.first[0])}, {_um(finding.first[1])}) um")


def check(path, kit_name=kit.KIT_NAME):
    report = Report()
    try:
        rules = wide_rules(kit_name)
        layout, top = read_layout(path)
        report.findings = measure(layout, top, rules, kit_name)
    except (OSError, ValueError, kit.KitError) as error:
        report.problems.append(str(error))
        return report
    report.problems += [_problem(finding) for finding in report.findings if finding.count]
    return report


def main(argv=None):
    return run_command(check, "novwind-rules", "wide-line space rules of the kit, measured on a layout", argv)


if __name__ == "__main__":
    sys.exit(main())
