import dataclasses
import math
import re

import pytest

from conftest import without_key
from layout_edits import edited_copy
from novwind.model import drawn, fst, spice, stack, subckt

CORNERS = {"nominal": stack.NOMINAL, "thin": stack.THIN, "thick": stack.THICK}


@pytest.fixture(scope="module")
def drawing(fst_gds):
    return drawn.read(fst_gds)


@pytest.fixture(scope="module")
def models(drawing):
    return {name: fst.build(drawing, corner) for name, corner in CORNERS.items()}


def halved_array(gds, folder, at):
    # three of the six TopVia1 of one crossing array go
    edits = [{"kind": "remove_vias", "layer": "TopVia1", "at": at, "count": 3}]
    return edited_copy(gds, edits, folder / "halved.gds")


# drawing

def test_turns_and_diameters_come_from_each_coils_own_polygons(drawing):
    # outer track centre 76.495 um, inner 52.495 um, track 4.99 um
    for coil in drawing.coils:
        assert coil.turns == 4
        assert coil.outer_diameter == pytest.approx(2 * (76.495 + 2.495), abs=0.05)
        assert coil.inner_diameter == pytest.approx(2 * (52.495 - 2.495), abs=0.01)
        assert coil.track_width == pytest.approx(4.99, abs=0.005)


def test_leads_are_the_port_runs_and_the_underpass(drawing):
    for coil in drawing.coils:
        leads = [run for run in coil.runs if run.lead]
        # the P1 lead up from the north-west diagonal, the underpass north and then west to P3
        assert sorted(run.metal for run in leads) == ["TopMetal1", "TopMetal1", "TopMetal2"]
        assert sum(run.length for run in leads if run.metal == "TopMetal1") == pytest.approx(24.0 + 70.45, abs=0.01)
        assert sum(1 for array in coil.stacks if array.lead) == 2


def test_a_missing_coil_is_refused(fst_gds, drawing, tmp_path):
    edits = [{"kind": "keep_net", "name": "P1"}]
    path = edited_copy(fst_gds, edits, tmp_path / "one_coil.gds")
    with pytest.raises(drawn.DrawnError, match="no label P2"):
        drawn.read(path)


def test_a_garbled_layout_is_refused(garbled_gds):
    with pytest.raises((drawn.DrawnError, ValueError)):
        drawn.read(garbled_gds)


# inductance

def test_wheeler_matches_a_hand_value():
    # d_avg 129, fill 58/258: 4e-4 pi * 16 * 129 / 2 * (ln(2.29 / 0.22481) + 0.19 * 0.22481^2)
    assert fst.wheeler(4, 158.0, 100.0) == pytest.approx(3.02253, abs=2e-5)


def test_wheeler_refuses_a_coil_that_is_no_ring():
    with pytest.raises(fst.ModelError, match="no coil has 4 turns, outer diameter 100 um and inner diameter 120 um"):
        fst.wheeler(4, 100.0, 120.0)


def test_neumann_sum_and_series_inductance_agree_within_the_bound(models):
    for model in models.values():
        assert fst.inductance_problems(model) == []
        for coil in model.coils:
            print(f"{model.corner_name} {coil.name}: Wheeler {coil.l_dc:.4f} + lead {coil.l_lead:.4f} nH, "
                  f"Neumann {coil.l_neumann:.4f} nH")


def test_doubled_turn_count_in_wheeler_fails_the_bound(drawing):
    doubled = dataclasses.replace(drawing, coils=[dataclasses.replace(coil, turns=2 * coil.turns)
                                                  for coil in drawing.coils])
    problems = fst.inductance_problems(fst.build(doubled, stack.NOMINAL))
    assert len(problems) == 2
    assert "over 15 %" in problems[0]


@pytest.mark.parametrize("ratio, failed", [(1.149, False), (1.151, True), (0.851, False), (0.849, True)])
def test_inductance_bound_edges(models, ratio, failed):
    model = models["nominal"]
    coils = [dataclasses.replace(coil, l_neumann=coil.l_series * ratio) for coil in model.coils]
    assert bool(fst.inductance_problems(dataclasses.replace(model, coils=coils))) is failed


