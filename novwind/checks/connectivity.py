import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from novwind import kit

FST_NETS = (("P1", "P3"), ("P2", "P4"))


@dataclass
class Report:
    nets: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        result = [f"net {name}: {', '.join(sorted(labels)) or '(no label)'}" for name, labels in sorted(self.nets.items())]
        result += [f"connectivity: FAIL: {problem}" for problem in self.problems]
        result.append("connectivity: PASS" if self.passed else f"connectivity: FAIL ({len(self.problems)} problems)")
        return result


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path} as a layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


@dataclass
class Extraction:
    layout: db.Layout
    top: db.Cell
    netlist: db.LayoutToNetlist
    metals: dict
    cuts: dict
    labels: list


def extract_nets(path):
    layout, top = read_layout(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    metals = {}
    for metal in kit.METALS:
        metals[metal] = l2n.make_layer(layout.layer(*kit.layer(metal)), metal)
        l2n.connect(metals[metal])
    cuts = {}
    for lower, via in zip(kit.METALS, kit.VIAS):
        upper = kit.METALS[kit.METALS.index(lower) + 1]
        cuts[via] = l2n.make_layer(layout.layer(*kit.layer(via)), via)
        l2n.connect(metals[lower], cuts[via])
        l2n.connect(cuts[via], metals[upper])
    l2n.extract_netlist()

    # labels are probed on their own metal, from the top cell only
    text_layers = {kit.layer(metal, "text"): metal for metal in kit.METALS}
    labels = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        metal = text_layers.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                text = shape.text
                point = db.DPoint(text.x * layout.dbu, text.y * layout.dbu)
                labels.append((text.string, metal, point, l2n.probe_net(metals[metal], point)))
    return Extraction(layout, top, l2n, metals, cuts, labels)


def extract(path):
    extraction = extract_nets(path)
    circuit = extraction.netlist.netlist().circuit_by_name(extraction.top.name)
    nets = {net.cluster_id: set() for net in circuit.each_net()}
    placed = []
    problems = []
    for name, metal, point, net in extraction.labels:
        if net is None:
            problems.append(f"label {name} at ({point.x:g}, {point.y:g}) um touches no {metal}")
            continue
        nets.setdefault(net.cluster_id, set()).add(name)
        placed.append(name)
    return nets, placed, problems


def check(path, expected=FST_NETS):
    report = Report()
    try:
        nets, placed, problems = extract(path)
    except (OSError, ValueError) as error:
        report.problems.append(str(error))
        return report
    report.problems += problems
    report.nets = {f"#{index}": labels for index, labels in enumerate(sorted(nets.values(), key=sorted))}

    wanted = {port for group in expected for port in group}
    for port in sorted(wanted - set(placed)):
        report.problems.append(f"port {port} has no label on metal")
    for port in sorted(set(placed) - wanted):
        report.problems.append(f"label {port} is not a port of this block")

    owner = {}
    for index, labels in enumerate(nets.values()):
        for label in labels:
            owner.setdefault(label, set()).add(index)
    for group in expected:
        homes = set().union(*(owner.get(port, set()) for port in group))
        if len(homes) > 1:
            report.problems.append(f"open: {' and '.join(group)} lie on {len(homes)} nets")
    for labels in nets.values():
        groups = [group for group in expected if set(group) & labels]
        if len(groups) > 1:
            report.problems.append(f"short: {', '.join(sorted(labels))} on one net")

    if len(nets) != len(expected):
        report.problems.append(f"{len(nets)} nets, expected exactly {len(expected)}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novwind-connectivity",
                                     description="nets of a drawn layout against the expected port groups")
    parser.add_argument("gds")
    parser.add_argument("--net", action="append", metavar="A,B",
                        help="ports that must share one net, once per net (default: the transformer's P1,P3 and P2,P4)")
    arguments = parser.parse_args(argv)
    expected = tuple(tuple(group.split(",")) for group in arguments.net) if arguments.net else FST_NETS
    report = check(arguments.gds, expected)
    print("\n".join(report.lines()))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
