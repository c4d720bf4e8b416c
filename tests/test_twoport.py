import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from novwind.model import drawn, fst, opinions, paper, stack, subckt, twoport

CORNERS = {"nominal": stack.NOMINAL, "thin": stack.THIN, "thick": stack.THICK}


@pytest.fixture(scope="module")
def built(fst_gds, tmp_path_factory):
    """Each corner's model and emitted subcircuit of the built transformer."""
    folder = tmp_path_factory.mktemp("subckt")
    drawing = drawn.read(fst_gds)
    result = {}
    for name, corner in CORNERS.items():
        model = fst.build(drawing, corner)
        path = folder / f"fst_{name}.sp"
        path.write_text(subckt.emit(model))
        result[name] = (model, path)
    return result


@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    return {name: twoport.extract(path, folder / name) for name, (_, path) in built.items()}


def tank(folder, resonance_ghz, name="tank"):
    # 1 nH with 1 ohm, across the capacitance that resonates it at the given frequency
    capacitance = 1 / ((2 * math.pi * resonance_ghz * 1e9) ** 2 * 1e-9) * 1e15
    path = Path(folder) / f"{name}.sp"
    path.write_text(f"* tank\n.subckt {name} P1 P2 P3 P4 SUB\nL1 P1 a 1n\nR1 a P3 1\nC1 P1 P3 {capacitance:.6g}f\n"
                    f"R2 P2 P4 1\n.ends {name}\n")
    return path


def run_main(arguments, capsys):
    status = twoport.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# known circuits

def test_known_coupled_coils_and_tank_come_back(tmp_path):
    found = opinions.known_circuits(tmp_path)
    for opinion in found:
        print(f"{opinion.name}: {opinion.figure:.5g} against {opinion.reference:.5g}")
    assert len(found) == 5 and all(opinion.passed for opinion in found)


@pytest.mark.parametrize("k", [0.8, -0.8])
def test_coupling_keeps_its_sign(tmp_path, k):
    path = tmp_path / "known.sp"
    path.write_text(opinions.coupled_inductors(k))
    extracted, paper_k, _ = twoport.coupling(path, tmp_path / "run")
    assert extracted == pytest.approx(k, abs=0.01)
    # the paper's equation (15) takes a magnitude, so it reads +0.8 for both
    assert paper_k == pytest.approx(abs(k), abs=0.01)


