"""Extraction of the drawn esd_pad from its GDS: the devices as the kit's KLayout LVS deck extracts
them, the resistance of the PAD, VDD and VSS wiring down to every contact from KLayout's resistance
extractor, and the wiring capacitance.

    python3 -m novwind.extract.esd_pad build/gds/esd_pad.gds build/extract/esd_pad.spice
"""

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.pex as pex

from novwind import kit
from novwind.extract import capacitance, wires
from novwind.extract.network import Network, NetworkError, resistance
from novwind.layout import reader
from novwind.model import stack

CELL = "esd_pad"
PORTS = ("PAD", "VDD", "VSS")
# the thin corner's sheets and oxides, the worst for the path and for the pad's capacitance
CORNER = stack.THIN
REFERENCE_C = 27.0
WARM_C = REFERENCE_C + 100
# inner nodes of up to this many neighbours are eliminated; more would add resistors, not remove them
REDUCTION_DEGREE = 16
DIFFUSION_OHM = 1e-3
# a link above this passes under a nanoampere per volt, so the reduction's weakest links are dropped
OPEN_OHM = 1e9
DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
DECK_LIMIT_S = 600
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / "esd_pad.cdl"

# the kit's subcircuit pins in order, each from the deck's terminal of that name
PINS = {
    "sg13_hv_nmos": ("D", "G", "S", "B"),
    "sg13_hv_pmos": ("D", "G", "S", "B"),
    "diodevdd_2kv": ("B", "E", "C"),
    "diodevss_2kv": ("C", "E", "B"),
    "rppd": ("rppd_1", "rppd_2", "rppd_sub"),
    "cap_cmim": ("mim_top", "mim_btm"),
}
# deck parameter, SPICE name and unit suffix of each model's sizes
SIZES = {
    "sg13_hv_nmos": (("W", "w", "u"), ("L", "l", "u"), ("AS", "as", "p"), ("AD", "ad", "p"), ("PS", "ps", "u"),
                     ("PD", "pd", "u")),
    "rppd": (("w", "w", "u"), ("l", "l", "u")),
    "cap_cmim": (("w", "w", "u"), ("l", "l", "u")),
    "diodevdd_2kv": (),
    "diodevss_2kv": (),
}
SIZES["sg13_hv_pmos"] = SIZES["sg13_hv_nmos"]
LETTERS = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "diodevdd_2kv": "D", "diodevss_2kv": "D", "rppd": "R",
           "cap_cmim": "C"}
# terminals on diffusion, which reach the wires through their own contacts
DIFFUSION_TERMINALS = {"sg13_hv_nmos": ("D", "S"), "sg13_hv_pmos": ("D", "S"), "diodevdd_2kv": ("B", "E", "C"),
                       "diodevss_2kv": ("B", "E", "C")}


class ExtractError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    sizes: dict
    nets: dict
    shapes: dict
    pieces: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)


@dataclass
class Extraction:
    devices: list
    resistors: dict
    pieces: dict
    capacitance: object

    def at(self, temperature):
        """Every wiring resistor as (first, second, ohms) at a temperature in C."""
        return [(first, second, ohms * (1 + coefficient * (temperature - REFERENCE_C)))
                for port in PORTS for first, second, ohms, coefficient in self.resistors[port]]


# the kit's deck

