import argparse
import math
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from novwind import kit
from novwind.layout import coils as coil_recovery
from novwind.model import drawn, magic, neumann, spice, stack

MU0_NH_PER_UM = 4e-4 * math.pi
# modified Wheeler coefficients of the transformer paper's equation (1)
WHEELER = (1.0, 2.29, 0.0, 0.19)
# ladder coefficients of the transformer paper's equation (3)
K_RP = 1.1
K_LP = 0.3
# slivers thinner than this are dropped from a capacitor's area
SLIVER_NM = 250
# vias of one coil and its own metal within this distance are one node
VIA_KEEPOUT_NM = 2000
CORNERS = (stack.NOMINAL, stack.THIN, stack.THICK)
CORNER_FILES = {stack.NOMINAL: "nominal", stack.THIN: "thin", stack.THICK: "thick"}


class ModelError(ValueError):
    pass


# what a bad layout, stack, netlist or run raises on its way through the model
FAILURES = (ModelError, drawn.DrawnError, coil_recovery.RecoveryError, magic.NetlistError, kit.KitError,
            spice.SpiceError, OSError, ValueError)


@dataclass
class Capacitor:
    kind: str
    coils: tuple
    metals: tuple
    area: float
    perimeter: float
    gap: float
    plate: float
    fringe: float
    nodes: dict

    @property
    def total(self):
        return self.plate + self.fringe


@dataclass
class CoilModel:
    name: str
    ports: tuple
    turns: int
    outer_diameter: float
    inner_diameter: float
    l_dc: float
    l_lead: float
    l_neumann: float
    r_metal: float
    r_via: float
    r_paper: float
    c_ox_paper: float

    @property
    def l_series(self):
        return self.l_dc + self.l_lead

    @property
    def r_dc(self):
        return self.r_metal + self.r_via


@dataclass
class Model:
    corner: int
    gds: str
    coils: list
    m: float
    k: float
    k_without_stacks: float
    k_closed_form: float
    vertical_offset: float
    capacitors: list
    substrate: dict
    box: tuple
    sources: dict = field(default_factory=dict)

    @property
    def corner_name(self):
        return CORNER_FILES[self.corner]

    def coil_to_coil(self):
        return sum(c.total for c in self.capacitors if c.kind == "coils")

    def coil_to_substrate(self, index):
        return sum(c.total for c in self.capacitors if c.kind == "substrate" and c.coils == (index,))


# inductance

def wheeler(turns, outer, inner):
    """L_DC (nH) of an octagonal coil, outer and inner diameters in um."""
    if turns <= 0 or inner <= 0 or outer <= inner:
        raise ModelError(f"no coil has {turns:g} turns, outer diameter {outer:g} um and inner diameter {inner:g} um")
    c1, c2, c3, c4 = WHEELER
    average = 0.5 * (outer + inner)
    fill = (outer - inner) / (outer + inner)
    return MU0_NH_PER_UM * turns**2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)


def closed_form_k(offset, average):
    return 0.9 - offset / average


def segments(coil, metals, with_stacks=True):
    """Neumann filaments of one coil: runs at their metal's mid-plane, and each via
    array as vertical filaments between the mid-planes, one per via row."""
    result = []
    shares = []
    leads = []
    for run in coil.runs:
        metal = metals[run.metal]
        z = metal.middle
        result.append(neumann.Segment((run.start[0], run.start[1], z), (run.end[0], run.end[1], z),
                                      run.width, metal.thickness.value))
        shares.append(1.0)
        leads.append(run.lead)
    if with_stacks:
        for array in coil.stacks:
            low, high = metals[array.lower].middle, metals[array.upper].middle
            if not array.upward:
                low, high = high, low
            for x, y, across, deep, count in array.rows:
                result.append(neumann.Segment((x, y, low), (x, y, high), across, deep))
                shares.append(count / array.count)
                leads.append(array.lead)
    return result, np.array(shares), np.array(leads)


def lead_inductance(filaments, shares, leads):
    if not leads.any():
        return 0.0
    chosen = [segment for segment, lead in zip(filaments, leads) if lead]
    return neumann.loop_inductance(chosen, shares[leads])


# resistance

def resistance(coil, metals, vias):
    metal = sum(metals[run.metal].sheet_resistance.value * run.length / run.width for run in coil.runs)
    via = sum(vias[array.via].value / array.count for array in coil.stacks)
    return metal, via


