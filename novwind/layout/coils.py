import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

from novwind import kit
from novwind.layout.reader import extract_nets

FST_COILS = (("P1", "P3"), ("P2", "P4"))
TOP_METAL = "TopMetal2"

# widest trace whose two sides are paired into a centreline
WIDEST_TRACE_NM = 30000
# vias further apart than this belong to separate stacks
STACK_GAP_NM = 2000
# a step, a lead or a lane jog runs along the normal of its octagon side
RADIAL_DEGREES = 5.0
QUADRANTS = ("NE", "NW", "SW", "SE")


class RecoveryError(ValueError):
    pass


@dataclass
class Coil:
    first: str
    second: str
    polygons: dict
    vias: dict
    path: list

    @property
    def name(self):
        return f"{self.first}-{self.second}"

    def segments(self):
        # straight runs on one metal, in um, in walking order
        result = []
        for (layer_a, xa, ya), (layer_b, xb, yb) in zip(self.path, self.path[1:]):
            if layer_a == layer_b and math.hypot(xb - xa, yb - ya) > 1e-4:
                result.append((layer_a, (xa, ya), (xb, yb)))
        return result

    def hops(self):
        return [(layer_a, layer_b, xa, ya) for (layer_a, xa, ya), (layer_b, _, _) in zip(self.path, self.path[1:])
                if layer_a != layer_b]

    def lengths(self):
        result = {}
        for layer, (xa, ya), (xb, yb) in self.segments():
            result[layer] = result.get(layer, 0.0) + math.hypot(xb - xa, yb - ya)
        return result


@dataclass
class Recovery:
    box: db.Box
    coils: list
    labels: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def centre(self):
        # the lower turn metal of both coils fills the octagon's rings and nothing else, so its box
        # stays centred where a lead or a detour on the other metals makes the cell's box lopsided
        area = {}
        for coil in self.coils:
            for metal, region in coil.polygons.items():
                if metal in kit.METALS and metal != TOP_METAL:
                    area[metal] = area.get(metal, 0) + region.area()
        box = self.box
        if area:
            lower = max(area, key=lambda metal: (area[metal], metal))
            box = db.Box()
            for coil in self.coils:
                if lower in coil.polygons:
                    box += coil.polygons[lower].bbox()
        return (0.5 * (box.left + box.right) / 1000, 0.5 * (box.bottom + box.top) / 1000)


@dataclass
class _Piece:
    layer: str
    polygon: int
    start: tuple
    end: tuple
    width: float
    stops: list = field(default_factory=list)

    def point(self, t):
        return (self.start[0] + t * (self.end[0] - self.start[0]), self.start[1] + t * (self.end[1] - self.start[1]))

    def project(self, point):
        dx, dy = self.end[0] - self.start[0], self.end[1] - self.start[1]
        return ((point[0] - self.start[0]) * dx + (point[1] - self.start[1]) * dy) / (dx * dx + dy * dy)


class _Graph:
    def __init__(self):
        self.edges = {}

    def key(self, layer, point):
        return (layer, round(point[0], 1), round(point[1], 1))

    def join(self, a, b, length=None):
        if a == b:
            return
        if length is None:
            length = math.hypot(a[1] - b[1], a[2] - b[2])
        self.edges.setdefault(a, {})[b] = length
        self.edges.setdefault(b, {})[a] = length

    def shortest(self, source, target):
        distance = {source: 0.0}
        previous = {}
        queue = [(0.0, source)]
        while queue:
            here, node = heapq.heappop(queue)
            if node == target:
                break
            if here > distance.get(node, math.inf):
                continue
            for neighbour, length in sorted(self.edges.get(node, {}).items()):
                there = here + length
                if there < distance.get(neighbour, math.inf):
                    distance[neighbour] = there
                    previous[neighbour] = node
                    heapq.heappush(queue, (there, neighbour))
        if target not in distance:
            return None
        path = [target]
        while path[-1] != source:
            path.append(previous[path[-1]])
        return path[::-1]


def _polygons(region):
    return list(region.each_merged())