@pytest.mark.parametrize("figure, failed", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_relative_bound_edges(figure, failed):
    assert opinions.within_relative(figure, 1.0, 0.02) is not failed


@pytest.mark.parametrize("figure, failed", [(0.7019, False), (0.7021, True), (0.6981, False), (0.6979, True),
                                            (math.nan, True)])
def test_absolute_bound_edges(figure, failed):
    assert opinions.within_absolute(figure, 0.7, 0.002) is not failed


# self-resonance

@pytest.mark.parametrize("resonance", [19.0, 21.0, 99.0])
def test_resonance_found_on_either_side_of_20_ghz(tmp_path, resonance):
    coil, _ = twoport.coil(tank(tmp_path, resonance), "pri", tmp_path / "run")
    assert coil.srf_ghz == pytest.approx(resonance, rel=0.01)
    assert coil.q_peak_ghz < coil.srf_ghz


def test_no_resonance_below_100_ghz_fails_and_prints_no_figure(tmp_path, capsys):
    status, out, err = run_main([str(tank(tmp_path, 101.0))], capsys)
    assert status == 1 and "does not cross zero below 100 GHz" in err and out == ""


# bad input

def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run_main([str(tmp_path / "none.sp")], capsys)
    assert status == 1 and "no subcircuit file" in err and "=" not in out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.sp"
    path.write_bytes(bytes(range(256)) * 4)
    status, out, err = run_main([str(path)], capsys)
    assert status == 1 and "holds 0 .subckt lines" in err and out == ""


@pytest.mark.parametrize("ports", ["P1 P2 P3 SUB", "P1 P2 P3 P4 P4", "P1 P2 P3 P4 SUB X", "A B C D E"])
def test_port_order_that_cannot_be_resolved_fails(tmp_path, capsys, ports):
    path = tmp_path / "ports.sp"
    path.write_text(f".subckt odd {ports}\nL1 P1 P3 1n\n.ends odd\n")
    status, out, err = run_main([str(path)], capsys)
    assert status == 1 and "cannot be resolved" in err and out == ""


def test_ngspice_failure_fails(tmp_path, capsys):
    path = tmp_path / "broken.sp"
    path.write_text(".subckt broken P1 P2 P3 P4 SUB\nL1 P1 P3 1n\nQ1 P1 P2 P3 nomodel\n.ends broken\n")
    status, out, err = run_main([str(path)], capsys)
    assert status == 1 and "ngspice failed" in err and out == ""


def test_value_that_is_not_a_number_fails(tmp_path):
    (tmp_path / "currents.txt").write_text("1e8 nan 0 1e8 0 0\n2e8 0 0 2e8 0 0\n")
    with pytest.raises(twoport.ExtractionError, match="not a number"):
        twoport._read_currents(tmp_path)


def test_truncated_data_fails(tmp_path):
    (tmp_path / "currents.txt").write_text("1e8 1 0\n")
    with pytest.raises(twoport.ExtractionError, match="columns"):
        twoport._read_currents(tmp_path)


# the built transformer

def test_command_prints_the_eight_figures_and_writes_touchstone(built, capsys):
    _, path = built["nominal"]
    status, out, err = run_main([str(path)], capsys)
    assert status == 0, err
    names = [line.split(" = ")[0] for line in out.splitlines() if " = " in line and not line.startswith("#")]
    assert names == list(twoport.FIGURES)
    for kind in ("pri", "sec", "xfmr"):
        network = skrf.Network(str(path.parent / f"fst_nominal_{kind}.s2p"))
        assert network.nports == 2 and network.f[0] == pytest.approx(1e8)


def test_extracted_figures_of_the_built_transformer(built, extracted):
    for name, figures in extracted.items():
        model, _ = built[name]
        values = figures.values()
        print(name, {key: round(value, 4) for key, value in values.items()})
        assert values["l_pri_nh"] == pytest.approx(values["l_sec_nh"], rel=1e-6)
        assert np.sign(figures.k) == np.sign(model.m)


def test_low_frequency_inductance_against_the_series_inductance(built, extracted):
    for name in ("nominal", "thick"):
        model, _ = built[name]
        for coil, figure in zip(model.coils, (extracted[name].primary, extracted[name].secondary)):
            assert figure.inductance_nh[0] == pytest.approx(coil.l_series, rel=0.02)


@pytest.mark.xfail(strict=True, reason="known miss: at the thin corner Im(1/Y11)/w at 0.1 GHz reads L - R^2 C, "
                                       "2.4 % under the series L")
def test_low_frequency_inductance_at_the_thin_corner(built, extracted):
    model, _ = built["thin"]
    assert extracted["thin"].primary.inductance_nh[0] == pytest.approx(model.coils[0].l_series, rel=0.02)


def test_second_opinions_on_the_built_subcircuits(built, extracted, tmp_path):
    for name, (model, path) in built.items():
        for opinion in opinions.model_checks(model, extracted[name], path, tmp_path / name):
            print(f"{opinion.name}: {opinion.figure:.5g} against {opinion.reference:.5g} ({opinion.bound})")
            if "0.1 GHz against the series L" in opinion.name and name == "thin":
                continue
            assert opinion.passed, opinion.name


def test_swapped_secondary_reverses_k(built, tmp_path):
    _, path = built["nominal"]
    text = path.read_text()
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(opinions.swap_secondary(text))
    assert swapped.read_text().splitlines()[2] == text.splitlines()[2]
    forward, _, _ = twoport.coupling(path, tmp_path / "forward")
    backward, _, _ = twoport.coupling(swapped, tmp_path / "backward")
    assert forward > 0.7 and backward < -0.7


def test_capacitors_removed_give_the_neumann_k(built, tmp_path):
    for name, (model, path) in built.items():
        bare = tmp_path / f"{name}_bare.sp"
        bare.write_text(opinions.without_capacitors(path.read_text()))
        assert "\nC" not in bare.read_text()
        k, _, _ = twoport.coupling(bare, tmp_path / name)
        print(f"{name}: k {k:.5f} without capacitors, Neumann K {model.k:.5f}")
        assert k == pytest.approx(model.k, abs=0.002)


# the published coil

def test_published_coil_rerun_prints_beside_the_paper():
    rerun = paper.rerun()
    print(f"Wheeler {rerun.l_dc:.3f} nH, Neumann {rerun.l_neumann:.3f} nH, k {rerun.k:.3f}, R_DC {rerun.r_dc:.2f} ohm; "
          f"the paper reports 3 to 3.5 nH, 2.999 nH computed, k 0.86, 9.907 ohm")
    # d_avg 130, fill 60/260: 4e-4 pi * 16 * 130 / 2 * (ln(2.29 / 0.23077) + 0.19 * 0.23077^2)
    assert rerun.l_dc == pytest.approx(3.0124, abs=5e-4)
    assert 0.5 < rerun.l_neumann / rerun.l_dc < 2


def test_published_coil_table_with_a_missing_value_fails(tmp_path):
    text = paper.FIXTURE.read_text().replace("plate_separation_um = 3.038\n", "")
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(fst.ModelError, match="lacks technology.plate_separation_um"):
        paper.rerun(path)


def test_published_coil_table_garbled_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[coil\nturns = ")
    with pytest.raises(fst.ModelError, match="cannot be read"):
        paper.rerun(path)