def run_deck(gds, folder, schematic=SCHEMATIC):
    """The kit's LVS deck on the GDS, flat and with every device as drawn; returns its database.
    The deck writes its database only after a comparison, so it is given the schematic, and its
    verdict is not read here: signoff's lvs judges the match."""
    try:
        deck = kit.kit_root() / DECK
    except kit.KitError as error:
        raise ExtractError(str(error)) from error
    if not deck.is_file():
        raise ExtractError(f"the kit has no LVS deck at {DECK}")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    command = [python, str(deck), f"--layout={Path(gds).resolve()}", f"--netlist={Path(schematic).resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={CELL}", "--run_mode=flat", "--no_simplify",
               "--no_series_res", "--no_parallel_res"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=DECK_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise ExtractError(f"the kit's LVS deck did not finish in {DECK_LIMIT_S} s") from error
    (folder / "deck.out").write_text(result.stdout + result.stderr)
    database = folder / f"{Path(gds).stem}.lvsdb"
    if not database.is_file():
        raise ExtractError(f"the kit's LVS deck wrote no database (status {result.returncode}); see {folder / 'deck.out'}")
    return database


def read_devices(database):
    """The devices of the deck's database with their sizes, nets and terminal shapes (nm)."""
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(database))
    except RuntimeError as error:
        raise ExtractError(f"cannot read the deck's database {database}: {error}") from error
    circuit = lvs.netlist().circuit_by_name(CELL) if lvs.netlist() else None
    if circuit is None:
        raise ExtractError(f"the deck's database holds no {CELL}")
    scale = db.ICplxTrans(lvs.internal_layout().dbu / 0.001)
    references = {}
    for net in circuit.each_net():
        for reference in net.each_terminal():
            references[(reference.device().id(), reference.terminal_id())] = reference
    devices = []
    for device in circuit.each_device():
        model = device.device_class().name
        if model not in PINS:
            raise ExtractError(f"device {device.expanded_name()} is a {model}, which this extraction does not know")
        terminals = {definition.name: definition.id() for definition in device.device_class().terminal_definitions()}
        nets, shapes = {}, {}
        for name in PINS[model]:
            if name not in terminals:
                raise ExtractError(f"the deck's {model} has no terminal {name}")
            reference = references.get((device.id(), terminals[name]))
            if reference is None:
                raise ExtractError(f"terminal {name} of device {device.expanded_name()} is on no net")
            nets[name] = reference.net().expanded_name()
            if name in DIFFUSION_TERMINALS.get(model, ()) and nets[name] in PORTS:
                region = db.Region()
                for found in lvs.shapes_of_terminal(reference, scale).values():
                    region += found
                shapes[name] = region
        sizes = {}
        for parameter, spice, unit in SIZES[model]:
            value = device.parameter(parameter)
            if value is None or not value > 0:
                raise ExtractError(f"device {device.expanded_name()} has no {parameter}")
            sizes[spice] = f"{value:.6g}{unit}"
        devices.append(Device(f"X{LETTERS[model]}{device.id()}", model, sizes, nets, shapes))
    if not devices:
        raise ExtractError(f"the deck found no device in {CELL}")
    return devices


# geometry of the wired nets

def _region(layout, top, name):
    # a flat copy, which outlives the layout it was read from
    region = db.Region()
    region.insert(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
    return region


def _geometry(gds):
    found = reader.extract_nets(gds)
    layout, top = found.layout, found.top
    if top.name != CELL:
        raise ExtractError(f"{gds} holds {top.name}, not {CELL}")

    # each port at its label on the highest metal, where the level above connects
    labels, nets = {}, {}
    for name, metal, point, net in sorted(found.labels, key=lambda label: -kit.METALS.index(label[1])):
        if name not in PORTS:
            continue
        if name in labels and labels[name][0] == metal:
            raise ExtractError(f"{gds} labels {name} twice on {metal}")
        if name in labels:
            continue
        if net is None:
            raise ExtractError(f"label {name} lies on no {metal}")
        labels[name] = (metal, db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu)))
        layers = {**found.metals, **found.cuts}
        nets[name] = {layer: found.netlist.shapes_of_net(net, region, True).merged() for layer, region in layers.items()}
    missing = [port for port in PORTS if port not in labels]
    if missing:
        raise ExtractError(f"{gds} has no label {', '.join(missing)} on metal")
    diffusion = (_region(layout, top, "Activ") - _region(layout, top, "GatPoly")).merged()
    contacts = _region(layout, top, "Cont")
    psd = _region(layout, top, "pSD")
    opening = _region(layout, top, "Passiv")
    return labels, nets, diffusion, contacts, psd, opening


