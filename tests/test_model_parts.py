import dataclasses
import math
import re
from pathlib import Path

import pytest

from novwind.model import fst, magic, spice, stack, subckt
from novwind.model.fst import K_LP, K_RP

CASES = Path(__file__).resolve().parent / "cases"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnumk]?)$", re.IGNORECASE)


# magic reader

def test_magic_hand_sums():
    found = magic.read(CASES / "magic_fst.spice")
    assert found.coils == pytest.approx(0.00309 + 500 + 90)
    assert found.substrate == pytest.approx([12 + 100, 150 + 50])
    assert found.other == pytest.approx(20 + 30 + 0.4 + 7)
    assert found.lines == 11
    assert found.unknown == pytest.approx({"net_13_505_n85_98_m7": 20.4, "net_n18_495_80_99_m7": 30})


def test_magic_swapped_coils_swap_the_substrate_values():
    found = magic.read(CASES / "magic_fst_swapped.spice")
    assert found.substrate == pytest.approx([200, 112])
    assert found.coils == pytest.approx(590.00309)
    assert found.other == pytest.approx(57.4)


@pytest.mark.parametrize("text,femtofarads", [("3.09e-18", 0.00309), ("12f", 12.0), ("0.5p", 500.0),
                                              ("1.5e-13", 150.0)])
def test_magic_value_suffixes(text, femtofarads):
    assert magic.femtofarads(text) == pytest.approx(femtofarads)


@pytest.mark.parametrize("case,message", [
    ("magic_missing.spice", "no extracted netlist at"),
    ("magic_garbled_value.spice", "'1,5p' is not a capacitance"),
    ("magic_three_fields.spice", "line 4 of magic_three_fields.spice is no capacitor"),
    ("magic_outside.spice", "line 6 of magic_outside.spice is no capacitor inside the subcircuit"),
    ("magic_no_p4.spice", "has no port P4"),
    ("magic_no_capacitor.spice", "holds no capacitor"),
])
def test_magic_bad_netlist_fails(case, message):
    with pytest.raises(magic.NetlistError, match=re.escape(message)):
        magic.read(CASES / case)


def test_magic_binary_junk_fails(tmp_path):
    path = tmp_path / "junk.spice"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(magic.NetlistError):
        magic.read(path)


# ngspice runner

def probe_deck(element):
    return "\n".join(["* probe", element, "Rload 1 0 2", "Itest 0 1 dc 1m", ".control", "op",
                      "let r = v(1) / 1m", "echo result = $&r", ".endc", ".end", ""])


@pytest.mark.parametrize("output", ["", "Circuit: probe\n"])
def test_result_without_a_line_fails(output):
    with pytest.raises(spice.SpiceError, match="0 results"):
        spice.result(output)


def test_result_reads_one_line():
    assert spice.result("Circuit: probe\nresult = 3.75e+00\nNote: done\n") == 3.75


def test_result_with_two_lines_fails():
    with pytest.raises(spice.SpiceError, match="2 results"):
        spice.result("result = 1\nresult = 2\n")


@pytest.mark.parametrize("output", ["result = 1.2.3\n", "result = -\n", "result = nan\n"])
def test_result_not_a_number_fails(output):
    with pytest.raises(spice.SpiceError):
        spice.result(output)


def test_run_reads_a_good_deck(tmp_path):
    assert spice.result(spice.run(probe_deck("Rmore 1 0 2"), tmp_path, "good")) == pytest.approx(1.0)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError, match="ngspice is not installed"):
        spice.run(probe_deck("Rmore 1 0 2"), tmp_path / "run")


@pytest.mark.parametrize("element", [
    ".foo bar",
    "Rmore 1 0",
    "Cmore 1 0 1.2.3f",
    "Xmore 1 0 no_such_subcircuit",
    "Kmore Lnone Lother 0.5",
])
def test_run_bad_deck_fails(tmp_path, element):
    with pytest.raises(spice.SpiceError, match="ngspice failed on bad"):
        spice.run(probe_deck(element), tmp_path, "bad")


@pytest.mark.parametrize("first,second,ohms", [("P1", "P3", 1.25 + 2.5), ("P2", "P4", 10 * 40 / (10 + 40))])
def test_dc_resistance_of_a_hand_subcircuit(tmp_path, first, second, ohms):
    found = spice.dc_resistance(CASES / "series_pair.spice", "series_pair", first, second, tmp_path)
    assert found == pytest.approx(ohms, rel=1e-6)


# skin ladder

@pytest.mark.parametrize("l_series,r_dc", [(3.05, 1.92), (1.2, 0.4)])
def test_ladder_keeps_the_half_coil_dc_values(l_series, r_dc):
    l_first, l_second, r_parallel, r_series = subckt.ladder(l_series, r_dc)
    share = r_parallel / (r_parallel + r_series)
    assert r_parallel * r_series / (r_parallel + r_series) == pytest.approx(r_dc / 2, rel=1e-12)
    assert l_first + l_second * share**2 == pytest.approx(l_series / 2, rel=1e-12)


@pytest.mark.parametrize("l_series,r_dc", [(3.05, 1.92), (1.2, 0.4)])
def test_ladder_ratios(l_series, r_dc):
    l_first, l_second, r_parallel, r_series = subckt.ladder(l_series, r_dc)
    assert r_series / r_parallel == pytest.approx(K_RP, rel=1e-12) == pytest.approx(1.1)
    assert l_second / l_first == pytest.approx(K_LP, rel=1e-12) == pytest.approx(0.3)


# emitted subcircuit

