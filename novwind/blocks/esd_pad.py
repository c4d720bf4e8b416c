"""The ESD-protected RF pad: its design file and its subcircuit."""

import datetime
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from novwind import kit
from novwind.blocks import design_file
from novwind.blocks.design_file import DesignError
from novwind.geometry import diode_array, mos_array, pcell
from novwind.geometry.guard_ring import guard_ring
from novwind.geometry.via_stack import via_array, via_stack_shapes

PORTS = "PAD VDD VSS"
ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "esd_pad"
LIMITS = ROOT / "signoff" / "esd_pad.limits.toml"


def _count(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}.{key} must be a whole number of 1 or more, not {value!r}")
    return value


def _fingers(width_um, finger_um, where):
    fingers = width_um / finger_um
    if abs(fingers - round(fingers)) > 1e-6:
        raise DesignError(f"{where}: {width_um} um is not a whole number of {finger_um} um fingers")
    return round(fingers)


def read(path):
    design = design_file.load(path)
    check(design)
    return design


def check(design):
    diodes, clamp, timer, pulldown = (design_file.table(design, key) for key in ("diodes", "clamp", "timer", "pulldown"))
    _count(diodes, "vdd_units", "diodes")
    _count(diodes, "vss_units", "diodes")

    _count(clamp, "units", "clamp")
    _count(clamp, "fingers", "clamp")
    design_file.length(clamp, "finger_width_um", "clamp", "Act.a")
    design_file.length(clamp, "length_um", "clamp", "Gat.a3")

    _count(timer, "resistor_segments", "timer")
    design_file.length(timer, "resistor_width_um", "timer", "Rppd.a")
    design_file.length(timer, "resistor_length_um", "timer", "Rppd.e")
    design_file.length(timer, "cap_width_um", "timer", "Mim.a")
    design_file.length(timer, "cap_length_um", "timer", "Mim.a")
    if timer["cap_width_um"] * timer["cap_length_um"] > kit.rule_um("Mim.g"):
        raise DesignError(f"timer: a {timer['cap_width_um']} x {timer['cap_length_um']} um cap_cmim is over rule Mim.g "
                          f"({kit.rule_um('Mim.g')} um2)")

    chain = design.get("chain")
    if not isinstance(chain, list) or len(chain) % 2 != 1:
        raise DesignError("the design needs an odd number of [[chain]] stages, so that the clamp gate rises while the timer is low")
    for index, stage in enumerate(chain, 1):
        where = f"chain stage {index}"
        if not isinstance(stage, dict):
            raise DesignError(f"{where} must be a [[chain]] table, not {stage!r}")
        finger = design_file.length(stage, "finger_width_um", where, "Act.a")
        design_file.length(stage, "nmos_length_um", where, "Gat.a3")
        design_file.length(stage, "pmos_length_um", where, "Gat.a4")
        for key in ("nmos_width_um", "pmos_width_um"):
            _fingers(design_file.length(stage, key, where), finger, f"{where}.{key}")

    design_file.length(pulldown, "width_um", "pulldown", "Rppd.a")
    design_file.length(pulldown, "length_um", "pulldown", "Rppd.e")


def _um(value):
    # sizes lie on the 5 nm grid, so three decimals hold them exactly
    return f"{round(value, 3):.3f}".rstrip("0").rstrip(".") + "u"


# the kit's KLayout LVS deck reads devices by their element letter, not as subcircuits
CDL_LETTERS = {"diodevdd_2kv": "D", "diodevss_2kv": "D", "rppd": "R", "cap_cmim": "C", "sg13_hv_nmos": "M",
               "sg13_hv_pmos": "M"}


