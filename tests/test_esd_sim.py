import os
import shutil
import subprocess

import pytest

from tests.conftest import ROOT
from novwind import esd_hand, sim
from novwind.checks import esd

CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "esd_pad"
LIMITS = ROOT / "signoff" / "esd_pad.limits.toml"
DESIGN = ROOT / "designs" / "esd_pad.toml"
NETLIST = ROOT / "cells" / "esd_pad.spice"
FAULT = ROOT / "tests" / "faults" / "clamp_narrow.patch"
PAD_FAILED = "pad voltage over 6 V"
RAIL_FAILED = "rail over the sg13_hv_nmos drain breakdown of 5.3 V"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    corners = sim.corners(LIMITS)
    done = {}

    def run(name, case, corner="tt"):
        key = (name, case, corner)
        if key not in done:
            folder = tmp_path_factory.mktemp(f"{name}_{case}_{corner}")
            deck = (BENCHES / f"{name}.sp").read_text()
            done[key] = sim.run(deck, corners[corner], [CASES / f"esd_{case}.spice"], folder, name)
        return done[key]
    return run


def project(*command):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(["python3", *map(str, command)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=600)


# dc bench

@pytest.mark.parametrize("corner,vdd", [("tt", 3.3), ("ss", 3.0), ("ff", 3.6)])
def test_supply_current_through_330k(bench, corner, vdd):
    figures = bench("dc", "supply_load", corner)
    assert figures["i_vdd_ua"] == pytest.approx(vdd / 330e3 * 1e6, rel=1e-3)
    assert figures["i_leak_na"] == pytest.approx(0, abs=1e-3)


def test_supply_current_is_ten_microamps_at_tt(bench):
    assert bench("dc", "supply_load")["i_vdd_ua"] == pytest.approx(10.0, rel=1e-3)


def test_leak_to_vdd_shows_with_pad_low(bench):
    # 1 Mohm to VDD leaks 3.3 uA at PAD 0 V, 4 Mohm to VSS only 0.825 uA at PAD 3.3 V
    figures = bench("dc", "leak_low")
    assert figures["i_leak_na"] == pytest.approx(3.3 / 1e6 * 1e9, rel=1e-3)
    assert figures["i_vdd_ua"] == pytest.approx(3.3, rel=1e-3)


def test_leak_to_vss_shows_with_pad_high(bench):
    # 1.5 Mohm to VSS leaks 2.2 uA at PAD 3.3 V, 3 Mohm to VDD only 1.1 uA at PAD 0 V
    figures = bench("dc", "leak_high")
    assert figures["i_leak_na"] == pytest.approx(3.3 / 1.5e6 * 1e9, rel=1e-3)
    assert figures["i_vdd_ua"] == pytest.approx(1.1, rel=1e-3)


# esd bench

def test_event_through_2_ohm_to_vss(bench):
    figures = bench("esd", "resistors")
    assert figures["v_pad_pos_v"] == pytest.approx(2.0, rel=1e-3)
    assert figures["v_pad_neg_v"] == pytest.approx(2.0, rel=1e-3)
    assert abs(figures["v_rail_peak_v"]) < 0.01


def test_ramp_current_through_3k3(bench):
    assert bench("esd", "resistors")["i_ramp_peak_ma"] == pytest.approx(1.0, rel=1e-3)


def test_event_through_the_rail(bench):
    figures = bench("esd", "ladder")
    assert figures["v_pad_pos_v"] == pytest.approx(4.0, rel=1e-3)
    assert figures["v_rail_peak_v"] == pytest.approx(2.0, rel=1e-3)
    assert figures["v_pad_neg_v"] == pytest.approx(4.0, rel=1e-3)


# ac and charge benches

def test_plain_capacitor_reads_100_ff(bench):
    assert bench("ac", "capacitor")["c_pad_ff"] == pytest.approx(100, rel=0.01)
    figures = bench("charge", "capacitor")
    for name in ("c_ramp_0v5_ff", "c_ramp_1v65_ff", "c_ramp_3v28_ff"):
        assert figures[name] == pytest.approx(100, rel=0.01), name


def test_vss_diode_is_worst_with_pad_low(bench):
    figures = bench("ac", "diode_vss")
    assert figures["c_pad_bias_v"] == 0
    assert figures["c_pad_ff"] == pytest.approx(35 * 9.42e-16 * 1e15, rel=0.02)


def test_vdd_diode_is_worst_with_pad_high(bench):
    figures = bench("ac", "diode_vdd")
    assert figures["c_pad_bias_v"] == pytest.approx(3.3)
    assert figures["c_pad_ff"] == pytest.approx(35 * 8.716e-16 * 1e15, rel=0.02)


# runner refusals

def test_bench_without_the_cell_fails(tmp_path):
    deck = (BENCHES / "dc.sp").read_text()
    with pytest.raises(sim.SimulationError, match="unknown subckt"):
        sim.run(deck, sim.corners(LIMITS)["tt"], [CASES / "esd_other_name.spice"], tmp_path, "dc")


def test_missing_netlist_fails(tmp_path):
    deck = (BENCHES / "dc.sp").read_text()
    with pytest.raises(sim.SimulationError, match="no such netlist"):
        sim.run(deck, sim.corners(LIMITS)["tt"], [tmp_path / "esd_pad.spice"], tmp_path, "dc")


# esd check

def test_check_passes_a_low_pad(capsys):
    assert esd.main([str(CASES / "esd_resistors.spice")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "esd: PASS"


def test_check_fails_a_high_rail(tmp_path, capsys):
    # 0.5 ohm over 5.4 ohm puts the pad at 5.9 V, inside its limit, and the rail at 5.4 V
    ladder = (CASES / "esd_ladder.spice").read_text()
    netlist = tmp_path / "esd_pad.spice"
    netlist.write_text(ladder.replace("Rpad PAD VDD 2", "Rpad PAD VDD 0.5").replace("Rrail VDD VSS 2", "Rrail VDD VSS 5.4"))
    assert esd.main([str(netlist)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"esd: FAIL: {RAIL_FAILED}"


@pytest.mark.parametrize("arguments,message", [
    (["esd_pad.spice"], "no such netlist"),
    ([str(CASES / "esd_other_name.spice")], "unknown subckt"),
    ([str(CASES / "esd_resistors.spice"), "--corner", "sf"], "no corner sf in esd_pad.limits.toml"),
])
def test_check_fails_when_it_cannot_judge(tmp_path, monkeypatch, capsys, arguments, message):
    monkeypatch.chdir(tmp_path)
    assert esd.main(arguments) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("esd: FAIL: cannot judge the pad") and message in last


def test_fault_patch_says_it_is_deliberate():
    assert FAULT.read_text().splitlines()[0].startswith("deliberate test bug")


@pytest.fixture(scope="module")
def narrow_clamp(tmp_path_factory):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not on the path")
    folder = tmp_path_factory.mktemp("clamp_narrow")
    shutil.copytree(ROOT / "designs", folder / "designs")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                              "--reject-file=-", "--input", str(FAULT)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    netlist = folder / "esd_pad.spice"
    built = project("cells/esd_pad_spice.py", folder / "designs" / "esd_pad.toml", netlist)
    assert built.returncode == 0, built.stderr
    return netlist


def test_fault_narrows_only_the_clamp(narrow_clamp):
    clean = NETLIST.read_text().splitlines()[1:]
    patched = narrow_clamp.read_text().splitlines()[1:]
    assert [line for line in clean if line not in patched] == [f"XMC{unit} VDD gate VSS VSS sg13_hv_nmos w=400u l=0.45u "
                                                               f"ng=40" for unit in range(5, 13)]
    assert [line for line in patched if line not in clean] == []


def test_fault_fails_the_check(narrow_clamp):
    done = project("-m", "novwind.checks.esd", narrow_clamp)
    assert done.returncode == 1, done.stdout + done.stderr
    assert PAD_FAILED in done.stdout
    assert done.stdout.splitlines()[-1] == f"esd: FAIL: {PAD_FAILED}"


def test_committed_pad_passes_the_check():
    done = project("-m", "novwind.checks.esd", "cells/esd_pad.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "esd: PASS"


# hand figures beside the benches

def test_hand_figures_agree(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert esd_hand.main(["designs/esd_pad.toml", "cells/esd_pad.spice"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "esd_hand: PASS"


def test_swapped_diodes_disagree(tmp_path):
    # every VDD-side unit turned into a VSS-side one
    swapped = tmp_path / "esd_pad.spice"
    swapped.write_text(NETLIST.read_text().replace("diodevdd_2kv", "diodevss_2kv"))
    rows = esd_hand.compare(DESIGN, swapped, tmp_path / "runs")
    watched = [row for row in rows if row[0].startswith(("c_pad at tt, PAD", "v_pad_pos at tt"))]
    assert len(watched) == 2
    assert any(difference > tolerance for _, _, _, difference, tolerance in watched)
