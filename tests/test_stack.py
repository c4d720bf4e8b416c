import re
import shutil

import pytest

from novwind import kit, process_spec
from novwind.model import stack

CORNERS = (stack.THIN, stack.NOMINAL, stack.THICK)
CHECKED_GAPS = (("TopMetal1", "TopMetal2"), ("Metal5", "TopMetal1"), ("Metal4", "Metal5"))


@pytest.fixture
def kit_copy(tmp_path):
    # the rule table and the ITF only, so the process specification is missing
    source = kit.kit_root()
    for relative in (kit.RULE_FILE, stack.ITF_FILE):
        target = tmp_path / kit.KIT_NAME / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, target)
    return tmp_path


def serve_text(monkeypatch, text):
    monkeypatch.setattr(process_spec, "_spec_text", lambda path: text)


def text_without(word):
    return "\n".join(line for line in process_spec.spec_text().split("\n") if word not in line)


def fake_rows(triples, heading="2.13  Resistances"):
    return "\n".join([heading] + [f"{name}   unit   {triples.get(name, '100 110 120')}" for name in stack.SPEC_ROWS])


# metals

def test_nominal_offset_matches_a_hand_sum_of_the_itf():
    # dielectrics under Metal5: Trench, fox, nitride, dummyOx, ox1, ox2, ox3, ox4
    metal5_bottom = 0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03
    topmetal2_bottom = metal5_bottom + 1.34 + 4.8
    hand = (topmetal2_bottom + 3.0 / 2) - (metal5_bottom + 0.49 / 2)
    assert stack.vertical_offset("TopMetal2", "Metal5") == pytest.approx(hand, abs=1e-9)
    assert hand == pytest.approx(7.395, abs=1e-9)


def test_corners_order_thickness_resistance_and_offset():
    thin, nominal, thick = (stack.metal_stack(corner) for corner in CORNERS)
    for name in stack.METALS:
        assert thin[name].thickness.value < nominal[name].thickness.value < thick[name].thickness.value
        assert thin[name].sheet_resistance.value > thick[name].sheet_resistance.value
    offsets = [stack.vertical_offset("TopMetal2", "Metal5", corner) for corner in CORNERS]
    assert offsets[0] < offsets[1] < offsets[2]


def test_every_value_names_its_kit_source():
    metal5 = stack.metal_stack(stack.THICK)["Metal5"]
    assert "SG13G2 typical interconnect technology file, CONDUCTOR Metal5" in metal5.thickness.sources
    assert "SG13G2 Process Specification, section 2.13, row RSMET5" in metal5.thickness.sources
    assert "SG13G2 Process Specification, section 2.17, row CAMET4/5" in metal5.bottom.sources
    ox5 = [layer for layer in stack.dielectrics(stack.NOMINAL) if layer.name == "ox5"]
    assert ox5[0].permittivity.sources == ("SG13G2 typical interconnect technology file, DIELECTRIC ox5",)


def all_values():
    for corner in CORNERS:
        for metal in stack.metal_stack(corner).values():
            yield metal.bottom
            yield metal.thickness
            yield metal.sheet_resistance
        for layer in stack.dielectrics(corner):
            yield layer.bottom
            yield layer.thickness
            yield layer.permittivity
        yield from stack.via_resistance(corner).values()
        yield stack.area_capacitance(1.0, 12.0, corner)
    substrate = stack.substrate()
    yield substrate.resistivity
    yield substrate.thickness
    yield substrate.permittivity


def test_no_source_names_a_path():
    path = re.compile(r"/\S*(libs\.|\.itf|\.pdf)|libs\.|\.itf\b|\.pdf\b|/(work|opt|tmp|root)\b")
    sources = [source for value in all_values() for source in value.sources]
    assert sources
    assert [source for source in sources if path.search(source)] == []
    assert all(source.startswith(("SG13G2 Process Specification, ", "SG13G2 typical interconnect technology file, "))
               for source in sources)


@pytest.mark.parametrize("corner", [2, -2, "thick", None])
@pytest.mark.parametrize("function", [
    stack.metal_stack,
    stack.via_resistance,
    stack.dielectrics,
    lambda corner: stack.area_capacitance(1.0, 2.0, corner),
])
def test_bad_corner_is_refused(function, corner):
    with pytest.raises(ValueError, match="corner must be -1, 0 or \\+1"):
        function(corner)


# vias

