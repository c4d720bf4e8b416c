import copy
import math
import os
import re
import subprocess
import tomllib

import pytest

from tests.conftest import ROOT
from novwind import kit, mux_hand, sim
from novwind.blocks import cal_mux

DESIGN = ROOT / "designs" / "cal_mux.toml"
NETLIST = ROOT / "cells" / "cal_mux.spice"
CDL = ROOT / "cells" / "cal_mux.cdl"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def design():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


def edited(design, change):
    copied = copy.deepcopy(design)
    change(copied)
    return copied


def setter(table, key, value):
    def change(design):
        design[table][key] = value
    return change


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] not in "*."}


def spice_script(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(["python3", "cells/cal_mux_spice.py", *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


# design file

def test_committed_design_reads(design):
    assert cal_mux.read(DESIGN) == design


def test_gate_ratings_from_the_process_specification():
    # section 2.4 rates the HV-NMOS gate for 3.3 V from 0.6 um, section 2.5 the HV-PMOS from 0.5 um
    assert (cal_mux.rated_length_um("nmos"), cal_mux.rated_length_um("pmos")) == (0.6, 0.5)


def test_finger_range_from_the_model_cards():
    assert cal_mux.finger_range_um() == (0.3, 10.0)


@pytest.mark.parametrize("change", [
    setter("switch", "nmos_length_um", 0.6),
    setter("inverter", "pmos_length_um", 0.5),
    setter("switch", "finger_width_um", 10.0),
    lambda design: design["inverter"].update(finger_width_um=0.3, nmos_width_um=0.3, pmos_width_um=0.6),
    lambda design: design["switch"].update(nmos_width_um=10.0, pmos_width_um=20.0),
], ids=["nmos rating", "pmos rating", "widest finger", "narrowest finger", "one finger"])
def test_sizes_at_their_rules_are_taken(design, change):
    cal_mux.check(edited(design, change))


@pytest.mark.parametrize("change,message", [
    (lambda design: design.pop("switch"), "no [switch] table"),
    (lambda design: design.update(inverter=[40, 80]), "no [inverter] table"),
    (setter("switch", "nmos_width_um", -360.0), "switch.nmos_width_um must be a length"),
    (setter("switch", "pmos_width_um", math.nan), "switch.pmos_width_um must be a length"),
    (setter("inverter", "nmos_length_um", True), "inverter.nmos_length_um must be a length"),
    (setter("inverter", "pmos_width_um", "80"), "inverter.pmos_width_um must be a length"),
    (lambda design: design["switch"].pop("finger_width_um"), "switch.finger_width_um must be a length"),
    (setter("switch", "nmos_width_um", 360.002), "switch.nmos_width_um = 360.002 um is off the 5 nm grid"),
    (setter("switch", "nmos_length_um", 0.445), "switch.nmos_length_um = 0.445 um is under rule Gat.a3 (0.45 um)"),
    (setter("inverter", "pmos_length_um", 0.395), "inverter.pmos_length_um = 0.395 um is under rule Gat.a4 (0.4 um)"),
    (setter("switch", "nmos_length_um", 0.595), "switch.nmos_length_um = 0.595 um is under the 0.6 um at which section 2.4"),
    (setter("switch", "pmos_length_um", 0.495), "switch.pmos_length_um = 0.495 um is under the 0.5 um at which section 2.5"),
    (setter("inverter", "nmos_length_um", 0.595), "inverter.nmos_length_um = 0.595 um is under the 0.6 um"),
    (setter("inverter", "pmos_length_um", 0.45), "inverter.pmos_length_um = 0.45 um is under the 0.5 um"),
    (setter("switch", "finger_width_um", 10.005), "switch.finger_width_um = 10.005 um is outside the 0.3 to 10 um"),
    (lambda design: design["inverter"].update(finger_width_um=0.295, nmos_width_um=2.95, pmos_width_um=5.9),
     "inverter.finger_width_um = 0.295 um is outside the 0.3 to 10 um"),
    (lambda design: design["switch"].update(finger_width_um=9.995, nmos_width_um=359.82, pmos_width_um=359.82),
     "switch.finger_width_um = 9.995 um is off the PCell's 10 nm step"),
    (setter("switch", "nmos_width_um", 355.0), "switch.nmos_width_um: 355.0 um is not a whole number of 10.0 um fingers"),
    (setter("inverter", "pmos_width_um", 85.0), "inverter.pmos_width_um: 85.0 um is not a whole number"),
])
def test_bad_design_is_refused(design, change, message):
    with pytest.raises(cal_mux.DesignError, match=re.escape(message)):
        cal_mux.check(edited(design, change))


def test_netlist_refuses_a_bad_design(design):
    with pytest.raises(cal_mux.DesignError, match="section 2.4"):
        cal_mux.netlist(edited(design, setter("switch", "nmos_length_um", 0.595)))


def test_missing_design_file_is_refused(tmp_path):
    with pytest.raises(cal_mux.DesignError, match="no such design file"):
        cal_mux.read(tmp_path / "cal_mux.toml")


def test_garbled_design_file_is_refused(tmp_path):
    path = tmp_path / "cal_mux.toml"
    path.write_text(DESIGN.read_text().replace("nmos_width_um = 360.0", "nmos_width_um = = 360.0"))
    with pytest.raises(cal_mux.DesignError, match="cal_mux.toml"):
        cal_mux.read(path)


def test_binary_design_file_is_refused(tmp_path):
    path = tmp_path / "cal_mux.toml"
    path.write_bytes(b"\xff\xfe" + bytes(range(256)))
    with pytest.raises(cal_mux.DesignError):
        cal_mux.read(path)


RATINGS = ("2.4   HV-NMOS\nVGS \u2264 3,3V (Maximum) @ 27\u00b0C for LG \u2265 {nmos} \u00b5m\n"
           "2.5   HV-PMOS\nVGS \u2264 3,3V (Maximum) @ 27\u00b0C for LG \u2265 {pmos} \u00b5m\n")


def test_ratings_are_read_from_text():
    text = RATINGS.format(nmos="0,7", pmos="0.55")
    assert (cal_mux.rated_length_um("nmos", text), cal_mux.rated_length_um("pmos", text)) == (0.7, 0.55)


@pytest.mark.parametrize("text,kind,message", [
    ("", "nmos", "no gate rating line in section 2.4"),
    (RATINGS.format(nmos="0,6", pmos="0,5").replace("2.5   HV-PMOS", "2.6   HV-PMOS"), "pmos", "section 2.5"),
    (RATINGS.format(nmos="0,6", pmos="0,5").replace("3,3V", "1,2V", 1), "nmos", "implausible gate rating 1.2 V"),
    (RATINGS.format(nmos="60,0", pmos="0,5"), "nmos", "implausible gate rating"),
])
def test_missing_or_implausible_rating_fails(text, kind, message):
    with pytest.raises(kit.KitError, match=re.escape(message)):
        cal_mux.rated_length_um(kind, text)


@pytest.mark.parametrize("text,message", [
    ("* Valid range\n", "does not state one valid width range"),
    ("*  W = (0.30 - 10)um\n*  W = (0.30 - 20)um\n", "does not state one valid width range"),
    ("*  W = (10 - 0.3)um\n", "implausible width range"),
])
def test_bad_finger_range_fails(text, message):
    with pytest.raises(kit.KitError, match=re.escape(message)):
        cal_mux.finger_range_um(text)


# subcircuit

def test_netlist_counts_and_sizes(design):
    text = cal_mux.netlist(design)
    assert text.splitlines()[1] == ".subckt cal_mux IN_A IN_B OUT SEL VDD VSS"
    assert text.rstrip().endswith(".ends cal_mux")
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    devices = instances(text)
    assert devices == {
        "XMNINV": ["SELB", "SEL", "VSS", "VSS", "sg13_hv_nmos", "w=40u", "l=0.6u", "ng=4"],
        "XMPINV": ["SELB", "SEL", "VDD", "VDD", "sg13_hv_pmos", "w=80u", "l=0.5u", "ng=8"],
        "XMNA": ["OUT", "SELB", "IN_A", "VSS", "sg13_hv_nmos", "w=360u", "l=0.6u", "ng=36"],
        "XMPA": ["OUT", "SEL", "IN_A", "VDD", "sg13_hv_pmos", "w=360u", "l=0.5u", "ng=36"],
        "XMNB": ["OUT", "SEL", "IN_B", "VSS", "sg13_hv_nmos", "w=360u", "l=0.6u", "ng=36"],
        "XMPB": ["OUT", "SELB", "IN_B", "VDD", "sg13_hv_pmos", "w=360u", "l=0.5u", "ng=36"],
    }


def test_sel_low_turns_gate_a_on(design):
    # SEL low: the inverter drives SELB high, which opens gate A's nmos; SEL itself opens its pmos
    devices = instances(cal_mux.netlist(design))
    assert devices["XMNINV"][:2] == ["SELB", "SEL"] and devices["XMPINV"][:2] == ["SELB", "SEL"]
    gates = {name: terms for name, terms in devices.items() if terms[0] == "OUT"}
    on_with_sel_low = {name for name, terms in gates.items()
                       if (terms[4].endswith("nmos") and terms[1] == "SELB") or (terms[4].endswith("pmos") and terms[1] == "SEL")}
    assert on_with_sel_low == {"XMNA", "XMPA"}
    assert {devices[name][2] for name in on_with_sel_low} == {"IN_A"}
    assert {gates[name][2] for name in set(gates) - on_with_sel_low} == {"IN_B"}


def test_unequal_devices_follow_the_design(design):
    changed = edited(design, lambda design: design["switch"].update(nmos_width_um=200.0, pmos_width_um=420.0))
    devices = instances(cal_mux.netlist(changed))
    assert devices["XMNA"][5:] == devices["XMNB"][5:] == ["w=200u", "l=0.6u", "ng=20"]
    assert devices["XMPA"][5:] == devices["XMPB"][5:] == ["w=420u", "l=0.5u", "ng=42"]
    assert cal_mux.devices(changed)["b_p"] == ("pmosHV", 420.0, 0.5, 42)


def test_cdl_names_devices_by_letter(design):
    text = cal_mux.netlist(design, cdl=True)
    names = list(instances(text))
    assert names == ["MNINV", "MPINV", "MNA", "MPA", "MNB", "MPB"]
    assert text.replace("\nM", "\nXM") == cal_mux.netlist(design)


def test_devices_for_the_layout(design):
    assert cal_mux.devices(design) == {
        "a_n": ("nmosHV", 360.0, 0.6, 36), "a_p": ("pmosHV", 360.0, 0.5, 36),
        "b_n": ("nmosHV", 360.0, 0.6, 36), "b_p": ("pmosHV", 360.0, 0.5, 36),
        "inv_n": ("nmosHV", 40.0, 0.6, 4), "inv_p": ("pmosHV", 80.0, 0.5, 8)}


@pytest.mark.parametrize("output,committed", [("cal_mux.spice", NETLIST), ("cal_mux.cdl", CDL)])
def test_script_writes_the_committed_netlist(tmp_path, output, committed):
    path = tmp_path / output
    done = spice_script("designs/cal_mux.toml", path)
    assert done.returncode == 0, done.stderr
    assert path.read_bytes() == committed.read_bytes()


def test_script_refuses_a_bad_design(tmp_path):
    path = tmp_path / "cal_mux.toml"
    path.write_text(DESIGN.read_text().replace("nmos_length_um = 0.6", "nmos_length_um = 0.595", 1))
    output = tmp_path / "cal_mux.spice"
    done = spice_script(path, output)
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1 and "section 2.4" in done.stderr
    assert not output.exists()


# bench figures

RON_OUTPUT = ("r_on_mid_ohm        =  1.352099e+01\nr_on_max_ohm = 29.4417\nr_on_peak_v = 2.25\n"
              "r_on_a_max_ohm = 29.4417\nr_on_b_max_ohm = 29.3\nr_on_points = 133\n")


def test_bench_output_is_read():
    figures = mux_hand.required(sim.figures(RON_OUTPUT), "ron")
    assert figures["r_on_mid_ohm"] == pytest.approx(13.52099) and figures["r_on_points"] == 133


@pytest.mark.parametrize("output,error,message", [
    (RON_OUTPUT.replace("r_on_peak_v = 2.25\n", ""), mux_hand.HandError, "the ron bench printed no r_on_peak_v"),
    ("", mux_hand.HandError, "the ron bench printed no r_on_max_ohm"),
    (RON_OUTPUT.replace("= 29.4417\nr_on_peak", "= 29.44.17\nr_on_peak"), sim.SimulationError,
     "r_on_max_ohm = 29.44.17 is not a number"),
    (RON_OUTPUT.replace("2.25", "$&peak_v"), sim.SimulationError, "is not a number"),
    (RON_OUTPUT + "r_on_max_ohm = 30\n", sim.SimulationError, "r_on_max_ohm is printed twice"),
], ids=["missing", "empty", "garbled", "unexpanded", "twice"])
def test_missing_or_garbled_bench_output_fails(output, error, message):
    with pytest.raises(error, match=re.escape(message)):
        mux_hand.required(sim.figures(output), "ron")


@pytest.fixture(scope="module")
def tt():
    return sim.corners(cal_mux.LIMITS)["tt"]


def bench(name, text, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cal_mux.spice"
    path.write_text(text)
    return mux_hand.required(sim.run((cal_mux.BENCHES / f"{name}.sp").read_text(), corner, [path], folder, name), name)


def test_bench_without_the_cell_fails(tmp_path, tt):
    with pytest.raises(sim.SimulationError, match="ngspice failed on ron"):
        bench("ron", "* no cell here\n", tt, tmp_path)


@pytest.mark.parametrize("name,case,message,unprinted", [
    ("ron", "cal_mux_open_out", "r_a is missing or not finite", "r_on_max_ohm"),
    ("ac", "cal_mux_open_out", "no finite loss from in_a with SEL at 0", "il_db"),
    ("ac", "cal_mux_short_in_a", "no finite capacitance at in_a with SEL at 0", "c_on_in_a_ff"),
], ids=["ron with OUT open", "ac with OUT open", "ac with IN_A shorted"])
def test_bench_stops_on_a_missing_or_infinite_figure(tmp_path, tt, name, case, message, unprinted):
    with pytest.raises(sim.SimulationError, match=re.escape(f"ngspice failed on {name}: Error: {message} at tt")):
        bench(name, (CASES / f"{case}.spice").read_text(), tt, tmp_path)
    assert unprinted not in (tmp_path / f"{name}.log").read_text()


def narrowed(text, gate):
    # one gate's devices at half width, so that its path is the weaker one
    return re.sub(rf"^(XM[NP]{gate} .*) w=360u (.*) ng=36$", r"\1 w=180u \2 ng=18", text, flags=re.MULTILINE)


@pytest.mark.parametrize("weak,strong", [("a", "b"), ("b", "a")])
def test_benches_pick_the_worse_path(tmp_path, tt, weak, strong):
    text = narrowed(NETLIST.read_text(), weak.upper())
    assert text.count("w=180u") == 2
    ron = bench("ron", text, tt, tmp_path / "ron")
    assert ron[f"r_on_{weak}_max_ohm"] > 1.5 * ron[f"r_on_{strong}_max_ohm"]
    assert ron["r_on_max_ohm"] == ron[f"r_on_{weak}_max_ohm"]
    assert ron["r_on_points"] >= 34 and 1.5 < ron["r_on_peak_v"] < 3.0
    ac = bench("ac", text, tt, tmp_path / "ac")
    assert ac[f"il_{weak}_db"] != ac[f"il_{strong}_db"] and ac[f"iso_{weak}_db"] != ac[f"iso_{strong}_db"]
    assert ac["il_db"] == max(ac["il_a_db"], ac["il_b_db"])
    assert ac["iso_db"] == min(ac["iso_a_db"], ac["iso_b_db"])
    assert ac[f"c_on_in_{weak}_ff"] < ac[f"c_on_in_{strong}_ff"]


# second opinions

def test_thresholds_from_the_process_specification():
    # rows VTNHV10x045 (section 2.4) and VTPHV10x04 (section 2.5), target column
    assert mux_hand.thresholds_v() == {"nmos": pytest.approx(0.70), "pmos": pytest.approx(0.65)}


THRESHOLDS = ("2.4   HV-NMOS\nThreshold Voltage   VTNHV10x045   V   0.63   0.70   0.77   A.a2\n"
              "2.5   HV-PMOS\nThreshold Voltage   VTPHV10x04    V   -0.71  -0.65  -0.59  A.a2\n")


@pytest.mark.parametrize("text,message", [
    ("", "no VTNHV10x045 row in section 2.4"),
    (THRESHOLDS.replace("2.5   HV-PMOS", "2.6   HV-PMOS"), "no VTPHV10x04 row in section 2.5"),
    (THRESHOLDS.replace("VTNHV10x045", "VTNIHV10x045"), "no VTNHV10x045 row"),
    (THRESHOLDS.replace("0.70", "7.00"), "implausible VTNHV10x045"),
])
def test_missing_or_misplaced_threshold_fails(text, message):
    with pytest.raises(mux_hand.HandError, match=re.escape(message)):
        mux_hand.thresholds_v(text)


CARDS = (".model sg13g2_hv_nmos_psp psp103va type = +1\n"
         "+ toxo = '7.4256e-09*sg13g2_hv_nmos_toxo' epsroxo = 3.9 nsubo = 1.8552e+23\n"
         ".model sg13g2_hv_pmos_psp psp103va type = -1\n"
         "+ toxo = '6.945e-09*sg13g2_hv_pmos_toxo' epsroxo = 3.9 nsubo = 4.2268e+23\n")
CORNERS = (".LIB mos_tt\n  .param sg13g2_hv_nmos_toxo   = 1.0000\n  .param sg13g2_hv_pmos_toxo   = 1.0000\n"
           ".ENDL mos_tt\n.LIB mos_ss\n  .param sg13g2_hv_nmos_toxo   = 1.0400\n.ENDL mos_ss\n")


def test_body_factors_by_hand():
    factors = mux_hand.body_factors(CARDS, CORNERS)
    oxide = 3.9 * 8.8541878128e-12 / 7.4256e-9
    gamma = math.sqrt(2 * 1.602176634e-19 * 11.7 * 8.8541878128e-12 * 1.8552e23) / oxide
    assert factors["nmos"][0] == pytest.approx(gamma, rel=1e-9)
    assert factors["nmos"][0] == pytest.approx(0.534, abs=1e-3)
    assert factors["pmos"] == (pytest.approx(0.753, abs=1e-3), pytest.approx(0.908, abs=2e-3))
    assert mux_hand.body_factors() == factors


@pytest.mark.parametrize("cards,corners,message", [
    (CARDS.replace("nsubo = 1.8552e+23", ""), CORNERS, "sg13g2_hv_nmos_psp has no nsubo"),
    (CARDS.replace(".model sg13g2_hv_pmos_psp", "* .model"), CORNERS, "no sg13g2_hv_pmos_psp card"),
    (CARDS, CORNERS.replace(".LIB mos_tt", ".LIB mos_typ"), "no mos_tt section"),
    (CARDS, CORNERS.replace("  .param sg13g2_hv_pmos_toxo   = 1.0000\n", ""), "which the corner does not set"),
    (CARDS.replace("nsubo = 1.8552e+23", "nsubo = 1.8552e+29"), CORNERS, "implausible nsubo"),
])
def test_bad_model_cards_fail(cards, corners, message):
    with pytest.raises(mux_hand.HandError, match=re.escape(message)):
        mux_hand.body_factors(cards, corners)


def test_body_effect_raises_the_threshold():
    assert mux_hand.threshold_v(0.7, 0.0, 0.5, 0.9) == 0.7
    assert mux_hand.threshold_v(0.7, 2.0, 0.5, 0.9) == pytest.approx(0.7 + 0.5 * (math.sqrt(2.9) - math.sqrt(0.9)))
    drive = mux_hand.overdrives_v(0.0, 3.3, {"nmos": 0.7, "pmos": 0.65}, {"nmos": (0.5, 0.9), "pmos": (0.75, 0.9)})
    assert drive["nmos"] == pytest.approx(2.6)
    assert drive["pmos"] == pytest.approx(-0.65 - 0.75 * (math.sqrt(4.2) - math.sqrt(0.9)))


def test_loss_and_isolation_by_hand():
    assert mux_hand.insertion_loss_db(20.0, 0j) == pytest.approx(20 * math.log10(1.2))
    assert mux_hand.insertion_loss_db(40.0, 0j) - mux_hand.insertion_loss_db(20.0, 0j) > 1.2
    shunt = 2j * math.pi * 1e9 * 2e-12
    assert mux_hand.insertion_loss_db(0.0, shunt) == pytest.approx(20 * math.log10(abs(1 + 25 * shunt)))
    feed = 2j * math.pi * 1e9 * 20e-15
    assert mux_hand.isolation_db(0.0, 0j, 0j, feed) == pytest.approx(-20 * math.log10(50 * abs(feed)))
    assert mux_hand.isolation_db(0.0, 0j, 0j, 2 * feed) == pytest.approx(mux_hand.isolation_db(0.0, 0j, 0j, feed) - 6.0206,
                                                                      abs=1e-3)
    with pytest.raises(mux_hand.HandError, match="feeds nothing"):
        mux_hand.isolation_db(10.0, 0j, 0j, 0j)


def shunt_set(on_a, on_b, feed_a, feed_b):
    omega = 2j * math.pi * 1e9
    return {"on_IN_A": omega * on_a, "on_IN_B": omega * on_b, "off_IN_A": omega * 240e-15, "off_IN_B": omega * 240e-15,
            "feed_IN_A": omega * feed_a, "feed_IN_B": omega * feed_b}


@pytest.mark.parametrize("shunts,lossy,leaky", [
    (shunt_set(2.3e-12, 2.1e-12, 20e-15, 30e-15), "IN_A", "IN_B"),
    (shunt_set(2.1e-12, 2.3e-12, 30e-15, 20e-15), "IN_B", "IN_A"),
], ids=["a worse", "b worse"])
def test_hand_figures_pick_the_worse_path(shunts, lossy, leaky):
    pin, loss = mux_hand.worse_loss(15.0, shunts)
    assert pin == lossy and loss == mux_hand.insertion_loss_db(15.0, shunts[f"on_{lossy}"])
    pin, isolation = mux_hand.worse_isolation(15.0, shunts)
    other = "IN_A" if leaky == "IN_B" else "IN_B"
    assert pin == leaky
    assert isolation == mux_hand.isolation_db(15.0, shunts[f"on_{other}"], shunts[f"off_{leaky}"], shunts[f"feed_{leaky}"])


@pytest.mark.parametrize("hand,bench,tolerance,relative,passed", [
    (26.0, 29.0, 0.25, True, True), (26.0, 52.0, 0.25, True, False), (26.0, 13.0, 0.25, True, False),
    (2.6, 2.9, 0.4, False, True), (2.6, 3.01, 0.4, False, False), (42.0, 36.0, 1.0, False, False),
    (42.0, math.nan, 1.0, False, False),
])
def test_opinion_verdicts(hand, bench, tolerance, relative, passed):
    assert mux_hand.Opinion("x", hand, bench, tolerance, relative).passed == passed


@pytest.fixture(scope="module")
def opinions(tmp_path_factory):
    return mux_hand.compare(DESIGN, NETLIST, tmp_path_factory.mktemp("mux_hand"))


def test_second_opinions_agree(opinions):
    assert [opinion.passed for opinion in opinions] == [True, True, True]
    resistance, loss, isolation = opinions
    assert "input 2.25 V" in resistance.what and resistance.difference < 0.2
    assert loss.difference < 0.2 and isolation.difference < 0.3


def swapped(text):
    return text.replace(".subckt cal_mux IN_A IN_B OUT", ".subckt cal_mux IN_B IN_A OUT")


def test_swapped_inputs_are_caught(tmp_path, tt, opinions):
    text = swapped(NETLIST.read_text())
    ron = bench("ron", text, tt, tmp_path / "ron")
    assert ron["r_on_max_ohm"] > 1e4
    caught = mux_hand.Opinion("r_on", opinions[0].hand, ron["r_on_max_ohm"], mux_hand.RESISTANCE_TOLERANCE, True)
    assert not caught.passed
    ac = bench("ac", text, tt, tmp_path / "ac")
    assert ac["il_db"] > 20 and ac["iso_db"] < 6
    assert abs(ac["il_db"] - opinions[1].bench) > 10 and abs(ac["iso_db"] - opinions[2].bench) > 10


def test_hand_figures_fail_without_a_netlist(tmp_path, capsys):
    assert mux_hand.main([str(DESIGN), str(tmp_path / "cal_mux.spice")]) == 1
    assert "mux_hand: FAIL: " in capsys.readouterr().out