def paper_resistance(coil, metals, vias, top, lower):
    # the transformer paper's equation (2): half the length on each turn metal at the track width
    length = sum(run.length for run in coil.runs)
    half = length / (2 * coil.track_width)
    via = sum(vias[array.via].value / array.count for array in coil.stacks)
    return (metals[top].sheet_resistance.value + metals[lower].sheet_resistance.value) * half + via


# positions along each coil

def _walk_fractions(coil):
    lengths = [run.length for run in coil.runs]
    total = sum(lengths)
    if total <= 0:
        raise ModelError(f"coil {coil.name} has no length")
    ends = np.cumsum(lengths)
    return [(end - length / 2) / total for end, length in zip(ends, lengths)]


def node_weights(fraction):
    fraction = min(1.0, max(0.0, fraction))
    if fraction < 0.5:
        return {"first": 1 - 2 * fraction, "centre": 2 * fraction}
    return {"centre": 2 - 2 * fraction, "second": 2 * fraction - 1}


def _rectangle(run):
    dx, dy = run.end[0] - run.start[0], run.end[1] - run.start[1]
    nx, ny = -dy / run.length * run.width / 2, dx / run.length * run.width / 2
    corners = [(run.start[0] + nx, run.start[1] + ny), (run.end[0] + nx, run.end[1] + ny),
               (run.end[0] - nx, run.end[1] - ny), (run.start[0] - nx, run.start[1] - ny)]
    return db.Region(db.Polygon([db.Point(round(1000 * x), round(1000 * y)) for x, y in corners]))


def _nearest_fraction(coil, fractions, metal, point):
    best = None
    for run, fraction in zip(coil.runs, fractions):
        if run.metal != metal:
            continue
        dx, dy = run.end[0] - run.start[0], run.end[1] - run.start[1]
        t = ((point[0] - run.start[0]) * dx + (point[1] - run.start[1]) * dy) / run.length**2
        t = min(1.0, max(0.0, t))
        distance = math.hypot(run.start[0] + t * dx - point[0], run.start[1] + t * dy - point[1])
        if best is None or distance < best[0]:
            total = sum(r.length for r in coil.runs)
            best = (distance, fraction + (t - 0.5) * run.length / total)
    if best is None:
        raise ModelError(f"coil {coil.name} has no run on {metal}")
    return best[1]


def _spread(pieces):
    """Node-pair weights from (area, weights a, weights b) pieces, summing to 1."""
    total = sum(area for area, _, _ in pieces)
    result = {}
    for area, first, second in pieces:
        for node_a, weight_a in first.items():
            for node_b, weight_b in second.items():
                key = (node_a, node_b)
                result[key] = result.get(key, 0.0) + area / total * weight_a * weight_b
    return result


def _clean(region):
    region = region.merged()
    return region.sized(-SLIVER_NM).sized(SLIVER_NM) & region


def fringe_plate(region, per_area, gap):
    # plate area plus an edge term after Palmer's fringe correction for strips; ln(1 + 2 pi w / d)
    # stands for his ln(2 pi w / d), which turns negative on overlaps narrower than d / (2 pi)
    plate = fringe = 0.0
    area_total = perimeter_total = 0.0
    for polygon in region.each_merged():
        area = polygon.area() / 1e6
        perimeter = polygon.perimeter() / 1e3
        if area <= 0 or perimeter <= 0:
            continue
        width = 2 * area / perimeter
        plate += per_area * area
        fringe += per_area * perimeter * gap / (2 * math.pi) * (1 + math.log(1 + 2 * math.pi * width / gap))
        area_total += area
        perimeter_total += perimeter
    return area_total, perimeter_total, plate, fringe


def _between(coils, upper, lower):
    low, high = kit.METALS.index(lower), kit.METALS.index(upper)
    shield = db.Region()
    for coil in coils:
        for metal in kit.METALS[low + 1:high]:
            if metal in coil.polygons:
                shield += coil.polygons[metal]
    return shield


def _below(coils, metal):
    shield = db.Region()
    for coil in coils:
        for other in kit.METALS[:kit.METALS.index(metal)]:
            if other in coil.polygons:
                shield += coil.polygons[other]
    return shield


def _keepout(coil):
    region = db.Region()
    for via in kit.VIAS:
        if via in coil.polygons:
            region += coil.polygons[via]
    return region.sized(VIA_KEEPOUT_NM)


