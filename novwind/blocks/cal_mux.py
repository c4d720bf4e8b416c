"""The 2:1 calibration mux: its design file, its subcircuit and its drawing.

    python3 -m novwind.blocks.cal_mux designs/cal_mux.toml build/gds/cal_mux.gds
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from novwind import kit, process_spec, sim
from novwind.blocks import design_file
from novwind.blocks.design_file import DesignError
from novwind.blocks.esd_pad import LayoutError, _overlap, _Sheet, _unit_boxes, write_gds
from novwind.geometry import mos_array, pcell

PORTS = "IN_A IN_B OUT SEL VDD VSS"
ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "cal_mux"
LIMITS = ROOT / "signoff" / "cal_mux.limits.toml"

# PCell of each kind, and the section of the process specification that rates its gate
KINDS = {"nmos": "nmosHV", "pmos": "pmosHV"}
RATING_SECTIONS = {"nmos": "2.4", "pmos": "2.5"}
MODEL_CARDS = "sg13g2_moshv_parm.lib"
TABLES = ("switch", "inverter")


def rated_length_um(kind, text=None):
    """The least gate length at which the process specification rates the gate for its 3.3 V."""
    text = process_spec.spec_text() if text is None else text
    for section, line in process_spec.headed_lines(text):
        match = re.search(r"VGS\s*≤\s*(\d+[.,]\d+)\s*V.*\bLG\s*≥\s*(\d+[.,]\d+)\s*[µμu]m", line)
        if match and section == RATING_SECTIONS[kind]:
            volts, length = (float(group.replace(",", ".")) for group in match.groups())
            if volts < 3.3 or not 0.1 < length < 5:
                raise kit.KitError(f"implausible gate rating {volts} V for LG >= {length} um in section "
                                   f"{section} of the {process_spec.SPEC_TITLE}")
            return length
    raise kit.KitError(f"no gate rating line in section {RATING_SECTIONS[kind]} of the {process_spec.SPEC_TITLE}")


@lru_cache(maxsize=None)
def _card_text():
    path = kit.kit_root() / sim.MODEL_FOLDER / MODEL_CARDS
    if not path.is_file():
        raise kit.KitError(f"the kit has no {MODEL_CARDS}")
    return path.read_text()


def finger_range_um(text=None):
    """The finger widths for which the kit states its sg13_hv models valid, from the model cards' header."""
    text = _card_text() if text is None else text
    ranges = {(float(low), float(high)) for low, high in
              re.findall(r"^\*\s+W\s*=\s*\(\s*(\d+\.?\d*)\s*-\s*(\d+\.?\d*)\s*\)\s*um", text, re.MULTILINE)}
    if len(ranges) != 1:
        raise kit.KitError(f"{MODEL_CARDS} does not state one valid width range for its sg13_hv models")
    low, high = ranges.pop()
    if not 0 < low < high:
        raise kit.KitError(f"{MODEL_CARDS} states an implausible width range of {low} to {high} um")
    return low, high


def read(path):
    design = design_file.load(path)
    check(design)
    return design


def check(design):
    low, high = finger_range_um()
    for name in TABLES:
        table = design_file.table(design, name)
        finger = design_file.length(table, "finger_width_um", name, "Act.a")
        if finger < low - 1e-9 or finger > high + 1e-9:
            raise DesignError(f"{name}.finger_width_um = {finger} um is outside the {low:g} to {high:g} um for which "
                              f"the kit states its sg13_hv models valid")
        if round(finger * 1000) % mos_array.FINGER_STEP_NM:
            raise DesignError(f"{name}.finger_width_um = {finger} um is off the PCell's {mos_array.FINGER_STEP_NM} nm step")
        for kind, model in KINDS.items():
            length = design_file.length(table, f"{kind}_length_um", name, mos_array.MODELS[model][1])
            rated = rated_length_um(kind)
            if length < rated - 1e-9:
                raise DesignError(f"{name}.{kind}_length_um = {length} um is under the {rated:g} um at which section "
                                  f"{RATING_SECTIONS[kind]} of the {process_spec.SPEC_TITLE} rates the gate for 3.3 V")
            width = design_file.length(table, f"{kind}_width_um", name)
            fingers = width / finger
            if abs(fingers - round(fingers)) > 1e-6:
                raise DesignError(f"{name}.{kind}_width_um: {width} um is not a whole number of {finger} um fingers")


