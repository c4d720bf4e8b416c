"""Hand figures for the pad, set beside its benches.

    python3 -m novwind.esd_hand designs/esd_pad.toml cells/esd_pad.spice
"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from novwind import kit, sim
from novwind.blocks import esd_pad
from novwind.blocks.esd_pad import BENCHES, LIMITS
ESD_MODELS = "sg13g2_esd.lib"
BOLTZMANN_EV = 8.617333262e-5
UNIT_AREA = {"diodevdd_2kv": "DEV_A", "diodevss_2kv": "DEV_A"}
MODEL_OF = {"diodevdd_2kv": "diodevdd_mod", "diodevss_2kv": "diodevss_mod"}
# agreement asked of each pair; a factor of 2 or a swapped diode is 12 % or more
CAP_TOLERANCE = 0.03
DROP_TOLERANCE = 0.03


class HandError(RuntimeError):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix (10m is 0.01, 1meg is 1e6)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise HandError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def diode_models(text=None):
    """Parameters of the kit's ESD diode models and the junction area of one unit (um2)."""
    if text is None:
        text = (kit.kit_root() / sim.MODEL_FOLDER / ESD_MODELS).read_text()
    found = {}
    for unit, model in MODEL_OF.items():
        card = re.search(rf"(?im)^\.model\s+{model}\s+D\s*\((.*?)\)", text)
        body = re.search(rf"(?ims)^\.subckt\s+{unit}\b(.*?)^\.ends", text)
        if not card or not body:
            raise HandError(f"no {model} card or {unit} subcircuit in the kit's {ESD_MODELS}")
        values = {name.lower(): spice_number(value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", card.group(1))}
        area = re.search(rf"\b{UNIT_AREA[unit]}\s*=\s*([\d.]+)", body.group(1))
        if not area:
            raise HandError(f"no {UNIT_AREA[unit]} in the kit's {unit}")
        for name in ("is", "n", "rs", "cj0", "m", "vj"):
            if name not in values:
                raise HandError(f"{model} has no {name}")
        values["area"] = float(area.group(1))
        found[unit] = values
    return found


def junction_ff(model, reverse_v):
    """Depletion capacitance of one unit (fF) at a reverse bias, at the model's own temperature."""
    if reverse_v < 0:
        raise HandError("the hand sum takes reverse or zero bias only")
    return 1e15 * model["cj0"] * model["area"] / (1 + reverse_v / model["vj"]) ** model["m"]


def pad_capacitance_ff(design, models, pad_v, vdd_v):
    """The diodes' junction capacitance at the pad, rails at vdd_v and 0 V."""
    diodes = design["diodes"]
    return (diodes["vdd_units"] * junction_ff(models["diodevdd_2kv"], vdd_v - pad_v)
            + diodes["vss_units"] * junction_ff(models["diodevss_2kv"], pad_v))


def diode_drop_v(model, current, temp_c):
    """Forward drop of one unit at a current: the junction with the knee current, then its series resistance."""
    if current <= 0:
        raise HandError("the forward drop takes a positive current")
    area = model["area"]
    thermal = BOLTZMANN_EV * (temp_c + 273.15)
    saturation = model["is"] * area
    knee = model.get("ikf", 0) * area
    # below the knee I = Id, above it I = Id / (1 + sqrt(Id / ikf)), solved for Id
    if knee > 0:
        root = (current / math.sqrt(knee) + math.sqrt(current ** 2 / knee + 4 * current)) / 2
        ideal = root ** 2
    else:
        ideal = current
    junction = model["n"] * thermal * math.log(ideal / saturation + 1)
    return junction + current * model["rs"] / area


def clamp_rail_v(netlist, corner, folder, current=1.0):
    """DC rail of the clamp alone with its gate at its drain, forcing the current in: a second simulation."""
    lines = [line for line in Path(netlist).read_text().splitlines() if re.match(r"XMC\d+ ", line)]
    if not lines:
        raise HandError(f"{netlist} holds no clamp (XMC) instances")
    clamp = "\n".join(re.sub(r"^(XMC\d+) VDD gate VSS VSS", r"\1 RAIL RAIL 0 0", line) for line in lines)
    deck = "\n".join(["clamp rail at a forced current", clamp, f"Iforce 0 RAIL dc {current}",
                      ".control", "op", "let rail = v(rail)", "echo rail_v = $&rail", ".endc", ".end"])
    return sim.run(deck + "\n", corner, [], folder, "clamp")["rail_v"]


def compare(design_path, netlist, folder):
    """Rows of (what, second opinion, bench figure, relative difference, tolerance)."""
    design = esd_pad.read(design_path)
    models = diode_models()
    corner = sim.corners(LIMITS)["tt"]
    folder = Path(folder)
    rows = []

    ac = sim.run((BENCHES / "ac.sp").read_text(), corner, [netlist], folder / "ac", "ac")
    charge = sim.run((BENCHES / "charge.sp").read_text(), corner, [netlist], folder / "charge", "charge")
    hand = pad_capacitance_ff(design, models, ac["c_pad_bias_v"], corner.vdd)
    rows.append((f"c_pad at tt, PAD {ac['c_pad_bias_v']:g} V: junction sum (fF)", hand, ac["c_pad_ff"], CAP_TOLERANCE))
    rows.append(("c_pad at tt: charge ramp at PAD 3.28 V (fF)", charge["c_ramp_3v28_ff"], ac["c_pad_ff"], CAP_TOLERANCE))

    esd = sim.run((BENCHES / "esd.sp").read_text(), corner, [netlist], folder / "esd", "esd")
    share = 1.0 / design["diodes"]["vdd_units"]
    rail = clamp_rail_v(netlist, corner, folder / "clamp")
    drop = diode_drop_v(models["diodevdd_2kv"], share, corner.temp)
    rows.append((f"v_pad_pos at tt: clamp rail {rail:.3f} V + diode drop {drop:.3f} V (V)", rail + drop, esd["v_pad_pos_v"],
                 DROP_TOLERANCE))
    return [(what, hand, simulated, abs(hand - simulated) / abs(simulated), tolerance) for what, hand, simulated, tolerance in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand figures of the pad beside its benches")
    parser.add_argument("design", type=Path)
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="esd_hand_") as folder:
            rows = compare(args.design, args.netlist, folder)
    except (HandError, sim.SimulationError, esd_pad.DesignError, kit.KitError) as error:
        print(f"esd_hand: FAIL: {error}")
        return 1
    failed = False
    for what, hand, simulated, difference, tolerance in rows:
        verdict = "pass" if difference <= tolerance else "FAIL"
        failed |= verdict == "FAIL"
        print(f"{what}: second opinion {hand:.4g}, bench {simulated:.4g}, {100 * difference:.2f} % (within {100 * tolerance:g} %) {verdict}")
    print(f"esd_hand: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