def coil_capacitors(drawing, metals, corner):
    coils = drawing.coils
    fractions = [_walk_fractions(coil) for coil in coils]
    used = [metal for metal in kit.METALS if any(metal in coil.polygons for coil in coils)]
    result = []
    for upper in used:
        for lower in used:
            if kit.METALS.index(lower) >= kit.METALS.index(upper):
                continue
            gap = metals[upper].bottom.value - metals[lower].top
            per_area = stack.area_capacitance(metals[lower].top, metals[upper].bottom.value, corner).value / 1000
            shield = _between(coils, upper, lower)
            for a, coil_a in enumerate(coils):
                for b, coil_b in enumerate(coils):
                    if upper not in coil_a.polygons or lower not in coil_b.polygons:
                        continue
                    overlap = coil_a.polygons[upper] & coil_b.polygons[lower]
                    overlap -= shield
                    if a == b:
                        overlap -= _keepout(coil_a)
                    overlap = _clean(overlap)
                    if overlap.is_empty():
                        continue
                    pieces = []
                    for run, fraction in zip(coil_a.runs, fractions[a]):
                        if run.metal != upper:
                            continue
                        piece = overlap & _rectangle(run)
                        if piece.is_empty():
                            continue
                        box = piece.bbox().center()
                        there = _nearest_fraction(coil_b, fractions[b], lower, (box.x / 1000, box.y / 1000))
                        pieces.append((piece.area() / 1e6, node_weights(fraction), node_weights(there)))
                    if not pieces:
                        continue
                    area, perimeter, plate, fringe = fringe_plate(overlap, per_area, gap)
                    nodes = _spread(pieces)
                    if a == b:
                        nodes = {key: value for key, value in nodes.items() if key[0] != key[1]}
                        if not nodes:
                            continue
                        scale = sum(nodes.values())
                        plate, fringe = plate * scale, fringe * scale
                        nodes = {key: value / scale for key, value in nodes.items()}
                    result.append(Capacitor("coils" if a != b else "own", (a, b), (upper, lower), area, perimeter,
                                            gap, plate, fringe, nodes))
    return result


def substrate_capacitors(drawing, metals, corner):
    coils = drawing.coils
    result = []
    for index, coil in enumerate(coils):
        fractions = _walk_fractions(coil)
        for metal in kit.METALS:
            if metal not in coil.polygons:
                continue
            height = metals[metal].bottom.value
            exposed = _clean(coil.polygons[metal] - _below(coils, metal))
            if exposed.is_empty():
                continue
            # spaces narrower than the height are bridged by the field, as the paper's ring area assumes
            close = round(500 * height)
            footprint = exposed.sized(close).sized(-close).merged()
            per_area = stack.area_capacitance(0.0, height, corner).value / 1000
            area, perimeter, plate, fringe = fringe_plate(footprint, per_area, height)
            pieces = []
            for run, fraction in zip(coil.runs, fractions):
                if run.metal != metal:
                    continue
                piece = exposed & _rectangle(run)
                if not piece.is_empty():
                    pieces.append((piece.area() / 1e6, node_weights(fraction), {"substrate": 1.0}))
            if not pieces:
                continue
            result.append(Capacitor("substrate", (index,), (metal,), area, perimeter, height, plate, fringe,
                                    _spread(pieces)))
    return result


def ring_area(outer, inner):
    # the transformer paper's equation (5)
    return 8 * math.tan(math.radians(22.5)) * ((outer / 2) ** 2 - (inner / 2) ** 2)


def substrate_network(drawing, metals, lower):
    """Total C_sub (fF) and R_sub (ohm) of the transformer paper's equations (8) and (9)."""
    silicon = stack.substrate()
    outer = sum(coil.outer_diameter for coil in drawing.coils) / len(drawing.coils)
    inner = sum(coil.inner_diameter for coil in drawing.coils) / len(drawing.coils)
    area = ring_area(outer, inner)
    thickness = silicon.thickness.value
    eps0 = 8.8541878128e-3
    c_sub = 2 * eps0 * silicon.permittivity.value * area / thickness
    conductivity = 1 / (silicon.resistivity.value * 1e4)
    mean_perimeter = 8 * math.tan(math.radians(22.5)) * 0.5 * (outer + inner)
    width = 0.5 * (outer - inner)
    height = metals[lower].bottom.value
    argument = math.pi * (width + 6 * height + metals[lower].thickness.value) / (8 * thickness)
    r_sub = math.log(2 / math.tanh(argument)) / (math.pi * conductivity * mean_perimeter)
    return {"c_sub": c_sub, "r_sub": r_sub, "area": area, "resistivity": silicon.resistivity,
            "thickness": silicon.thickness, "permittivity": silicon.permittivity}


