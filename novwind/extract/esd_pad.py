"""Extraction of the drawn esd_pad: the kit devices of its schematic, the drawn resistance of every
wire that carries the 1 A event, and the wiring capacitance of the GDS.

    python3 -m novwind.extract.esd_pad designs/esd_pad.toml build/gds/esd_pad.gds build/extract/esd_pad.spice
"""

import argparse
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from novwind import kit
from novwind.blocks import esd_pad
from novwind.extract import capacitance, wires
from novwind.geometry import pcell
from novwind.model import stack

# the thin corner's sheets and oxides, the worst for the path and for the pad's capacitance
CORNER = stack.THIN
REFERENCE_C = 27.0
UPPER = ("Metal3", "Metal4", "Metal5", "TopMetal1")
EXIT = ("TopMetal1", "TopMetal2")


class ExtractError(RuntimeError):
    pass


@dataclass
class Network:
    """Resistors at the reference temperature with their first-order coefficient."""
    cool: wires.Sheet
    warm: wires.Sheet
    elements: list = field(default_factory=list)

    def add(self, first, second, resistance):
        # resistance(sheet) gives the ohms at one temperature
        cool, warm = resistance(self.cool), resistance(self.warm)
        if cool <= 0:
            raise ExtractError(f"a wire from {first} to {second} of {cool:g} ohm")
        coefficient = (warm / cool - 1) / 100
        self.elements.append((first, second, cool, coefficient))

    def chain(self, feed, taps, run):
        """Nodes along a straight rail from its feed; taps are (position, node), run(sheet, length)."""
        position, node = feed
        for tap, name in sorted(taps, key=lambda item: abs(item[0] - feed[0])):
            length = abs(tap - position)
            self.add(node, name, lambda sheet, length=length: max(run(sheet, length), 1e-6))
            position, node = tap, name


def _centre(box, axis):
    return (box[axis] + box[axis + 2]) / 2


def _nearest(unit, spines):
    # the spine that overlaps the unit most
    def overlap(spine):
        return min(unit[2], spine[2]) - max(unit[0], spine[0])
    best = max(range(len(spines)), key=lambda index: (overlap(spines[index]), -index))
    if overlap(spines[best]) <= 0:
        raise ExtractError(f"unit {unit} lies over no spine")
    return best


def _pad_side(network, path, group, spines, slabs, toward):
    """Spine fingers from the exit, each spine's comb up through its via stacks; a node per spine."""
    under = path["exit_under"]
    nodes = []
    for index, spine in enumerate(spines):
        x = _centre(spine, 0)
        tap = f"PAD__x{group}{index + 1}"
        comb = f"PAD__{group}{index + 1}"
        if toward == "north":
            length = spine[1] - under[3] + (spine[3] - spine[1]) / 2
        else:
            length = under[1] - spine[3] + (spine[3] - spine[1]) / 2
        width = spine[2] - spine[0]
        over = [slab for slab in slabs if slab[0] < spine[2] and slab[2] > spine[0]]
        if not over:
            raise ExtractError(f"PAD spine {spine} has no comb over it")
        network.add(tap, comb, lambda sheet, length=length, width=width, over=over:
                    sheet.run(EXIT, length, width) + sheet.stacks("Metal2", "TopMetal1", over))
        nodes.append((x, tap, comb))
    return nodes