def test_via_resistance_at_each_corner():
    thin, nominal, thick = (stack.via_resistance(corner) for corner in CORNERS)
    assert tuple(nominal) == kit.VIAS
    assert {via: value.value for via, value in nominal.items()} == {
        "Via1": 9, "Via2": 9, "Via3": 9, "Via4": 9, "TopVia1": 2.2, "TopVia2": 1.1}
    assert thin["TopVia1"].value == 4 and thick["TopVia1"].value == 1
    assert thin["Via1"].value == 20 and thick["Via1"].value == 5
    for via in kit.VIAS:
        assert thin[via].value > nominal[via].value > thick[via].value
    assert nominal["TopVia2"].sources == ("SG13G2 Process Specification, section 2.14, row RTV2",)


def test_missing_via_row_is_refused(monkeypatch):
    serve_text(monkeypatch, text_without("RTV2"))
    with pytest.raises(stack.SpecParseError, match="rows not found in the SG13G2 Process Specification: RTV2$"):
        stack.via_resistance(stack.NOMINAL)


# substrate

def test_substrate_from_the_specification():
    substrate = stack.substrate()
    assert substrate.resistivity.value == 50
    assert substrate.resistivity.sources == ("SG13G2 Process Specification, section 2.13, row RSBLK",)
    assert substrate.thickness.value == 750
    assert substrate.permittivity.value == 11.9
    assert substrate.permittivity.sources == ("SG13G2 Process Specification, Fig. 1.1.2",)


def test_missing_substrate_row_is_refused(monkeypatch):
    serve_text(monkeypatch, text_without("RSBLK"))
    with pytest.raises(stack.SpecParseError, match="rows not found.*: RSBLK$"):
        stack.substrate()


@pytest.mark.parametrize("word, message", [
    ("Si bulk", "no Si bulk permittivity in Fig. 1.1.2"),
    ("750", "no thickness under the Si bulk"),
    ("Fig. 1.1.2", "Fig. 1.1.2 not found"),
])
def test_missing_substrate_figure_is_refused(monkeypatch, word, message):
    serve_text(monkeypatch, text_without(word))
    with pytest.raises(stack.SpecParseError, match=message):
        stack.substrate()


# dielectrics

def test_dielectrics_at_each_corner_fill_the_stack_without_gaps():
    for corner in CORNERS:
        layers = stack.dielectrics(corner)
        assert [layer.name for layer in layers][:3] == ["Trench", "fox", "nitride"]
        assert layers[0].bottom.value == 0
        for lower, upper in zip(layers, layers[1:]):
            assert upper.bottom.value == pytest.approx(lower.top, abs=1e-9)
        assert all(layer.thickness.value > 0 and layer.permittivity.value >= 1 for layer in layers)


def test_dielectric_heights_agree_with_the_metals():
    # a conductor starts at the bottom of the dielectric listed just above it in the ITF
    itf = stack.read_itf()
    for corner in CORNERS:
        metals = stack.metal_stack(corner)
        layers = stack.dielectrics(corner)
        for name in stack.METALS:
            index = [layer.name for layer in itf].index(name)
            below = sum(1 for layer in itf[index:] if layer.kind == "dielectric")
            assert layers[below].bottom.value == pytest.approx(metals[name].bottom.value, abs=1e-9)
        assert layers[-3].top == pytest.approx(metals["TopMetal2"].top, abs=1e-9)


def test_nominal_dielectrics_match_a_hand_sum_of_the_itf():
    ox5 = [layer for layer in stack.dielectrics(stack.NOMINAL) if layer.name == "ox5"][0]
    assert ox5.bottom.value == pytest.approx(0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 3 * 1.03, abs=1e-9)
    assert ox5.thickness.value == pytest.approx(1.34, abs=1e-9)
    assert ox5.permittivity.value == 4.1


def test_dielectric_without_permittivity_is_refused(kit_copy):
    itf = kit_copy / kit.KIT_NAME / stack.ITF_FILE
    text = itf.read_text()
    itf.write_text(re.sub(r"(DIELECTRIC ox5\s*\{THICKNESS=1.34)\s+ER=4.1", r"\1", text))
    with pytest.raises(kit.KitError, match="DIELECTRIC ox5 has no ER"):
        stack.dielectrics(stack.NOMINAL, pdk_root=str(kit_copy))


# area capacitance

def test_area_capacitance_sums_unequal_permittivities_in_series():
    metals = stack.metal_stack(stack.NOMINAL)
    activ_top = 0.4 + 0.398
    # fox above Activ, then nitride and dummyOx up to Metal1
    hand = stack.EPSILON0 / ((0.8 - activ_top) / 3.95 + 0.04 / 6.5 + 0.64 / 4.1)
    value = stack.area_capacitance(activ_top, metals["Metal1"].bottom.value, stack.NOMINAL)
    assert value.value == pytest.approx(hand, rel=1e-9)
    single = stack.area_capacitance(metals["TopMetal1"].top, metals["TopMetal2"].bottom.value, stack.NOMINAL)
    assert single.value == pytest.approx(stack.EPSILON0 * 4.1 / 2.8, rel=1e-9)