# the model at one corner

def _turn_metals(drawing):
    # both coils wind on the same two metals, TopMetal2 first
    found = {coil.turn_metals for coil in drawing.coils}
    if len(found) != 1:
        raise ModelError(f"the coils wind on different metals: {', '.join(' and '.join(pair) for pair in sorted(found))}")
    return found.pop()


@dataclass
class Inductance:
    corner: int
    l_dc: list
    l_lead: list
    l_neumann: list
    m: float
    k: float

    @property
    def l_series(self):
        return [dc + lead for dc, lead in zip(self.l_dc, self.l_lead)]


def inductance(drawing, corner):
    """L_DC, lead term, Neumann L and K of both coils at one stack corner, without the capacitances."""
    if corner not in CORNER_FILES:
        raise ModelError(f"corner must be -1, 0 or +1, not {corner!r}")
    metals = stack.metal_stack(corner)
    for coil in drawing.coils:
        for name in {run.metal for run in coil.runs} | {array.lower for array in coil.stacks} | {array.upper for array in coil.stacks}:
            if name not in metals:
                raise ModelError(f"the {CORNER_FILES[corner]} stack has no {name}")
    filaments = [segments(coil, metals) for coil in drawing.coils]
    result = neumann.coupling(filaments[0][0], filaments[1][0], filaments[0][1], filaments[1][1])
    return Inductance(corner, [wheeler(coil.turns, coil.outer_diameter, coil.inner_diameter) for coil in drawing.coils],
                      [lead_inductance(*parts) for parts in filaments], [result.l1, result.l2], result.m, result.k)


def build(drawing, corner):
    if corner not in CORNER_FILES:
        raise ModelError(f"corner must be -1, 0 or +1, not {corner!r}")
    with_stacks = inductance(drawing, corner)
    metals = stack.metal_stack(corner)
    vias = stack.via_resistance(corner)
    top, lower = _turn_metals(drawing)
    for coil in drawing.coils:
        for array in coil.stacks:
            if array.via not in vias:
                raise ModelError(f"the {CORNER_FILES[corner]} stack gives no resistance per via for {array.via}")

    bare = [segments(coil, metals, with_stacks=False) for coil in drawing.coils]
    without = neumann.coupling(bare[0][0], bare[1][0], bare[0][1], bare[1][1])
    offset = metals[top].middle - metals[lower].middle

    coils = []
    for index, coil in enumerate(drawing.coils):
        r_metal, r_via = resistance(coil, metals, vias)
        area = ring_area(coil.outer_diameter, coil.inner_diameter)
        c_ox = stack.area_capacitance(0.0, metals[lower].bottom.value, corner).value / 1000 * area / 2
        coils.append(CoilModel(
            coil.name, (coil.first, coil.second), coil.turns, coil.outer_diameter, coil.inner_diameter,
            with_stacks.l_dc[index], with_stacks.l_lead[index], with_stacks.l_neumann[index], r_metal, r_via,
            paper_resistance(coil, metals, vias, top, lower), c_ox))

    average = sum(coil.average_diameter for coil in drawing.coils) / 2
    capacitors = coil_capacitors(drawing, metals, corner) + substrate_capacitors(drawing, metals, corner)
    model = Model(corner, drawing.path, coils, with_stacks.m, with_stacks.k, without.k,
                  closed_form_k(offset, average), offset, capacitors, substrate_network(drawing, metals, lower),
                  drawing.box)
    model.sources = {"metals": metals, "vias": vias, "top": top, "lower": lower}
    check(model)
    return model


def check(model):
    values = []
    for coil in model.coils:
        values += [(f"{coil.name} L_DC", coil.l_dc), (f"{coil.name} R_DC", coil.r_dc),
                   (f"{coil.name} Neumann L", coil.l_neumann)]
    values += [("substrate C", model.substrate["c_sub"]), ("substrate R", model.substrate["r_sub"])]
    values += [(f"C {c.kind} {c.metals}", c.total) for c in model.capacitors]
    for name, value in values:
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} is {value}, not a finite positive value")
    if not math.isfinite(model.k) or not -1 < model.k < 1:
        raise ModelError(f"k is {model.k}, outside (-1, 1)")


