import pytest

from novwind import kit
from novwind.model import stack


@pytest.fixture
def fresh_spec():
    stack._spec_text.cache_clear()
    yield
    stack._spec_text.cache_clear()


def test_nominal_offset_matches_a_hand_sum_of_the_itf():
    # dielectrics under Metal5: Trench, fox, nitride, dummyOx, ox1, ox2, ox3, ox4
    metal5_bottom = 0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03
    topmetal2_bottom = metal5_bottom + 1.34 + 4.8
    hand = (topmetal2_bottom + 3.0 / 2) - (metal5_bottom + 0.49 / 2)
    assert stack.vertical_offset("TopMetal2", "Metal5") == pytest.approx(hand, abs=1e-9)
    assert hand == pytest.approx(7.395, abs=1e-9)


def test_corners_order_thickness_resistance_and_offset():
    thin, nominal, thick = (stack.metal_stack(corner) for corner in (stack.THIN, stack.NOMINAL, stack.THICK))
    for name in stack.METALS:
        assert thin[name].thickness.value < nominal[name].thickness.value < thick[name].thickness.value
        assert thin[name].sheet_resistance.value > thick[name].sheet_resistance.value
    offsets = [stack.vertical_offset("TopMetal2", "Metal5", corner) for corner in (stack.THIN, stack.NOMINAL, stack.THICK)]
    assert offsets[0] < offsets[1] < offsets[2]


def test_every_value_names_its_kit_source():
    metal5 = stack.metal_stack(stack.THICK)["Metal5"]
    assert any(stack.ITF_FILE in source for source in metal5.thickness.sources)
    assert any("RSMET5" in source for source in metal5.thickness.sources)
    assert any("CAMET4/5" in source for source in metal5.bottom.sources)


def test_bad_corner_is_refused():
    with pytest.raises(ValueError, match="corner must be -1, 0 or \\+1"):
        stack.metal_stack(2)


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        stack.read_itf()


def test_empty_pdk_root_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        stack.read_itf(pdk_root=str(tmp_path))


def test_missing_pdftotext_is_refused(monkeypatch, fresh_spec):
    monkeypatch.setattr(stack.shutil, "which", lambda name: None)
    with pytest.raises(kit.KitError, match="poppler-utils"):
        stack.metal_stack(stack.THIN)


def test_garbled_specification_is_refused(monkeypatch):
    monkeypatch.setattr(stack, "_spec_text", lambda path: "%PDF garbled\f\x00\n")
    with pytest.raises(stack.SpecParseError, match="rows not found.*RSMET1"):
        stack.read_spec_rows()


def test_implausible_limits_are_refused(monkeypatch):
    names = list(stack.SHEET_RESISTANCE_ROWS.values()) + list(stack.GAP_CAPACITANCE_ROWS.values())
    lines = [f"{name}   unit   {'120 110 100' if name == 'RSMET3' else '100 110 120'}" for name in names]
    monkeypatch.setattr(stack, "_spec_text", lambda path: "\n".join(lines))
    with pytest.raises(stack.SpecParseError, match="implausible limits for RSMET3"):
        stack.read_spec_rows()
