import math
import tomllib

import pytest

from tests.conftest import ROOT
from novwind import sim
from novwind.checks import esd

DECK = ROOT / "benches" / "esd_pad" / "hbm.sp"
CONFIG = ROOT / "signoff" / "esd_pad.toml"
LIMITS = ROOT / "signoff" / "esd_pad.limits.toml"
NETLIST = ROOT / "cells" / "esd_pad.spice"
RECORDED = ROOT / "tests" / "cases" / "esd_hbm_ss.txt"
MODES = ("pos_vss", "neg_vss", "pos_vdd", "neg_vdd")
KINDS = ("pad", "rail", "rail_late", "current", "gate_fall")
UNITS = {"pad": "v", "rail": "v", "rail_late": "v", "current": "a", "gate_fall": "us"}

# the source as the deck draws it
CHARGE_V, CAPACITANCE, RESISTANCE, INDUCTANCE = 2000, 100e-12, 1.5e3, 7.5e-6


def name(kind, mode):
    return f"hbm_{kind}_{mode}_{UNITS[kind]}"


def recorded():
    return RECORDED.read_text()


def hbm_rows():
    with open(CONFIG, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return [row for row in rows if row["figure"].startswith("hbm.")]


def rlc_peak_a(drive_v):
    """Peak current of the series RLC into a short, closed form."""
    rate = RESISTANCE / INDUCTANCE
    spread = math.sqrt(rate ** 2 - 4 / (INDUCTANCE * CAPACITANCE))
    slow, fast = (-rate + spread) / 2, (-rate - spread) / 2
    peak_s = math.log(fast / slow) / (slow - fast)
    return drive_v / (INDUCTANCE * spread) * (math.exp(slow * peak_s) - math.exp(fast * peak_s))


def test_recorded_output_gives_every_figure():
    figures = sim.figures(recorded())
    assert set(figures) == {name(kind, mode) for kind in KINDS for mode in MODES}
    assert figures["hbm_pad_pos_vss_v"] == pytest.approx(5.975, abs=1e-3)
    assert figures["hbm_rail_pos_vss_v"] == pytest.approx(3.904, abs=1e-3)
    assert figures["hbm_gate_fall_pos_vss_us"] == pytest.approx(0.444, abs=1e-3)
    # the clamp stays off where the diodes carry the event straight to the grounded rail
    assert figures["hbm_gate_fall_neg_vss_us"] == 0
    assert figures["hbm_rail_pos_vdd_v"] < 0.5


def test_recorded_output_is_what_the_deck_prints(tmp_path):
    corner = sim.corners(LIMITS)["ss"]
    figures = sim.run(DECK.read_text(), corner, [NETLIST], tmp_path, "hbm")
    expected = sim.figures(recorded())
    assert set(figures) == set(expected)
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, rel=1e-3, abs=1e-4), key


def test_every_row_names_a_printed_figure():
    printed = sim.figures(recorded())
    rows = hbm_rows()
    assert len(rows) == 8
    for row in rows:
        assert row["figure"].removeprefix("hbm.") in printed


def test_rail_rows_hold_the_drain_breakdown():
    breakdown = esd.drain_breakdown_v()
    rails = [row for row in hbm_rows() if row["name"].startswith("hbm_rail_")]
    assert sorted(row["name"] for row in rails) == sorted(f"hbm_rail_{mode}" for mode in MODES)
    for row in rails:
        assert row["max"] == breakdown
        assert not row.get("stretch", False)


def test_pad_rows_are_stretch_at_the_pad_bound():
    pads = [row for row in hbm_rows() if row["name"].startswith("hbm_pad_")]
    assert len(pads) == 4
    for row in pads:
        assert row["max"] == esd.pad_limit_v()
        assert row["stretch"] is True


@pytest.mark.parametrize("value,inside", [("5.301", False), ("5.299", True)])
def test_rail_next_to_the_breakdown(value, inside):
    output = recorded().replace("hbm_rail_neg_vdd_v = 3.89943", f"hbm_rail_neg_vdd_v = {value}")
    figures = sim.figures(output)
    row = next(row for row in hbm_rows() if row["name"] == "hbm_rail_neg_vdd")
    assert (figures["hbm_rail_neg_vdd_v"] <= row["max"]) is inside


@pytest.mark.parametrize("garbled", ["clamp-still-on", "3.9.1", "nan"])
def test_garbled_figure_fails(garbled):
    output = recorded().replace("hbm_rail_pos_vss_v = 3.90418", f"hbm_rail_pos_vss_v = {garbled}")
    with pytest.raises(sim.SimulationError):
        sim.figures(output)


def test_output_cut_short_lacks_the_later_modes():
    output = recorded()
    cut = output[:output.index("hbm_pad_pos_vdd_v")]
    printed = sim.figures(cut)
    missing = {row["figure"].removeprefix("hbm.") for row in hbm_rows()} - set(printed)
    assert missing == {name(kind, mode) for kind in ("pad", "rail") for mode in ("pos_vdd", "neg_vdd")}


def test_missing_netlist_fails(tmp_path):
    corner = sim.corners(LIMITS)["tt"]
    with pytest.raises(sim.SimulationError, match="no such netlist"):
        sim.run(DECK.read_text(), corner, [tmp_path / "absent.spice"], tmp_path, "hbm")


def test_clamp_still_on_at_the_stop_prints_no_figure(tmp_path):
    # stopped at 0.2 us, while the clamp still conducts
    deck = DECK.read_text()
    assert deck.count("tran 0.5n 3u") == 1
    corner = sim.corners(LIMITS)["tt"]
    with pytest.raises(sim.SimulationError, match="clamp-still-on"):
        sim.run(deck.replace("tran 0.5n 3u", "tran 0.5n 0.2u"), corner, [NETLIST], tmp_path, "hbm")


@pytest.mark.parametrize("mode", MODES)
def test_source_peak_by_hand(mode):
    figures = sim.figures(recorded())
    pad_v, current_a = figures[name("pad", mode)], figures[name("current", mode)]

    # the series RLC into a short, driven by 2 kV less the pad's peak
    assert current_a == pytest.approx(rlc_peak_a(CHARGE_V - pad_v), rel=5e-3)

    # the inductance takes about 8 % off 2 kV over 1.5 kohm less the pad
    assert 0.88 < current_a / ((CHARGE_V - pad_v) / RESISTANCE) < 0.95