def _pieces(devices, diffusion):
    """Each device's diffusion terminals on PAD, VDD or VSS, as the diffusion shapes they stand on. A
    terminal's shape from the deck can be a ring's hull or the middle of an emitter, so a terminal
    takes the one shape it overlaps that no other terminal of its device takes."""
    shapes = list(diffusion.each())
    boxes = [shape.bbox() for shape in shapes]
    for device in devices:
        hits = {}
        for terminal, region in device.shapes.items():
            if region.is_empty():
                raise ExtractError(f"the deck gives no shape for terminal {terminal} of {device.name}")
            area = region.bbox()
            hits[terminal] = {index for index, box in enumerate(boxes) if box.overlaps(area)
                              and not (db.Region(shapes[index]) & region).is_empty()}
        found = {}
        while hits:
            sure = {terminal: next(iter(indices)) for terminal, indices in hits.items() if len(indices) == 1}
            if not sure:
                terminal = sorted(hits)[0]
                raise ExtractError(f"terminal {terminal} of {device.name} stands on {len(hits[terminal])} diffusion shapes")
            found.update(sure)
            taken = set(sure.values())
            hits = {terminal: indices - taken for terminal, indices in hits.items() if terminal not in sure}
        device.pieces = found
    return shapes


def _tech(sheet, contact_ohm):
    tech = pex.RExtractorTech()
    ids = {metal: index + 1 for index, metal in enumerate(kit.METALS)}
    for metal, index in ids.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index
        conductor.resistance = sheet.sheet[metal]
        tech.add_conductor(conductor)
    for offset, (lower, via) in enumerate(zip(kit.METALS, kit.VIAS)):
        cut = pex.RExtractorTechVia()
        cut.cut_layer = 20 + offset
        cut.bottom_conductor = ids[lower]
        cut.top_conductor = ids[kit.METALS[kit.METALS.index(lower) + 1]]
        cut.resistance = sheet.via[via] * kit.rule_um(kit.via_rules(via)["size"]) ** 2
        tech.add_via(cut)
    # a port alone does not make a polygon equipotential, so the diffusion under the contacts takes a
    # sheet far under any metal's, because the device's model holds the diffusion's own resistance;
    # at 1 uohm/sq the simulator's supply and leakage currents read nA of rounding noise
    diffusion = pex.RExtractorTechConductor()
    diffusion.layer = 40
    diffusion.resistance = DIFFUSION_OHM
    tech.add_conductor(diffusion)
    for layer, implant in ((41, "nSD"), (42, "pSD")):
        cut = pex.RExtractorTechVia()
        cut.cut_layer = layer
        cut.bottom_conductor = 40
        cut.top_conductor = ids["Metal1"]
        cut.resistance = contact_ohm[implant] * kit.rule_um("Cnt.a") ** 2
        tech.add_via(cut)
    return tech, ids


def _net_network(port, geometry, pieces, tech, ids, dbu):
    """The resistor network of one net at one temperature, with its port and terminal nodes kept."""
    labels, nets, diffusion, contacts, psd, opening = geometry
    shapes = nets[port]
    geo = {ids[metal]: shapes[metal] for metal in kit.METALS}
    for offset, via in enumerate(kit.VIAS):
        geo[20 + offset] = shapes[via]
    own = db.Region()
    for polygon in pieces:
        own.insert(polygon)
    landing = contacts & own & shapes["Metal1"]
    geo[40] = own
    geo[41] = landing - psd
    geo[42] = landing & psd

    metal, point = labels[port]
    # a pad opening on the label's metal is the port; elsewhere the label's point is, as a line across
    pad = (opening & shapes[metal]).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    if not pad.is_empty():
        vertex, polygons = {}, {ids[metal]: list(pad.merged().each()), 40: list(pieces)}
        named = {("polygon", ids[metal], index): port for index in range(pad.merged().count())}
    else:
        vertex, polygons = {ids[metal]: [point]}, {40: list(pieces)}
        named = {("vertex", ids[metal], 0): port}
    network = pex.RNetExtractor(dbu).extract(tech, geo, vertex, polygons)
    return network, named


