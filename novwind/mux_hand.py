"""Hand figures for the mux, set beside its benches.

    python3 -m novwind.mux_hand designs/cal_mux.toml cells/cal_mux.spice
"""

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from novwind import kit, process_spec, sim
from novwind.blocks import cal_mux
from novwind.blocks.cal_mux import BENCHES, LIMITS
from novwind.geometry import mos_array

CORNER = "tt"
FREQUENCY_HZ = 1e9
PORT_OHM = 50.0
# the short-channel rows at the fingers' 10 um width, nearest to the gates' own lengths
THRESHOLD_ROWS = {"nmos": ("VTNHV10x045", "2.4"), "pmos": ("VTPHV10x04", "2.5")}
CARD_NAMES = {"nmos": "sg13g2_hv_nmos_psp", "pmos": "sg13g2_hv_pmos_psp"}
CORNER_LIBRARY = "cornerMOShv.lib"

CHARGE_C = 1.602176634e-19
BOLTZMANN_EV = 8.617333262e-5
VACUUM_F_M = 8.8541878128e-12
SILICON_PERMITTIVITY = 11.7
# intrinsic carrier density of silicon near 300 K, per m3
INTRINSIC_M3 = 1.0e16

# agreement asked of each pair; a factor of 2 in R_on is 50 % or more, and in a shunt or
# feed-through admittance about 1 dB of loss or 6 dB of isolation
RESISTANCE_TOLERANCE = 0.25
LOSS_TOLERANCE_DB = 0.4
ISOLATION_TOLERANCE_DB = 1.0


class HandError(RuntimeError):
    pass


@dataclass(frozen=True)
class Opinion:
    what: str
    hand: float
    bench: float
    tolerance: float
    relative: bool

    @property
    def difference(self):
        gap = abs(self.hand - self.bench)
        return gap / abs(self.bench) if self.relative else gap

    @property
    def passed(self):
        return math.isfinite(self.difference) and self.difference <= self.tolerance


# kit facts

def thresholds_v(text=None):
    """Target threshold magnitude of each kind, from its section of the process specification."""
    text = process_spec.spec_text() if text is None else text
    found = {}
    for section, line in process_spec.headed_lines(text):
        for kind, (row, wanted) in THRESHOLD_ROWS.items():
            match = re.search(rf"(?<![\w/]){row}\s+V\s+(-?\d+[.,]\d+)\s+(-?\d+[.,]\d+)\s+(-?\d+[.,]\d+)\s", line)
            if match and section == wanted and kind not in found:
                low, target, high = (float(value.replace(",", ".")) for value in match.groups())
                if not min(low, high) <= target <= max(low, high) or not 0.2 < abs(target) < 1.5:
                    raise HandError(f"implausible {row} of {target} V in the {process_spec.SPEC_TITLE}")
                found[kind] = abs(target)
    for kind, (row, wanted) in THRESHOLD_ROWS.items():
        if kind not in found:
            raise HandError(f"no {row} row in section {wanted} of the {process_spec.SPEC_TITLE}")
    return found


def _card(text, name):
    block = re.search(rf"(?ims)^\.model\s+{name}\s+\w+(.*?)(?=^\s*\.model|\Z)", text)
    if not block:
        raise HandError(f"no {name} card in the kit's {cal_mux.MODEL_CARDS}")
    return block.group(1)


def _card_value(card, key, name, corner_params):
    match = re.search(rf"\b{key}\s*=\s*'?([-+]?[\d.]+(?:e[-+]?\d+)?)(?:\*(\w+))?'?", card, re.IGNORECASE)
    if not match:
        raise HandError(f"{name} has no {key}")
    value = float(match.group(1))
    if match.group(2):
        factor = corner_params.get(match.group(2).lower())
        if factor is None:
            raise HandError(f"{name}: {key} scales with {match.group(2)}, which the corner does not set")
        value *= factor
    return value


