import functools
import re
import shutil
import subprocess
from dataclasses import dataclass

from novwind import kit

ITF_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"
SPEC_FILE = "libs.doc/doc/SG13G2_os_process_spec.pdf"

THIN, NOMINAL, THICK = -1, 0, 1
CORNER_NAMES = {THIN: "thin", NOMINAL: "nom", THICK: "thick"}

# spec row names per conductor, bottom up
SHEET_RESISTANCE_ROWS = {
    "Metal1": "RSMET1",
    "Metal2": "RSMET2",
    "Metal3": "RSMET3",
    "Metal4": "RSMET4",
    "Metal5": "RSMET5",
    "TopMetal1": "RSTM1",
    "TopMetal2": "RSTM2",
}
GAP_CAPACITANCE_ROWS = {
    ("Activ", "Metal1"): "CAMET1ACT",
    ("Metal1", "Metal2"): "CAMET1/2",
    ("Metal2", "Metal3"): "CAMET2/3",
    ("Metal3", "Metal4"): "CAMET3/4",
    ("Metal4", "Metal5"): "CAMET4/5",
    ("Metal5", "TopMetal1"): "CATOPMET1",
    ("TopMetal1", "TopMetal2"): "CATOPMET2",
}
METALS = tuple(SHEET_RESISTANCE_ROWS)


@dataclass(frozen=True)
class Value:
    value: float
    sources: tuple

    def __float__(self):
        return float(self.value)


@dataclass(frozen=True)
class ItfLayer:
    kind: str
    name: str
    thickness: float
    sheet_resistance: float | None
    layer_type: str | None
    line: int

    @property
    def source(self):
        return f"{ITF_FILE}:{self.line}"


@dataclass(frozen=True)
class SpecRow:
    name: str
    minimum: float
    target: float
    maximum: float
    line: int
    page: int

    @property
    def source(self):
        return f"{SPEC_FILE} p.{self.page} ({self.name}, pdftotext -layout line {self.line})"


@dataclass(frozen=True)
class Metal:
    name: str
    bottom: Value
    thickness: Value
    sheet_resistance: Value

    @property
    def top(self):
        return self.bottom.value + self.thickness.value

    @property
    def middle(self):
        return self.bottom.value + 0.5 * self.thickness.value


class SpecParseError(kit.KitError):
    pass


def _kit_file(relative, pdk_root):
    path = kit.kit_root(pdk_root=pdk_root) / relative
    if not path.is_file():
        raise kit.KitError(f"the kit has no {relative}")
    return path


_ITF_LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}")
_ITF_FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")


@functools.lru_cache(maxsize=None)
def _read_itf(path):
    layers = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, text in enumerate(handle, start=1):
            match = _ITF_LINE.match(text)
            if not match:
                continue
            kind, name, body = match.groups()
            fields = dict(_ITF_FIELD.findall(body))
            layers.append(
                ItfLayer(
                    kind=kind.lower(),
                    name=name,
                    thickness=float(fields["THICKNESS"]),
                    sheet_resistance=float(fields["RPSQ"]) if "RPSQ" in fields else None,
                    layer_type=fields.get("LAYER_TYPE"),
                    line=number,
                )
            )
    if not layers:
        raise kit.KitError(f"no layers parsed from {ITF_FILE}")
    return tuple(layers)


def read_itf(pdk_root=None):
    """Layers of the typical ITF, top down, as listed in the kit."""
    return _read_itf(str(_kit_file(ITF_FILE, pdk_root)))


@functools.lru_cache(maxsize=None)
def _spec_text(path):
    if shutil.which("pdftotext") is None:
        raise kit.KitError(
            "pdftotext is not installed (Debian package poppler-utils); "
            "it is needed to read the corner limits from the process specification"
        )
    result = subprocess.run(
        ["pdftotext", "-layout", path, "-"],
        check=True,
        capture_output=True,
        text=True,
    )
    return result.stdout


_NUMBER = r"(-?\d+(?:\.\d+)?)"


