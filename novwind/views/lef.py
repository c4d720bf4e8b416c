"""The LEF view of a cell, written from its GDS.

    python3 -m novwind.views.lef GDS OUT.lef --ports "P1 P2 P3 P4" [--macro NAME]

The macro keeps the GDS coordinates and moves them with ORIGIN, so the lower-left corner of the
bounding box is the placement point and the shapes compare directly with the drawn layout.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from novwind import kit
from novwind.layout.reader import read_layout

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def routing_layers():
    path = kit.kit_root() / TECH_LEF
    if not path.is_file():
        raise LefError(f"the kit has no technology LEF at {TECH_LEF}")
    text = re.sub(r"#.*", "", path.read_text())
    found = {name for name, body in re.findall(r"(?s)\bLAYER\s+(\S+)\s+(.*?)\bEND\s+\1\b", text)
             if re.search(r"\bTYPE\s+ROUTING\s*;", body)}
    missing = [metal for metal in kit.METALS if metal not in found]
    if missing:
        raise LefError(f"the kit's technology LEF has no routing layer {', '.join(missing)}")
    return kit.METALS


def _number(value_dbu, dbu):
    microns = value_dbu * dbu
    if abs(microns * 1000 - round(microns * 1000)) > 1e-6:
        raise LefError(f"coordinate {microns} um is off the 1 nm grid")
    return f"{round(microns * 1000) / 1000 + 0.0:.3f}"


def _shapes(region, dbu):
    pieces = []
    for polygon in region.each_merged():
        parts = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids) if polygon.holes() else [polygon]
        for part in parts:
            box = part.bbox()
            if part.is_box():
                pieces.append((box.bottom, box.left, "RECT", (box.left, box.bottom, box.right, box.top)))
            else:
                points = tuple(value for point in part.each_point_hull() for value in (point.x, point.y))
                pieces.append((box.bottom, box.left, "POLYGON", points))
    return [f"{kind} {' '.join(_number(value, dbu) for value in values)} ;" for _, _, kind, values in sorted(pieces)]


def _layers(regions, metals, dbu, indent):
    lines = []
    for metal in metals:
        region = regions.get(metal)
        if region is None or region.is_empty():
            continue
        lines.append(f"{indent}LAYER {metal} ;")
        lines += [f"{indent}  {shape}" for shape in _shapes(region, dbu)]
    return lines


@dataclass
class Nets:
    layout: db.Layout
    top: db.Cell
    tracer: db.LayoutToNetlist
    wires: dict
    cuts: dict
    labels: list


def extract(path, metals):
    layout, top = read_layout(path)
    dbu = layout.dbu

    def drawn(name, purpose="drawing"):
        region = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name, purpose))))
        region.merge()
        return region

    # metal under a resistor marker is a device, as in the kit's LVS, so it joins no nets
    tracer = db.LayoutToNetlist(top.name, dbu)
    wires, cuts = {}, {}
    for lower, metal in zip((None,) + metals, metals):
        wires[metal] = drawn(metal) - drawn(metal, "res")
        tracer.register(wires[metal], metal)
        tracer.connect(wires[metal])
        if lower:
            via = kit.via_between(lower)
            cuts[via] = drawn(via)
            tracer.register(cuts[via], via)
            tracer.connect(cuts[via], wires[lower])
            tracer.connect(cuts[via], wires[metal])
    tracer.extract_netlist()

    text_layers = {kit.layer(metal, "text"): metal for metal in metals}
    labels = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        metal = text_layers.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                labels.append((shape.text.string, metal, point, tracer.probe_net(wires[metal], point)))
    labels.sort(key=lambda label: (label[0], label[1], label[2].x, label[2].y))
    return Nets(layout, top, tracer, wires, cuts, labels)


def _port_nets(nets, ports):
    dbu = nets.layout.dbu
    homes = {port: {} for port in ports}
    for name, metal, point, net in nets.labels:
        if net is None:
            raise LefError(f"label {name} at ({point.x * dbu:g}, {point.y * dbu:g}) um touches no {metal}")
        if name in homes:
            homes[name][net.cluster_id] = net
    for port, found in homes.items():
        if not found:
            raise LefError(f"port {port} has no label on metal in the top cell")
        if len(found) > 1:
            raise LefError(f"port {port} is labelled on {len(found)} nets that the cell does not join")
    return {port: next(iter(found.values())) for port, found in homes.items()}


def write(gds, ports, cell=None):
    """LEF text of the top cell of gds, with a PIN for each port and all other metal under OBS."""
    ports = list(ports)
    if not ports:
        raise LefError("no ports given")
    if len(set(ports)) != len(ports):
        raise LefError(f"a port is named twice in {' '.join(ports)}")

    metals = routing_layers()
    nets = extract(gds, metals)
    layout, top, dbu = nets.layout, nets.top, nets.layout.dbu
    homes = _port_nets(nets, ports)
    for index, port in enumerate(ports):
        for other in ports[index + 1:]:
            if homes[port].cluster_id == homes[other].cluster_id:
                raise LefError(f"ports {port} and {other} lie on one net")

    pins = {port: {metal: nets.tracer.shapes_of_net(homes[port], nets.wires[metal], True) for metal in metals}
            for port in ports}
    obstructions = {}
    for metal in metals:
        rest = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(metal))))
        for shapes in pins.values():
            rest -= shapes[metal]
        obstructions[metal] = rest

    box = top.bbox()
    if box.empty():
        raise LefError(f"the top cell {top.name} is empty")
    name = cell or top.name
    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {top.name} ;",
             f"  ORIGIN {_number(-box.left, dbu)} {_number(-box.bottom, dbu)} ;",
             f"  SIZE {_number(box.width(), dbu)} BY {_number(box.height(), dbu)} ;",
             "  SYMMETRY X Y ;"]
    for port in ports:
        shapes = _layers(pins[port], metals, dbu, "      ")
        lines += [f"  PIN {port}",
                  "    DIRECTION INOUT ;",
                  f"    USE {SUPPLIES.get(port.upper(), 'SIGNAL')} ;",
                  "    PORT"]
        lines += shapes
        lines += ["    END", f"  END {port}"]
    covered = _layers(obstructions, metals, dbu, "    ")
    if covered:
        lines += ["  OBS"] + covered + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.views.lef", description="write a cell's LEF view from its GDS")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True, help="the cell's ports, separated by spaces")
    parser.add_argument("--macro", help="macro name (default: the top cell's name)")
    arguments = parser.parse_args(argv)
    try:
        text = write(arguments.gds, arguments.ports.split(), arguments.macro)
    except (LefError, OSError, ValueError, RuntimeError, kit.KitError) as error:
        print(f"lef view: {error}", file=sys.stderr)
        return 2
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