EVERY_NODE = {("first", "substrate"): 0.25, ("centre", "substrate"): 0.5, ("second", "substrate"): 0.25}


def hand_model(**changes):
    coils = [
        fst.CoilModel("P1-P3", ("P1", "P3"), 4, 159.0, 100.0, 2.9, 0.15, 3.04, 1.8, 0.12, 1.9, 70.0),
        fst.CoilModel("P2-P4", ("P2", "P4"), 4, 159.0, 100.0, 2.95, 0.16, 3.07, 1.95, 0.13, 2.0, 71.0),
    ]
    capacitors = [
        fst.Capacitor("coils", (0, 1), ("TopMetal2", "Metal5"), 400.0, 300.0, 6.4, 2.0, 0.5,
                      {("first", "second"): 0.25, ("centre", "centre"): 0.5, ("second", "first"): 0.25}),
        fst.Capacitor("own", (0, 0), ("TopMetal1", "Metal5"), 20.0, 40.0, 0.85, 0.3, 0.1, {("first", "centre"): 1.0}),
        fst.Capacitor("substrate", (0,), ("Metal5",), 9000.0, 1200.0, 4.8, 60.0, 6.0, dict(EVERY_NODE)),
        fst.Capacitor("substrate", (1,), ("Metal5",), 9100.0, 1210.0, 4.8, 62.0, 6.5, dict(EVERY_NODE)),
    ]
    model = fst.Model(stack.THICK, "hand_made.gds", coils, 2.2, 0.72, 0.75, 0.83, 5.6, capacitors,
                      {"c_sub": 25.0, "r_sub": 900.0}, (0.0, 0.0, 159.0, 176.0))
    return dataclasses.replace(model, **changes)


def elements(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*."]


def test_emit_frame():
    lines = subckt.emit(hand_model()).splitlines()
    assert lines[0].startswith("* ")
    assert "thick" in lines[0] and "hand_made.gds" in lines[0]
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt fst_thick P1 P2 P3 P4 SUB"]
    assert lines[-1] == ".ends fst_thick"


def test_emit_couples_each_half_and_branch_once():
    couplings = [words for words in elements(subckt.emit(hand_model())) if words[0].upper().startswith("K")]
    assert len(couplings) == 4
    pairs = sorted((words[1], words[2]) for words in couplings)
    assert pairs == [("L1a1", "L2a1"), ("L1a2", "L2a2"), ("L1b1", "L2b1"), ("L1b2", "L2b2")]
    assert all(float(words[3]) == pytest.approx(0.72, abs=1e-6) for words in couplings)


def test_emit_has_no_multiplier():
    assert not re.search(r"\bm\s*=", subckt.emit(hand_model()), re.IGNORECASE)


def test_emit_values_are_finite_and_positive():
    for words in elements(subckt.emit(hand_model())):
        assert len(words) == 4, words
        if words[0].upper().startswith("K"):
            continue
        match = VALUE.match(words[3])
        assert match, words
        value = float(match.group(1)) * SUFFIX[match.group(2).lower()]
        assert math.isfinite(value) and value > 0, words


def test_emit_loads_in_ngspice_with_each_coil_r_dc(tmp_path):
    model = hand_model()
    path = tmp_path / "fst_thick.sp"
    path.write_text(subckt.emit(model))
    found = [spice.dc_resistance(path, "fst_thick", "P1", "P3", tmp_path),
             spice.dc_resistance(path, "fst_thick", "P2", "P4", tmp_path)]
    assert [coil.r_dc for coil in model.coils] == pytest.approx([1.92, 2.08])
    assert found == pytest.approx([1.92, 2.08], rel=1e-4)


@pytest.mark.parametrize("k", [float("nan"), 1.0, 0.0])
def test_emit_refuses_a_bad_coupling(k):
    with pytest.raises(fst.ModelError, match="element K "):
        subckt.emit(hand_model(k=k))


@pytest.mark.parametrize("index,element", [(0, "Cc1"), (1, "Cc2"), (2, "Cox1"), (3, "Cox2")])
def test_emit_refuses_a_capacitor_without_a_value(index, element):
    model = hand_model()
    model.capacitors[index] = dataclasses.replace(model.capacitors[index], plate=float("nan"))
    with pytest.raises(fst.ModelError, match=f"element {element} would be nan"):
        subckt.emit(model)


def test_emit_refuses_a_coil_without_resistance():
    model = hand_model()
    model.coils[1] = dataclasses.replace(model.coils[1], r_metal=0.0, r_via=0.0)
    with pytest.raises(fst.ModelError, match="element R2ap would be 0"):
        subckt.emit(model)


# substrate edge term

@pytest.mark.xfail(strict=True, reason="known miss: the transformer model's substrate capacitors take Palmer's edge "
                   "term for two plates a height apart, about half that of a wire over a plane, which sees its "
                   "image twice the height down; a 3 x 200 um Metal1 strip reads about 25 % under Hammerstad's figure")
def test_substrate_edge_term_of_a_strip_over_a_plane():
    import klayout.db as db

    height, width, length = 1.48, 3.0, 200.0
    per_area = stack.area_capacitance(0.0, height, stack.NOMINAL).value / 1000
    strip = db.Region(db.Box(0, 0, round(length * 1000), round(width * 1000)))
    _, _, plate, fringe = fst.fringe_plate(strip, per_area, height)
    # Hammerstad's closed form for a thin strip over a plane (Equations for microstrip circuit design)
    ratio = width / height
    expected = per_area * height * (ratio + 1.393 + 0.667 * math.log(ratio + 1.444)) * length
    assert plate + fringe == pytest.approx(expected, rel=0.1)
