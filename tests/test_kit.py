import pytest

from novwind import kit


def test_wide_topmetal2_rule_comes_from_the_deck_json():
    assert kit.rule_um("TM2.bR") == 5.0
    assert kit.rule_um("TM2.bR_w") == 5.0
    assert kit.rule_um("TM2.bR_cr") == 50.0
    assert kit.rule_nm("TM2.a") == 2000


def test_layers_come_from_the_kit_files():
    assert kit.layer("TopMetal2") == (134, 0)
    assert kit.layer("TopMetal2", "res") == (134, 29)
    assert kit.layer("TopMetal2", "text") == (134, 25)
    assert kit.layer("TopVia2") == (133, 0)
    assert kit.layer("Metal3") == (30, 0)


def test_unknown_rule_and_layer_are_refused():
    with pytest.raises(kit.KitError, match="TM9.a"):
        kit.rule_um("TM9.a")
    with pytest.raises(kit.KitError, match="Metal9.drawing"):
        kit.layer("Metal9")


def test_made_up_kit_is_refused():
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        kit.rule_um("TM2.a", kit="nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.rule_um("TM2.a")


def test_empty_pdk_root_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        kit.layer("TopMetal2")


def test_garbled_rule_file_is_refused(monkeypatch, tmp_path):
    rules = tmp_path / kit.KIT_NAME / kit.RULE_FILE
    rules.parent.mkdir(parents=True)
    rules.write_text('{"drc_rules": {"TM2_a": 2.0,')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="cannot be read"):
        kit.rule_um("TM2.a")


def test_off_grid_size_is_refused():
    with pytest.raises(kit.RuleError, match="grid"):
        kit.to_nm(1.002)
