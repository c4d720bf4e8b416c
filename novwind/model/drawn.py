import math
from dataclasses import dataclass, field

import klayout.db as db

from novwind import kit
from novwind.layout import coils

# a chord this long across a run always leaves its trace
CHORD_UM = 60.0
# a via row holds the vias within this distance along the current
ROW_UM = 0.3
# a run within this angle of its octagon side follows the track
ALONG_DEGREES = 5.0
CENTRE_PASSES = 5


class DrawnError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    metal: str
    start: tuple
    end: tuple
    width: float
    lead: bool

    @property
    def length(self):
        return math.hypot(self.end[0] - self.start[0], self.end[1] - self.start[1])


@dataclass(frozen=True)
class Stack:
    via: str
    lower: str
    upper: str
    rows: tuple
    count: int
    upward: bool
    lead: bool


@dataclass
class DrawnCoil:
    first: str
    second: str
    runs: list
    stacks: list
    turns: int
    outer_diameter: float
    inner_diameter: float
    track_width: float
    turn_metals: tuple
    polygons: dict = field(repr=False)

    @property
    def name(self):
        return f"{self.first}-{self.second}"

    @property
    def average_diameter(self):
        return 0.5 * (self.outer_diameter + self.inner_diameter)


@dataclass
class Drawing:
    path: str
    coils: list
    centre: tuple
    box: tuple

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def _chord(region, point, unit):
    # width of the trace across a run, from the cut through its middle
    nx, ny = -unit[1], unit[0]
    a = db.Point(round(1000 * (point[0] - CHORD_UM * nx)), round(1000 * (point[1] - CHORD_UM * ny)))
    b = db.Point(round(1000 * (point[0] + CHORD_UM * nx)), round(1000 * (point[1] + CHORD_UM * ny)))
    probe = (point[0] * 1000, point[1] * 1000)
    for edge in (db.Edges([db.Edge(a, b)]) & region).each():
        ex, ey = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = math.hypot(ex, ey)
        t = ((probe[0] - edge.p1.x) * ex + (probe[1] - edge.p1.y) * ey) / length
        if -2 <= t <= length + 2:
            return length / 1000
    return None


def _runs(coil, centre):
    runs = []
    for metal, start, end in coil.segments():
        length = math.hypot(end[0] - start[0], end[1] - start[1])
        middle = (0.5 * (start[0] + end[0]), 0.5 * (start[1] + end[1]))
        unit = ((end[0] - start[0]) / length, (end[1] - start[1]) / length)
        width = _chord(coil.polygons[metal], middle, unit)
        if width is None or width <= 0:
            raise DrawnError(f"coil {coil.name}: no {metal} across the run at ({middle[0]:.3f}, {middle[1]:.3f}) um")
        runs.append((metal, start, end, width, coils.classify(metal, start, end, centre)))
    return runs


def _rows(stack, along):
    # vias that share a position along the current form one row
    ax, ay = along
    keyed = sorted(stack.vias, key=lambda box: 0.5 * (box[0] + box[2]) * ax + 0.5 * (box[1] + box[3]) * ay)
    rows = []
    for box in keyed:
        position = 0.5 * (box[0] + box[2]) * ax + 0.5 * (box[1] + box[3]) * ay
        if rows and position - rows[-1][0] <= ROW_UM:
            rows[-1][1].append(box)
        else:
            rows.append((position, [box]))
    result = []
    for _, boxes in rows:
        x = sum(0.5 * (b[0] + b[2]) for b in boxes) / len(boxes)
        y = sum(0.5 * (b[1] + b[3]) for b in boxes) / len(boxes)
        across = max(b[2] for b in boxes) - min(b[0] for b in boxes)
        deep = max(b[3] for b in boxes) - min(b[1] for b in boxes)
        if abs(ax) > abs(ay):
            across, deep = deep, across
        result.append((x, y, across, deep, len(boxes)))
    return tuple(result)


def _stack_at(stacks, lower, upper, x, y):
    for stack in stacks:
        if stack.lower == lower and stack.upper == upper and math.hypot(stack.centre[0] - x, stack.centre[1] - y) < 1e-3:
            return stack
    raise DrawnError(f"no via array between {lower} and {upper} at ({x:.3f}, {y:.3f}) um")


def _along_side(entry, centre):
    # a run that follows its octagon side, within ALONG_DEGREES
    metal, start, end, width, segment = entry
    x = 0.5 * (start[0] + end[0]) - centre[0]
    y = 0.5 * (start[1] + end[1]) - centre[1]
    angle = round(math.atan2(y, x) / (math.pi / 4)) * (math.pi / 4)
    length = math.hypot(end[0] - start[0], end[1] - start[1])
    normal = ((end[0] - start[0]) * math.cos(angle) + (end[1] - start[1]) * math.sin(angle)) / length
    return abs(normal) <= math.sin(math.radians(ALONG_DEGREES))


def _turn_metals(entries, centre):
    lengths = {}
    for entry in entries:
        if _along_side(entry, centre):
            lengths[entry[0]] = lengths.get(entry[0], 0.0) + entry[4].length
    ranked = sorted(lengths, key=lambda metal: (-lengths[metal], metal))
    if len(ranked) < 2:
        raise DrawnError("the coil does not follow its octagon on two metals")
    return set(ranked[:2])


def _track_runs(entries, centre):
    # runs of the winding proper: on a turn metal and along the octagon
    metals = _turn_metals(entries, centre)
    return [index for index, entry in enumerate(entries) if entry[0] in metals and _along_side(entry, centre)]


