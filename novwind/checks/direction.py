import argparse
import sys
from dataclasses import dataclass, field

from novwind.layout import coils

SENSES = {1: "counter-clockwise", -1: "clockwise"}


@dataclass
class Report:
    coils: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        result = []
        if self.coils:
            result.append(f"{'coil':8s} {'quadrant':8s} {'ccw':>4s} {'ccw um':>9s} {'cw':>4s} {'cw um':>9s} "
                          f"{'radial':>6s} {'radial um':>9s}")
        for name, segments in self.coils.items():
            for quadrant in coils.QUADRANTS:
                here = [segment for segment in segments if segment.quadrant == quadrant]
                counts = []
                for sense in (1, -1, 0):
                    chosen = [segment for segment in here if segment.sense == sense]
                    counts.append(f"{len(chosen):{4 if sense else 6}d} {sum(s.length for s in chosen):9.2f}")
                result.append(f"{name:8s} {quadrant:8s} {' '.join(counts)}")
        result += [f"direction: FAIL: {problem}" for problem in self.problems]
        result.append("direction: PASS" if self.passed else f"direction: FAIL ({len(self.problems)} problems)")
        return result


def judge(named_segments):
    report = Report(coils=dict(named_segments))
    senses = {}
    for name, segments in named_segments:
        turning = [segment for segment in segments if segment.sense]
        if not turning:
            report.problems.append(f"coil {name}: no segment turns about the centre")
            continue
        totals = {sense: sum(segment.length for segment in turning if segment.sense == sense) for sense in (1, -1)}
        if abs(totals[1] - totals[-1]) < 1e-6:
            report.problems.append(f"coil {name}: as much runs clockwise as counter-clockwise, so its sense is undecided")
            continue
        sense = 1 if totals[1] > totals[-1] else -1
        senses[name] = sense
        against = [segment for segment in turning if segment.sense == -sense]
        if against:
            places = sorted({segment.quadrant for segment in against}, key=coils.QUADRANTS.index)
            report.problems.append(
                f"coil {name}: {len(against)} segments ({sum(s.length for s in against):.2f} um) run {SENSES[-sense]} "
                f"against its {SENSES[sense]} sense, in quadrant {', '.join(places)}")
        if turning[0].apothem <= turning[-1].apothem:
            report.problems.append(
                f"coil {name} runs outward from its first port (apothem {turning[0].apothem:.2f} um at the start, "
                f"{turning[-1].apothem:.2f} um at the end)")
    if len(set(senses.values())) > 1:
        report.problems.append("coils run in opposite senses: " +
                               ", ".join(f"{name} {SENSES[sense]}" for name, sense in senses.items()))
    return report


def check(path):
    try:
        recovery = coils.recover(path)
    except coils.RecoveryError as error:
        return Report(problems=[str(error)])
    if recovery.problems:
        return Report(problems=recovery.problems)
    named = [(coil.name, [coils.classify(layer, start, end, recovery.centre) for layer, start, end in coil.segments()])
             for coil in recovery.coils]
    return judge(named)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novwind-direction",
                                     description="rotational sense of every segment of each transformer coil")
    parser.add_argument("gds")
    parser.add_argument("--segments", action="store_true", help="list every segment with its sense")
    arguments = parser.parse_args(argv)
    report = check(arguments.gds)
    if arguments.segments:
        for name, segments in report.coils.items():
            for segment in segments:
                print(f"{name:8s} {segment.layer:10s} ({segment.start[0]:9.3f}, {segment.start[1]:9.3f}) -> "
                      f"({segment.end[0]:9.3f}, {segment.end[1]:9.3f}) {segment.quadrant} "
                      f"{SENSES.get(segment.sense, 'radial')}")
    print("\n".join(report.lines()))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