def _keys(network, named, piece_names):
    keys, seen = {}, {}
    for node in network.each_node():
        kind = node.type()
        if kind == pex.RNodeType.VertexPort:
            key = named[("vertex", node.layer(), node.port_index())]
        elif kind == pex.RNodeType.PolygonPort and node.layer() == 40:
            key = piece_names[node.port_index()]
        elif kind == pex.RNodeType.PolygonPort:
            key = named[("polygon", node.layer(), node.port_index())]
        else:
            # locations come in um
            box = node.location()
            place = f"inner:{node.layer()}:{box.left:.4f}:{box.bottom:.4f}:{box.right:.4f}:{box.top:.4f}"
            seen[place] = seen.get(place, 0) + 1
            key = f"{place}:{seen[place]}"
        keys[node.object_id()] = key
    return keys


def _reduced(network, keys, kept):
    """The network with its inner nodes reduced; elements of no resistance join their nodes."""
    same = {}

    def root(key):
        while key in same:
            key = same[key]
        return key

    raw = []
    for element in network.each_element():
        first, second = root(keys[element.a().object_id()]), root(keys[element.b().object_id()])
        ohms = element.resistance()
        if ohms == 0:
            if first == second:
                continue
            if first in kept and second in kept:
                raise ExtractError(f"{first} and {second} are joined by a wire of no resistance")
            if first in kept:
                first, second = second, first
            same[first] = second
            continue
        raw.append((first, second, ohms))
    reduced = Network(kept)
    for first, second, ohms in raw:
        reduced.add(root(first), root(second), ohms)
    return reduced.reduce(REDUCTION_DEGREE)


def resistor_network(gds, devices, corner=CORNER):
    """Resistors (first, second, ohms at REFERENCE_C, tc1) of PAD, VDD and VSS, and the diffusion
    shape of each terminal node; each device learns its terminals' nodes."""
    geometry = _geometry(gds)
    labels, nets, diffusion, contacts, psd, opening = geometry
    shapes = _pieces(devices, diffusion)
    layout_dbu = 0.001
    contact_ohm = {implant: value.value for implant, value in stack.contact_resistance(corner).items()}
    techs = [_tech(wires.Sheet(corner, temperature), contact_ohm) for temperature in (REFERENCE_C, WARM_C)]

    resistors, nodes = {}, {}
    for port in PORTS:
        used = sorted({index for device in devices for terminal, index in device.pieces.items()
                       if device.nets[terminal] == port}, key=lambda index: _place(shapes[index]))
        piece_names = {order: f"{port}__t{order + 1}" for order in range(len(used))}
        for order, index in enumerate(used):
            nodes[(port, index)] = piece_names[order]
        kept = {port} | set(piece_names.values())
        pieces = [shapes[index] for index in used]
        found = []
        for tech, ids in techs:
            network, named = _net_network(port, geometry, pieces, tech, ids, layout_dbu)
            found.append(_reduced(network, _keys(network, named, piece_names), kept))
        reduced = found[0]
        groups = [group for group in reduced.components() if group & kept]
        if len(groups) != 1:
            apart = sorted(name for group in groups if port not in group for name in group if name in kept)
            raise ExtractError(f"{port}: {', '.join(apart[:5])} reach no {port} wire")

        # KLayout joins elements in an order that changes from run to run, so the warm network's
        # elements need not match the cool one's; the net takes one coefficient, which makes its
        # resistance from the port to every terminal joined exact at both temperatures
        terminals = sorted(piece_names.values())
        ends = [resistance(network.elements(), [port], terminals) for network in found]
        coefficient = (ends[1] / ends[0] - 1) / (WARM_C - REFERENCE_C)
        inner = {}
        for first, second, ohms in reduced.elements():
            if ohms > OPEN_OHM:
                continue
            names = []
            for node in (first, second):
                if node.startswith("inner:"):
                    node = inner.setdefault(node, f"{port}__n{len(inner) + 1}")
                names.append(node)
            resistors.setdefault(port, []).append((names[0], names[1], ohms, coefficient))
    for device in devices:
        device.nodes = {terminal: nodes[(device.nets[terminal], index)] for terminal, index in device.pieces.items()}
    return resistors, {name: shapes[index] for (_, index), name in nodes.items()}