def lengthened(drawing, index, extra):
    coil = drawing.coils[index]
    runs = list(coil.runs)
    last = runs[-1]
    dx, dy = last.end[0] - last.start[0], last.end[1] - last.start[1]
    scale = (last.length + extra) / last.length
    runs[-1] = dataclasses.replace(last, end=(last.start[0] + dx * scale, last.start[1] + dy * scale))
    coils = list(drawing.coils)
    coils[index] = dataclasses.replace(coil, runs=runs)
    return dataclasses.replace(drawing, coils=coils)


@pytest.mark.parametrize("index", [0, 1])
def test_a_longer_lead_on_one_coil_reaches_its_own_inductance(drawing, models, index):
    model = fst.build(lengthened(drawing, index, 60.0), stack.NOMINAL)
    other = 1 - index
    base = models["nominal"]
    assert model.coils[index].l_lead > base.coils[index].l_lead + 0.03
    assert model.coils[other].l_lead == pytest.approx(base.coils[other].l_lead, rel=1e-9)
    assert model.coils[index].l_series > model.coils[other].l_series
    assert fst.mismatch(*(coil.l_series for coil in model.coils)) > 1.0


# resistance

def test_via_resistance_matches_a_hand_sum(models):
    # 8 TopVia1 arrays of 6, 8 TopVia2 arrays of 3 and 2 TopVia2 arrays of 4 per coil
    for name, model in models.items():
        vias = stack.via_resistance(CORNERS[name])
        hand = 8 * vias["TopVia1"].value / 6 + 8 * vias["TopVia2"].value / 3 + 2 * vias["TopVia2"].value / 4
        for coil in model.coils:
            assert coil.r_via == pytest.approx(hand, rel=1e-9)


def test_metal_resistance_is_near_a_hand_sum_at_the_track_width(drawing, models):
    # each metal's centreline length over the track width; lanes and jogs are narrower, so the
    # drawn sum is up to 10 % higher
    metals = stack.metal_stack(stack.NOMINAL)
    for coil, model_coil in zip(drawing.coils, models["nominal"].coils):
        lengths = {}
        for run in coil.runs:
            lengths[run.metal] = lengths.get(run.metal, 0.0) + run.length
        hand = sum(metals[metal].sheet_resistance.value * length / 4.99 for metal, length in lengths.items())
        assert hand <= model_coil.r_metal <= 1.1 * hand


@pytest.mark.parametrize("index, at", [(0, (-74.495, -1.7)), (1, (74.495, 1.7))])
def test_a_halved_via_array_moves_the_hand_sum_and_ngspice_alike(fst_gds, models, tmp_path, index, at):
    path = halved_array(fst_gds, tmp_path, at)
    model = fst.build(drawn.read(path), stack.NOMINAL)
    base = models["nominal"]
    step = stack.via_resistance(stack.NOMINAL)["TopVia1"].value * (1 / 3 - 1 / 6)
    assert model.coils[index].r_via - base.coils[index].r_via == pytest.approx(step, rel=1e-6)
    # the array's centre moves 1.26 um along the 2 um lane, so the current runs that much further
    # on Metal5 and less far on TopMetal2
    lane = (0.088 - 0.011) * 1.26 / 2
    assert lane <= model.coils[index].r_metal - base.coils[index].r_metal <= 2 * lane
    assert model.coils[1 - index].r_dc == pytest.approx(base.coils[1 - index].r_dc, rel=1e-9)
    assert fst.mismatch(*(coil.r_dc for coil in model.coils)) > 1.0

    netlist = tmp_path / "halved.sp"
    netlist.write_text(subckt.emit(model, "fst_halved"))
    base_netlist = tmp_path / "base.sp"
    base_netlist.write_text(subckt.emit(base, "fst_base"))
    coil = model.coils[index]
    moved = (spice.dc_resistance(netlist, "fst_halved", *coil.ports, tmp_path / "halved")
             - spice.dc_resistance(base_netlist, "fst_base", *coil.ports, tmp_path / "base"))
    assert moved == pytest.approx(model.coils[index].r_dc - base.coils[index].r_dc, rel=0.01)


