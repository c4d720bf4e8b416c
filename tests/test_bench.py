from pathlib import Path

import pytest

from conftest import patched_layout
from layout_edits import edited_copy
from novwind.checks import symmetry
from novwind.model import bench, stack

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ("l_pri_nh", "l_sec_nh", "l_mismatch_pct", "rdc_mismatch_pct", "k", "srf_pri_ghz", "srf_sec_ghz",
           "q_pri_peak", "q_sec_peak", "l_per_area_ph_um2")


def run_bench(gds, stack_corner, capsys, monkeypatch, tmp_path, netlist=None):
    if stack_corner is None:
        monkeypatch.delenv("SIGNOFF_STACK", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_STACK", stack_corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    if netlist:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    else:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status = bench.main([str(gds)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values, captured.out, captured.err


@pytest.mark.parametrize("corner", ["0", "-1", "+1"])
def test_bench_prints_every_figure_at_each_corner(fst_gds, capsys, monkeypatch, tmp_path, corner):
    status, values, out, err = run_bench(fst_gds, corner, capsys, monkeypatch, tmp_path)
    assert status == 0, err
    assert tuple(values) == FIGURES
    assert values["l_mismatch_pct"] < 1e-3 and values["rdc_mismatch_pct"] == 0
    # lower L at 1 GHz over the 158.99 x 157.98 um box, in pH/um2
    assert values["l_per_area_ph_um2"] == pytest.approx(1000 * values["l_pri_nh"] / (158.99 * 157.98), rel=1e-4)
    assert "SIGNOFF_NETLIST is not set" in out


def test_bench_prints_magic_beside_the_model(fst_gds, capsys, monkeypatch, tmp_path):
    status, values, out, err = run_bench(fst_gds, "0", capsys, monkeypatch, tmp_path, CASES / "magic_fst.spice")
    assert status == 0, err
    assert "Magic's extraction: 590.00 fF between the coils" in out
    assert "112.00 fF from P1-P3 to substrate" in out and "200.00 fF from P2-P4 to substrate" in out
    assert "scaled to Magic's" in out


@pytest.mark.parametrize("corner, message", [(None, "SIGNOFF_STACK is not set"), ("2", "not 0, -1 or +1"),
                                             ("thick", "not 0, -1 or +1")])
def test_bench_refuses_a_bad_corner(fst_gds, capsys, monkeypatch, tmp_path, corner, message):
    status, values, out, err = run_bench(fst_gds, corner, capsys, monkeypatch, tmp_path)
    assert status == 1 and message in err and not values


def test_bench_refuses_a_missing_layout(tmp_path, capsys, monkeypatch):
    status, values, out, err = run_bench(tmp_path / "none.gds", "0", capsys, monkeypatch, tmp_path)
    assert status == 1 and "no layout" in err and not values


def test_bench_refuses_a_garbled_layout(garbled_gds, tmp_path, capsys, monkeypatch):
    status, values, out, err = run_bench(garbled_gds, "0", capsys, monkeypatch, tmp_path)
    assert status == 1 and "rf: FAIL" in err and not values


def test_bench_refuses_a_missing_kit(fst_gds, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    stack._read_itf.cache_clear()
    status, values, out, err = run_bench(fst_gds, "0", capsys, monkeypatch, tmp_path)
    assert status == 1 and "PDK_ROOT" in err and not values


def test_bench_refuses_without_ngspice(fst_gds, tmp_path, capsys, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    status, values, out, err = run_bench(fst_gds, "0", capsys, monkeypatch, tmp_path)
    assert status == 1 and "ngspice is not installed" in err and not values


def test_bench_refuses_a_garbled_magic_netlist(fst_gds, capsys, monkeypatch, tmp_path):
    status, values, out, err = run_bench(fst_gds, "0", capsys, monkeypatch, tmp_path,
                                         CASES / "magic_garbled_value.spice")
    assert status == 1 and "is not a capacitance" in err and not values


# finding O2: each coil's own lead reaches its own L

def test_longer_secondary_lead_fails_l_mismatch_and_symmetry(fst_gds, capsys, monkeypatch, tmp_path):
    gds = patched_layout("tests/faults/secondary_lead_longer.patch", tmp_path)
    status, values, out, err = run_bench(gds, "0", capsys, monkeypatch, tmp_path)
    assert status == 0, err
    status, base, out, err = run_bench(fst_gds, "0", capsys, monkeypatch, tmp_path / "base")
    print(f"L {values['l_pri_nh']:.4f} and {values['l_sec_nh']:.4f} nH, mismatch {values['l_mismatch_pct']:.2f} %")
    assert values["l_mismatch_pct"] > 1.0
    assert values["l_sec_nh"] > values["l_pri_nh"]
    assert values["l_pri_nh"] == pytest.approx(base["l_pri_nh"], rel=1e-3)
    report = symmetry.check(gds)
    assert any("centreline length differs by +80.000 um" in problem for problem in report.problems)


@pytest.mark.parametrize("at", [(-74.495, -1.7), (74.495, 1.7)])
def test_halved_via_array_raises_rdc_mismatch_by_the_hand_amount(fst_gds, capsys, monkeypatch, tmp_path, at):
    edits = [{"kind": "remove_vias", "layer": "TopVia1", "at": at, "count": 3}]
    gds = edited_copy(fst_gds, edits, tmp_path / "halved.gds")
    status, values, out, err = run_bench(gds, "0", capsys, monkeypatch, tmp_path)
    assert status == 0, err
    # 2.2 ohm per TopVia1 over 3 vias in place of 6, plus the 1.26 um that the array's centre moves along
    # the 2 um lane (Metal5 at 0.088 ohm/sq in place of TopMetal2 at 0.011), on an R_DC of 25.133 ohm
    step = 2.2 / 3 - 2.2 / 6
    lane = (0.088 - 0.011) * 1.26 / 2
    low = 100 * (step + lane) / (25.133 + (step + lane) / 2)
    high = 100 * (step + 2 * lane) / (25.133 + (step + 2 * lane) / 2)
    print(f"rdc_mismatch {values['rdc_mismatch_pct']:.3f} %, hand {low:.3f} to {high:.3f} %")
    assert low <= values["rdc_mismatch_pct"] <= high


def test_thinner_secondary_underpass_fails_rdc_mismatch(capsys, monkeypatch, tmp_path):
    gds = patched_layout("tests/faults/underpass_thinner.patch", tmp_path)
    status, values, out, err = run_bench(gds, "-1", capsys, monkeypatch, tmp_path)
    assert status == 0, err
    assert values["rdc_mismatch_pct"] > 1.0


@pytest.mark.parametrize("case, substrate", [("magic_fst.spice", (112.0, 200.0)),
                                             ("magic_fst_swapped.spice", (200.0, 112.0))])
def test_capacitance_scaled_to_magic_takes_its_totals(fst_gds, case, substrate):
    from novwind.model import drawn, fst, magic

    model = fst.build(drawn.read(fst_gds), stack.NOMINAL)
    extracted = magic.read(CASES / case)
    scaled = bench.scaled_to(model, extracted, ("coils", "substrate"))
    assert scaled.coil_to_coil() == pytest.approx(extracted.coils, rel=1e-9)
    assert [scaled.coil_to_substrate(index) for index in (0, 1)] == pytest.approx(list(substrate), rel=1e-9)
    only_coils = bench.scaled_to(model, extracted, ("coils",))
    assert only_coils.coil_to_substrate(0) == pytest.approx(model.coil_to_substrate(0), rel=1e-12)