def netlist(design, source="designs/esd_pad.toml", cdl=False):
    text = _netlist(design, source)
    if not cdl:
        return text
    lines = []
    for line in text.splitlines():
        if line.startswith("X"):
            model = next(field for field in line.split() if field in CDL_LETTERS)
            line = CDL_LETTERS[model] + line[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def _netlist(design, source):
    check(design)
    diodes, clamp, timer, pulldown = (design[key] for key in ("diodes", "clamp", "timer", "pulldown"))
    lines = [f"* esd_pad, written by cells/esd_pad_spice.py from {source}; do not edit",
             f".subckt esd_pad {PORTS}"]

    lines.append("* pad diodes")
    lines += [f"XDVDD{unit} VDD PAD VSS diodevdd_2kv" for unit in range(1, diodes["vdd_units"] + 1)]
    lines += [f"XDVSS{unit} VDD PAD VSS diodevss_2kv" for unit in range(1, diodes["vss_units"] + 1)]

    lines.append("* timer")
    segments = timer["resistor_segments"]
    nodes = ["VDD"] + [f"timer_r{index}" for index in range(1, segments)] + ["timer"]
    lines += [f"XRT{index} {nodes[index - 1]} {nodes[index]} VSS rppd w={_um(timer['resistor_width_um'])} "
              f"l={_um(timer['resistor_length_um'])}" for index in range(1, segments + 1)]
    lines.append(f"XCT timer VSS cap_cmim w={_um(timer['cap_width_um'])} l={_um(timer['cap_length_um'])}")

    lines.append("* inverter chain")
    chain = design["chain"]
    inputs = ["timer"] + [f"stage{index}" for index in range(1, len(chain))]
    outputs = inputs[1:] + ["gate"]
    for index, (stage, node_in, node_out) in enumerate(zip(chain, inputs, outputs), 1):
        finger = stage["finger_width_um"]
        for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
            width = stage[f"{kind}_width_um"]
            fingers = _fingers(width, finger, f"chain stage {index}")
            lines.append(f"XM{kind[0].upper()}{index} {node_out} {node_in} {rail} {rail} sg13_hv_{kind} "
                         f"w={_um(width)} l={_um(stage[f'{kind}_length_um'])} ng={fingers}")

    lines.append("* clamp gate pull-down")
    lines.append(f"XRG gate VSS VSS rppd w={_um(pulldown['width_um'])} l={_um(pulldown['length_um'])}")

    lines.append("* rail clamp")
    unit_width = clamp["fingers"] * clamp["finger_width_um"]
    lines += [f"XMC{unit} VDD gate VSS VSS sg13_hv_nmos w={_um(unit_width)} l={_um(clamp['length_um'])} ng={clamp['fingers']}"
              for unit in range(1, clamp["units"] + 1)]

    lines.append(".ends esd_pad")
    return "\n".join(lines) + "\n"


# layout

PAD_SIDE_NM = 80000
PASSIV_INSET_NM = 2100
# the kit's recommended space from a pad opening to Activ (Pad.d1R), kept by the whole block
PAD_TO_ACTIV_NM = 11200
RING_WIDTH_NM = 1000
RING_MARGIN_NM = 2500
GROUP_GAP_NM = 4000
BUS_HEIGHT_NM = 20000
BUS_GAP_NM = 3000
CHANNEL_NM = 1000
TIE_WIDTH_NM = 1000
RAIL_GAP_NM = 2000
RESISTOR_PITCH_NM = 2500
WIRE_NM = 1000
VIA_INSET_NM = 300
DIODE_EDGE_NM = 1350
CHAIN_GAP_NM = 9000
CAP_GAP_NM = 6000
FINGER_OVERLAP_NM = 2000
GDS_DATE = datetime.datetime(2000, 1, 1)


class LayoutError(RuntimeError):
    pass


@dataclass
class Drawn:
    cell: gdstk.Cell
    width_um: float
    height_um: float
    rings: dict = field(default_factory=dict)
    path: dict = field(default_factory=dict)


def _grid(value):
    return value - value % kit.GRID_NM


class _Sheet:
    """The top cell and the shapes drawn into it, in nm."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, box, purpose="drawing"):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box {box}")
        number, datatype = kit.layer(layer, purpose)
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def stack(self, bottom, top, box, inset=VIA_INSET_NM):
        # vias stay clear of the box's edges, so that stacks that abut never crowd each other's vias
        vias = {kit.layer(via) for via in kit.VIAS}
        shapes = [shape for shape in via_stack_shapes(bottom, top, box) if shape[0] not in vias]
        for metal in kit.metals_between(bottom, top)[:-1]:
            via = kit.via_between(metal)
            shapes += [(kit.layer(via), cut) for cut in via_array(via, _grow(box, -inset))]
        for layer, (x0, y0, x1, y1) in shapes:
            number, datatype = layer
            self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number,
                                          datatype=datatype))

    def place(self, cell, x=0, y=0, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(cell, (x / 1000, y / 1000), rotation=rotation, x_reflection=x_reflection))

    def label(self, text, metal, point):
        number, texttype = kit.layer(metal, "text")
        self.cell.add(gdstk.Label(text, (point[0] / 1000, point[1] / 1000), layer=number, texttype=texttype))

    def ring(self, kind, inner, net, name, well="ring"):
        ring = guard_ring(kind, tuple(value / 1000 for value in inner), width=RING_WIDTH_NM / 1000, net=net,
                          name=name, well=well)
        # flat in the top cell, so that its label is a top-cell label
        for polygon in ring.cell.polygons:
            self.cell.add(polygon.copy())
        for text in ring.cell.labels:
            self.cell.add(text.copy())
        return ring


def _grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def _requests(design):
    diodes = [pcell.request(f"{model}_unit", diode_array.PCELL, model=model) for model in diode_array.MODELS]
    clamp = design["clamp"]
    devices = [mos_array.request("nmosHV", clamp["fingers"] * clamp["finger_width_um"], clamp["length_um"],
                                 clamp["fingers"])]
    for stage in design["chain"]:
        for kind, model in (("nmos", "nmosHV"), ("pmos", "pmosHV")):
            width = stage[f"{kind}_width_um"]
            devices.append(mos_array.request(model, width, stage[f"{kind}_length_um"],
                                             round(width / stage["finger_width_um"])))
    timer, pulldown = design["timer"], design["pulldown"]
    passives = [
        pcell.request("timer_resistor", "rppd", w=f"{timer['resistor_width_um']:.3f}u",
                      l=f"{timer['resistor_length_um']:.3f}u", Calculate="R"),
        pcell.request("pulldown_resistor", "rppd", w=f"{pulldown['width_um']:.3f}u",
                      l=f"{pulldown['length_um']:.3f}u", Calculate="R"),
        pcell.request("timer_capacitor", "cmim", w=f"{timer['cap_width_um']:.3f}u",
                      l=f"{timer['cap_length_um']:.3f}u", Calculate="C"),
    ]
    return diodes + devices + passives


def _unit_boxes(array, dx, dy, mirror_y=False):
    def moved(box):
        if mirror_y:
            return (box[0] + dx, dy - box[3], box[2] + dx, dy - box[1])
        return _shift(box, dx, dy)
    return [mos_array.MosUnit(*(moved(box) for box in (unit.gate, unit.source, unit.drain, unit.extent)))
            for unit in array.units]


def _overlap(a, b, least, most=None):
    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
    if x1 - x0 < least:
        raise LayoutError(f"bars {a} and {b} overlap by {max(x1 - x0, 0)} nm, under {least} nm")
    if most and x1 - x0 > most:
        x0 = (x0 + x1 - most) // 2
        x0 -= x0 % kit.GRID_NM
        x1 = x0 + most
    return x0, x1


def draw(design, name="esd_pad"):
    check(design)
    cells = pcell.generate(_requests(design))
    sheet = _Sheet(name)
    rings = {}
    margin, width = RING_MARGIN_NM, RING_WIDTH_NM

    # diode groups beside the pad, the VSS units below the VDD units
    vdd_diodes = diode_array.diode_array("diodevdd_2kv", design["diodes"]["vdd_units"], cells=cells)
    vss_diodes = diode_array.diode_array("diodevss_2kv", design["diodes"]["vss_units"], cells=cells)
    passiv_east = PAD_SIDE_NM - PASSIV_INSET_NM
    x_diodes = passiv_east + PAD_TO_ACTIV_NM + width + margin
    y_vdd = vss_diodes.body[3] + 2 * (margin + width) + GROUP_GAP_NM
    sheet.place(vss_diodes.cell, x_diodes, 0)
    sheet.place(vdd_diodes.cell, x_diodes, y_vdd)
    vss_body = _shift(vss_diodes.body, x_diodes, 0)
    vdd_body = _shift(vdd_diodes.body, x_diodes, y_vdd)
    rings["vss_diodes"] = sheet.ring("ptap", _grow(vss_body, margin), "VSS", "vss_diodes_ring")
    # the kit's LVS deck takes no diodevdd inside a hole of NWell, so an N+ ring, whose well is a
    # ring too, would hide the units from it: the VDD units sit in a P+ ring as well
    rings["vdd_diodes"] = sheet.ring("ptap", _grow(vdd_body, margin), "VSS", "vdd_diodes_ring")

    # clamp: two columns of units in one ring, a substrate tie between them
    clamp = design["clamp"]
    rows = (clamp["units"] + 1) // 2
    clamp_width = clamp["fingers"] * clamp["finger_width_um"]
    west = mos_array.mos_array("nmosHV", clamp_width, clamp["length_um"], clamp["fingers"], count=rows,
                               name="clamp_west", cells=cells)
    east = mos_array.mos_array("nmosHV", clamp_width, clamp["length_um"], clamp["fingers"],
                               count=clamp["units"] - rows, name="clamp_east", cells=cells)
    diode_east = max(rings["vss_diodes"].extent[2], rings["vdd_diodes"].extent[2])
    inner_x0 = diode_east + GROUP_GAP_NM + width
    inner_y0 = vss_body[1] - margin
    west_x = inner_x0 + margin - west.extent[0]
    west_y = inner_y0 + margin - west.extent[1]
    sheet.place(west.cell, west_x, west_y)
    west_units = _unit_boxes(west, west_x, west_y)
    tie_x0 = west.extent[2] + west_x + CHANNEL_NM
    tie = (tie_x0, inner_y0 + margin, tie_x0 + TIE_WIDTH_NM, west.extent[3] + west_y)
    east_x = tie[2] + CHANNEL_NM - east.extent[0]
    sheet.place(east.cell, east_x, west_y)
    east_units = _unit_boxes(east, east_x, west_y)
    clamp_inner = (inner_x0, inner_y0, east.extent[2] + east_x + margin, west.extent[3] + west_y + margin)
    rings["clamp"] = sheet.ring("ptap", clamp_inner, "VSS", "clamp_ring")
    _tie(sheet, tie)

    # chain: the nmos row in a P+ ring, the pmos row turned over above it in an N+ ring
    chain_x = rings["clamp"].extent[2] + GROUP_GAP_NM + width + margin
    stages = []
    x = chain_x
    for index, stage in reversed(list(enumerate(design["chain"], 1))):
        parts = {}
        for kind, model in (("nmos", "nmosHV"), ("pmos", "pmosHV")):
            total = stage[f"{kind}_width_um"]
            parts[kind] = mos_array.mos_array(model, total, stage[f"{kind}_length_um"],
                                              round(total / stage["finger_width_um"]), name=f"chain_{kind}{index}",
                                              cells=cells)
        stages.append((index, parts, x))
        x += max(parts["nmos"].extent[2] - parts["nmos"].extent[0],
                 parts["pmos"].extent[2] - parts["pmos"].extent[0]) + GROUP_GAP_NM
    chain_east = x - GROUP_GAP_NM
    n_height = max(parts["nmos"].extent[3] - parts["nmos"].extent[1] for _, parts, _ in stages)
    p_height = max(parts["pmos"].extent[3] - parts["pmos"].extent[1] for _, parts, _ in stages)
    n_inner = (chain_x - margin, inner_y0, chain_east + margin, inner_y0 + 2 * margin + n_height)
    p_inner_y0 = n_inner[3] + 2 * width + CHAIN_GAP_NM
    p_inner = (chain_x - margin, p_inner_y0, chain_east + margin, p_inner_y0 + 2 * margin + p_height)
    devices = {}
    for index, parts, x in stages:
        nmos, pmos = parts["nmos"], parts["pmos"]
        nx, ny = x - nmos.extent[0], n_inner[1] + margin - nmos.extent[1]
        # the pmos gate landing sits over the nmos one, so one line joins the gates
        px = nx + nmos.units[0].gate[0] - pmos.units[0].gate[0]
        py = p_inner[3] - margin + pmos.extent[1]
        sheet.place(nmos.cell, nx, ny)
        sheet.place(pmos.cell, px, py, x_reflection=True)
        devices[index] = (_unit_boxes(nmos, nx, ny)[0], _unit_boxes(pmos, px, py, mirror_y=True)[0])
    rings["chain_nmos"] = sheet.ring("ptap", n_inner, "VSS", "chain_nmos_ring")
    rings["chain_pmos"] = sheet.ring("ntap", p_inner, "VDD", "chain_pmos_ring", well="filled")

    # buses: VDD along the top, VSS along the bottom, on Metal3 to TopMetal1
    gate_link_y = rings["clamp"].extent[3] + WIRE_NM
    top = max(ring.extent[3] for ring in rings.values())
    top = max(top, gate_link_y + WIRE_NM)
    bottom = min(ring.extent[1] for ring in rings.values())
    bus_x0 = rings["vdd_diodes"].extent[0]
    bus_x1 = max(rings["chain_pmos"].extent[2], rings["chain_nmos"].extent[2])
    vdd_bus = (bus_x0, top + BUS_GAP_NM, bus_x1, top + BUS_GAP_NM + BUS_HEIGHT_NM)
    vss_bus = (bus_x0, bottom - BUS_GAP_NM - BUS_HEIGHT_NM, bus_x1, bottom - BUS_GAP_NM)

    # timer below the VSS bus: the resistors head to tail, the capacitor at the east end
    timer_top = vss_bus[1] - BUS_GAP_NM - width - margin
    vdd_line_x = _grid(rings["chain_pmos"].extent[2] + WIRE_NM)
    timer = _timer(sheet, design, cells, timer_top, bus_x0 + width + margin, west_units[0].gate[0],
                   vdd_line_x + CAP_GAP_NM)
    rings["timer"] = sheet.ring("ptap", timer["inner"], "VSS", "timer_ring")
    vss_bus = (vss_bus[0], vss_bus[1], max(vss_bus[2], rings["timer"].extent[2]), vss_bus[3])
    plate = timer["cap_plate"]
    sheet.box("Metal5", (plate[0], plate[3], plate[2], vss_bus[1]))
    timer_tie = (bus_x0 + 2 * margin, rings["timer"].outer[3] - width, bus_x0 + 2 * margin + 4 * WIRE_NM,
                 rings["timer"].outer[3])
    sheet.stack("Metal1", "Metal3", timer_tie)
    sheet.box("Metal3", (timer_tie[0], timer_tie[1], timer_tie[2], vss_bus[1]))
    sheet.stack("Metal3", "TopMetal1", vdd_bus, inset=VIA_INSET_NM)
    sheet.stack("Metal3", "TopMetal1", vss_bus, inset=VIA_INSET_NM)
    sheet.label("VDD", "TopMetal1", ((vdd_bus[0] + vdd_bus[2]) // 2, (vdd_bus[1] + vdd_bus[3]) // 2))
    vss_pin = ((vss_bus[0] + vss_bus[2]) // 2, (vss_bus[1] + vss_bus[3]) // 2)
    sheet.label("VSS", "TopMetal1", vss_pin)

    # diode rails: VDD spines up to a plate under the VDD bus, VSS spines down to one over the VSS bus,
    # each plate as wide as its group and clear of the PAD combs' stacks
    plate_gap = kit.rule_nm("TM1.b") + WIRE_NM
    vdd_plates = _plates([_shift(spine, x_diodes, y_vdd) for spine in vdd_diodes.rail_spines], rings["vdd_diodes"],
                         max(slab[3] for slab in vdd_diodes.pad_metal) + y_vdd + plate_gap, vdd_bus[1], plate_gap)
    vss_plates = _plates([_shift(spine, x_diodes, 0) for spine in vss_diodes.rail_spines], rings["vss_diodes"],
                         vss_bus[3], min(slab[1] for slab in vss_diodes.pad_metal) - plate_gap, plate_gap)
    for spine, plate in zip(vdd_diodes.rail_spines, vdd_plates):
        spine = _shift(spine, x_diodes, y_vdd)
        sheet.stack("Metal3", "TopMetal1", plate)
        sheet.stack("Metal2", "Metal3", spine)
        sheet.stack("Metal3", "TopMetal1", (spine[0], spine[1], spine[2], plate[1]))
    for spine, plate in zip(vss_diodes.rail_spines, vss_plates):
        spine = _shift(spine, x_diodes, 0)
        sheet.stack("Metal3", "TopMetal1", plate)
        sheet.stack("Metal2", "Metal3", spine)
        sheet.stack("Metal3", "TopMetal1", (spine[0], plate[3], spine[2], spine[3]))
        _tie_crossing(sheet, rings["vss_diodes"], spine, "south")

    # the outer rings of the units: each VSS unit's N+ ring up to the first VDD rail on Metal3, each
    # VDD unit's P+ ring down through both group rings on Metal2
    vss_ring, vdd_ring = rings["vss_diodes"].outer, rings["vdd_diodes"].outer
    first_rail = _shift(vdd_diodes.rail_spines[0], x_diodes, y_vdd)
    for unit in vss_diodes.units:
        unit = _shift(unit, x_diodes, 0)
        x0, x1 = max(unit[0], first_rail[0]) + WIRE_NM // 2, min(unit[2], first_rail[2]) - WIRE_NM // 2
        if x1 - x0 >= WIRE_NM:
            sheet.stack("Metal1", "Metal3", (x0, unit[3] - DIODE_EDGE_NM, x1, unit[3]))
            sheet.box("Metal3", (x0, unit[3] - DIODE_EDGE_NM, x1, first_rail[1] + WIRE_NM))
    for unit in vdd_diodes.units:
        centre = _grid((unit[0] + unit[2]) // 2 + x_diodes)
        x0, x1 = centre - WIRE_NM, centre + WIRE_NM
        bottom = y_vdd + unit[1]
        sheet.stack("Metal1", "Metal2", (x0, bottom, x1, bottom + DIODE_EDGE_NM))
        sheet.stack("Metal1", "Metal2", (x0, vdd_ring[1], x1, vdd_ring[1] + width))
        sheet.stack("Metal1", "Metal2", (x0, vss_ring[3] - width, x1, vss_ring[3]))
        sheet.box("Metal2", (x0, vss_ring[3] - width, x1, bottom + DIODE_EDGE_NM))

    # pad, and TopMetal2 from it over every PAD spine
    pad_spines = ([_shift(spine, x_diodes, 0) for spine in vss_diodes.pad_spines],
                  [_shift(spine, x_diodes, y_vdd) for spine in vdd_diodes.pad_spines])
    bar_y0 = max(spine[3] for spine in pad_spines[0]) + WIRE_NM
    bar_y1 = min(spine[1] for spine in pad_spines[1]) - WIRE_NM
    centre_y = _grid((bar_y0 + bar_y1) // 2)
    pad = (0, centre_y - PAD_SIDE_NM // 2, PAD_SIDE_NM, centre_y + PAD_SIDE_NM // 2)
    sheet.box("TopMetal2", pad)
    sheet.box("dfpad", pad)
    sheet.box("Passiv", _grow(pad, -PASSIV_INSET_NM))
    sheet.label("PAD", "TopMetal2", ((pad[0] + pad[2]) // 2, centre_y))
    bar_x1 = max(spine[2] for group in pad_spines for spine in group)
    sheet.box("TopMetal2", (pad[2] - WIRE_NM, bar_y0, bar_x1, bar_y1))

    # TopMetal1 under the exit between the diode rails, joined to it by TopVia2 outside the opening
    rail_gap = kit.rule_nm("TM1.b") + WIRE_NM
    low = max(_shift(spine, x_diodes, 0)[3] for spine in vss_diodes.rail_spines) + rail_gap
    high = min(_shift(spine, x_diodes, y_vdd)[1] for spine in vdd_diodes.rail_spines) - rail_gap
    under = (pad[2], low, bar_x1, high)
    sheet.stack("TopMetal1", "TopMetal2", under)
    # each PAD comb taken up to TopMetal1 over its whole area, TopVia2 only outside it
    for array, y in ((vss_diodes, 0), (vdd_diodes, y_vdd)):
        for slab in array.pad_metal:
            sheet.stack("Metal2", "TopMetal1", _shift(slab, x_diodes, y))
    for group, toward in zip(pad_spines, ("north", "south")):
        for spine in group:
            # the finger reaches into the comb, over the PCell's 5 nm jogs at the comb's end
            if toward == "north":
                finger = (spine[0], spine[3] - FINGER_OVERLAP_NM, spine[2], low)
            else:
                finger = (spine[0], high, spine[2], spine[1] + FINGER_OVERLAP_NM)
            sheet.stack("TopMetal1", "TopMetal2", finger)

    # clamp rails: drains to VDD over the west half of each column, sources to VSS over the east half
    gate_lines = []
    clamp_rails = []
    for column, units in (("west", west_units), ("east", east_units)):
        middle = _grid((units[0].drain[0] + units[0].drain[2]) // 2)
        vdd_rail = (units[0].drain[0], units[0].drain[1], middle - RAIL_GAP_NM // 2, vdd_bus[1])
        east_edge = tie[2] if column == "west" else units[0].source[2]
        vss_rail = (middle + RAIL_GAP_NM // 2, vss_bus[3], east_edge, units[-1].source[3])
        sheet.stack("Metal3", "TopMetal1", vdd_rail)
        sheet.stack("Metal3", "TopMetal1", vss_rail)
        clamp_rails.append((vdd_rail, vss_rail))
        for unit in units:
            sheet.stack("Metal2", "Metal3", (vdd_rail[0], unit.drain[1], vdd_rail[2], unit.drain[3]))
            sheet.stack("Metal2", "Metal3", (vss_rail[0], unit.source[1], min(vss_rail[2], unit.source[2]),
                                             unit.source[3]))
        _tie_crossing(sheet, rings["clamp"], vss_rail, "south")
        line = (units[0].gate[0], units[0].gate[1], units[0].gate[2], gate_link_y + WIRE_NM)
        gate_lines.append(line)
    sheet.stack("Metal1", "Metal3", tie)
    west_line = gate_lines[0]
    gate_lines[0] = (west_line[0], timer["pulldown_y"], west_line[2], west_line[3])
    for line in gate_lines:
        sheet.box("Metal2", line)

    # gate link north of the clamp to a riser west of the chain
    riser_x = _grid(rings["clamp"].extent[2] + GROUP_GAP_NM // 2 - WIRE_NM // 2)
    sheet.box("Metal2", (gate_lines[0][0], gate_link_y, riser_x + WIRE_NM, gate_link_y + WIRE_NM))
    sheet.stack("Metal2", "Metal3", (riser_x, gate_link_y, riser_x + WIRE_NM, gate_link_y + WIRE_NM))

    # chain: drains joined on Metal3, stage to stage on Metal4 in the gap between the rings
    gap = (rings["chain_nmos"].extent[3], rings["chain_pmos"].extent[1])
    levels = [gap[0] + WIRE_NM + level * 2 * WIRE_NM for level in range(len(devices))]
    if levels[-1] + WIRE_NM > gap[1] - WIRE_NM:
        raise LayoutError("the gap between the chain's rings holds too few Metal4 links")
    order = sorted(devices)
    for index in order:
        nmos, pmos = devices[index]
        x0, x1 = _overlap(nmos.drain, pmos.drain, 890, 2 * WIRE_NM)
        sheet.stack("Metal2", "Metal3", (x0, nmos.drain[1], x1, nmos.drain[3]))
        sheet.stack("Metal2", "Metal3", (x0, pmos.drain[1], x1, pmos.drain[3]))
        sheet.box("Metal3", (x0, nmos.drain[1], x1, pmos.drain[3]))
        # inner nets are labelled, for the extraction and for probes
        output = "gate" if index == len(devices) else f"stage{index}"
        sheet.label(output, "Metal3", ((x0 + x1) // 2, (nmos.drain[3] + pmos.drain[1]) // 2))
        gate = (nmos.gate[0], nmos.gate[1], nmos.gate[2], pmos.gate[3])
        if index == order[0]:
            gate = (gate[0], timer["node_y"], gate[2], gate[3])
        sheet.box("Metal2", gate)

        # this stage's output to the next stage's gate line, or to the clamp's riser
        level = levels[index - 1]
        target = devices[index + 1][0].gate[0] if index + 1 in devices else riser_x
        sheet.stack("Metal3", "Metal4", (x0, level, x1, level + WIRE_NM))
        sheet.box("Metal4", (min(target, x0), level, max(x1, target + WIRE_NM), level + WIRE_NM))
        if index + 1 in devices:
            sheet.stack("Metal2", "Metal4", (target, level, target + WIRE_NM, level + WIRE_NM))
        else:
            sheet.stack("Metal3", "Metal4", (target, level, target + WIRE_NM, level + WIRE_NM))
            sheet.box("Metal3", (riser_x, level, riser_x + WIRE_NM, gate_link_y + WIRE_NM))

        # sources to the buses
        for unit, bus, toward in ((nmos, vss_bus, "south"), (pmos, vdd_bus, "north")):
            x0s, x1s = _overlap(unit.source, unit.source, WIRE_NM, 2 * WIRE_NM)
            sheet.stack("Metal2", "Metal3", (x0s, unit.source[1], x1s, unit.source[3]))
            strip = (x0s, unit.source[3], x1s, bus[1]) if toward == "north" else (x0s, bus[3], x1s, unit.source[1])
            sheet.box("Metal3", strip)
            ring = rings["chain_pmos" if toward == "north" else "chain_nmos"]
            _tie_crossing(sheet, ring, strip, toward)

    # timer ends: the first resistor from the pmos ring, the node to the first gate line
    feed = timer["feed"]
    sheet.box("Metal2", (vdd_line_x, feed[1], vdd_line_x + WIRE_NM, rings["chain_pmos"].outer[1] + width))
    sheet.box("Metal2", (vdd_line_x, feed[1], feed[2], feed[3]))
    sheet.stack("Metal1", "Metal2", (rings["chain_pmos"].outer[2] - width, rings["chain_pmos"].outer[1],
                                     rings["chain_pmos"].outer[2], rings["chain_pmos"].outer[1] + 2 * width))
    sheet.box("Metal2", (rings["chain_pmos"].outer[2] - width, rings["chain_pmos"].outer[1],
                         vdd_line_x + WIRE_NM, rings["chain_pmos"].outer[1] + width))
    node = timer["node"]
    sheet.label("timer", "TopMetal1", ((node[0] + node[2]) // 2, (node[1] + node[3]) // 2))
    first_gate = devices[order[0]][0].gate
    sheet.box("Metal2", (min(first_gate[0], timer["node"][0]), timer["node"][1],
                         max(first_gate[2], timer["node"][2]), timer["node"][3]))

    path = {
        "pad": pad, "exit": (pad[2] - WIRE_NM, bar_y0, bar_x1, bar_y1), "exit_under": under,
        "pad_spines": [_shift(spine, x_diodes, y_vdd) for spine in vdd_diodes.pad_spines],
        "pad_metal": [_shift(slab, x_diodes, y_vdd) for slab in vdd_diodes.pad_metal],
        "vdd_spines": [_shift(spine, x_diodes, y_vdd) for spine in vdd_diodes.rail_spines],
        "vdd_units": [_shift(unit, x_diodes, y_vdd) for unit in vdd_diodes.units],
        "vss_pad_spines": [_shift(spine, x_diodes, 0) for spine in vss_diodes.pad_spines],
        "vss_pad_metal": [_shift(slab, x_diodes, 0) for slab in vss_diodes.pad_metal],
        "vss_spines": [_shift(spine, x_diodes, 0) for spine in vss_diodes.rail_spines],
        "vss_units": [_shift(unit, x_diodes, 0) for unit in vss_diodes.units], "vss_plates": vss_plates,
        "vdd_bus": vdd_bus, "vdd_plates": vdd_plates, "vss_bus": vss_bus, "clamp_units": (west_units, east_units),
        "clamp_rails": clamp_rails, "vss_pin": vss_pin,
    }
    return sheet, rings, path


def _plates(spines, ring, low, high, gap):
    # a plate over each rail spine, as wide as the group allows but under the width that asks for slits
    widest = kit.rule_nm("Slt.c") - 2 * WIRE_NM
    centres = [_grid((spine[0] + spine[2]) // 2) for spine in spines]
    plates = []
    for index, centre in enumerate(centres):
        west = (centres[index - 1] + centre) // 2 + gap // 2 if index else ring.extent[0]
        east = (centre + centres[index + 1]) // 2 - gap // 2 if index + 1 < len(centres) else ring.extent[2]
        west, east = max(west, centre - widest // 2), min(east, centre + widest // 2)
        plates.append((_grid(west), low, _grid(east), high))
    return plates


def _tie_crossing(sheet, ring, strip, side):
    outer = ring.outer
    band = (outer[3] - RING_WIDTH_NM, outer[3]) if side == "north" else (outer[1], outer[1] + RING_WIDTH_NM)
    sheet.stack("Metal1", "Metal3", (strip[0], band[0], strip[2], band[1]))


def _rotated(length, dx, dy):
    # an rppd drawn along y, turned a quarter so that it runs along x with its first end east
    body = (dx - length, dy, dx, dy + 500)
    east = (dx + 130, dy + 20, dx + 430, dy + 480)
    west = (dx - length - 430, dy + 20, dx - length - 130, dy + 480)
    return body, east, west


def _timer(sheet, design, cells, top_y, west_x, gate_x, east_x):
    timer, pulldown = design["timer"], design["pulldown"]
    width, margin = RING_WIDTH_NM, RING_MARGIN_NM
    length = kit.to_nm(timer["resistor_length_um"])
    short = kit.to_nm(pulldown["length_um"])
    segments = timer["resistor_segments"]
    quarter = math.pi / 2

    # pulldown in the top row, its east end under the clamp's gate line
    row = top_y - margin - 700
    dx = _grid(gate_x - 1500)
    sheet.place(cells["pulldown_resistor"], dx, row, rotation=quarter)
    _, east, west = _rotated(short, dx, row)
    landing = (gate_x - 250, row - 300, gate_x + WIRE_NM + 250, row + 800)
    sheet.box("Metal1", (east[0], east[1], landing[2], east[3]))
    sheet.stack("Metal1", "Metal2", landing)
    sheet.box("Metal1", (west[0], west[1], west[2], top_y + width))
    result = {"pulldown_y": landing[1]}

    # timer resistors head to tail below it, VDD into the first one's east end
    dx = max(_grid(east_x), west_x + margin + length + 610)
    rows = [row - (index + 1) * RESISTOR_PITCH_NM for index in range(segments)]
    ends = []
    for y in rows:
        sheet.place(cells["timer_resistor"], dx, y, rotation=quarter)
        ends.append(_rotated(length, dx, y)[1:])
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        upper, lower = ends[index][side], ends[index + 1][side]
        sheet.box("Metal1", (upper[0], lower[1], upper[2], upper[3]))
    feed_end = ends[0][0]
    feed = (dx + 700, rows[0] - 300, dx + 1700, rows[0] + 800)
    sheet.box("Metal1", (feed_end[0], feed_end[1], feed[2], feed_end[3]))
    sheet.stack("Metal1", "Metal2", feed)
    result["feed"] = feed

    # capacitor east of the resistors, its top plate to the last resistor's end
    cap_x = dx + 610 + CAP_GAP_NM
    cap_y = top_y - margin - 30600
    sheet.place(cells["timer_capacitor"], cap_x + 600, cap_y)
    node_end = ends[-1][0]
    node = (dx + 3010, rows[-1] - 760, dx + 5010, rows[-1] + 1240)
    sheet.stack("Metal1", "TopMetal1", node)
    sheet.box("TopMetal1", (node[0], node[1], cap_x + 600 + 1500, node[3]))
    sheet.box("Metal1", (node_end[0], node_end[1], node[2], node_end[3]))
    result["node"] = node
    result["node_y"] = node[1]
    result["cap_plate"] = (cap_x, cap_y - 600, cap_x + 31200, cap_y + 30600)

    low = min(rows[-1] - 200, node[1], cap_y - 600) - margin
    result["inner"] = (west_x, low, cap_x + 31200 + margin, top_y)
    return result


def _tie(sheet, box):
    sheet.box("Activ", box)
    sheet.box("pSD", _grow(box, kit.rule_nm("pSD.c")))
    sheet.box("Metal1", box)
    contact, space = kit.rule_nm("Cnt.a"), kit.rule_nm("Cnt.b")
    enclosure = kit.rule_nm("Cnt.c")
    count = (box[3] - box[1] - 2 * enclosure + space) // (contact + space)
    x = _grid((box[0] + box[2] - contact) // 2)
    y = _grid(box[1] + (box[3] - box[1] - count * contact - (count - 1) * space) // 2)
    for index in range(count):
        bottom = y + index * (contact + space)
        sheet.box("Cont", (x, bottom, x + contact, bottom + contact))


def build(design, name="esd_pad"):
    sheet, rings, path = draw(design, name)
    (x0, y0), (x1, y1) = sheet.cell.bounding_box()
    return Drawn(sheet.cell, round(x1 - x0, 3), round(y1 - y0, 3), rings, path)


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=GDS_DATE)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="novwind-esd-pad", description="draw the ESD-protected RF pad")
    parser.add_argument("design", help="parameter file, designs/esd_pad.toml")
    parser.add_argument("gds", help="GDS to write")
    arguments = parser.parse_args(argv)
    try:
        drawn = build(read(arguments.design))
    except (DesignError, LayoutError, kit.KitError, kit.RuleError, pcell.PcellError) as error:
        print(f"esd_pad: {error}", file=sys.stderr)
        return 2
    write_gds(drawn.cell, arguments.gds)
    print(f"esd_pad: {drawn.width_um:.2f} x {drawn.height_um:.2f} um, {len(drawn.rings)} guard rings")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