# second opinions

L_AGREEMENT = 0.15
R_AGREEMENT = 0.01


def mismatch(a, b):
    return 100 * abs(a - b) / ((a + b) / 2)


def inductance_problems(model, bound=L_AGREEMENT):
    """The Neumann sum of each coil against its series L (Wheeler plus lead term)."""
    problems = []
    for coil in model.coils:
        ratio = coil.l_neumann / coil.l_series
        if not abs(ratio - 1) <= bound:
            problems.append(f"{model.corner_name}: {coil.name} Neumann L {coil.l_neumann:.4f} nH is "
                            f"{100 * (ratio - 1):+.1f} % from the series L {coil.l_series:.4f} nH, "
                            f"over {100 * bound:g} %")
    return problems


def resistance_problems(model, simulated, bound=R_AGREEMENT):
    """Each coil's R_DC hand sum against an ngspice DC run of the emitted subcircuit."""
    problems = []
    for coil, value in zip(model.coils, simulated):
        if not math.isfinite(value) or not abs(value / coil.r_dc - 1) <= bound:
            problems.append(f"{model.corner_name}: {coil.name} R_DC {coil.r_dc:.4f} ohm by hand, "
                            f"{value:.4f} ohm from ngspice, over {100 * bound:g} % apart")
    return problems


# report

def _row(label, values, digits=3):
    return f"{label:44s}" + "".join(f"{value:>10.{digits}f}" for value in values)


def table(models, magic=None):
    lines = [f"{'':44s}" + "".join(f"{model.corner_name:>10s}" for model in models)]
    first = models[0]
    for index, coil in enumerate(first.coils):
        name = coil.name
        lines += [
            _row(f"{name} turns", [m.coils[index].turns for m in models], 0),
            _row(f"{name} outer diameter (um)", [m.coils[index].outer_diameter for m in models]),
            _row(f"{name} inner diameter (um)", [m.coils[index].inner_diameter for m in models]),
            _row(f"{name} L_DC, Wheeler (nH)", [m.coils[index].l_dc for m in models], 4),
            _row(f"{name} lead and underpass term (nH)", [m.coils[index].l_lead for m in models], 4),
            _row(f"{name} series L in the subcircuit (nH)", [m.coils[index].l_series for m in models], 4),
            _row(f"{name} Neumann L (nH)", [m.coils[index].l_neumann for m in models], 4),
            _row(f"{name} Neumann L over series L (%)",
                 [100 * (m.coils[index].l_neumann / m.coils[index].l_series - 1) for m in models], 2),
            _row(f"{name} R_DC, metal (ohm)", [m.coils[index].r_metal for m in models]),
            _row(f"{name} R_DC, vias (ohm)", [m.coils[index].r_via for m in models]),
            _row(f"{name} R_DC (ohm)", [m.coils[index].r_dc for m in models]),
            _row(f"{name} R_DC, paper eq. (2) (ohm)", [m.coils[index].r_paper for m in models]),
        ]
    lines += [
        _row("L mismatch, series L (%)", [mismatch(*(c.l_series for c in m.coils)) for m in models]),
        _row("L mismatch, Neumann L (%)", [mismatch(*(c.l_neumann for c in m.coils)) for m in models]),
        _row("R_DC mismatch (%)", [mismatch(*(c.r_dc for c in m.coils)) for m in models]),
        _row("Neumann M (nH)", [m.m for m in models], 4),
        _row("k, Neumann with via stacks (subcircuit K)", [m.k for m in models], 4),
        _row("k, Neumann without via stacks", [m.k_without_stacks for m in models], 4),
        _row("k, closed form 0.9 - d_s/d_avg (not used)", [m.k_closed_form for m in models], 4),
        _row("d_s, TopMetal2 to lower metal (um)", [m.vertical_offset for m in models]),
        _row("C between the coils (fF)", [m.coil_to_coil() for m in models], 2),
    ]
    for index, coil in enumerate(first.coils):
        lines += [
            _row(f"C {coil.name} to substrate (fF)", [m.coil_to_substrate(index) for m in models], 2),
            _row(f"C {coil.name} oxide, paper eqs. (5), (6) (fF)", [m.coils[index].c_ox_paper for m in models], 2),
        ]
    own = [sum(c.total for c in m.capacitors if c.kind == "own") for m in models]
    lines += [
        _row("C within the coils, underpass under turns (fF)", own, 2),
        _row("C_sub, paper eq. (8) (fF)", [m.substrate["c_sub"] for m in models], 3),
        _row("R_sub, paper eq. (9) (ohm)", [m.substrate["r_sub"] for m in models], 1),
    ]
    if magic is None:
        lines.append("Magic's capacitance: not compared, no extracted netlist given")
    else:
        lines += [
            f"Magic's extraction of the same GDS: {magic.coils:.2f} fF between the coils, "
            + ", ".join(f"{value:.2f} fF" for value in magic.substrate) + " from each coil to substrate",
            _row("C between the coils, model over Magic", [m.coil_to_coil() / magic.coils for m in models]),
        ]
        for index, coil in enumerate(first.coils):
            lines.append(_row(f"C {coil.name} to substrate, model over Magic",
                              [m.coil_to_substrate(index) / magic.substrate[index] for m in models]))
    return lines