def network(path, cool, warm):
    """The resistors of the 1 A path and the node of each device terminal on it."""
    net = Network(cool, warm)
    terminals = {}

    # pad exit: TopMetal2 over TopMetal1 from the pad's east edge past every spine
    exit_box, under = path["exit"], path["exit_under"]

    def exit_run(sheet, length):
        conductance = (exit_box[3] - exit_box[1]) / sheet.sheet["TopMetal2"] + (under[3] - under[1]) / sheet.sheet["TopMetal1"]
        return length / conductance

    vdd_pad = _pad_side(net, path, "n", sorted(path["pad_spines"]), path["pad_metal"], "north")
    vss_pad = _pad_side(net, path, "s", sorted(path["vss_pad_spines"]), path["vss_pad_metal"], "south")
    net.chain((path["pad"][2], "PAD"), [(x, tap) for x, tap, _ in vdd_pad + vss_pad], exit_run)

    # VDD: each rail spine up to its plate and the bus; the bus to the port and the clamp's rails
    vdd_bus = path["vdd_bus"]
    bus_taps = [(_centre(vdd_bus, 0), "VDD")]
    spines = sorted(path["vdd_spines"])
    for index, (spine, plate) in enumerate(zip(spines, sorted(path["vdd_plates"]))):
        node, feed = f"VDD__k{index + 1}", f"VDD__p{index + 1}"
        middle = _centre(spine, 1)
        net.add(node, feed, lambda sheet, spine=spine, plate=plate, middle=middle:
                sheet.stack("Metal2", "Metal3", spine) + sheet.run(UPPER, plate[1] - middle, spine[2] - spine[0])
                + sheet.run(UPPER, vdd_bus[1] - plate[1], plate[2] - plate[0]))
        bus_taps.append((_centre(plate, 0), feed))

    # VSS: each diode rail spine down to its plate and the bus; the bus to the port and the clamp
    vss_bus = path["vss_bus"]
    vss_taps = [(path["vss_pin"][0], "VSS")]
    vss_spines = sorted(path["vss_spines"])
    for index, (spine, plate) in enumerate(zip(vss_spines, sorted(path["vss_plates"]))):
        node, feed = f"VSS__k{index + 1}", f"VSS__p{index + 1}"
        middle = _centre(spine, 1)
        net.add(node, feed, lambda sheet, spine=spine, plate=plate, middle=middle:
                sheet.stack("Metal2", "Metal3", spine) + sheet.run(UPPER, middle - plate[3], spine[2] - spine[0])
                + sheet.run(UPPER, plate[3] - vss_bus[3], plate[2] - plate[0]))
        vss_taps.append((_centre(plate, 0), feed))

    # clamp: drains down the VDD rails, sources up the VSS rails
    units = [unit for column in path["clamp_units"] for unit in column]
    number = 0
    for column, (vdd_rail, vss_rail) in zip(path["clamp_units"], path["clamp_rails"]):
        feed, ground = f"VDD__r{len(bus_taps)}", f"VSS__r{len(vss_taps)}"
        bus_taps.append((_centre(vdd_rail, 0), feed))
        vss_taps.append((_centre(vss_rail, 0), ground))
        drains, sources = [], []
        for unit in column:
            number += 1
            drain, source = f"VDD__d{number}", f"VSS__s{number}"
            rail_drain, rail_source = f"VDD__t{number}", f"VSS__t{number}"
            box = (vdd_rail[0], unit.drain[1], vdd_rail[2], unit.drain[3])
            net.add(rail_drain, drain, lambda sheet, box=box: sheet.stack("Metal2", "Metal3", box))
            box = (vss_rail[0], unit.source[1], min(vss_rail[2], unit.source[2]), unit.source[3])
            bar = abs(_centre(box, 0) - _centre(unit.source, 0))
            height = unit.source[3] - unit.source[1]
            net.add(rail_source, source, lambda sheet, box=box, bar=bar, height=height:
                    sheet.stack("Metal2", "Metal3", box) + sheet.run(("Metal1", "Metal2"), bar, height) / 2)
            drains.append((_centre(unit.drain, 1), rail_drain))
            sources.append((_centre(unit.source, 1), rail_source))
            terminals[f"XMC{number}"] = {"drain": drain, "source": source}
        width = vdd_rail[2] - vdd_rail[0]
        net.chain((vdd_bus[1], feed), drains, lambda sheet, length, width=width: sheet.run(UPPER, length, width))
        width = vss_rail[2] - vss_rail[0]
        net.chain((vss_bus[3], ground), sources, lambda sheet, length, width=width: sheet.run(UPPER, length, width))
    if number != len(units):
        raise ExtractError("clamp units and rails disagree")

    height = vdd_bus[3] - vdd_bus[1]
    _bus(net, bus_taps, lambda sheet, length: sheet.run(UPPER, length, height))
    height = vss_bus[3] - vss_bus[1]
    _bus(net, vss_taps, lambda sheet, length: sheet.run(UPPER, length, height))

    # diode terminals
    pad_spines, rail_spines = sorted(path["pad_spines"]), spines
    for number, unit in enumerate(sorted(path["vdd_units"]), 1):
        terminals[f"XDVDD{number}"] = {"PAD": vdd_pad[_nearest(unit, pad_spines)][2],
                                       "VDD": f"VDD__k{_nearest(unit, rail_spines) + 1}"}
    pad_spines = sorted(path["vss_pad_spines"])
    for number, unit in enumerate(sorted(path["vss_units"]), 1):
        terminals[f"XDVSS{number}"] = {"PAD": vss_pad[_nearest(unit, pad_spines)][2],
                                       "VSS": f"VSS__k{_nearest(unit, vss_spines) + 1}"}
    return net, terminals


