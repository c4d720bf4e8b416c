import sys
from dataclasses import dataclass, field

import klayout.db as db

from novwind import kit
from novwind.checks import run_command
from novwind.layout import coils

# centrelines of mirrored coils agree to rounding; a grid step is a real difference
LENGTH_TOLERANCE_UM = 0.005
# metals and vias interleaved from the bottom of the stack
STACK = tuple(layer for pair in zip(kit.METALS, kit.VIAS) for layer in pair) + kit.METALS[-1:]


@dataclass
class Report:
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    names: tuple = ("coil 1", "coil 2")

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        one, two = self.names
        result = []
        if self.rows:
            result.append(f"{'layer':10s} {'quantity':9s} {one:>10s} {two:>10s} {'difference':>10s} {'xor um2':>9s}")
            for layer, quantity, first, second, xor in self.rows:
                if quantity == "length um":
                    values = f"{first:10.3f} {second:10.3f} {second - first:10.3f}"
                else:
                    values = f"{first:10d} {second:10d} {second - first:10d}"
                result.append(f"{layer:10s} {quantity:9s} {values} {xor:9.3f}")
        result += [f"symmetry: FAIL: {problem}" for problem in self.problems]
        result.append("symmetry: PASS" if self.passed else f"symmetry: FAIL ({len(self.problems)} problems)")
        return result


def _turn(box):
    # half a turn about the box centre keeps integer coordinates
    return db.Trans(db.Trans.R180, db.Vector(box.left + box.right, box.bottom + box.top))


def compare(recovery):
    report = Report()
    one, two = recovery.coils
    report.names = (one.name, two.name)
    turn = _turn(recovery.box)
    report.problems += recovery.problems
    traced = one.path is not None and two.path is not None
    lengths = (one.lengths(), two.lengths()) if traced else ({}, {})

    for layer in [layer for layer in STACK if layer in one.polygons or layer in two.polygons]:
        turned = one.polygons.get(layer, db.Region()).transformed(turn)
        own = two.polygons.get(layer, db.Region())
        xor_area = (turned ^ own).area() * 1e-6
        if xor_area > 0:
            report.problems.append(f"{layer}: coil {two.name} is not coil {one.name} turned 180 degrees "
                                   f"({xor_area:.3f} um2 differ)")
        if layer in kit.VIAS:
            first, second = one.vias.get(layer, 0), two.vias.get(layer, 0)
            report.rows.append((layer, "vias", first, second, xor_area))
            if first != second:
                report.problems.append(f"{layer}: via count differs (coil {one.name} {first}, coil {two.name} {second})")
        else:
            first, second = lengths[0].get(layer, 0.0), lengths[1].get(layer, 0.0)
            report.rows.append((layer, "length um", first, second, xor_area))
            if traced and abs(first - second) > LENGTH_TOLERANCE_UM:
                report.problems.append(f"{layer}: centreline length differs by {second - first:+.3f} um "
                                       f"(coil {one.name} {first:.3f}, coil {two.name} {second:.3f})")

    # each port of coil 2 sits where the matching port of coil 1 lands
    for mine, theirs in zip((one.first, one.second), (two.first, two.second)):
        metal, (x, y) = recovery.labels[mine]
        landed = turn * db.Point(round(x * 1000), round(y * 1000))
        other_metal, (ox, oy) = recovery.labels[theirs]
        if other_metal != metal or landed != db.Point(round(ox * 1000), round(oy * 1000)):
            report.problems.append(f"{other_metal}: port {theirs} at ({ox:g}, {oy:g}) um is not port {mine} turned "
                                   f"180 degrees ({landed.x / 1000:g}, {landed.y / 1000:g}) um")
    return report


def check(path):
    try:
        recovery = coils.recover(path)
    except coils.RecoveryError as error:
        return Report(problems=[str(error)])
    return compare(recovery)


def main(argv=None):
    return run_command(check, "novwind-symmetry", "each coil of a transformer against the other turned 180 degrees", argv)


if __name__ == "__main__":
    sys.exit(main())
