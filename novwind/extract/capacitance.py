"""Wiring capacitance of a drawn cell, net by net, from its GDS and the kit's stack.

Each net's wires (Activ, GatPoly and Metal1 to TopMetal2) are found by connectivity through Cont and
the vias. A wire's part with no conductor below it couples to the substrate, or to the well's net
over NWell, as a wire over a plane: the plate plus Palmer's edge term for the wire and its image.
A part over another net's wire couples to that wire, unless a third conductor lies between them, by
the plate and Palmer's edge term of the pair, the form that the transformer's model uses. Two nets'
wires that face each other on one layer, or on it and the next one down, within LATERAL_NM and with
no third net's wire between, couple by Sakurai and Tamaru's closed form for two lines over a plane
(IEEE Transactions on Electron Devices, 1983, "Simple formulas for two- and three-dimensional
capacitances"), with the wire as wide as it is thick. Nets are named by the text labels of the top
cell; a net that no label names is reported apart, with its capacitance.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from novwind import kit
from novwind.layout import reader
from novwind.model import stack
from novwind.model.fst import fringe_plate

CONDUCTORS = ("Activ", "GatPoly") + kit.METALS
# diffusion's own capacitance to the substrate is the junction of a device, and its edge beside a
# gate the device's overlap, which the models hold: it is only a plate under other wires
LOWER_PLATES_ONLY = ("Activ",)
SUBSTRATE = "substrate"
# slivers narrower than this are dropped from every coupling area
SLIVER_NM = 5
# facing wires of two nets further apart than this are taken as shielded by the field between them
LATERAL_NM = 2000


class ExtractionError(RuntimeError):
    pass


@dataclass
class Coupling:
    nets: tuple
    layers: tuple
    area_um2: float
    perimeter_um: float
    plate_ff: float
    fringe_ff: float

    @property
    def total_ff(self):
        return self.plate_ff + self.fringe_ff


@dataclass
class Capacitance:
    couplings: list = field(default_factory=list)
    unnamed: dict = field(default_factory=dict)

    def between(self):
        """Total fF per unordered pair of net names; the substrate is named SUBSTRATE."""
        totals = {}
        for coupling in self.couplings:
            key = tuple(sorted(coupling.nets))
            totals[key] = totals.get(key, 0.0) + coupling.total_ff
        return totals

    def of(self, net):
        return sum(value for pair, value in self.between().items() if net in pair)

    def total_ff(self):
        return sum(coupling.total_ff for coupling in self.couplings)


def fringe_over_plane(region, per_area_ff_um2, height_um):
    """As fringe_plate, for wires a height over a plane: the plane's image makes a plate pair twice the
    height apart, and the wire sees twice that pair's capacitance."""
    area, perimeter, plate, fringe = fringe_plate(region, per_area_ff_um2 / 2, 2 * height_um)
    return area, perimeter, 2 * plate, 2 * fringe


def lateral_ff_per_um(permittivity, thickness, width, height, space):
    """Coupling per length (fF/um) of two lines of a thickness and width, a height over a plane and a
    space apart, by Sakurai and Tamaru's formula; permittivity in fF/um."""
    if min(thickness, width, height, space) <= 0:
        raise ExtractionError(f"lines of {thickness:g} x {width:g} um, {height:g} um high and {space:g} um apart")
    bracket = 0.03 * width / height + 0.83 * thickness / height - 0.07 * (thickness / height) ** 0.222
    return permittivity * bracket * (space / height) ** -1.34


def heights(corner):
    """Bottom and top height (um) of each conductor at a stack corner; GatPoly at its nominal place."""
    metals = stack.metal_stack(corner)
    result = {name: (metal.bottom.value, metal.top) for name, metal in metals.items()}
    _, conductors, positions = stack._itf_stack(None)
    for name in ("Activ", "GatPoly"):
        if name not in conductors:
            raise ExtractionError(f"the kit's ITF has no {name} conductor")
        bottom = positions[name][0]
        result[name] = (bottom, bottom + conductors[name].thickness)
    return result