@pytest.mark.parametrize("low, high", [(2.0, 2.0), (3.0, 2.0), (-0.1, 2.0), (1.0, 1000.0)])
def test_area_capacitance_refuses_bad_heights(low, high):
    with pytest.raises(ValueError, match="not an interval within the dielectric stack"):
        stack.area_capacitance(low, high, stack.NOMINAL)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("lower, upper", CHECKED_GAPS)
def test_area_capacitance_against_the_specification(lower, upper, corner):
    metals = stack.metal_stack(corner)
    row = stack.read_spec_rows()[stack.GAP_CAPACITANCE_ROWS[(lower, upper)]]
    expected = {stack.THIN: row.maximum, stack.NOMINAL: row.target, stack.THICK: row.minimum}[corner]
    value = stack.area_capacitance(metals[lower].top, metals[upper].bottom.value, corner).value
    print(f"{stack.CORNER_NAMES[corner]:5} {lower}-{upper}: {value:.2f} aF/um^2, {row.name} {expected:g}, "
          f"{100 * (value / expected - 1):+.1f} %")
    assert value == pytest.approx(expected, rel=0.15)


# the specification reader

def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        stack.read_itf()


def test_empty_pdk_root_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        stack.read_itf(pdk_root=str(tmp_path))


def test_missing_specification_is_refused(kit_copy):
    assert stack.metal_stack(stack.NOMINAL, pdk_root=str(kit_copy))
    for read in (lambda: stack.metal_stack(stack.THIN, pdk_root=str(kit_copy)),
                 lambda: stack.via_resistance(stack.NOMINAL, pdk_root=str(kit_copy)),
                 lambda: stack.substrate(pdk_root=str(kit_copy))):
        with pytest.raises(kit.KitError, match="the SG13G2 Process Specification is missing from the kit"):
            read()


@pytest.mark.parametrize("content", [b"", b"%PDF-1.4\n garbled \x00\x01", b"not a pdf at all"])
def test_unreadable_specification_is_refused(kit_copy, content):
    spec = kit_copy / kit.KIT_NAME / process_spec.SPEC_FILE
    spec.parent.mkdir(parents=True)
    spec.write_bytes(content)
    with pytest.raises(kit.KitError, match="the SG13G2 Process Specification in the kit cannot be read") as error:
        stack.via_resistance(stack.NOMINAL, pdk_root=str(kit_copy))
    assert str(kit_copy) not in str(error.value)


def test_garbled_specification_is_refused(monkeypatch):
    serve_text(monkeypatch, "%PDF garbled\f\x00\n")
    with pytest.raises(stack.SpecParseError, match="rows not found.*RSMET1, RSMET2.*CATOPMET2$"):
        stack.metal_stack(stack.THIN)
    with pytest.raises(stack.SpecParseError, match="rows not found.*RVIA1, RVIA2, RVIA3, RVIA4, RTV1, RTV2$"):
        stack.via_resistance(stack.THICK)


@pytest.mark.parametrize("triple", ["120 110 100", "100 121 120", "100 99 120", "0 110 120"])
def test_implausible_limits_are_refused(monkeypatch, triple):
    serve_text(monkeypatch, fake_rows({"RSMET3": triple}))
    with pytest.raises(stack.SpecParseError, match="implausible limits for RSMET3"):
        stack.read_spec_rows()


def test_section_comes_from_the_heading_on_the_page(monkeypatch):
    serve_text(monkeypatch, "2.13  Resistances\nnothing here\f" + fake_rows({}, heading="7.4   Moved Rows"))
    rows = stack.read_spec_rows()
    assert rows["RTV1"].source == "SG13G2 Process Specification, section 7.4, row RTV1"
    assert rows["RTV1"].target == 110


def test_row_without_a_heading_on_its_page_is_refused(monkeypatch):
    serve_text(monkeypatch, "2.13  Resistances\f" + fake_rows({}, heading=""))
    with pytest.raises(stack.SpecParseError, match="row RSMET1 has no section heading"):
        stack.read_spec_rows()


def test_limits_at_the_bounds_are_accepted(monkeypatch):
    serve_text(monkeypatch, fake_rows({"RSMET3": "110 110 110", "RTV1": "0.5 1.1 2.2"}))
    rows = stack.read_spec_rows()
    assert (rows["RSMET3"].minimum, rows["RSMET3"].maximum) == (110, 110)
    assert rows["RTV1"].minimum == 0.5