def sources(model):
    lines = []
    metals = model.sources["metals"]
    for name in (model.sources["lower"], "TopMetal1", model.sources["top"]):
        metal = metals[name]
        for label, value in (("bottom", metal.bottom), ("thickness", metal.thickness),
                             ("sheet resistance", metal.sheet_resistance)):
            lines.append(f"{model.corner_name:8s} {name} {label} {value.value:.4g}: {'; '.join(value.sources)}")
    for via, value in model.sources["vias"].items():
        lines.append(f"{model.corner_name:8s} {via} per via {value.value:.4g} ohm: {'; '.join(value.sources)}")
    for key in ("resistivity", "thickness", "permittivity"):
        value = model.substrate[key]
        lines.append(f"{model.corner_name:8s} substrate {key} {value.value:.4g}: {'; '.join(value.sources)}")
    return lines


def _relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return path.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.model.fst",
                                     description="fst subcircuit per stack corner from the drawn GDS")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True, help="folder for fst_nominal.sp, fst_thin.sp, fst_thick.sp")
    parser.add_argument("--magic", help="Magic's extracted netlist of the same GDS, for the C comparison")
    parser.add_argument("--sources", action="store_true", help="print every stack value with its source")
    arguments = parser.parse_args(argv)

    from novwind.model import subckt

    try:
        drawing = drawn.read(arguments.gds)
        drawing.path = _relative(arguments.gds)
        models = [build(drawing, corner) for corner in CORNERS]
        texts = {CORNER_FILES[model.corner]: subckt.emit(model) for model in models}
        extracted = magic.read(arguments.magic) if arguments.magic else None
    except FAILURES as error:
        print(f"model: FAIL: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    problems = []
    simulated = {}
    runs = tempfile.TemporaryDirectory(prefix="fst_model_")
    try:
        for model in models:
            run = Path(runs.name) / model.corner_name
            run.mkdir(parents=True)
            netlist = run / f"fst_{model.corner_name}.sp"
            netlist.write_text(texts[model.corner_name])
            simulated[model.corner] = [spice.dc_resistance(netlist, f"fst_{model.corner_name}", *coil.ports, run)
                                       for coil in model.coils]
            problems += inductance_problems(model) + resistance_problems(model, simulated[model.corner])
    except spice.SpiceError as error:
        print(f"model: FAIL: {error}", file=sys.stderr)
        return 1
    finally:
        runs.cleanup()

    print(f"fst model of {drawing.path}, box {drawing.width:.2f} x {drawing.height:.2f} um")
    print("\n".join(table(models, extracted)))
    for index, coil in enumerate(models[0].coils):
        print(_row(f"{coil.name} R_DC, ngspice DC run (ohm)", [simulated[m.corner][index] for m in models]))
    if arguments.sources:
        for model in models:
            print("\n".join(sources(model)))
    for problem in problems:
        print(f"model: FAIL: {problem}")
    if problems:
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for corner, text in texts.items():
        (out / f"fst_{corner}.sp").write_text(text)
    print(f"model: PASS: Neumann L within {100 * L_AGREEMENT:g} % of the series L and ngspice R_DC within "
          f"{100 * R_AGREEMENT:g} % of the hand sum, at every corner")
    print(f"wrote {', '.join(f'fst_{corner}.sp' for corner in texts)} in {_relative(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
