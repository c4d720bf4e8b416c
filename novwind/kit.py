import json
import math
import os
import re
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
GRID_NM = 5

TECH_FOLDER = "libs.tech/klayout/tech"
LAYER_MAP = f"{TECH_FOLDER}/sg13g2.map"
LAYER_PROPERTIES = f"{TECH_FOLDER}/sg13g2.lyp"
RULE_FILE = f"{TECH_FOLDER}/drc/rule_decks/sg13g2_tech_default.json"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class KitError(RuntimeError):
    pass


class RuleError(ValueError):
    pass


def kit_root(kit=KIT_NAME, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / kit
    if kit != KIT_NAME or not (root / RULE_FILE).is_file():
        raise KitError(f"kit '{kit}' not found under PDK_ROOT ({pdk_root}); novwind draws for {KIT_NAME} only")
    return root


def _rules(kit):
    return _load_rules(str(kit_root(kit) / RULE_FILE))


@lru_cache(maxsize=None)
def _load_rules(path):
    try:
        with open(path) as handle:
            table = json.load(handle)
    except json.JSONDecodeError as error:
        raise KitError(f"{RULE_FILE} cannot be read: {error}") from error
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
        raise KitError(f"{RULE_FILE} has no drc_rules table")
    return table["drc_rules"]


def rule_um(name, kit=KIT_NAME):
    key = name.replace(".", "_")
    table = _rules(kit)
    if key not in table:
        raise KitError(f"rule {name} is not in {RULE_FILE} of {kit}")
    value = table[key]
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name} in {RULE_FILE} is not a number: {value!r}")
    return float(value)


def rule_nm(name, kit=KIT_NAME):
    return int(round(rule_um(name, kit) * 1000))


def snap_up(value_nm):
    return int(math.ceil(value_nm / GRID_NM - 1e-9)) * GRID_NM


def snap_down(value_nm):
    return int(math.floor(value_nm / GRID_NM + 1e-9)) * GRID_NM


def to_nm(value_um):
    nm = value_um * 1000
    if abs(nm / GRID_NM - round(nm / GRID_NM)) > 1e-6:
        raise RuleError(f"{value_um} um is off the {GRID_NM} nm grid")
    return int(round(nm))


def _layers(kit):
    return _load_layers(str(kit_root(kit)))


@lru_cache(maxsize=None)
def _load_layers(root):
    root = Path(root)
    layers = {}
    text = (root / LAYER_PROPERTIES).read_text()
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))

    # the stream map wins where both files name a metal or via
    for line in (root / LAYER_MAP).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or line.startswith("#") or not fields[2].isdigit():
            continue
        name, purposes, number, datatype = fields
        if "NET" in purposes.split(",") or purposes == "VIA":
            layers[f"{name}.drawing"] = (int(number), int(datatype))
    return layers


def layer(name, purpose="drawing", kit=KIT_NAME):
    key = f"{name}.{purpose}"
    table = _layers(kit)
    if key not in table:
        raise KitError(f"layer {key} is not in the layer files of {kit}")
    return table[key]


def metals_between(bottom, top):
    if bottom not in METALS or top not in METALS:
        raise RuleError(f"unknown metal in {bottom} -> {top}; metals are {', '.join(METALS)}")
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise RuleError(f"{bottom} is not below {top}")
    return METALS[low:high + 1]


def via_between(lower_metal):
    return VIAS[METALS.index(lower_metal)]


def via_rules(via):
    # size, space, space in large arrays, enclosure below, enclosure above
    if via == "TopVia2":
        return dict(size="TV2.a", space="TV2.b", array_space="TV2.b", below="TV2.c", above="TV2.d")
    if via == "TopVia1":
        return dict(size="TV1.a", space="TV1.b", array_space="TV1.b", below="TV1.c", above="TV1.d")
    if via == "Via1":
        return dict(size="V1.a", space="V1.b", array_space="V1.b1", below="V1.c1", above="V1.c1")
    return dict(size="Vn.a", space="Vn.b", array_space="Vn.b1", below="Vn.c1", above="Vn.c1")


def metal_rules(metal):
    prefix = {"Metal1": "M1", "TopMetal1": "TM1", "TopMetal2": "TM2"}.get(metal, "Mn")
    return dict(width=f"{prefix}.a", space=f"{prefix}.b")