def _lead_span(entries, centre):
    # the winding runs from its first run along a track to its last one; the rest are leads
    tracked = _track_runs(entries, centre)
    if not tracked:
        raise DrawnError("the coil has no run along its octagon")
    return tracked[0], tracked[-1]


def _measure(entries, centre, first, last):
    tracked = set(_track_runs(entries, centre))
    winding = [entry for index, entry in enumerate(entries) if index in tracked]
    weights = {}
    for metal, start, end, width, segment in winding:
        key = round(width, 3)
        weights[key] = weights.get(key, 0.0) + segment.length
    track = max(weights, key=lambda key: (weights[key], key))
    tracks = [entry for entry in winding if abs(entry[3] - track) <= 1e-3]
    outer = max(entry[4].apothem for entry in tracks) + 0.5 * track
    inner = min(entry[4].apothem for entry in tracks) - 0.5 * track
    return track, 2 * outer, 2 * inner


def _turns(entries, centre, first, last, away):
    # tracks crossed by a ray from the centre, pointing away from the ports
    count = 0
    ray = (centre[0] + 1e4 * away[0], centre[1] + 1e4 * away[1])
    tracked = set(_track_runs(entries, centre))
    for index, (metal, start, end, width, segment) in enumerate(entries):
        if index in tracked and _segments_cross(centre, ray, start, end):
            count += 1
    return count


def _segments_cross(a, b, c, d):
    def side(p, q, r):
        return (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
    return side(a, b, c) * side(a, b, d) < 0 and side(c, d, a) * side(c, d, b) < 0


def _coil(coil, centre, away):
    entries = _runs(coil, centre)
    first, last = _lead_span(entries, centre)
    track, outer, inner = _measure(entries, centre, first, last)
    turns = _turns(entries, centre, first, last, away)
    if turns < 1:
        raise DrawnError(f"coil {coil.name}: no turn crosses the ray away from its ports")
    if inner <= 0 or outer <= inner:
        raise DrawnError(f"coil {coil.name}: outer {outer:.3f} um and inner {inner:.3f} um diameters are not a ring")
    runs = [Run(metal, start, end, width, not first <= index <= last)
            for index, (metal, start, end, width, _) in enumerate(entries)]

    # a via array is a lead one when it sits outside the winding span
    arrays = coils.via_stacks(coil)
    stacks = []
    walked = 0
    for (layer_a, xa, ya), (layer_b, xb, yb) in zip(coil.path, coil.path[1:]):
        if layer_a == layer_b:
            if math.hypot(xb - xa, yb - ya) > 1e-4:
                walked += 1
            continue
        low, high = sorted((layer_a, layer_b), key=kit.METALS.index)
        array = _stack_at(arrays, low, high, xa, ya)
        along = _current_direction(coil.path, (layer_a, xa, ya))
        stacks.append(Stack(array.via, low, high, _rows(array, along), len(array.vias),
                            kit.METALS.index(layer_b) > kit.METALS.index(layer_a),
                            not first < walked <= last))
    metals = tuple(sorted(_turn_metals(entries, centre), key=kit.METALS.index, reverse=True))
    return DrawnCoil(coil.first, coil.second, runs, stacks, turns, outer, inner, track, metals, coil.polygons)


def _current_direction(path, point):
    # direction of the horizontal run that reaches or leaves the via array
    index = path.index(point)
    for step in (-1, 1):
        j = index
        while 0 <= j + step < len(path):
            a, b = path[j], path[j + step]
            if a[0] == b[0] and math.hypot(b[1] - a[1], b[2] - a[2]) > 1e-4:
                length = math.hypot(b[1] - a[1], b[2] - a[2])
                return ((b[1] - a[1]) / length, (b[2] - a[2]) / length)
            j += step
    return (1.0, 0.0)


def read(path, recovery=None):
    """Both coils of a drawn transformer, measured on their own polygons."""
    try:
        recovery = recovery or coils.recover(path)
    except coils.RecoveryError as error:
        raise DrawnError(str(error)) from None
    if recovery.problems:
        raise DrawnError("; ".join(recovery.problems))
    if len(recovery.coils) != 2:
        raise DrawnError(f"{len(recovery.coils)} coils recovered, the transformer has 2")
    box = (recovery.box.left / 1000, recovery.box.bottom / 1000, recovery.box.right / 1000, recovery.box.top / 1000)
    centre = _winding_centre(recovery.coils, recovery.centre)
    return Drawing(str(path), [_coil(coil, centre, _away(recovery, coil, centre)) for coil in recovery.coils],
                   centre, box)


def _winding_centre(coil_list, centre):
    # a lead that sticks out moves the box but not the turns, so the centre is that of the windings
    for _ in range(CENTRE_PASSES):
        xs, ys = [], []
        for coil in coil_list:
            entries = _runs(coil, centre)
            for index in _track_runs(entries, centre):
                metal, start, end, width, segment = entries[index]
                xs += [start[0], end[0]]
                ys += [start[1], end[1]]
        moved = (0.5 * (min(xs) + max(xs)), 0.5 * (min(ys) + max(ys)))
        if math.hypot(moved[0] - centre[0], moved[1] - centre[1]) < 1e-4:
            return moved
        centre = moved
    raise DrawnError(f"the centre of the windings does not settle within {CENTRE_PASSES} passes")


def _away(recovery, coil, centre):
    ports = [recovery.labels[name][1] for name in (coil.first, coil.second)]
    x = 0.5 * (ports[0][0] + ports[1][0]) - centre[0]
    y = 0.5 * (ports[0][1] + ports[1][1]) - centre[1]
    size = math.hypot(x, y)
    if size < 1e-3:
        raise DrawnError(f"coil {coil.name}: its ports sit about the centre, so no side is away from them")
    return (-x / size, -y / size)