def test_ngspice_dc_run_of_the_subcircuit_gives_the_hand_sum(models, tmp_path):
    for name, model in models.items():
        netlist = tmp_path / f"{name}.sp"
        netlist.write_text(subckt.emit(model))
        simulated = [spice.dc_resistance(netlist, f"fst_{name}", *coil.ports, tmp_path / name)
                     for coil in model.coils]
        assert fst.resistance_problems(model, simulated) == []


@pytest.mark.parametrize("ratio, failed", [(1.009, False), (1.011, True), (0.991, False), (0.989, True)])
def test_resistance_bound_edges(models, ratio, failed):
    model = models["nominal"]
    simulated = [coil.r_dc * ratio for coil in model.coils]
    assert bool(fst.resistance_problems(model, simulated)) is failed


def test_paper_resistance_is_printed_beside_for_comparison(models):
    for coil in models["nominal"].coils:
        assert 0.5 < coil.r_paper / coil.r_dc < 2


# coupling

def test_via_stacks_lower_the_coupling_at_every_corner(models):
    for name, model in models.items():
        print(f"{name}: k {model.k_without_stacks:.4f} without the via stacks, {model.k:.4f} with them, "
              f"closed form {model.k_closed_form:.4f}")
        assert model.k < model.k_without_stacks
    # the third design review found 0.717 and 0.695 on the first drawing, whose leads left the box
    thick = models["thick"]
    assert thick.k_without_stacks - thick.k > 0.015


def test_closed_form_overstates_the_neumann_coupling(models):
    for model in models.values():
        assert model.k_closed_form - model.k > 0.05


def test_subcircuit_couples_every_ladder_inductor_with_the_neumann_k(models):
    model = models["thick"]
    text = subckt.emit(model)
    couplings = re.findall(r"^K\d+ (L1\w+) (L2\w+) (\S+)$", text, re.MULTILINE)
    assert [(a[2:], b[2:]) for a, b, _ in couplings] == [("a1", "a1"), ("a2", "a2"), ("b1", "b1"), ("b2", "b2")]
    assert all(float(value) == pytest.approx(model.k, abs=1e-6) for _, _, value in couplings)
    assert not any(float(value) == pytest.approx(model.k_closed_form, abs=1e-3) for _, _, value in couplings)


def test_coupling_is_signed_by_the_current_sense(drawing):
    reversed_coil = dataclasses.replace(drawing.coils[1], runs=[
        dataclasses.replace(run, start=run.end, end=run.start) for run in reversed(drawing.coils[1].runs)],
        stacks=[dataclasses.replace(array, upward=not array.upward) for array in reversed(drawing.coils[1].stacks)])
    model = fst.build(dataclasses.replace(drawing, coils=[drawing.coils[0], reversed_coil]), stack.NOMINAL)
    assert model.k < -0.7


# capacitance

def test_plate_capacitance_between_the_coils_matches_a_hand_value(models):
    # oxide of relative permittivity 4.1 throughout the gap at the nominal corner
    model = models["nominal"]
    plate = next(c for c in model.capacitors if c.kind == "coils" and c.metals == ("TopMetal2", "Metal5"))
    assert plate.plate == pytest.approx(8.8541878128e-3 * 4.1 * plate.area / plate.gap, rel=1e-3)
    assert plate.gap == pytest.approx(0.85 + 4.8, abs=1e-6)


def test_capacitance_weights_spread_each_capacitor_whole(models):
    for capacitor in models["nominal"].capacitors:
        assert sum(capacitor.nodes.values()) == pytest.approx(1.0, abs=1e-9)


def test_substrate_resistance_matches_the_papers_equation(models):
    # sigma 1 / (50 ohm cm), l_mean 8 tan(22.5) d_avg, W_dev 29.0 um, h 5.49 um, T_M 0.49 um, h_sil 750 um
    assert models["nominal"].substrate["r_sub"] == pytest.approx(1531.6, abs=0.5)


def test_each_corner_orders_the_capacitance(models):
    for index in (0, 1):
        values = [models[name].coil_to_substrate(index) for name in ("thick", "nominal", "thin")]
        assert values[0] < values[1] < values[2]
    values = [models[name].coil_to_coil() for name in ("thick", "nominal", "thin")]
    assert values[0] < values[1] < values[2]


# command line