def _bus(net, taps, run):
    # a straight bus: neighbours along x joined, the port among them
    taps = sorted(taps)
    for (first_x, first), (second_x, second) in zip(taps, taps[1:]):
        length = second_x - first_x
        net.add(first, second, lambda sheet, length=length: max(run(sheet, length), 1e-6))


def _devices(schematic, terminals):
    lines = []
    pins = {"diodevdd_2kv": ("VDD", "PAD", "VSS"), "diodevss_2kv": ("VDD", "PAD", "VSS")}
    for line in schematic.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        name = fields[0]
        moved = terminals.get(name)
        if moved:
            if name.startswith("XMC"):
                fields[1], fields[3] = moved["drain"], moved["source"]
            else:
                for index, pin in enumerate(pins[fields[4]], 1):
                    if pin in moved:
                        fields[index] = moved[pin]
        lines.append(" ".join(fields))
    missing = sorted(set(terminals) - {line.split()[0] for line in lines})
    if missing:
        raise ExtractError(f"the schematic has no {', '.join(missing)}")
    return lines


def _ff(value):
    return f"{value:.4g}f"


def extract(design, gds):
    """The extracted subcircuit of the pad drawn in gds from design, as text."""
    with tempfile.TemporaryDirectory() as scratch:
        drawn = esd_pad.build(design)
        again = Path(scratch) / "esd_pad.gds"
        esd_pad.write_gds(drawn.cell, again)
        if Path(gds).read_bytes() != again.read_bytes():
            raise ExtractError(f"{gds} is not the drawing of this design; rebuild it")
    cool = wires.Sheet(CORNER, REFERENCE_C, esd_pad.VIA_INSET_NM)
    warm = wires.Sheet(CORNER, REFERENCE_C + 100, esd_pad.VIA_INSET_NM)
    net, terminals = network(drawn.path, cool, warm)
    devices = _devices(esd_pad.netlist(design), terminals)
    found = capacitance.extract(gds, CORNER, well="VDD")

    lines = [f"* esd_pad, extracted by novwind.extract.esd_pad from the GDS: the schematic's kit devices, "
             f"the 1 A path's wires at the thin corner, the wiring capacitance",
             f".subckt esd_pad {esd_pad.PORTS}"]
    lines += devices
    lines.append(f"* wires of the 1 A path at {REFERENCE_C:g} C, thin-corner sheets and vias")
    for index, (first, second, ohms, coefficient) in enumerate(net.elements, 1):
        lines.append(f"RW{index} {first} {second} {ohms:.6g} tc1={coefficient:.4g}")
    lines.append("* wiring capacitance, the substrate taken as VSS")
    count = 0
    left_out = 0.0
    for (first, second), value in sorted(found.between().items()):
        first, second = ("VSS" if name == capacitance.SUBSTRATE else name for name in (first, second))
        if first.startswith("unnamed") or second.startswith("unnamed"):
            left_out += value
            continue
        if first == second:
            continue
        count += 1
        lines.append(f"CW{count} {first} {second} {_ff(value)}")
    lines.append(f"* nets without a label, left out: {_ff(left_out)} in all")
    lines.append(".ends esd_pad")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novwind-extract-esd-pad", description="extract the drawn esd_pad")
    parser.add_argument("design", help="parameter file, designs/esd_pad.toml")
    parser.add_argument("gds", help="the pad as drawn from it")
    parser.add_argument("output", help="SPICE subcircuit to write")
    arguments = parser.parse_args(argv)
    try:
        text = extract(esd_pad.read(arguments.design), arguments.gds)
    except (OSError, ValueError, RuntimeError, kit.KitError, kit.RuleError, pcell.PcellError) as error:
        print(f"esd_pad extraction: {error}", file=sys.stderr)
        return 2
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    resistors = sum(1 for line in text.splitlines() if line.startswith("RW"))
    capacitors = [line for line in text.splitlines() if line.startswith("CW")]
    total = sum(float(line.split()[3].rstrip("f")) for line in capacitors)
    print(f"esd_pad extraction: {resistors} wire resistors, {len(capacitors)} capacitors of {total:.1f} fF")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
