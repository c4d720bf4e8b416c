import argparse
import datetime
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import gdstk

from novwind import kit
from novwind.geometry import octagon
from novwind.geometry.via_stack import via_stack_shapes
from novwind.kit import RuleError

TOP_METAL = "TopMetal2"
LOWER_METALS = ("Metal3", "Metal4", "Metal5")
PORTS = ("P1", "P2", "P3", "P4")
MAX_TURNS = 10
# a fixed library date keeps the GDS the same bytes for the same parameters
GDS_DATE = datetime.datetime(2000, 1, 1)


@dataclass(frozen=True)
class FstParameters:
    turns: int = 4
    width_um: float = 4.99
    space_um: float = 3.01
    inner_diameter_um: float = 100.0
    lower_metal: str = "Metal3"
    underpass_metal: str = "TopMetal1"
    crossing_vias: int = 3

    @classmethod
    def from_toml(cls, path):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        values = table.get("fst", table)
        known = {field.name for field in fields(cls)}
        unknown = sorted(set(values) - known)
        if unknown:
            raise RuleError(f"{path}: unknown fst parameter(s) {', '.join(unknown)}; known are {', '.join(sorted(known))}")
        return cls(**values)


@dataclass(frozen=True)
class Frame:
    width: int
    space: int
    pitch: int
    lane: int
    gap: int
    via_length: int
    approach: int
    steps: tuple
    tracks: tuple
    lead: int
    pad: int