def _inside(polygons, point):
    probe = db.Point(round(point[0]), round(point[1]))
    for index, polygon in enumerate(polygons):
        if polygon.inside(probe):
            return index
    return None


def _pieces(layer, region, polygons, short_links=False):
    # each pair of facing parallel sides of a trace gives the midline between them
    pieces = []
    pairs = region.width_check(WIDEST_TRACE_NM, False, db.Metrics.Projection, None, None, None)
    for pair in pairs.each():
        first, second = pair.first, pair.second
        d1, d2 = first.d(), second.d()
        if d1.x * d2.y - d1.y * d2.x != 0 or d1.x * d2.x + d1.y * d2.y >= 0:
            continue
        width = pair.distance()
        run = 0.5 * (first.length() + second.length())
        # a pair across a trace's length (its two ends) is no midline, unless a link shorter
        # than half its width is the only way through
        if 2 * run < width and not short_links:
            continue
        start = (0.5 * (first.p1.x + second.p2.x), 0.5 * (first.p1.y + second.p2.y))
        end = (0.5 * (first.p2.x + second.p1.x), 0.5 * (first.p2.y + second.p1.y))
        if math.hypot(end[0] - start[0], end[1] - start[1]) < 1:
            continue
        middle = (0.5 * (start[0] + end[0]), 0.5 * (start[1] + end[1]))
        polygon = _inside(polygons, middle)
        if polygon is None:
            continue
        pieces.append(_Piece(layer, polygon, start, end, float(width), [(0.0, start), (1.0, end)]))
    return pieces


def _crossing(a, b):
    (x1, y1), (x2, y2) = a.start, a.end
    (x3, y3), (x4, y4) = b.start, b.end
    denominator = (x1 - x2) * (y3 - y4) - (y1 - y2) * (x3 - x4)
    if abs(denominator) < 1e-9 * max(1.0, abs(x1 - x2) + abs(y1 - y2)) * max(1.0, abs(x3 - x4) + abs(y3 - y4)):
        return None
    t = ((x1 - x3) * (y3 - y4) - (y1 - y3) * (x3 - x4)) / denominator
    return a.point(t)


def _distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


def _join_pieces(graph, pieces, polygons):
    # close the gaps at bends, jogs and tees between the midlines of one polygon
    for a in pieces:
        for end in (a.start, a.end):
            for b in pieces:
                if b is a or b.polygon != a.polygon:
                    continue
                reach = max(a.width, b.width)
                for other in (b.start, b.end):
                    if _distance(end, other) > reach:
                        continue
                    corner = _crossing(a, b)
                    if (corner is not None and _distance(corner, end) <= reach and _distance(corner, other) <= reach
                            and _inside([polygons[a.polygon]], corner) is not None):
                        graph.join(graph.key(a.layer, end), graph.key(a.layer, corner))
                        graph.join(graph.key(a.layer, corner), graph.key(a.layer, other))
                    elif _inside([polygons[a.polygon]], ((end[0] + other[0]) / 2, (end[1] + other[1]) / 2)) is not None:
                        graph.join(graph.key(a.layer, end), graph.key(a.layer, other))
                t = b.project(end)
                if 0 < t < 1:
                    foot = b.point(t)
                    if _distance(foot, end) <= 0.5 * (a.width + b.width):
                        b.stops.append((t, foot))
                        graph.join(graph.key(a.layer, end), graph.key(a.layer, foot))


def _attach(graph, pieces, polygons, layer, point, what):
    polygon = _inside(polygons, point)
    candidates = [piece for piece in pieces if piece.polygon == polygon] if polygon is not None else []
    if not candidates:
        raise RecoveryError(f"{what} at ({point[0] / 1000:g}, {point[1] / 1000:g}) um lies on no trace of {layer}")
    best = None
    for piece in candidates:
        t = min(1.0, max(0.0, piece.project(point)))
        foot = piece.point(t)
        if best is None or _distance(foot, point) < best[0]:
            best = (_distance(foot, point), piece, t, foot)
    _, piece, t, foot = best
    piece.stops.append((t, foot))
    return graph.key(layer, foot)