def _clean(region):
    region = region.merged()
    return region.sized(-SLIVER_NM).sized(SLIVER_NM) & region


def _nets(path):
    layout, top = reader.read_layout(path)
    # flat, so that every wire and label belongs to the top cell's nets
    top.flatten(-1, True)
    iterator = db.RecursiveShapeIterator(layout, top, [])
    l2n = db.LayoutToNetlist(iterator)

    def shapes(name):
        return l2n.make_layer(layout.layer(*kit.layer(name)), f"{name}_all")

    # poly without the resistor bodies under PolyRes; diffusion apart from the channels under the
    # gates. The gate over its channel couples to the wires beside it, but its plate over the
    # channel is the device's own.
    gate_poly = shapes("GatPoly")
    activ = shapes("Activ")
    poly = gate_poly - shapes("PolyRes")
    diffusion = activ - gate_poly
    l2n.register(poly, "GatPoly")
    l2n.register(diffusion, "Activ")
    layers = {"Activ": diffusion, "GatPoly": poly}
    for metal in kit.METALS:
        layers[metal] = l2n.make_layer(layout.layer(*kit.layer(metal)), metal)
    for name, region in layers.items():
        l2n.connect(region)
    contacts = l2n.make_layer(layout.layer(*kit.layer("Cont")), "Cont")
    for lower in ("Activ", "GatPoly"):
        l2n.connect(layers[lower], contacts)
    l2n.connect(contacts, layers["Metal1"])
    for lower, via in zip(kit.METALS, kit.VIAS):
        upper = kit.METALS[kit.METALS.index(lower) + 1]
        layer = l2n.make_layer(layout.layer(*kit.layer(via)), via)
        l2n.connect(layers[lower], layer)
        l2n.connect(layer, layers[upper])
    l2n.extract_netlist()
    mim = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("MIM"))))
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("NWell")))).merged()

    # a net takes the names of the top cell's labels on its metal
    names = {}
    text_layers = {kit.layer(metal, "text"): metal for metal in kit.METALS}
    text_layers.update({kit.layer(metal): metal for metal in kit.METALS})
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = text_layers.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            net = l2n.probe_net(layers[metal], point)
            if net is None:
                raise ExtractionError(f"label {shape.text.string} at ({point.x:g}, {point.y:g}) um lies on no {metal}")
            names.setdefault(net.cluster_id, set()).add(shape.text.string)
    for cluster, found in names.items():
        if len(found) > 1:
            raise ExtractionError(f"one net carries the labels {', '.join(sorted(found))}")

    circuit = l2n.netlist().circuit_by_name(top.name)
    regions = {}
    for net in circuit.each_net():
        own = {}
        for name, layer in layers.items():
            region = l2n.shapes_of_net(net, layer, True).merged()
            if not region.is_empty():
                own[name] = region
        if own:
            # pieces under one label are joined outside the cell, so they count as one net
            key = next(iter(names[net.cluster_id])) if net.cluster_id in names else f"unnamed{net.cluster_id}"
            joined = regions.setdefault(key, {})
            for layer, region in own.items():
                joined[layer] = (joined[layer] + region).merged() if layer in joined else region
    channels = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ")))) & \
        db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    return regions, {next(iter(found)) for found in names.values()}, mim, nwell, channels