def corner_params(text, process=CORNER):
    """The .param lines of one process section of the kit's MOS corner library."""
    section = re.search(rf"(?ims)^\.LIB\s+mos_{process}\s*$(.*?)^\.ENDL\s+mos_{process}\b", text)
    if not section:
        raise HandError(f"no mos_{process} section in the kit's {CORNER_LIBRARY}")
    return {name.lower(): float(value)
            for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", section.group(1), re.I)}


def _kit_model_file(name):
    path = kit.kit_root() / sim.MODEL_FOLDER / name
    if not path.is_file():
        raise HandError(f"the kit has no {name}")
    return path.read_text()


def body_factors(card_text=None, corner_text=None, temp_c=27.0):
    """Body-effect factor gamma (V^0.5) and surface potential 2 phi_F (V) of each kind, from the model
    cards' substrate doping and oxide thickness at the typical corner."""
    card_text = _kit_model_file(cal_mux.MODEL_CARDS) if card_text is None else card_text
    corner_text = _kit_model_file(CORNER_LIBRARY) if corner_text is None else corner_text
    params = corner_params(corner_text)
    thermal = BOLTZMANN_EV * (temp_c + 273.15)
    found = {}
    for kind, name in CARD_NAMES.items():
        card = _card(card_text, name)
        doping = _card_value(card, "nsubo", name, params)
        oxide = _card_value(card, "toxo", name, params)
        relative = _card_value(card, "epsroxo", name, params)
        if not (1e20 < doping < 1e26 and 1e-9 < oxide < 1e-7 and 1 < relative < 10):
            raise HandError(f"{name}: implausible nsubo {doping}, toxo {oxide} or epsroxo {relative}")
        oxide_f_m2 = relative * VACUUM_F_M / oxide
        gamma = math.sqrt(2 * CHARGE_C * SILICON_PERMITTIVITY * VACUUM_F_M * doping) / oxide_f_m2
        found[kind] = (gamma, 2 * thermal * math.log(doping / INTRINSIC_M3))
    return found


# hand figures

def threshold_v(base_v, source_bulk_v, gamma, two_phi):
    """Threshold magnitude with the source raised above the bulk by source_bulk_v."""
    return base_v + gamma * (math.sqrt(two_phi + max(source_bulk_v, 0.0)) - math.sqrt(two_phi))


def overdrives_v(input_v, vdd, thresholds, factors):
    """Gate overdrive of the nmos (gate at VDD, bulk at VSS) and the pmos (gate at VSS, bulk at VDD)
    of an on gate whose channel sits at input_v."""
    nmos = vdd - input_v - threshold_v(thresholds["nmos"], input_v, *factors["nmos"])
    pmos = input_v - threshold_v(thresholds["pmos"], vdd - input_v, *factors["pmos"])
    return {"nmos": nmos, "pmos": pmos}


FINGER_DECK = """one {kind} finger in its linear region, source on its bulk
Xm drain gate 0 0 {model} w={width}u l={length}u ng=1
Vgate gate 0 {gate}
Vdrain drain 0 {drain}
.control
op
let conductance = abs(i(vdrain)) / {step}
echo finger_s = $&conductance
.endc
.end
"""


def finger_conductance_s(kind, finger_um, length_um, overdrive_v, base_v, corner, folder, step_v=0.005):
    """Channel conductance of one finger at zero body bias and the given overdrive: a second simulation
    that stands in for the current factor, which the process specification does not give."""
    sign = 1 if kind == "nmos" else -1
    model = mos_array.MODELS[cal_mux.KINDS[kind]][0]
    deck = FINGER_DECK.format(kind=kind, model=model, width=finger_um, length=length_um,
                              gate=sign * (base_v + overdrive_v), drain=sign * step_v, step=step_v)
    return sim.run(deck, corner, [], folder, f"finger_{kind}")["finger_s"]


def on_resistance_ohm(design, input_v, corner, folder, thresholds=None, factors=None):
    """On-resistance of one gate at input_v: each device conducts in proportion to its overdrive."""
    thresholds = thresholds_v() if thresholds is None else thresholds
    factors = body_factors() if factors is None else factors
    switch = design["switch"]
    drive = overdrives_v(input_v, corner.vdd, thresholds, factors)
    conductance = 0.0
    for kind, overdrive in drive.items():
        if overdrive <= 0:
            continue
        fingers = round(switch[f"{kind}_width_um"] / switch["finger_width_um"])
        conductance += fingers * finger_conductance_s(kind, switch["finger_width_um"], switch[f"{kind}_length_um"],
                                                      overdrive, thresholds[kind], corner, Path(folder) / kind)
    if conductance <= 0:
        raise HandError(f"neither device of the gate is on at {input_v} V")
    return 1 / conductance, drive


ADMITTANCE_DECK = """cal_mux admittance at 1 GHz
Xdut IN_A IN_B OUT SEL VDD 0 cal_mux
Vdd VDD 0 {{vdd}}
Vsel SEL 0 {{vdd * {sel}}}
Vmid MID 0 {{vdd / 2}}
Vdrive {driven} MID dc 0 ac 1
{loads}
.control
ac lin 1 {frequency} {frequency}
let current = {current}
let part_real = real(current)
let part_imag = imag(current)
echo y_real = $&part_real
echo y_imag = $&part_imag
.endc
.end
"""


def admittance(netlist, corner, folder, name, driven, sel, loads, measured=None):
    """Current per volt of drive: into the driven pin, or into the short named by measured."""
    lines = []
    for pin, load in loads.items():
        lines.append(f"Vshort_{pin} {pin} MID dc 0" if load == 0 else f"Rload_{pin} {pin} MID {load}")
    current = f"i(vshort_{measured})" if measured else "-i(vdrive)"
    deck = ADMITTANCE_DECK.format(sel=sel, driven=driven, loads="\n".join(lines), frequency=f"{FREQUENCY_HZ:g}",
                                  current=current)
    found = sim.run(deck, corner, [netlist], folder, name)
    return complex(found["y_real"], found["y_imag"])


def admittances(netlist, corner, folder):
    """Shunt admittance of each input with OUT open, on and off, and the off gate's feed-through to a
    shorted OUT, with the selected input on its 50 ohm port."""
    found = {}
    for sel, selected, other in ((0, "IN_A", "IN_B"), (1, "IN_B", "IN_A")):
        found[f"on_{selected}"] = admittance(netlist, corner, folder, f"on_{selected}", selected, sel,
                                             {other: 1e6, "OUT": 1e6})
        found[f"off_{other}"] = admittance(netlist, corner, folder, f"off_{other}", other, sel,
                                           {selected: 1e6, "OUT": 1e6})
        found[f"feed_{other}"] = admittance(netlist, corner, folder, f"feed_{other}", other, sel,
                                            {selected: PORT_OHM, "OUT": 0}, measured="OUT")
    return found


def insertion_loss_db(r_on_ohm, shunt, port_ohm=PORT_OHM):
    """Loss of a pi of the on-resistance between halves of the on gate's shunt admittance, 50 ohm each side."""
    side = shunt / 2
    a = 1 + r_on_ohm * side
    b = r_on_ohm
    c = 2 * side + side * side * r_on_ohm
    transmission = 2 / (a + b / port_ohm + c * port_ohm + a)
    return -20 * math.log10(abs(transmission))


def isolation_db(r_on_ohm, on_shunt, off_shunt, feed, port_ohm=PORT_OHM):
    """Loss from the deselected input to OUT: its port drives the off gate's feed-through into OUT, which
    is loaded by its own port, half the on gate's shunt and the on gate into the selected input's port."""
    port = 1 / port_ohm
    driven = port / (port + off_shunt)
    side = on_shunt / 2
    load = port + side + 1 / (r_on_ohm + 1 / (side + port))
    out = feed * driven / load
    if out == 0:
        raise HandError("the off gate feeds nothing through to OUT")
    return -20 * math.log10(abs(2 * out))


def worse_loss(r_on_ohm, shunts):
    """The selected input whose path loses more, and its loss."""
    losses = {pin: insertion_loss_db(r_on_ohm, shunts[f"on_{pin}"]) for pin in ("IN_A", "IN_B")}
    pin = max(losses, key=losses.get)
    return pin, losses[pin]


def worse_isolation(r_on_ohm, shunts):
    """The deselected input that reaches OUT more, and its isolation."""
    isolations = {other: isolation_db(r_on_ohm, shunts[f"on_{selected}"], shunts[f"off_{other}"], shunts[f"feed_{other}"])
                  for selected, other in (("IN_A", "IN_B"), ("IN_B", "IN_A"))}
    pin = min(isolations, key=isolations.get)
    return pin, isolations[pin]


BENCH_FIGURES = {"ron": ("r_on_max_ohm", "r_on_peak_v", "r_on_mid_ohm", "r_on_a_max_ohm", "r_on_b_max_ohm"),
                 "ac": ("il_db", "iso_db", "il_a_db", "il_b_db", "iso_a_db", "iso_b_db", "c_on_in_a_ff",
                        "c_off_in_a_ff", "c_on_in_b_ff", "c_off_in_b_ff", "c_on_out_a_ff", "c_on_out_b_ff")}


def required(figures, bench):
    """The bench's figures, refused if one of its own is missing."""
    for name in BENCH_FIGURES[bench]:
        if name not in figures:
            raise HandError(f"the {bench} bench printed no {name}")
    return figures


def compare(design_path, netlist, folder):
    """The three second opinions at the typical corner, each beside its bench figure."""
    design = cal_mux.read(design_path)
    corner = sim.corners(LIMITS)[CORNER]
    folder = Path(folder)

    ron = required(sim.run((BENCHES / "ron.sp").read_text(), corner, [netlist], folder / "ron", "ron"), "ron")
    ac = required(sim.run((BENCHES / "ac.sp").read_text(), corner, [netlist], folder / "ac", "ac"), "ac")

    peak = ron["r_on_peak_v"]
    hand, drive = on_resistance_ohm(design, peak, corner, folder / "fingers")
    opinions = [Opinion(f"r_on at tt, input {peak:g} V, overdrive nmos {drive['nmos']:.3f} V, pmos {drive['pmos']:.3f} V "
                        "(ohm)", hand, ron["r_on_max_ohm"], RESISTANCE_TOLERANCE, True)]

    shunts = admittances(netlist, corner, folder / "admittance")
    r_mid = ron["r_on_mid_ohm"]
    worse, loss = worse_loss(r_mid, shunts)
    opinions.append(Opinion(f"il at tt: pi of r_on {r_mid:.2f} ohm at VDD/2 and the on shunt at {worse}, "
                            f"{_admittance_text(shunts[f'on_{worse}'])} (dB)", loss, ac["il_db"], LOSS_TOLERANCE_DB,
                            False))
    worse, isolation = worse_isolation(r_mid, shunts)
    feed = shunts[f"feed_{worse}"]
    opinions.append(Opinion(f"iso at tt: feed-through from {worse}, {_admittance_text(feed)}, |Y|/omega "
                            f"{abs(feed) / (2 * math.pi * FREQUENCY_HZ) * 1e15:.1f} fF (dB)", isolation, ac["iso_db"],
                            ISOLATION_TOLERANCE_DB, False))
    return opinions


def _admittance_text(value):
    return f"{1e3 * value.real:.3f} mS and {1e15 * value.imag / (2 * math.pi * FREQUENCY_HZ):.1f} fF"


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand figures of the mux beside its benches")
    parser.add_argument("design", type=Path)
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="mux_hand_") as folder:
            opinions = compare(args.design, args.netlist, folder)
    except (HandError, sim.SimulationError, cal_mux.DesignError, kit.KitError) as error:
        print(f"mux_hand: FAIL: {error}")
        return 1
    failed = False
    for opinion in opinions:
        failed |= not opinion.passed
        spread = (f"{100 * opinion.difference:.2f} % (within {100 * opinion.tolerance:g} %)" if opinion.relative
                  else f"{opinion.difference:.3f} dB (within {opinion.tolerance:g} dB)")
        print(f"{opinion.what}: second opinion {opinion.hand:.4g}, bench {opinion.bench:.4g}, {spread} "
              f"{'pass' if opinion.passed else 'FAIL'}")
    print(f"mux_hand: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