def run_main(arguments, capsys):
    status = fst.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def test_command_writes_three_corners_and_prints_the_table(fst_gds, tmp_path, capsys):
    status, output = run_main([str(fst_gds), "--out", str(tmp_path / "model")], capsys)
    assert status == 0, output
    for name in CORNERS:
        text = (tmp_path / "model" / f"fst_{name}.sp").read_text()
        assert text.startswith(f"* fst_{name}: fst transformer model at the {name} stack corner")
        assert " m=" not in text.lower()
    for words in ("L_DC, Wheeler", "lead and underpass term", "Neumann M", "k, Neumann without via stacks",
                  "k, closed form", "R_DC (ohm)", "C between the coils", "model: PASS"):
        assert words in output


def test_command_prints_magic_beside_the_model(fst_gds, tmp_path, capsys):
    netlist = tmp_path / "magic.spice"
    netlist.write_text(".subckt fst P1 P2 P3 P4\nC0 P1 P2 40f\nC1 P3 P4 60f\nC2 P1 untied_substrate 30f\n"
                       "C3 P3 untied_substrate 70f\nC4 P2 untied_substrate 50f\nC5 P4 untied_substrate 60f\n.ends\n")
    status, output = run_main([str(fst_gds), "--out", str(tmp_path / "model"), "--magic", str(netlist)], capsys)
    assert status == 0, output
    assert "100.00 fF between the coils, 100.00 fF, 110.00 fF from each coil" in output
    assert "C between the coils, model over Magic" in output


def assert_nothing_written(folder):
    assert not (folder.exists() and list(folder.glob("*.sp")))


def test_command_refuses_a_garbled_layout(garbled_gds, tmp_path, capsys):
    status, output = run_main([str(garbled_gds), "--out", str(tmp_path / "model")], capsys)
    assert status == 1 and "model: FAIL" in output
    assert_nothing_written(tmp_path / "model")


def test_command_refuses_a_missing_stack_value(fst_gds, tmp_path, capsys, monkeypatch):
    without_key(monkeypatch, stack, "via_resistance", "TopVia1")
    status, output = run_main([str(fst_gds), "--out", str(tmp_path / "model")], capsys)
    assert status == 1 and "model: FAIL" in output and "TopVia1" in output
    assert_nothing_written(tmp_path / "model")


def test_command_refuses_a_non_finite_element(fst_gds, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(fst, "wheeler", lambda turns, outer, inner: math.nan)
    status, output = run_main([str(fst_gds), "--out", str(tmp_path / "model")], capsys)
    assert status == 1 and "L_DC is nan" in output
    assert_nothing_written(tmp_path / "model")


def test_command_refuses_a_missing_coil(fst_gds, tmp_path, capsys):
    path = edited_copy(fst_gds, [{"kind": "keep_net", "name": "P2"}], tmp_path / "one_coil.gds")
    status, output = run_main([str(path), "--out", str(tmp_path / "model")], capsys)
    assert status == 1 and "no label P1" in output
    assert_nothing_written(tmp_path / "model")


def test_command_refuses_a_missing_magic_netlist(fst_gds, tmp_path, capsys):
    status, output = run_main([str(fst_gds), "--out", str(tmp_path / "model"), "--magic",
                               str(tmp_path / "none.spice")], capsys)
    assert status == 1 and "no extracted netlist" in output
    assert_nothing_written(tmp_path / "model")


def test_command_writes_nothing_when_a_second_opinion_fails(fst_gds, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(fst, "resistance_problems", lambda model, simulated: [f"{model.corner_name}: planted"])
    status, output = run_main([str(fst_gds), "--out", str(tmp_path / "model")], capsys)
    assert status == 1 and "model: FAIL: thick: planted" in output
    assert_nothing_written(tmp_path / "model")


@pytest.mark.parametrize("turns, inner, lower", [(3, 70.0, "Metal4"), (6, 130.0, "Metal3")])
def test_model_reads_drawn_variants(fst_variant, turns, inner, lower):
    model = fst.build(drawn.read(fst_variant(turns, inner, lower)), stack.THICK)
    for coil in model.coils:
        assert coil.turns == turns
        assert coil.inner_diameter == pytest.approx(inner, abs=0.05)
    assert fst.inductance_problems(model) == []
    assert model.k < model.k_without_stacks
    assert model.sources["lower"] == lower