def _parse_rows(text, names):
    rows = {}
    page = 1
    for number, line in enumerate(text.split("\n"), start=1):
        page += line.count("\f")
        for name in names:
            if name in rows:
                continue
            pattern = rf"(?<![\w/]){re.escape(name)}\s+\S+\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\b"
            match = re.search(pattern, line)
            if match:
                low, target, high = (float(group) for group in match.groups())
                rows[name] = SpecRow(name, low, target, high, number, page)
    return rows


def read_spec_rows(pdk_root=None):
    """Min, target and max of the sheet resistance and area capacitance rows."""
    path = str(_kit_file(SPEC_FILE, pdk_root))
    names = tuple(SHEET_RESISTANCE_ROWS.values()) + tuple(GAP_CAPACITANCE_ROWS.values())
    rows = _parse_rows(_spec_text(path), names)
    missing = [name for name in names if name not in rows]
    if missing:
        raise SpecParseError(f"rows not found in {SPEC_FILE}: {', '.join(missing)}")
    for row in rows.values():
        if not row.minimum <= row.target <= row.maximum or row.minimum <= 0:
            raise SpecParseError(f"implausible limits for {row.name} in {SPEC_FILE}")
    return rows


def _nominal_positions(layers):
    # ITF convention: a conductor sits on the dielectrics below it and is
    # embedded in the dielectric listed above it, so it adds no height
    height = 0.0
    below = []
    positions = {}
    for layer in reversed(layers):
        if layer.kind == "dielectric":
            height += layer.thickness
            below.append(layer.source)
        else:
            positions[layer.name] = (height, tuple(below))
    return positions


def metal_stack(corner=NOMINAL, pdk_root=None):
    """Bottom height and thickness (um) and sheet resistance (ohm/sq) of each
    metal for corner -1 (thin), 0 (nominal) or +1 (thick)."""
    if corner not in CORNER_NAMES:
        raise ValueError(f"corner must be -1, 0 or +1, not {corner!r}")

    layers = read_itf(pdk_root)
    conductors = {layer.name: layer for layer in layers if layer.kind == "conductor"}
    missing = [name for name in METALS + ("Activ",) if name not in conductors]
    if missing:
        raise kit.KitError(f"conductors missing from {ITF_FILE}: {', '.join(missing)}")
    positions = _nominal_positions(layers)

    rows = read_spec_rows(pdk_root) if corner != NOMINAL else {}

    def pick(row):
        # thick metal means low sheet resistance, thick oxide means low capacitance
        return row.minimum if corner == THICK else row.maximum

    stack = {}
    lower = conductors["Activ"]
    lower_top_nominal = positions["Activ"][0] + lower.thickness
    lower_top = lower_top_nominal
    lower_sources = positions["Activ"][1] + (lower.source,)
    for name in METALS:
        layer = conductors[name]
        bottom_nominal, bottom_sources = positions[name]
        gap = bottom_nominal - lower_top_nominal
        if gap <= 0:
            raise kit.KitError(f"{name} does not clear {lower.name} in {ITF_FILE}")

        if corner == NOMINAL:
            thickness = Value(layer.thickness, (layer.source,))
            resistance = Value(layer.sheet_resistance, (layer.source,))
            bottom = Value(bottom_nominal, bottom_sources)
        else:
            rs_row = rows[SHEET_RESISTANCE_ROWS[name]]
            cap_row = rows[GAP_CAPACITANCE_ROWS[(lower.name, name)]]
            thickness = Value(
                layer.thickness * rs_row.target / pick(rs_row),
                (layer.source, rs_row.source),
            )
            resistance = Value(pick(rs_row) / 1000.0, (rs_row.source,))
            bottom = Value(
                lower_top + gap * cap_row.target / pick(cap_row),
                tuple(dict.fromkeys(lower_sources + bottom_sources + (cap_row.source,))),
            )

        stack[name] = Metal(name, bottom, thickness, resistance)
        lower = layer
        lower_top_nominal = bottom_nominal + layer.thickness
        lower_top = bottom.value + thickness.value
        lower_sources = bottom.sources + thickness.sources
    return stack


def vertical_offset(upper, lower, corner=NOMINAL, pdk_root=None):
    """Distance between the centre planes of two metals (um)."""
    stack = metal_stack(corner, pdk_root)
    return stack[upper].middle - stack[lower].middle
