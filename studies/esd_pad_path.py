"""Hand sum of the drawn 1 A path of esd_pad, segment by segment, against its resistance budget, and
the plot of the drawn pad for its report.

    python3 studies/esd_pad_path.py        writes studies/esd_pad_path.txt and doc/esd_pad_layout.png
"""

import datetime
import sys
import tempfile
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_budget as budget  # noqa: E402
import esd_pad_runs as runs  # noqa: E402

from novwind import kit  # noqa: E402
from novwind.blocks import esd_pad  # noqa: E402
from novwind.extract import wires  # noqa: E402
from novwind.model import stack  # noqa: E402

TABLE = Path(__file__).with_suffix(".txt")
PLOT = Path(__file__).resolve().parents[1] / "doc" / "esd_pad_layout.png"
HOT_C = 125.0
ROOM_C = wires.ROOM_C
Sheet = wires.Sheet
ladder = wires.ladder


def segments(path, sheet):
    upper = ("Metal3", "Metal4", "Metal5", "TopMetal1")
    units = len(path["vdd_units"])

    # pad metal: along the exit, then down a finger and through its via stack
    exit_box, under = path["exit"], path["exit_under"]
    exit_width = {"TopMetal2": exit_box[3] - exit_box[1], "TopMetal1": under[3] - under[1]}
    exit_sheet = 1 / sum(exit_width[metal] / sheet.sheet[metal] for metal in exit_width)
    pad_east = path["pad"][2]
    spines = sorted(path["pad_spines"])
    served = [sum(1 for unit in path["vdd_units"] if unit[0] - 3000 < spine[2] and unit[2] + 3000 > spine[0]) for spine in spines]
    pad_drops = []
    for index, spine in enumerate(spines):
        drop, position = 0.0, pad_east
        for other, count in zip(spines[:index + 1], served[:index + 1]):
            centre = (other[0] + other[2]) / 2
            remaining = sum(served[spines.index(other):]) / units
            drop += remaining * exit_sheet * (centre - position)
            position = centre
        share = served[index] / units
        finger = spine[1] - under[3]
        drop += share * sheet.run(("TopMetal1", "TopMetal2"), finger + (spine[3] - spine[1]) / 2, spine[2] - spine[0])
        slabs = [slab for slab in path["pad_metal"] if slab[0] < spine[2] and slab[2] > spine[0]]
        drop += share * sheet.stacks("Metal2", "TopMetal1", slabs)
        pad_drops.append(drop)

    # VDD rail: spine vias, strips up to the bus, the bus east to the clamp's rails, the rails down
    vdd_bus = path["vdd_bus"]
    rails = [rail for pair in path["clamp_rails"] for rail in pair[:1]]
    strips = sorted(path["vdd_spines"])
    strip_drops = []
    for spine in strips:
        share = 1 / len(strips)
        middle = (spine[1] + spine[3]) / 2
        plate = next(plate for plate in path["vdd_plates"] if plate[0] <= spine[0] and plate[2] >= spine[2])
        strip_drops.append(share * (sheet.stack("Metal2", "Metal3", spine)
                                    + sheet.run(upper, plate[1] - middle, spine[2] - spine[0])
                                    + sheet.run(upper, vdd_bus[1] - plate[1], plate[2] - plate[0])))
    bus_drop = sheet.run(upper, (sum((rail[0] + rail[2]) / 2 for rail in rails) / len(rails))
                         - (sum((spine[0] + spine[2]) / 2 for spine in strips) / len(strips)), vdd_bus[3] - vdd_bus[1])
    rail_drops = []
    for rail, units_in_column in zip(rails, path["clamp_units"]):
        taps = [(unit.drain[1] + unit.drain[3]) / 2 for unit in units_in_column]
        along = ladder(taps, vdd_bus[1], upper, rail[2] - rail[0], sheet, "down")
        for unit, drop in zip(units_in_column, along):
            per_unit = 1 / sum(len(column) for column in path["clamp_units"])
            via = sheet.stack("Metal2", "Metal3", (rail[0], unit.drain[1], rail[2], unit.drain[3]))
            rail_drops.append(drop / len(rails) + per_unit * via)

    # VSS return: source bars into the VSS rails, the rails down to the bus, the bus to the VSS pin
    vss_bus = path["vss_bus"]
    returns = [pair[1] for pair in path["clamp_rails"]]
    return_drops = []
    for rail, units_in_column in zip(returns, path["clamp_units"]):
        taps = [(unit.source[1] + unit.source[3]) / 2 for unit in units_in_column]
        along = ladder(taps, vss_bus[3], upper, rail[2] - rail[0], sheet, "up")
        for unit, drop in zip(units_in_column, along):
            per_unit = 1 / sum(len(column) for column in path["clamp_units"])
            box = (rail[0], unit.source[1], min(rail[2], unit.source[2]), unit.source[3])
            bar = sheet.run(("Metal1", "Metal2"), (box[0] + box[2]) / 2 - (unit.source[0] + unit.source[2]) / 2,
                            unit.source[3] - unit.source[1]) / 2
            return_drops.append(drop / len(returns) + per_unit * (sheet.stack("Metal2", "Metal3", box) + bar))
    pin_x = path["vss_pin"][0]
    return_bus = sheet.run(upper, abs(pin_x - sum((rail[0] + rail[2]) / 2 for rail in returns) / len(returns)),
                           vss_bus[3] - vss_bus[1])
    return {
        "pad": max(pad_drops),
        "rail": max(strip_drops) + bus_drop + max(rail_drops),
        "vss": max(return_drops) + return_bus,
    }


NAMES = {"pad": "pad metal and its exit to the VDD diode anodes", "rail": "VDD diode cathodes to the clamp drains",
         "vss": "clamp sources to the VSS pin"}


def plot(drawn):
    import klayout.lay as lay

    with tempfile.TemporaryDirectory() as scratch:
        gds = Path(scratch) / "esd_pad.gds"
        esd_pad.write_gds(drawn.cell, gds)
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(kit.kit_root() / kit.LAYER_PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(PLOT), 1400, 800)


def main():
    drawn = esd_pad.build(runs.design())
    plot(drawn)
    rows = []
    figures = {}
    for label, corner, temperature in (("nominal, 25 C", stack.NOMINAL, ROOM_C), ("wcs, 125 C", stack.THIN, HOT_C)):
        figures[label] = segments(drawn.path, Sheet(corner, temperature))
    for key, name in NAMES.items():
        rows.append(f"| {name} | {figures['nominal, 25 C'][key]:.4f} | {figures['wcs, 125 C'][key]:.4f} | "
                    f"{budget.BUDGET[key]:.2f} |")
    total = {label: sum(values.values()) for label, values in figures.items()}
    rows.append(f"| whole path | {total['nominal, 25 C']:.4f} | {total['wcs, 125 C']:.4f} | "
                f"{sum(budget.BUDGET.values()):.2f} |")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = "\n".join([
        f"# written by studies/esd_pad_path.py, run of {stamp}",
        f"# drawn pad {drawn.width_um:.2f} x {drawn.height_um:.2f} um; worst unit's drop per ampere, equal sharing",
        "| segment of the 1 A path | drawn, nominal, 25 C (ohm) | drawn, wcs, 125 C (ohm) | budget (ohm) |",
        "|---|---|---|---|",
        *rows,
    ]) + "\n"
    TABLE.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