def frame(parameters):
    p = parameters
    if not isinstance(p.turns, int) or not 1 <= p.turns <= MAX_TURNS:
        raise RuleError(f"turns must be a whole number from 1 to {MAX_TURNS}, not {p.turns!r}")
    if p.lower_metal not in LOWER_METALS:
        raise RuleError(
            f"lower turn metal {p.lower_metal} is not one of {', '.join(LOWER_METALS)}; "
            "the crossings need at least one metal between it and TopMetal2")
    between = kit.metals_between(p.lower_metal, TOP_METAL)[1:-1]
    if p.underpass_metal not in between:
        raise RuleError(f"underpass metal {p.underpass_metal} must lie between {p.lower_metal} and {TOP_METAL}")
    if not isinstance(p.crossing_vias, int) or p.crossing_vias < 1:
        raise RuleError(f"crossing_vias must be a whole number of at least 1, not {p.crossing_vias!r}")

    width = kit.to_nm(p.width_um)
    space = kit.to_nm(p.space_um)
    for metal in (TOP_METAL, p.lower_metal, p.underpass_metal):
        octagon.check_width(metal, width, "track width")
    for metal in (TOP_METAL, p.lower_metal):
        octagon.check_space(metal, space, "track space")
    if width % 10:
        raise RuleError(f"track width {p.width_um} um must be a multiple of 10 nm so the centre line stays on grid")

    # wide TopMetal2 lines need TM2.bR space; the 45-degree width is the wider one
    wide = kit.rule_nm("TM2.bR_w")
    diagonal_width = octagon.diagonal_step(width) / octagon.SQRT2
    if max(width, diagonal_width) > wide and space < kit.rule_nm("TM2.bR"):
        raise RuleError(
            f"track width {p.width_um} um ({diagonal_width / 1000:.4f} um on 45-degree sides) is wider than "
            f"{wide / 1000:g} um, so TM2.bR asks {kit.rule_um('TM2.bR'):g} um of space, not {p.space_um} um")

    # crossing lanes: two lanes and a gap, then TM2.b to the next track's crossing
    pitch = width + space
    gap = kit.rule_nm("TM2.b")
    lane = kit.snap_down((pitch - 2 * gap) // 2)
    via = kit.rule_nm("TV2.a")
    via_enclosure = max(kit.rule_nm("TV2.c"), kit.rule_nm("TV2.d"))
    lane_needed = max(kit.rule_nm("TM2.a"), kit.rule_nm("TM1.a"), via + 2 * via_enclosure)
    if lane < lane_needed:
        raise RuleError(
            f"pitch {pitch / 1000:g} um leaves {lane / 1000:g} um crossing lanes; two lanes of "
            f"{lane_needed / 1000:g} um (TM2.a, TV2.a with TV2.c/TV2.d) and TM2.b gaps need a pitch of "
            f"{(2 * lane_needed + 2 * gap) / 1000:g} um")
    via_length = p.crossing_vias * via + (p.crossing_vias - 1) * kit.rule_nm("TV2.b") + 2 * via_enclosure

    inner_diameter = kit.to_nm(p.inner_diameter_um)
    if inner_diameter % 10:
        raise RuleError(f"inner diameter {p.inner_diameter_um} um must be a multiple of 10 nm")
    track_list = tuple(octagon.tracks(inner_diameter // 2, p.turns, width, space))

    # steps fanned along the north side, the last one at the east end of the innermost track;
    # the P1 lead leaves the outermost track's north-west diagonal for the corner of the box
    innermost, outermost = track_list[-1], track_list[0]
    last = kit.snap_down(innermost.half_side("inner") - width // 2)
    lead = kit.snap_down(outermost.outer - 2 * gap - width - outermost.outer_diagonal)
    steps = (lead - width // 2,) + tuple(last - (p.turns - index) * pitch for index in range(1, p.turns + 1))
    for index in range(1, p.turns + 1):
        track = track_list[index] if index < p.turns else innermost
        if steps[index] - width // 2 < -track.half_side("inner"):
            needed = _least_inner_diameter(p.turns, width, space)
            raise RuleError(
                f"inner diameter {p.inner_diameter_um} um is too small for the steps on the north side; "
                f"{p.turns} turns at {pitch / 1000:g} um pitch need at least {needed / 1000:g} um")
    if steps[1] - width // 2 - lead < space:
        raise RuleError(
            f"the P1 lead at {lead / 1000:g} um comes within {(steps[1] - width // 2 - lead) / 1000:g} um of the "
            f"first step; the octagon is too small for {p.turns} turns at {pitch / 1000:g} um pitch")
    # the P3 pad sits west of the P1 lead in the same corner, one space apart
    pad = lead - width - space - width // 2
    clear = outermost.outer - width - outermost.outer_diagonal - kit.snap_up(space * octagon.SQRT2)
    if pad - width // 2 < -outermost.outer or pad + width // 2 > clear:
        raise RuleError(f"the P1 lead and the P3 pad do not fit in the north-west corner of a "
                        f"{2 * outermost.outer / 1000:g} um octagon")
    return Frame(width, space, pitch, lane, gap, via_length, gap, steps, track_list, lead, pad)


def _least_inner_diameter(turns, width, space):
    # the smallest grid inner diameter whose north sides hold every step
    for diameter in range(kit.snap_up(2 * width), 400000, 2 * kit.GRID_NM):
        tracks = octagon.tracks(diameter // 2, turns, width, space)
        last = kit.snap_down(tracks[-1].half_side("inner") - width // 2)
        first = last - (turns - 1) * (width + space)
        track = tracks[1] if turns > 1 else tracks[-1]
        if first - width // 2 >= -track.half_side("inner"):
            return diameter
    raise RuleError(f"no inner diameter up to 400 um holds {turns} turns")


def riser(centre, f, lower_metal, low=None, high=None):
    # lower metal up to TopMetal2 in the outer lane, travelling +y, on a vertical track at x = centre;
    # each lane runs on into the full-width track so the offset joint keeps TM2.a across its corner
    left, right = centre + f.gap // 2, centre + f.gap // 2 + f.lane
    half = f.via_length // 2
    shapes = [(lower_metal, (left, -half - 2 * f.approach, right, half)),
              (TOP_METAL, (left, -half, right, half + 2 * f.approach))]
    shapes += via_stack_shapes(lower_metal, TOP_METAL, (left, -half, right, half))
    if low is not None:
        shapes.append((lower_metal, (centre - f.width // 2, low, centre + f.width // 2, -half - f.approach)))
        shapes.append((TOP_METAL, (centre - f.width // 2, half + f.approach, centre + f.width // 2, high)))
    return shapes


def dropper(centre, f, lower_metal, low=None, high=None):
    # TopMetal2 down to the lower metal in the inner lane, travelling +y
    left, right = centre - f.gap // 2 - f.lane, centre - f.gap // 2
    half = f.via_length // 2
    shapes = [(TOP_METAL, (left, -half - 2 * f.approach, right, half)),
              (lower_metal, (left, -half, right, half + 2 * f.approach))]
    shapes += via_stack_shapes(lower_metal, TOP_METAL, (left, -half, right, half))
    if low is not None:
        shapes.append((TOP_METAL, (centre - f.width // 2, low, centre + f.width // 2, -half - f.approach)))
        shapes.append((lower_metal, (centre - f.width // 2, half + f.approach, centre + f.width // 2, high)))
    return shapes


def _lead_band(track, lead, turn_end):
    # the north-west quarter of a track from a vertical cut on its diagonal at x = lead
    outer = [(lead, track.outer_diagonal + lead), octagon.vertex(3, track.outer, track.outer_diagonal),
             octagon.axis_point(4, turn_end, track.outer)]
    inner = [(lead, track.inner_diagonal + lead), octagon.vertex(3, track.inner, track.inner_diagonal),
             octagon.axis_point(4, turn_end, track.inner)]
    if not -track.inner <= lead <= track.inner - track.inner_diagonal:
        raise RuleError(f"the P1 lead at {lead / 1000:g} um does not cut the north-west diagonal of the outer track")
    return outer + list(reversed(inner))


def _layer_of(shape_layer):
    return kit.layer(shape_layer) if isinstance(shape_layer, str) else shape_layer


def _rotate(points):
    return [(-x, -y) for x, y in points]


def _box_points(box):
    x0, y0, x1, y1 = box
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def coil_shapes(parameters, f=None):
    p = parameters
    f = f or frame(p)
    lower = p.lower_metal
    shapes = []
    turn_end = f.via_length // 2 + f.approach
    half = f.width // 2

    def add_box(layer, box):
        shapes.append((layer, _box_points(box)))

    for index, track in enumerate(f.tracks):
        step_in, step_out = f.steps[index], f.steps[index + 1]

        # upper half on TopMetal2, lower half on the lower metal; the outermost track starts
        # on its north-west diagonal, where the P1 lead joins it
        if index == 0:
            shapes.append((TOP_METAL, _lead_band(track, f.lead, turn_end)))
        else:
            shapes.append((TOP_METAL, octagon.band(track, (2, step_in + half), (4, turn_end))))
        shapes.append((lower, octagon.band(track, (4, -turn_end), (8, -turn_end))))
        shapes.append((TOP_METAL, octagon.band(track, (0, turn_end), (2, step_out - half))))

        # east crossing rises, west crossing drops (the rotated copy of an east dropper)
        for layer, box in riser(track.centre, f, lower):
            add_box(layer, box)
        for layer, box in dropper(track.centre, f, lower):
            shapes.append((layer, _rotate(_box_points(box))))

        # step inward on TopMetal2, or end on the underpass via
        if index + 1 < len(f.tracks):
            add_box(TOP_METAL, (step_out - half, f.tracks[index + 1].inner, step_out + half, track.outer))
        else:
            end_box = (step_out - half, track.inner, step_out + half, track.outer)
            for layer, box in via_stack_shapes(p.underpass_metal, TOP_METAL, end_box):
                add_box(layer, box)

    # P1 lead up from the north-west diagonal into the corner, the resistor marker across it
    outermost = f.tracks[0]
    top = outermost.outer
    add_box(TOP_METAL, (f.lead - f.width, outermost.inner_diagonal + f.lead, f.lead, top))
    add_box("marker", (f.lead - f.width, top - f.gap - f.width, f.lead, top - f.gap))

    # underpass north under the turns, then west under the outermost track to the P3 pad in the corner,
    # so that it runs with the turns and never against them
    end = f.steps[-1]
    add_box(p.underpass_metal, (end - half, f.tracks[-1].inner, end + half, top))
    add_box(p.underpass_metal, (f.pad - half, top - f.width, end + half, top))
    pad_box = (f.pad - half, top - f.width, f.pad + half, top)
    for layer, box in via_stack_shapes(p.underpass_metal, TOP_METAL, pad_box):
        add_box(layer, box)

    labels = {"P1": (f.lead - half, top - f.gap // 2), "P3": (f.pad, top - half)}
    return shapes, labels


def _merged(points_by_layer):
    polygons = []
    for layer, point_lists in points_by_layer.items():
        number, datatype = layer
        pieces = [gdstk.Polygon([(x / 1000, y / 1000) for x, y in points]) for points in point_lists]
        polygons += gdstk.boolean(pieces, [], "or", precision=1e-3, layer=number, datatype=datatype)
    return polygons


def _collect(shapes, rotate=False):
    by_layer = {}
    for layer, points in shapes:
        if layer == "marker":
            key = kit.layer(TOP_METAL, "res")
        else:
            key = _layer_of(layer)
        if isinstance(points, tuple):
            points = _box_points(points)
        by_layer.setdefault(key, []).append(_rotate(points) if rotate else points)
    return by_layer


def build(parameters, name="fst"):
    f = frame(parameters)
    shapes, labels = coil_shapes(parameters, f)
    cell = gdstk.Cell(name)

    coil_one = _collect(shapes)
    coil_two = _collect(shapes, rotate=True)
    for by_layer in (coil_one, coil_two):
        cell.add(*_merged(by_layer))

    # coil 2 is coil 1 turned about the origin, so P2 and P4 sit opposite P1 and P3
    text_layer = kit.layer(TOP_METAL, "text")
    ports = {"P1": labels["P1"], "P3": labels["P3"],
             "P2": (-labels["P1"][0], -labels["P1"][1]), "P4": (-labels["P3"][0], -labels["P3"][1])}
    for port, (x, y) in ports.items():
        cell.add(gdstk.Label(port, (x / 1000, y / 1000), layer=text_layer[0], texttype=text_layer[1]))
    return cell


def crossing_test(parameters, count, length_um=30.0, name=None):
    # straight tracks side by side, one crossing cell each, for checking the cell alone
    f = frame(parameters)
    lower = parameters.lower_metal
    length = kit.to_nm(length_um)
    cell = gdstk.Cell(name or f"fst_crossing_{count}")
    by_layer = {}
    labels = []
    for index in range(count):
        centre = index * f.pitch
        for layer, box in riser(centre, f, lower, -length, length) + dropper(centre, f, lower, -length, length):
            by_layer.setdefault(_layer_of(layer), []).append(_box_points(box))
        labels += [(f"A{index}_S", lower, centre, -length + f.width // 2), (f"A{index}_N", TOP_METAL, centre, length - f.width // 2),
                   (f"B{index}_S", TOP_METAL, centre, -length + f.width // 2), (f"B{index}_N", lower, centre, length - f.width // 2)]
    cell.add(*_merged(by_layer))
    for text, metal, x, y in labels:
        number, texttype = kit.layer(metal, "text")
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
    return cell


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=GDS_DATE)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novwind-fst", description="draw the fully symmetrical 1:1 transformer")
    parser.add_argument("design", help="parameter file, designs/fst.toml")
    parser.add_argument("gds", help="GDS to write")
    parser.add_argument("--crossing", type=int, metavar="N", help="draw the crossing test structure with N tracks instead")
    arguments = parser.parse_args(argv)
    parameters = FstParameters.from_toml(arguments.design)
    if arguments.crossing:
        cell = crossing_test(parameters, arguments.crossing)
    else:
        cell = build(parameters)
    write_gds(cell, arguments.gds)


if __name__ == "__main__":
    main()
