import copy
import math
import os
import re
import subprocess
import tomllib

import pytest

from tests.conftest import ROOT
from novwind import esd_hand, kit, sim
from novwind.blocks import esd_pad
from novwind.checks import esd

DESIGN = ROOT / "designs" / "esd_pad.toml"
NETLIST = ROOT / "cells" / "esd_pad.spice"
LIMITS = ROOT / "signoff" / "esd_pad.limits.toml"
KIT_DEVICES = {"diodevdd_2kv", "diodevss_2kv", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}


@pytest.fixture(scope="module")
def design():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


def edited(design, change):
    copied = copy.deepcopy(design)
    change(copied)
    return copied


def instances(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*."]


def spice_script(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(["python3", "cells/esd_pad_spice.py", *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


# design file

def test_committed_design_reads(design):
    assert esd_pad.read(DESIGN) == design


def setter(table, key, value):
    def change(design):
        design[table][key] = value
    return change


def stage_setter(index, key, value):
    def change(design):
        design["chain"][index][key] = value
    return change


@pytest.mark.parametrize("change", [
    setter("clamp", "length_um", 0.45),
    setter("clamp", "finger_width_um", 0.15),
    setter("timer", "resistor_width_um", 0.5),
    setter("timer", "resistor_length_um", 0.5),
    setter("timer", "cap_width_um", 1.14),
    setter("pulldown", "length_um", 0.5),
    setter("diodes", "vss_units", 1),
    stage_setter(0, "nmos_length_um", 0.45),
    stage_setter(1, "pmos_length_um", 0.4),
    lambda design: design["timer"].update(cap_width_um=75.0, cap_length_um=75.0),
    lambda design: design.update(chain=design["chain"][:1]),
], ids=["Gat.a3", "Act.a", "Rppd.a", "Rppd.e", "Mim.a", "pulldown Rppd.e", "one unit", "stage Gat.a3", "stage Gat.a4", "Mim.g",
        "one stage"])
def test_sizes_at_their_rules_are_taken(design, change):
    esd_pad.check(edited(design, change))


@pytest.mark.parametrize("change,message", [
    (lambda design: design.pop("timer"), "no [timer] table"),
    (lambda design: design.update(clamp=[1, 2]), "no [clamp] table"),
    (setter("clamp", "units", 0), "clamp.units must be a whole number"),
    (setter("diodes", "vdd_units", 2.5), "diodes.vdd_units must be a whole number"),
    (setter("diodes", "vss_units", True), "diodes.vss_units must be a whole number"),
    (setter("clamp", "fingers", "40"), "clamp.fingers must be a whole number"),
    (setter("timer", "resistor_length_um", 192.302), "timer.resistor_length_um = 192.302 um is off the 5 nm grid"),
    (setter("timer", "resistor_length_um", -192.3), "timer.resistor_length_um must be a length"),
    (setter("clamp", "finger_width_um", math.nan), "clamp.finger_width_um must be a length"),
    (lambda design: design["pulldown"].pop("width_um"), "pulldown.width_um must be a length"),
    (setter("clamp", "length_um", 0.445), "clamp.length_um = 0.445 um is under rule Gat.a3 (0.45 um)"),
    (setter("clamp", "finger_width_um", 0.145), "clamp.finger_width_um = 0.145 um is under rule Act.a"),
    (setter("timer", "resistor_width_um", 0.495), "timer.resistor_width_um = 0.495 um is under rule Rppd.a (0.5 um)"),
    (setter("timer", "resistor_length_um", 0.495), "under rule Rppd.e"),
    (setter("timer", "cap_length_um", 1.135), "timer.cap_length_um = 1.135 um is under rule Mim.a"),
    (setter("pulldown", "width_um", 0.495), "pulldown.width_um = 0.495 um is under rule Rppd.a"),
    (lambda design: design["timer"].update(cap_width_um=75.0, cap_length_um=75.005), "over rule Mim.g"),
    (stage_setter(2, "nmos_length_um", 0.445), "chain stage 3.nmos_length_um = 0.445 um is under rule Gat.a3"),
    (stage_setter(0, "pmos_length_um", 0.395), "chain stage 1.pmos_length_um = 0.395 um is under rule Gat.a4 (0.4 um)"),
    (lambda design: design.update(chain=design["chain"][:2]), "odd number of [[chain]] stages"),
    (lambda design: design.update(chain=[]), "odd number of [[chain]] stages"),
    (lambda design: design.pop("chain"), "odd number of [[chain]] stages"),
    (stage_setter(0, "nmos_width_um", 45.0), "chain stage 1.nmos_width_um: 45.0 um is not a whole number of 10.0 um fingers"),
    (stage_setter(1, "pmos_width_um", 85.0), "chain stage 2.pmos_width_um: 85.0 um is not a whole number"),
])
def test_bad_design_is_refused(design, change, message):
    with pytest.raises(esd_pad.DesignError, match=re.escape(message)):
        esd_pad.check(edited(design, change))


def test_netlist_refuses_a_bad_design(design):
    with pytest.raises(esd_pad.DesignError, match="Gat.a3"):
        esd_pad.netlist(edited(design, setter("clamp", "length_um", 0.445)))


def test_chain_of_plain_values_is_refused(design):
    with pytest.raises(esd_pad.DesignError, match="chain"):
        esd_pad.check(edited(design, lambda design: design.update(chain=[1, 2, 3])))


def test_missing_design_file_is_refused(tmp_path):
    with pytest.raises(esd_pad.DesignError, match="no such design file"):
        esd_pad.read(tmp_path / "esd_pad.toml")


def test_garbled_design_file_is_refused(tmp_path):
    path = tmp_path / "esd_pad.toml"
    path.write_text(DESIGN.read_text().replace("units = 12", "units = = 12"))
    with pytest.raises(esd_pad.DesignError, match="esd_pad.toml"):
        esd_pad.read(path)


def test_binary_design_file_is_refused(tmp_path):
    path = tmp_path / "esd_pad.toml"
    path.write_bytes(b"\xff\xfe" + bytes(range(256)))
    with pytest.raises(esd_pad.DesignError):
        esd_pad.read(path)


# subcircuit

def test_netlist_holds_only_kit_devices(design):
    text = esd_pad.netlist(design)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    lines = instances(text)
    assert lines and all(line[0].startswith("X") for line in lines)
    devices = {next(word for word in reversed(line) if "=" not in word) for line in lines}
    assert devices == KIT_DEVICES


def test_netlist_counts_and_sizes(design):
    text = esd_pad.netlist(design)
    assert text.splitlines()[1] == ".subckt esd_pad PAD VDD VSS"
    assert text.rstrip().endswith(".ends esd_pad")
    lines = instances(text)

    def named(prefix):
        return [line for line in lines if re.fullmatch(rf"{prefix}\d+", line[0])]

    assert len(named("XDVDD")) == 4 and len(named("XDVSS")) == 2
    assert all(line[1:4] == ["VDD", "PAD", "VSS"] for line in named("XD(VDD|VSS)"))

    clamp = named("XMC")
    assert len(clamp) == 12
    assert all(line[1:] == ["VDD", "gate", "VSS", "VSS", "sg13_hv_nmos", "w=400u", "l=0.45u", "ng=40"] for line in clamp)

    timer = named("XRT")
    assert len(timer) == 10 and timer[0][1] == "VDD" and timer[-1][2] == "timer"
    assert [line[2] for line in timer[:-1]] == [line[1] for line in timer[1:]]
    assert named("XMN")[0][2] == "timer" and named("XMN")[-1][1] == "gate"
    assert ["XMP1", "stage1", "timer", "VDD", "VDD", "sg13_hv_pmos", "w=10u", "l=0.5u", "ng=1"] in lines


def test_one_stage_chain_drives_the_gate_from_the_timer(design):
    text = esd_pad.netlist(edited(design, lambda design: design.update(chain=design["chain"][:1])))
    assert "XMN1 gate timer VSS VSS sg13_hv_nmos w=60u l=0.6u ng=6" in text
    assert "XMP1 gate timer VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1" in text


def test_long_sizes_keep_every_digit(design):
    text = esd_pad.netlist(edited(design, setter("timer", "resistor_length_um", 1000.005)))
    assert "l=1000.005u" in text


def test_script_writes_the_committed_netlist(tmp_path):
    output = tmp_path / "esd_pad.spice"
    done = spice_script("designs/esd_pad.toml", output)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes() == NETLIST.read_bytes()


def test_script_refuses_a_bad_design(tmp_path):
    path = tmp_path / "esd_pad.toml"
    path.write_text(DESIGN.read_text().replace("length_um = 0.45", "length_um = 0.445", 1))
    output = tmp_path / "esd_pad.spice"
    done = spice_script(path, output)
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1 and "Gat.a3" in done.stderr
    assert not output.exists()


def test_script_refuses_a_missing_design(tmp_path):
    done = spice_script(tmp_path / "esd_pad.toml", tmp_path / "esd_pad.spice")
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1 and "no such design file" in done.stderr


# corners and bench output

def test_corners_from_the_limits():
    found = sim.corners(LIMITS)
    assert list(found) == ["tt", "ss", "ff"]
    assert found["tt"] == sim.Corner("tt", "tt", 3.3, 25)
    assert found["ss"] == sim.Corner("ss", "ss", 3.0, 125, "wcs", "wcs")
    assert found["ff"] == sim.Corner("ff", "ff", 3.6, -40, "bcs", "bcs")


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n'


@pytest.mark.parametrize("text,message", [
    ("", "no [[corner]] entries"),
    (CORNER.replace("vdd = 3.3\n", ""), "a corner lacks 'vdd'"),
    (CORNER.replace('process = "tt"', 'process = "typical"'), "process 'typical' is not one of"),
    (CORNER.replace("vdd = 3.3", "vdd = nan"), "vdd must be a number"),
    (CORNER.replace("temp = 25", 'temp = "hot"'), "temp must be a number"),
    (CORNER + 'res = "fast"\n', "res 'fast' is not one of"),
    (CORNER.replace("vdd = 3.3", "vdd = 3,3"), "limits.toml"),
], ids=["empty", "no vdd", "process", "nan vdd", "text temp", "res", "garbled"])
def test_bad_corners_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(sim.SimulationError, match=re.escape(message)):
        sim.corners(path)


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(sim.SimulationError, match="no such limits file"):
        sim.corners(tmp_path / "limits.toml")


def test_corner_named_twice_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CORNER + CORNER.replace('process = "tt"', 'process = "ss"'))
    with pytest.raises(sim.SimulationError, match="tt"):
        sim.corners(path)


def test_header_follows_the_corner():
    lines = sim.header(sim.Corner("ss", "ss", 3.0, 125, "wcs", "wcs"))
    models = kit.kit_root() / sim.MODEL_FOLDER
    assert f".lib {models}/cornerMOShv.lib mos_ss" in lines
    assert f".lib {models}/cornerRES.lib res_wcs" in lines
    assert f".lib {models}/cornerCAP.lib cap_wcs" in lines
    assert f".lib {models}/cornerDIO.lib dio_ss" in lines
    assert lines[-2:] == [".temp 125", ".param vdd=3.0"]
    assert f".lib {models}/cornerDIO.lib dio_tt" in sim.header(sim.Corner("sf", "sf", 3.3, 25))


def test_header_refuses_a_made_up_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        sim.header(sim.Corner("tt", "tt", 3.3, 25), kit_name="nokit")


def test_compose_keeps_the_title_first(tmp_path):
    cell = tmp_path / "cell.spice"
    deck = sim.compose("title line\nXdut PAD VDD 0 esd_pad\n.end\n", sim.Corner("tt", "tt", 3.3, 25), [cell],
                       {"ipk": 2})
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines.index(".param ipk=2") < lines.index(f'.include "{cell.resolve()}"') < lines.index("Xdut PAD VDD 0 esd_pad")


def test_figures_are_read():
    output = "Circuit: esd\n  v_pad_pos_v = 5.313\nc_pad_ff=1.6e+02\nrail_max = 3.0 at= 1.1e-07\nnote: x = y z\n"
    assert sim.figures(output) == {"v_pad_pos_v": 5.313, "c_pad_ff": 160.0}


@pytest.mark.parametrize("output,message", [
    ("i_leak_na = 1.2.3\n", "i_leak_na = 1.2.3 is not a number"),
    ("i_leak_na = nan\n", "i_leak_na = nan is not a number"),
    ("i_leak_na = 1e999\n", "i_leak_na = 1e999 is not a finite number"),
    ("c_pad_ff = 160\nc_pad_ff = 150\n", "c_pad_ff is printed twice"),
    ("c_pad_ff = $&worst\n", "is not a number"),
], ids=["garbled", "nan", "infinite", "twice", "unexpanded"])
def test_garbled_figures_fail(output, message):
    with pytest.raises(sim.SimulationError, match=re.escape(message)):
        sim.figures(output)


# esd check

@pytest.fixture(scope="module")
def limits():
    return esd.pad_limit_v(), esd.drain_breakdown_v()


def test_limits_of_the_check(limits):
    assert limits == (6.0, 5.3)


@pytest.mark.parametrize("pad,rail,failures", [
    (5.999, 5.299, []),
    (6.001, 5.299, ["pad voltage over 6 V"]),
    (5.999, 5.301, ["rail over the sg13_hv_nmos drain breakdown of 5.3 V"]),
    (6.001, 5.301, ["pad voltage over 6 V", "rail over the sg13_hv_nmos drain breakdown of 5.3 V"]),
    (math.nan, 1.0, ["pad voltage over 6 V"]),
    (1.0, math.inf, ["rail over the sg13_hv_nmos drain breakdown of 5.3 V"]),
])
def test_judge_at_the_limits(limits, pad, rail, failures):
    rows, found = esd.judge({"v_pad_pos_v": pad, "v_rail_peak_v": rail, "v_pad_neg_v": 9.0}, *limits)
    assert found == failures
    assert [row[0] for row in rows] == ["v_pad_pos_v", "v_rail_peak_v"]
    assert [row[3] for row in rows] == ["pad voltage over 6 V" not in failures,
                                        "rail over the sg13_hv_nmos drain breakdown of 5.3 V" not in failures]


@pytest.mark.parametrize("figures,missing", [
    ({"v_rail_peak_v": 1.0}, "v_pad_pos_v"),
    ({"v_pad_pos_v": 1.0}, "v_rail_peak_v"),
    (sim.figures(""), "v_pad_pos_v"),
])
def test_judge_refuses_a_missing_figure(limits, figures, missing):
    with pytest.raises(esd.EsdCheckError, match=f"printed no {missing}"):
        esd.judge(figures, *limits)


SPEC = ("2.3   iNMOS\n"
        "Breakdown Voltage           BVDSSNI013           V        2.0      2.7             A.f1\n"
        "2.4   HV-NMOS\n"
        "Threshold Voltage           VTHNHV045            V        0.6      0.7      0.8    A.f2\n"
        "Breakdown Voltage           {row}            V       {value}     6.1             A.f2\n"
        "2.5   HV-PMOS\n"
        "Breakdown Voltage           BVDSSPHV04             V               -6.3     -5.3    A.f2\n")


@pytest.mark.parametrize("value,volts", [("5,3", 5.3), ("5.3", 5.3), ("5,45", 5.45)])
def test_breakdown_row_is_read(value, volts):
    assert esd.drain_breakdown_v(SPEC.format(row="BVDSSNHV045", value=value)) == pytest.approx(volts)


@pytest.mark.parametrize("text,message", [
    (SPEC.format(row="BVDSSNIHV045", value="5.2"), "no BVDSSNHV045 row in section 2.4"),
    (SPEC.format(row="BVDSSNHV045", value="5,3").replace("2.4   HV-NMOS", "2.6   HV-NMOS"), "no BVDSSNHV045 row"),
    (SPEC.format(row="BVDSSNI013", value="2.0") + "Breakdown Voltage  BVDSSNHV045  V  5,3  6.1  A.f2\n",
     "no BVDSSNHV045 row in section 2.4"),
    (SPEC.format(row="BVDSSNHV045", value="53,0"), "implausible BVDSSNHV045 of 53.0 V"),
    ("", "no BVDSSNHV045 row"),
])
def test_breakdown_row_missing_or_elsewhere_fails(text, message):
    with pytest.raises(esd.EsdCheckError, match=re.escape(message)):
        esd.drain_breakdown_v(text)


PAD_ROW = '[[spec]]\nname = "v_pad_pos"\nfigure = "esd.v_pad_pos_v"\nmax = 6\n'


def test_pad_limit_from_a_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(PAD_ROW.replace("max = 6", "max = 5.5"))
    assert esd.pad_limit_v(path) == 5.5


@pytest.mark.parametrize("text,message", [
    (None, "limits.toml"),
    ("[[spec]\nname =", "limits.toml"),
    ("", "no v_pad_pos row with a max"),
    (PAD_ROW.replace("max = 6\n", "min = 0\n"), "no v_pad_pos row with a max"),
    (PAD_ROW.replace("max = 6", 'max = "6 V"'), "no v_pad_pos row with a max"),
    (PAD_ROW + PAD_ROW, "no v_pad_pos row with a max"),
], ids=["missing", "garbled", "empty", "no max", "text max", "row twice"])
def test_bad_pad_limit_is_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(esd.EsdCheckError, match=re.escape(message)):
        esd.pad_limit_v(path)


@pytest.mark.parametrize("reader,error", [(sim.corners, sim.SimulationError), (esd.pad_limit_v, esd.EsdCheckError)],
                         ids=["corners", "pad_limit_v"])
def test_binary_limits_file_is_refused(tmp_path, reader, error):
    path = tmp_path / "limits.toml"
    path.write_bytes(b"\xff\xfe" + bytes(range(256)))
    with pytest.raises(error):
        reader(path)


# hand figures

@pytest.fixture(scope="module")
def models():
    return esd_hand.diode_models()


def test_junction_capacitance_by_hand(models):
    # one unit is 35 um2 of junction, cj0 from the kit's model cards
    assert esd_hand.junction_ff(models["diodevdd_2kv"], 0) == pytest.approx(35 * 8.716e-16 * 1e15)
    assert esd_hand.junction_ff(models["diodevdd_2kv"], 0) == pytest.approx(30.5, abs=0.05)
    assert esd_hand.junction_ff(models["diodevss_2kv"], 0) == pytest.approx(32.97, abs=0.005)
    assert esd_hand.junction_ff(models["diodevdd_2kv"], 3.3) == pytest.approx(30.506 / (1 + 3.3 / 0.6621) ** 0.3294,
                                                                            rel=1e-4)


def test_pad_capacitance_by_hand(models):
    diodes = {"diodes": {"vdd_units": 4, "vss_units": 2}}
    vss_at_pad_high = 32.97 / (1 + 3.3 / 0.6684) ** 0.3012
    assert esd_hand.pad_capacitance_ff(diodes, models, 3.3, 3.3) == pytest.approx(4 * 30.506 + 2 * vss_at_pad_high,
                                                                                 rel=1e-4)
    vdd_at_pad_low = 30.506 / (1 + 3.3 / 0.6621) ** 0.3294
    assert esd_hand.pad_capacitance_ff(diodes, models, 0, 3.3) == pytest.approx(4 * vdd_at_pad_low + 2 * 32.97,
                                                                               rel=1e-4)


def test_diode_drop_by_hand(models):
    card = dict(models["diodevss_2kv"], ikf=0)
    thermal = 8.617333262e-5 * 298.15
    junction = 1.03 * thermal * math.log(1e-3 / (9.017e-19 * 35) + 1)
    assert esd_hand.diode_drop_v(card, 1e-3, 25) == pytest.approx(junction + 1e-3 * 200 / 35, rel=1e-9)
    assert esd_hand.diode_drop_v(card, 1e-3, 25) == pytest.approx(0.8283, abs=2e-4)


@pytest.mark.parametrize("current", [1e-4, 0.25, 2.0])
def test_diode_drop_meets_the_knee(models, current):
    # the ideal current is found back from the drop and put through the knee, as ngspice does
    card = dict(models["diodevdd_2kv"], ikf=0.01)
    area, thermal = card["area"], 8.617333262e-5 * 298.15
    drop = esd_hand.diode_drop_v(card, current, 25)
    ideal = card["is"] * area * math.expm1((drop - current * card["rs"] / area) / (card["n"] * thermal))
    assert ideal / (1 + math.sqrt(ideal / (card["ikf"] * area))) == pytest.approx(current, rel=1e-6)


def test_kit_knee_current_keeps_its_suffix(models):
    assert models["diodevdd_2kv"]["ikf"] == pytest.approx(0.01)


def test_model_cards_are_read(models):
    assert models["diodevdd_2kv"]["cj0"] == 8.716e-16 and models["diodevdd_2kv"]["area"] == 35
    assert models["diodevss_2kv"]["cj0"] == 9.42e-16 and models["diodevss_2kv"]["rs"] == 200


CARDS = (".MODEL diodevdd_mod D (is=4.911e-019 rs=289.6 n=1.04 cj0=8.716e-016 m=0.3294 vj=0.6621)\n"
         ".MODEL diodevss_mod D (is=9.017E-019 rs=200 n=1.03 cj0=9.42E-016 m=0.3012 vj=0.6684)\n"
         ".subckt diodevdd_2kv VDD PAD VSS\n.param DEV_A=35 DEV_P=58.08\n.ends diodevdd_2kv\n"
         ".subckt diodevss_2kv VDD PAD VSS\n.param DEV_A=35 DEV_P=58.08\n.ends diodevss_2kv\n")


def test_model_cards_from_text():
    assert esd_hand.diode_models(CARDS)["diodevss_2kv"]["vj"] == 0.6684


@pytest.mark.parametrize("text,message", [
    (CARDS.replace(".MODEL diodevss_mod", "* .MODEL diodevss_mod"), "no diodevss_mod card"),
    (CARDS.replace(".subckt diodevdd_2kv", "* .subckt diodevdd_2kv"), "diodevdd_2kv subcircuit"),
    (CARDS.replace("cj0=8.716e-016 ", ""), "diodevdd_mod has no cj0"),
    (CARDS.replace(".param DEV_A=35 DEV_P=58.08\n.ends diodevss_2kv", ".param DEV_P=58.08\n.ends diodevss_2kv"),
     "no DEV_A in the kit's diodevss_2kv"),
    ("", "no diodevdd_mod card"),
])
def test_bad_model_cards_fail(text, message):
    with pytest.raises(esd_hand.HandError, match=re.escape(message)):
        esd_hand.diode_models(text)


def test_hand_sums_refuse_the_wrong_sign(models):
    with pytest.raises(esd_hand.HandError, match="reverse or zero bias"):
        esd_hand.junction_ff(models["diodevdd_2kv"], -0.1)
    with pytest.raises(esd_hand.HandError, match="positive current"):
        esd_hand.diode_drop_v(models["diodevdd_2kv"], 0, 25)


def test_clamp_rail_needs_a_clamp(tmp_path):
    with pytest.raises(esd_hand.HandError, match="no clamp"):
        esd_hand.clamp_rail_v(ROOT / "tests" / "cases" / "esd_resistors.spice", sim.corners(LIMITS)["tt"], tmp_path)