def extract(path, corner=stack.THIN, well=None):
    """The wiring capacitance of the cell in the GDS at path, at a stack corner. A wire over NWell
    couples to the net named well (the well's tie), where one is given, and otherwise to the
    substrate like the rest."""
    regions, named, mim, nwell, channels = _nets(path)
    if well is not None and well not in named:
        raise ExtractionError(f"{path}: the well's net {well} is not labelled in the top cell")
    if not named:
        raise ExtractionError(f"{path}: no net is labelled in the top cell")
    place = heights(corner)
    order = CONDUCTORS
    every = {layer: db.Region() for layer in order}
    for own in regions.values():
        for layer, region in own.items():
            every[layer] += region
    every = {layer: region.merged() for layer, region in every.items()}

    result = Capacitance()
    for net, own in regions.items():
        for layer, region in own.items():
            index = order.index(layer)
            bottom = place[layer][0]
            shield = db.Region()
            for lower in order[:index]:
                shield += every[lower]
            # to the substrate where nothing lies below; gaps narrower than the height are bridged
            exposed = _clean(region - shield - channels)
            if layer not in LOWER_PLATES_ONLY and not exposed.is_empty():
                per_area = stack.area_capacitance(0.0, bottom, corner).value / 1000
                area, perimeter, plate, fringe = fringe_over_plane(exposed, per_area, bottom)
                # over a well the same field ends on the well, so the area splits the whole
                in_well = 0.0 if well is None else (exposed & nwell).area() / 1e6
                for below, share in ((SUBSTRATE, 1 - in_well / area), (well, in_well / area)):
                    if share <= 0 or below == net:
                        continue
                    result.couplings.append(Coupling((net, below), (layer, "NWell" if below == well else SUBSTRATE),
                                                     area * share, perimeter * share, plate * share, fringe * share))
            # to each other net's wire below, with nothing between
            for lower_index in range(index):
                lower = order[lower_index]
                between = db.Region()
                for middle in order[lower_index + 1:index]:
                    between += every[middle]
                gap = bottom - place[lower][1]
                if gap <= 0:
                    raise ExtractionError(f"{layer} does not clear {lower} in the stack")
                per_area = stack.area_capacitance(place[lower][1], bottom, corner).value / 1000
                for other, other_own in regions.items():
                    if other == net or lower not in other_own:
                        continue
                    overlap = region & other_own[lower]
                    if overlap.is_empty():
                        continue
                    # a MIM's plates are the capacitor itself, which its model holds
                    overlap = _clean(overlap - between - mim)
                    if overlap.is_empty():
                        continue
                    area, perimeter, plate, fringe = fringe_plate(overlap, per_area, gap)
                    result.couplings.append(Coupling((net, other), (layer, lower), area, perimeter, plate, fringe))
    # to other nets' wires beside it, on its own layer or the next one down
    for index, layer in enumerate(order):
        if layer in LOWER_PLATES_ONLY:
            continue
        bottom, top = place[layer]
        for lower in order[max(index - 1, 0):index + 1]:
            if lower in LOWER_PLATES_ONLY:
                continue
            low_bottom, low_top = place[lower]
            # the permittivity of the dielectric around the upper wire, in fF/um
            permittivity = stack.area_capacitance(bottom, top, corner).value / 1000 * (top - bottom)
            rise = max(bottom - low_top, 0.0)
            thickness = min(top - bottom, low_top - low_bottom)
            owners = sorted(net for net, own in regions.items() if layer in own)
            others = sorted(net for net, own in regions.items() if lower in own)
            for net in owners:
                for other in others:
                    if other == net or (lower == layer and other < net):
                        continue
                    pairs = regions[net][layer].separation_check(regions[other][lower], LATERAL_NM, False,
                                                                 db.Metrics.Projection)
                    # a third net's wire between the edges takes the field
                    blocking = db.Region()
                    for third, third_own in regions.items():
                        if third not in (net, other):
                            for name in {layer, lower}:
                                if name in third_own:
                                    blocking += third_own[name]
                    length = value = 0.0
                    for pair in pairs.each():
                        if not blocking.is_empty() and not blocking.interacting(db.Region(pair.polygon(0))).is_empty():
                            continue
                        across = pair.distance() / 1000
                        run = min(pair.first.length(), pair.second.length()) / 1000
                        space = math.hypot(across, rise)
                        if space <= 0 or run <= 0:
                            continue
                        length += run
                        value += lateral_ff_per_um(permittivity, thickness, thickness, low_bottom or bottom,
                                                   space) * run
                    if value > 0:
                        result.couplings.append(Coupling((net, other), (layer, lower), 0.0, length, 0.0, value))
    for coupling in result.couplings:
        for net in coupling.nets:
            if net.startswith("unnamed"):
                result.unnamed[net] = result.unnamed.get(net, 0.0) + coupling.total_ff
    return result
