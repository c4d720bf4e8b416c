"""The extracted 1 A path of esd_pad by nodal solve, segment by segment beside the hand sum, and the
rise of one clamp unit's resistance with the draw's dropped contacts.

    make build/extract/esd_pad.spice && python3 studies/esd_pad_network.py
"""

import sys
import tempfile
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import esd_pad_runs as runs  # noqa: E402

import klayout.db as db  # noqa: E402

from novwind.extract import esd_pad as extraction  # noqa: E402
from novwind.extract.network import resistance  # noqa: E402
from tests import draw_edits  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "esd_pad.gds"
HOT_C = 125.0
# the kit's models as resistors: a diodevdd_2kv unit forward, a 40-finger clamp unit on
DIODE_OHM = 8.3
UNIT_OHM = 12.0
# the east column's lowest clamp unit and the drain strip that lost contacts in contact_drop
UNIT_BOX = db.Box(182000, 2000, 216000, 12200)
STRIP_POINT = db.Point(214580, 7000)
# hand sum of studies/esd_pad_path.txt at wcs, 125 C
HAND = {"pad": 0.1155, "rail": 0.1570, "vss": 0.0910, "whole": 0.3635}
HAND_NONE = "none"


def segments(found, temperature):
    resistors = found.at(temperature)
    anodes = [device.nodes["E"] for device in found.devices if device.model == "diodevdd_2kv"]
    cathodes = [device.nodes["B"] for device in found.devices if device.model == "diodevdd_2kv"]
    clamp = [device for device in found.devices if device.model == "sg13_hv_nmos" and device.nets["G"] == "gate"]
    drains = sorted({node for device in clamp for node in device.nodes.values() if node.startswith("VDD__")})
    sources = sorted({node for device in clamp for node in device.nodes.values() if node.startswith("VSS__")})

    # the whole path: the diodes and the clamp fingers as resistors, the VSS diodes open
    path = list(resistors)
    for device in found.devices:
        if device.model == "diodevdd_2kv":
            path.append((device.nodes["E"], device.nodes["B"], DIODE_OHM))
    for device in clamp:
        path.append((device.nodes["D"], device.nodes["S"], 40 * UNIT_OHM))
    devices = DIODE_OHM / len(anodes) + UNIT_OHM * 40 / len(clamp)
    # the negative event's path through the VSS diodes
    emitters = [device.nodes["E"] for device in found.devices if device.model == "diodevss_2kv"]
    rings = [device.nodes["B"] for device in found.devices if device.model == "diodevss_2kv"]
    return {"pad": resistance(resistors, ["PAD"], anodes), "rail": resistance(resistors, cathodes, drains),
            "vss": resistance(resistors, sources, ["VSS"]),
            "whole": resistance(path, ["PAD"], ["VSS"]) - devices,
            "pad_vss": resistance(resistors, ["PAD"], emitters), "vss_diodes": resistance(resistors, rings, ["VSS"])}


def unit(found):
    resistors = found.at(HOT_C)
    inside = [name for name, shape in found.pieces.items() if UNIT_BOX.contains(shape.bbox().center())]
    drains = [name for name in inside if name.startswith("VDD__")]
    sources = [name for name in inside if name.startswith("VSS__")]
    strip = next(name for name, shape in found.pieces.items() if shape.bbox().contains(STRIP_POINT))
    return (resistance(resistors, ["VDD"], drains) + resistance(resistors, sources, ["VSS"]),
            resistance(resistors, ["VDD"], [strip]))


def main():
    with tempfile.TemporaryDirectory() as scratch:
        clean = extraction.build(GDS, Path(scratch) / "clean")
        edited = Path(scratch) / "contact_drop.gds"
        draw_edits.apply("contact_drop", GDS, edited)
        dropped = extraction.build(edited, Path(scratch) / "dropped")
        texts = [extraction.extract(gds, Path(scratch) / f"again{index}") for index, gds in enumerate((GDS, edited))]
    ss = runs.corners()["ss"]
    events = runs.run_all([(text, "esd.sp", ss) for text in texts])

    figures = {temperature: segments(clean, temperature) for temperature in (25.0, HOT_C)}
    names = {"pad": "pad metal and its exit to the VDD diode anodes", "rail": "VDD diode cathodes to the clamp drains",
             "vss": "clamp sources to the VSS pin", "whole": "whole path, PAD to VSS",
             "pad_vss": "-1 A: pad metal to the VSS diode cathodes", "vss_diodes": "-1 A: VSS diode anodes to the VSS pin"}
    lines = [f"# {runs.stamp('esd_pad_network.py')}",
             "# drawn pad, extracted at the thin corner; segments with each end's terminals joined, the whole",
             f"# path with the diodes as {DIODE_OHM} ohm a unit and the clamp as {UNIT_OHM} ohm a unit, less those",
             "| segment of the 1 A path | network, thin, 25 C (ohm) | network, thin, 125 C (ohm) | hand sum, wcs, 125 C (ohm) |",
             "|---|---|---|---|"]
    for key, name in names.items():
        hand = f"{HAND[key]:.4f}" if key in HAND else HAND_NONE
        lines.append(f"| {name} | {figures[25.0][key]:.4f} | {figures[HOT_C][key]:.4f} | {hand} |")
    before, after = unit(clean), unit(dropped)
    lines += ["",
              "# contact_drop (tests/cases/draw/layout_cases.toml) on the east column's lowest clamp unit, 125 C",
              "| figure | as drawn | contact_drop | change |",
              "|---|---|---|---|",
              f"| VDD to the unit's drains and its sources to VSS (ohm) | {before[0]:.5f} | {after[0]:.5f} | "
              f"{100 * (after[0] / before[0] - 1):+.3f} % |",
              f"| VDD to the drain strip at x = 214.58 um (ohm) | {before[1]:.4f} | {after[1]:.4f} | "
              f"{100 * (after[1] / before[1] - 1):+.1f} % |"]
    for name, measure in (("v_pad_pos_v", "V"), ("v_rail_peak_v", "V"), ("v_pad_neg_v", "V"), ("i_ramp_peak_ma", "mA")):
        first, second = (event[name] for event in events)
        lines.append(f"| esd bench at ss, {name} ({measure}) | {first:.6g} | {second:.6g} | "
                     f"{100 * (second / first - 1):+.4f} % |")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