def devices(design):
    """Each device as (PCell, total width um, length um, fingers): gates a and b, then the inverter."""
    check(design)
    found = {}
    for key, name in (("a", "switch"), ("b", "switch"), ("inv", "inverter")):
        table = design[name]
        for kind, model in KINDS.items():
            width = table[f"{kind}_width_um"]
            found[f"{key}_{kind[0]}"] = (model, width, table[f"{kind}_length_um"],
                                         round(width / table["finger_width_um"]))
    return found


def _um(value):
    # sizes lie on the 5 nm grid, so three decimals hold them exactly
    return f"{round(value, 3):.3f}".rstrip("0").rstrip(".") + "u"


# terminals of each device: drain, gate, source, bulk; SEL low turns gate A on
TERMINALS = {"inv_n": ("SELB", "SEL", "VSS", "VSS"), "inv_p": ("SELB", "SEL", "VDD", "VDD"),
             "a_n": ("OUT", "SELB", "IN_A", "VSS"), "a_p": ("OUT", "SEL", "IN_A", "VDD"),
             "b_n": ("OUT", "SEL", "IN_B", "VSS"), "b_p": ("OUT", "SELB", "IN_B", "VDD")}
GROUPS = (("select inverter", ("inv_n", "inv_p")), ("gate A, on while SEL is low", ("a_n", "a_p")),
          ("gate B, on while SEL is high", ("b_n", "b_p")))


def netlist(design, source="designs/cal_mux.toml", cdl=False):
    found = devices(design)
    # the kit's KLayout LVS deck reads devices by their element letter, not as subcircuits
    letter = "M" if cdl else "XM"
    lines = [f"* cal_mux, written by cells/cal_mux_spice.py from {source}; do not edit", f".subckt cal_mux {PORTS}"]
    for title, keys in GROUPS:
        lines.append(f"* {title}")
        for key in keys:
            model, width, length, fingers = found[key]
            part, kind = key.split("_")
            name = kind.upper() + part.upper()
            lines.append(f"{letter}{name} {' '.join(TERMINALS[key])} {mos_array.MODELS[model][0]} w={_um(width)} "
                         f"l={_um(length)} ng={fingers}")
    lines.append(".ends cal_mux")
    return "\n".join(lines) + "\n"


# layout

RING_WIDTH_NM = 1000
RING_MARGIN_NM = 2500
WIRE_NM = 1000
COLUMN_GAP_NM = 5000
# the pmos landings sit this far east of the nmos ones, so that the two gates of a gate pair take
# separate lines
LANDING_OFFSET_NM = 2500
LINE_PITCH_NM = 2 * WIRE_NM
IN_STRAP_NM = 5000
RAIL_EXTRA_NM = 3000
STRAP_CLEARANCE_NM = 1000

@dataclass
class Drawn:
    cell: object
    width_um: float
    height_um: float
    rings: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


def _requests(parts):
    return [mos_array.request(model, width, length, fingers) for model, width, length, fingers in parts.values()]