def _place(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right)


# netlist

def _net_name(name):
    # the deck's unnamed nets are $N, which SPICE takes badly
    return f"net{name[1:]}" if name.startswith("$") else name


def build(gds, folder):
    """The devices, wiring resistors and wiring capacitance of the pad drawn in gds."""
    if not Path(gds).is_file():
        raise ExtractError(f"no layout at {gds}")
    _, top = reader.read_layout(gds)
    if top.name != CELL:
        raise ExtractError(f"{gds} holds {top.name}, not {CELL}")
    devices = read_devices(run_deck(gds, folder))
    resistors, pieces = resistor_network(gds, devices)
    return Extraction(devices, resistors, pieces, capacitance.extract(gds, CORNER, well="VDD"))


def extract(gds, folder):
    """The extracted subcircuit of the pad drawn in gds, as text; folder takes the deck's files."""
    found = build(gds, folder)
    devices, resistors = found.devices, found.resistors

    lines = [f"* {CELL}, extracted by novwind.extract.esd_pad from the GDS: the kit LVS deck's devices, the "
             f"resistance of {', '.join(PORTS)} at the thin corner, the wiring capacitance",
             f".subckt {CELL} {' '.join(PORTS)}"]
    for device in sorted(devices, key=lambda item: (item.model, int(item.name[2:]))):
        pins = [device.nodes.get(terminal) or _net_name(device.nets[terminal]) for terminal in PINS[device.model]]
        sizes = " ".join(f"{name}={value}" for name, value in device.sizes.items())
        lines.append(" ".join([device.name, *pins, device.model, sizes]).rstrip())
    count = 0
    for port in PORTS:
        lines.append(f"* {port} wiring at {REFERENCE_C:g} C, thin-corner sheets, vias and contacts")
        for first, second, ohms, coefficient in resistors[port]:
            count += 1
            lines.append(f"RW{count} {first} {second} {ohms:.6g} tc1={coefficient:.4g}")
    lines.append("* wiring capacitance, the substrate taken as VSS")
    count, left_out = 0, 0.0
    for (first, second), value in sorted(found.capacitance.between().items()):
        first, second = ("VSS" if name == capacitance.SUBSTRATE else name for name in (first, second))
        if first.startswith("unnamed") or second.startswith("unnamed"):
            left_out += value
            continue
        if first == second:
            continue
        count += 1
        lines.append(f"CW{count} {first} {second} {value:.4g}f")
    lines.append(f"* nets without a label, left out: {left_out:.4g}f in all")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.extract.esd_pad", description="extract the drawn esd_pad")
    parser.add_argument("gds", help="the drawn pad, build/gds/esd_pad.gds")
    parser.add_argument("output", help="SPICE subcircuit to write")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    folder = output.with_suffix(".lvs")
    try:
        text = extract(arguments.gds, folder)
    except (OSError, ValueError, RuntimeError, kit.KitError, NetworkError) as error:
        print(f"esd_pad extraction: {error}", file=sys.stderr)
        return 2
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    resistors = sum(1 for line in text.splitlines() if line.startswith("RW"))
    devices = sum(1 for line in text.splitlines() if line.startswith("X"))
    capacitors = [line for line in text.splitlines() if line.startswith("CW")]
    total = sum(float(line.split()[3].rstrip("f")) for line in capacitors)
    print(f"esd_pad extraction: {devices} devices, {resistors} wire resistors, {len(capacitors)} capacitors of "
          f"{total:.1f} fF")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