def _clusters(cuts, lower, upper):
    # vias of one stack share both metals and sit close together
    entries = []
    for polygon in cuts.each():
        box = polygon.bbox()
        centre = (box.center().x, box.center().y)
        entries.append((_inside(lower, centre), _inside(upper, centre), box, centre))
    owner = list(range(len(entries)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    for i, (low_i, high_i, box_i, _) in enumerate(entries):
        for j in range(i + 1, len(entries)):
            low_j, high_j, box_j, _ = entries[j]
            if (low_i, high_i) == (low_j, high_j) and box_i.enlarged(STACK_GAP_NM, STACK_GAP_NM).overlaps(box_j):
                owner[root(j)] = root(i)
    groups = {}
    for index, entry in enumerate(entries):
        groups.setdefault(root(index), []).append(entry)
    return list(groups.values())


@dataclass
class ViaStack:
    via: str
    lower: str
    upper: str
    centre: tuple
    vias: list


def via_stacks(coil):
    """The coil's via arrays, one per via layer and place, in um."""
    outlines = {metal: _polygons(coil.polygons[metal]) for metal in kit.METALS if metal in coil.polygons}
    result = []
    for lower, via in zip(kit.METALS, kit.VIAS):
        if via not in coil.polygons:
            continue
        upper = kit.METALS[kit.METALS.index(lower) + 1]
        for group in _clusters(coil.polygons[via], outlines[lower], outlines[upper]):
            boxes = [(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for _, _, box, _ in group]
            centre = (sum(entry[3][0] for entry in group) / len(group) / 1000,
                      sum(entry[3][1] for entry in group) / len(group) / 1000)
            result.append(ViaStack(via, lower, upper, centre, boxes))
    return result


def _gather(extraction, net, first, second):
    l2n = extraction.netlist
    polygons = {}
    vias = {}
    problems = []
    for metal in kit.METALS:
        region = l2n.shapes_of_net(net, extraction.metals[metal], True)
        region.merge()
        if not region.is_empty():
            polygons[metal] = region
    for lower, via in zip(kit.METALS, kit.VIAS):
        cuts = l2n.shapes_of_net(net, extraction.cuts[via], True)
        cuts.merge()
        if cuts.is_empty():
            continue
        polygons[via] = cuts
        vias[via] = cuts.count()
        for metal in (lower, kit.METALS[kit.METALS.index(lower) + 1]):
            if metal not in polygons:
                problems.append(f"coil {first}-{second}: its {via} lands on no {metal}, so layer {metal} is missing")
    return Coil(first, second, polygons, vias, None), problems


def _centreline(coil, label_points):
    try:
        return _walk(coil, label_points, False)
    except RecoveryError:
        return _walk(coil, label_points, True)


def _walk(coil, label_points, short_links):
    metals = [metal for metal in kit.METALS if metal in coil.polygons]
    outlines = {metal: _polygons(coil.polygons[metal]) for metal in metals}
    pieces = {}
    graph = _Graph()
    for metal in metals:
        pieces[metal] = _pieces(metal, coil.polygons[metal], outlines[metal], short_links)
        _join_pieces(graph, pieces[metal], outlines[metal])

    for array in via_stacks(coil):
        centre = (1000 * array.centre[0], 1000 * array.centre[1])
        ends = []
        for metal in (array.lower, array.upper):
            foot = _attach(graph, pieces[metal], outlines[metal], metal, centre, f"{array.via} stack")
            graph.join(foot, graph.key(metal, centre))
            ends.append(graph.key(metal, centre))
        graph.join(ends[0], ends[1], 0.0)

    ports = []
    for name in (coil.first, coil.second):
        metal, point = label_points[name]
        if metal not in outlines:
            raise RecoveryError(f"coil {coil.name}: label {name} touches no {metal} of the coil")
        ports.append(_attach(graph, pieces[metal], outlines[metal], metal, point, f"label {name}"))

    # every stop along a midline joins its neighbours
    for layer_pieces in pieces.values():
        for piece in layer_pieces:
            stops = sorted(piece.stops, key=lambda stop: stop[0])
            for (_, a), (_, b) in zip(stops, stops[1:]):
                graph.join(graph.key(piece.layer, a), graph.key(piece.layer, b))

    walk = graph.shortest(*ports)
    if walk is None:
        raise RecoveryError(f"coil {coil.name}: no centreline joins {coil.first} to {coil.second} through the coil's traces")
    return _straighten([(layer, x / 1000, y / 1000) for layer, x, y in walk])


def _straighten(path):
    # drop repeated points and merge collinear runs on one layer
    result = []
    for point in path:
        if result and point[0] == result[-1][0] and math.hypot(point[1] - result[-1][1], point[2] - result[-1][2]) < 1e-4:
            continue
        if len(result) >= 2 and result[-1][0] == result[-2][0] == point[0]:
            (_, xa, ya), (_, xb, yb) = result[-2], result[-1]
            ux, uy = xb - xa, yb - ya
            vx, vy = point[1] - xb, point[2] - yb
            if abs(ux * vy - uy * vx) <= 1e-6 * math.hypot(ux, uy) * math.hypot(vx, vy) and ux * vx + uy * vy > 0:
                result[-1] = point
                continue
        result.append(point)
    return result


def recover(path, coils=FST_COILS):
    try:
        extraction = extract_nets(path)
    except (OSError, ValueError) as error:
        raise RecoveryError(str(error)) from None

    labels = {}
    for name, metal, point, net in extraction.labels:
        if name in labels:
            raise RecoveryError(f"label {name} is placed twice")
        labels[name] = (metal, (point.x * 1000, point.y * 1000), net)
    for first, second in coils:
        for name in (first, second):
            if name not in labels:
                raise RecoveryError(f"coil {first}-{second}: no label {name}")
            if labels[name][2] is None:
                raise RecoveryError(f"coil {first}-{second}: label {name} touches no {labels[name][0]}")

    recovery = Recovery(db.Box(), [],
                        {name: (metal, (x / 1000, y / 1000)) for name, (metal, (x, y), _) in labels.items()})
    owners = {}
    for first, second in coils:
        net = labels[first][2]
        coil, problems = _gather(extraction, net, first, second)
        recovery.problems += problems
        if labels[second][2].cluster_id != net.cluster_id:
            recovery.problems.append(f"coil {coil.name} is open: {second} does not lie on the net of {first}")
        if net.cluster_id in owners:
            recovery.problems.append(f"coils {owners[net.cluster_id]} and {coil.name} share one net")
        owners[net.cluster_id] = coil.name
        for region in coil.polygons.values():
            recovery.box += region.bbox()
        recovery.coils.append(coil)

    if recovery.problems:
        return recovery
    label_points = {name: (metal, point) for name, (metal, point, _) in labels.items()}
    for coil in recovery.coils:
        try:
            coil.path = _centreline(coil, label_points)
        except RecoveryError as error:
            recovery.problems.append(str(error))
    return recovery


@dataclass
class Segment:
    layer: str
    start: tuple
    end: tuple
    quadrant: str
    sense: int
    apothem: float

    @property
    def length(self):
        return math.hypot(self.end[0] - self.start[0], self.end[1] - self.start[1])


def _normal(x, y):
    # outward normal of the octagon side nearest the point
    angle = round(math.atan2(y, x) / (math.pi / 4)) * (math.pi / 4)
    return math.cos(angle), math.sin(angle)


def _quadrant(x, y):
    angle = math.degrees(math.atan2(y, x)) % 360
    return QUADRANTS[min(3, int(angle // 90))]


def classify(layer, start, end, centre):
    x = 0.5 * (start[0] + end[0]) - centre[0]
    y = 0.5 * (start[1] + end[1]) - centre[1]
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = math.hypot(dx, dy)
    normal_x, normal_y = _normal(x, y)
    along = abs(dx * normal_x + dy * normal_y) / length
    apothem = x * normal_x + y * normal_y
    if along >= math.cos(math.radians(RADIAL_DEGREES)):
        sense = 0
    else:
        sense = 1 if x * dy - y * dx > 0 else -1
    return Segment(layer, start, end, _quadrant(x, y), sense, apothem)