def draw(design, name="cal_mux"):
    parts = devices(design)
    cells = pcell.generate(_requests(parts))
    sheet = _Sheet(name)
    margin, width = RING_MARGIN_NM, RING_WIDTH_NM

    arrays = {}
    for key, (model, device_width, length, fingers) in parts.items():
        arrays[key] = mos_array.mos_array(model, device_width, length, fingers, name=f"{name}_{key}", cells=cells)

    # columns west to east: gate A, gate B, inverter; nmos below, pmos turned over above
    columns = ("a", "b", "inv")
    x = 0
    placed = {}
    n_height = max(arrays[f"{column}_n"].extent[3] - arrays[f"{column}_n"].extent[1] for column in columns)
    p_height = max(arrays[f"{column}_p"].extent[3] - arrays[f"{column}_p"].extent[1] for column in columns)
    lines = 4
    gap = 2 * width + 2 * margin + (lines + 1) * LINE_PITCH_NM
    n_y = 0
    p_top = n_y + n_height + gap + p_height
    for column in columns:
        nmos, pmos = arrays[f"{column}_n"], arrays[f"{column}_p"]
        offset = 0 if column == "inv" else LANDING_OFFSET_NM
        nx = x - nmos.extent[0]
        ny = n_y - nmos.extent[1]
        px = nx + nmos.units[0].gate[0] - pmos.units[0].gate[0] + offset
        py = p_top + pmos.extent[1]
        sheet.place(nmos.cell, nx, ny)
        sheet.place(pmos.cell, px, py, x_reflection=True)
        placed[column] = (_unit_boxes(nmos, nx, ny)[0], _unit_boxes(pmos, px, py, mirror_y=True)[0])
        x = max(nmos.extent[2] + nx, pmos.extent[2] + px) + COLUMN_GAP_NM

    # the pmos row in a filled N+ ring to VDD, everything in one P+ ring to VSS
    west = min(min(unit.extent[0] for unit in units) for units in placed.values())
    east = max(max(unit.extent[2] for unit in units) for units in placed.values())
    p_low = min(units[1].extent[1] for units in placed.values())
    p_high = max(units[1].extent[3] for units in placed.values())
    rings = {}
    rings["pmos"] = sheet.ring("ntap", (west - margin, p_low - margin, east + margin, p_high + margin),
                               "VDD", "pmos_ring", well="filled")
    n_low = min(units[0].extent[1] for units in placed.values())
    outer = (rings["pmos"].extent[0] - margin, n_low - margin, rings["pmos"].extent[2] + margin,
             rings["pmos"].extent[3] + margin)
    rings["outer"] = sheet.ring("ptap", outer, "VSS", "outer_ring")

    # horizontal lines in the gap: OUT on Metal3, SELB and SEL on Metal4
    gap_low = max(units[0].extent[3] for units in placed.values()) + margin
    gap_high = rings["pmos"].outer[1] - margin
    line_y = {"SELB": gap_low, "OUT": gap_low + LINE_PITCH_NM, "SEL": gap_low + 2 * LINE_PITCH_NM}
    if line_y["SEL"] + WIRE_NM > gap_high:
        raise LayoutError("the gap between the rows holds too few lines")

    def line(net, x0, x1, metal):
        y = line_y[net]
        sheet.box(metal, (min(x0, x1), y, max(x0, x1), y + WIRE_NM))

    # transmission gates: each source bar carries via stacks to Metal5 along its whole length, and
    # Metal5 straps at the gate's two ends join them to the input; the drains reach OUT across the gap
    # on Metal3 between the straps, so that no input metal lies over the output
    out_x = []
    for column, port in (("a", "IN_A"), ("b", "IN_B")):
        nmos, pmos = placed[column]
        # each bar widened outward on Metal3 to Metal5, away from the gate, to carry the current along it
        low = (nmos.source[0], nmos.source[1] - RAIL_EXTRA_NM, nmos.source[2], nmos.source[3])
        high = (pmos.source[0], pmos.source[1], pmos.source[2], pmos.source[3] + RAIL_EXTRA_NM)
        for bar, rail in ((nmos.source, low), (pmos.source, high)):
            sheet.stack("Metal2", "Metal5", bar)
            for metal in ("Metal3", "Metal4", "Metal5"):
                sheet.box(metal, rail)
        west, east = max(nmos.source[0], pmos.source[0]), min(nmos.source[2], pmos.source[2])
        for left in (west, east - IN_STRAP_NM):
            sheet.box("Metal5", (left, low[1], left + IN_STRAP_NM, high[3]))
        sheet.label(port, "Metal5", (west + IN_STRAP_NM // 2, (nmos.source[1] + pmos.source[3]) // 2))

        x0 = max(nmos.drain[0], pmos.drain[0], west + IN_STRAP_NM + STRAP_CLEARANCE_NM)
        x1 = min(nmos.drain[2], pmos.drain[2], east - IN_STRAP_NM - STRAP_CLEARANCE_NM)
        if x1 - x0 < WIRE_NM:
            raise LayoutError(f"gate {column}: its drain bars share under {WIRE_NM} nm between the input straps")
        sheet.stack("Metal2", "Metal3", (x0, nmos.drain[1], x1, nmos.drain[3]))
        sheet.stack("Metal2", "Metal3", (x0, pmos.drain[1], x1, pmos.drain[3]))
        sheet.box("Metal3", (x0, nmos.drain[1], x1, pmos.drain[3]))
        out_x.append((x0, x1))
    line("OUT", out_x[0][0], out_x[1][1], "Metal3")
    sheet.label("OUT", "Metal3", ((out_x[0][1] + out_x[1][0]) // 2, line_y["OUT"] + WIRE_NM // 2))

    # gates: A's nmos and B's pmos on SELB, A's pmos and B's nmos on SEL
    sel_x, selb_x = [], []
    for column, (n_net, p_net) in (("a", ("SELB", "SEL")), ("b", ("SEL", "SELB"))):
        nmos, pmos = placed[column]
        for unit, net, toward in ((nmos, n_net, "up"), (pmos, p_net, "down")):
            landing = unit.gate
            y = line_y[net]
            if toward == "up":
                sheet.box("Metal2", (landing[0], landing[1], landing[2], y + WIRE_NM))
            else:
                sheet.box("Metal2", (landing[0], y, landing[2], landing[3]))
            sheet.stack("Metal2", "Metal4", (landing[2] - WIRE_NM, y, landing[2], y + WIRE_NM))
            (sel_x if net == "SEL" else selb_x).append(landing)

    # inverter: gates joined on one line to SEL, drains to SELB, sources to the rings
    nmos, pmos = placed["inv"]
    gate = (nmos.gate[0], nmos.gate[1], nmos.gate[2], pmos.gate[3])
    sheet.box("Metal2", gate)
    sheet.stack("Metal2", "Metal4", (gate[2] - WIRE_NM, line_y["SEL"], gate[2], line_y["SEL"] + WIRE_NM))
    sel_x.append(gate)
    # the small drain bars overlap little, so each takes its own stack and Metal3 spans both
    n0, n1 = _overlap(nmos.drain, nmos.drain, WIRE_NM, 2 * WIRE_NM)
    p0, p1 = _overlap(pmos.drain, pmos.drain, WIRE_NM, 2 * WIRE_NM)
    sheet.stack("Metal2", "Metal3", (n0, nmos.drain[1], n1, nmos.drain[3]))
    sheet.stack("Metal2", "Metal3", (p0, pmos.drain[1], p1, pmos.drain[3]))
    x0, x1 = min(n0, p0), max(n1, p1)
    sheet.box("Metal3", (x0, nmos.drain[1], x1, pmos.drain[3]))
    sheet.stack("Metal3", "Metal4", (x0, line_y["SELB"], x1, line_y["SELB"] + WIRE_NM))
    selb_x.append((x0, 0, x1, 0))
    for unit, ring, toward in ((nmos, rings["outer"], "south"), (pmos, rings["pmos"], "north")):
        bar = unit.source
        x0s, x1s = _overlap(bar, bar, WIRE_NM, 2 * WIRE_NM)
        if toward == "south":
            strip = (x0s, ring.outer[1], x1s, bar[1])
            band = (x0s, ring.outer[1], x1s, ring.outer[1] + RING_WIDTH_NM)
        else:
            strip = (x0s, bar[3], x1s, ring.outer[3])
            band = (x0s, ring.outer[3] - RING_WIDTH_NM, x1s, ring.outer[3])
        sheet.box("Metal2", strip)
        sheet.stack("Metal1", "Metal2", band)

    line("SEL", min(box[0] for box in sel_x), max(box[2] for box in sel_x), "Metal4")
    line("SELB", min(box[0] for box in selb_x), max(box[2] for box in selb_x), "Metal4")
    sheet.label("SEL", "Metal4", ((gate[0] + gate[2]) // 2, line_y["SEL"] + WIRE_NM // 2))
    return sheet, rings, {"placed": placed, "lines": line_y}


def build(design, name="cal_mux"):
    sheet, rings, nets = draw(design, name)
    (x0, y0), (x1, y1) = sheet.cell.bounding_box()
    return Drawn(sheet.cell, round(x1 - x0, 3), round(y1 - y0, 3), rings, nets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novwind-cal-mux", description="draw the 2:1 calibration mux")
    parser.add_argument("design", help="parameter file, designs/cal_mux.toml")
    parser.add_argument("gds", help="GDS to write")
    arguments = parser.parse_args(argv)
    try:
        drawn = build(read(arguments.design))
    except (DesignError, LayoutError, kit.KitError, kit.RuleError, pcell.PcellError) as error:
        print(f"cal_mux: {error}", file=sys.stderr)
        return 2
    write_gds(drawn.cell, arguments.gds)
    print(f"cal_mux: {drawn.width_um:.2f} x {drawn.height_um:.2f} um, {len(drawn.rings)} guard rings")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
