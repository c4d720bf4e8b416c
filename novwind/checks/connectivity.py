import argparse
import sys
from dataclasses import dataclass, field

from novwind.layout.reader import extract_nets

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
