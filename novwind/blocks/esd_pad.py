"""The ESD-protected RF pad: its design file and its subcircuit."""

import math
import tomllib
from pathlib import Path

from novwind import kit

PORTS = "PAD VDD VSS"
ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "esd_pad"
LIMITS = ROOT / "signoff" / "esd_pad.limits.toml"


class DesignError(ValueError):
    pass


def _count(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}.{key} must be a whole number of 1 or more, not {value!r}")
    return value


def _length(table, key, where, rule=None):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}.{key} must be a length in um above 0, not {value!r}")
    nanometres = value * 1000
    if abs(nanometres - kit.GRID_NM * round(nanometres / kit.GRID_NM)) > 1e-6:
        raise DesignError(f"{where}.{key} = {value} um is off the {kit.GRID_NM} nm grid")
    if rule and value < kit.rule_um(rule) - 1e-9:
        raise DesignError(f"{where}.{key} = {value} um is under rule {rule} ({kit.rule_um(rule)} um)")
    return value


def _fingers(width_um, finger_um, where):
    fingers = width_um / finger_um
    if abs(fingers - round(fingers)) > 1e-6:
        raise DesignError(f"{where}: {width_um} um is not a whole number of {finger_um} um fingers")
    return round(fingers)


def _table(design, key):
    value = design.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"the design has no [{key}] table")
    return value


def read(path):
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    check(design)
    return design


def check(design):
    diodes, clamp, timer, pulldown = (_table(design, key) for key in ("diodes", "clamp", "timer", "pulldown"))
    _count(diodes, "vdd_units", "diodes")
    _count(diodes, "vss_units", "diodes")

    _count(clamp, "units", "clamp")
    _count(clamp, "fingers", "clamp")
    _length(clamp, "finger_width_um", "clamp", "Act.a")
    _length(clamp, "length_um", "clamp", "Gat.a3")

    _count(timer, "resistor_segments", "timer")
    _length(timer, "resistor_width_um", "timer", "Rppd.a")
    _length(timer, "resistor_length_um", "timer", "Rppd.e")
    _length(timer, "cap_width_um", "timer", "Mim.a")
    _length(timer, "cap_length_um", "timer", "Mim.a")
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
        finger = _length(stage, "finger_width_um", where, "Act.a")
        _length(stage, "nmos_length_um", where, "Gat.a3")
        _length(stage, "pmos_length_um", where, "Gat.a4")
        for key in ("nmos_width_um", "pmos_width_um"):
            _fingers(_length(stage, key, where), finger, f"{where}.{key}")

    _length(pulldown, "width_um", "pulldown", "Rppd.a")
    _length(pulldown, "length_um", "pulldown", "Rppd.e")


def _um(value):
    # sizes lie on the 5 nm grid, so three decimals hold them exactly
    return f"{round(value, 3):.3f}".rstrip("0").rstrip(".") + "u"


def netlist(design, source="designs/esd_pad.toml"):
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
