import functools
import re
from dataclasses import dataclass

from novwind import kit, process_spec
from novwind.process_spec import NUMBER as _NUMBER
from novwind.process_spec import SPEC_TITLE, SpecParseError, spec_text

ITF_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"
ITF_TITLE = "SG13G2 typical interconnect technology file"
SUBSTRATE_FIGURE = "Fig. 1.1.2"

EPSILON0 = 8.8541878128  # aF/um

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
VIA_RESISTANCE_ROWS = {
    "Via1": "RVIA1",
    "Via2": "RVIA2",
    "Via3": "RVIA3",
    "Via4": "RVIA4",
    "TopVia1": "RTV1",
    "TopVia2": "RTV2",
}
# contacts from Metal1 to the silicided diffusion, by implant
CONTACT_RESISTANCE_ROWS = {
    "nSD": "RCM1NSD",
    "pSD": "RCM1PSD",
}
SUBSTRATE_ROW = "RSBLK"
STACK_ROWS = tuple(SHEET_RESISTANCE_ROWS.values()) + tuple(GAP_CAPACITANCE_ROWS.values())
SPEC_ROWS = STACK_ROWS + tuple(VIA_RESISTANCE_ROWS.values()) + tuple(CONTACT_RESISTANCE_ROWS.values()) + (SUBSTRATE_ROW,)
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
    permittivity: float | None
    layer_type: str | None

    @property
    def source(self):
        return f"{ITF_TITLE}, {self.kind.upper()} {self.name}"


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


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom: Value
    thickness: Value
    permittivity: Value

    @property
    def top(self):
        return self.bottom.value + self.thickness.value


@dataclass(frozen=True)
class Substrate:
    resistivity: Value  # ohm*cm
    thickness: Value  # um
    permittivity: Value


def _unique(sources):
    return tuple(dict.fromkeys(sources))


def _check_corner(corner):
    if corner not in CORNER_NAMES:
        raise ValueError(f"corner must be -1, 0 or +1, not {corner!r}")


# itf

_ITF_LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}")
_ITF_FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")


def _itf_number(fields, key, kind, name, required=True):
    if key not in fields:
        if required:
            raise kit.KitError(f"{kind} {name} has no {key} in the {ITF_TITLE}")
        return None
    try:
        return float(fields[key])
    except ValueError:
        raise kit.KitError(f"{kind} {name} has {key}={fields[key]} in the {ITF_TITLE}, not a number") from None


@functools.lru_cache(maxsize=None)
def _read_itf(path):
    layers = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for text in handle:
            match = _ITF_LINE.match(text)
            if not match:
                continue
            kind, name, body = match.groups()
            fields = dict(_ITF_FIELD.findall(body))
            layers.append(
                ItfLayer(
                    kind=kind.lower(),
                    name=name,
                    thickness=_itf_number(fields, "THICKNESS", kind, name),
                    sheet_resistance=_itf_number(fields, "RPSQ", kind, name, required=False),
                    permittivity=_itf_number(fields, "ER", kind, name, required=kind == "DIELECTRIC"),
                    layer_type=fields.get("LAYER_TYPE"),
                )
            )
    if not layers:
        raise kit.KitError(f"no layers parsed from the {ITF_TITLE}")
    return tuple(layers)


def read_itf(pdk_root=None):
    """Layers of the typical ITF, top down, as listed in the kit."""
    return _read_itf(str(process_spec.kit_file(ITF_FILE, ITF_TITLE, pdk_root)))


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


def _nominal_dielectrics(layers):
    height = 0.0
    result = []
    for layer in reversed(layers):
        if layer.kind == "dielectric":
            result.append((layer, height))
            height += layer.thickness
    return result


def _itf_stack(pdk_root):
    layers = read_itf(pdk_root)
    conductors = {layer.name: layer for layer in layers if layer.kind == "conductor"}
    missing = [name for name in METALS + ("Activ",) if name not in conductors]
    if missing:
        raise kit.KitError(f"conductors missing from the {ITF_TITLE}: {', '.join(missing)}")
    return layers, conductors, _nominal_positions(layers)


def read_spec_rows(pdk_root=None, names=SPEC_ROWS):
    """Min, target and max of the named rows of the process specification."""
    return process_spec.read_spec_rows(pdk_root, names)


def _pick(row, corner):
    # the thin corner takes the high resistance and capacitance limits
    return {THIN: row.maximum, NOMINAL: row.target, THICK: row.minimum}[corner]


# corners

def metal_stack(corner=NOMINAL, pdk_root=None):
    """Bottom height and thickness (um) and sheet resistance (ohm/sq) of each
    metal for corner -1 (thin), 0 (nominal) or +1 (thick)."""
    _check_corner(corner)
    layers, conductors, positions = _itf_stack(pdk_root)
    rows = read_spec_rows(pdk_root, STACK_ROWS) if corner != NOMINAL else {}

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
            raise kit.KitError(f"{name} does not clear {lower.name} in the {ITF_TITLE}")

        if corner == NOMINAL:
            thickness = Value(layer.thickness, (layer.source,))
            resistance = Value(layer.sheet_resistance, (layer.source,))
            bottom = Value(bottom_nominal, bottom_sources)
        else:
            # thick metal means low sheet resistance, thick oxide means low capacitance
            rs_row = rows[SHEET_RESISTANCE_ROWS[name]]
            cap_row = rows[GAP_CAPACITANCE_ROWS[(lower.name, name)]]
            thickness = Value(
                layer.thickness * rs_row.target / _pick(rs_row, corner),
                (layer.source, rs_row.source),
            )
            resistance = Value(_pick(rs_row, corner) / 1000.0, (rs_row.source,))
            bottom = Value(
                lower_top + gap * cap_row.target / _pick(cap_row, corner),
                _unique(lower_sources + bottom_sources + (cap_row.source,)),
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


def _corner_segments(corner, stack, conductors, positions, pdk_root):
    # (nominal bottom, nominal top, corner bottom, corner top, scaling rows) of every metal and gap above Activ
    rows = read_spec_rows(pdk_root, STACK_ROWS) if corner != NOMINAL else {}

    def cite(name):
        return (rows[name].source,) if rows else ()

    segments = []
    lower = "Activ"
    lower_top = positions[lower][0] + conductors[lower].thickness
    lower_top_corner = lower_top
    for name in METALS:
        metal = stack[name]
        bottom = positions[name][0]
        top = bottom + conductors[name].thickness
        segments.append((lower_top, bottom, lower_top_corner, metal.bottom.value, cite(GAP_CAPACITANCE_ROWS[(lower, name)])))
        segments.append((bottom, top, metal.bottom.value, metal.top, cite(SHEET_RESISTANCE_ROWS[name])))
        lower, lower_top, lower_top_corner = name, top, metal.top
    return segments


def _corner_height(segments, height):
    if height <= segments[0][0]:
        return height
    for low, high, low_corner, high_corner, _ in segments:
        if height <= high:
            return low_corner + (height - low) / (high - low) * (high_corner - low_corner)
    return segments[-1][3] + height - segments[-1][1]


def _scaling_sources(segments, low, high):
    return tuple(source for start, end, *_, sources in segments if min(end, high) > max(start, low) for source in sources)


def dielectrics(corner, pdk_root=None):
    """Dielectric layers of the ITF, bottom up, with bottom height and
    thickness (um) and relative permittivity at the corner."""
    stack = metal_stack(corner, pdk_root)
    layers, conductors, positions = _itf_stack(pdk_root)

    # each slice is stretched exactly as the metal or gap it lies in, so metals and dielectrics stay aligned
    segments = _corner_segments(corner, stack, conductors, positions, pdk_root)
    result = []
    below = ()
    for layer, bottom_nominal in _nominal_dielectrics(layers):
        top_nominal = bottom_nominal + layer.thickness
        bottom = _corner_height(segments, bottom_nominal)
        top = _corner_height(segments, top_nominal)
        result.append(
            Dielectric(
                layer.name,
                Value(bottom, _unique(below + _scaling_sources(segments, 0.0, bottom_nominal))),
                Value(top - bottom, _unique((layer.source,) + _scaling_sources(segments, bottom_nominal, top_nominal))),
                Value(layer.permittivity, (layer.source,)),
            )
        )
        below += (layer.source,)
    return tuple(result)


def area_capacitance(z_low, z_high, corner, pdk_root=None):
    """Parallel-plate capacitance (aF/um^2) of the dielectric between two
    heights (um) at the corner."""
    layers = dielectrics(corner, pdk_root)
    if not 0 <= z_low < z_high <= layers[-1].top:
        raise ValueError(
            f"heights {z_low:g} to {z_high:g} um are not an interval within the dielectric stack "
            f"(0 to {layers[-1].top:g} um)"
        )

    vacuum_thickness = 0.0
    sources = ()
    for layer in layers:
        overlap = min(z_high, layer.top) - max(z_low, layer.bottom.value)
        if overlap > 0:
            vacuum_thickness += overlap / layer.permittivity.value
            sources += layer.thickness.sources + layer.permittivity.sources
    return Value(EPSILON0 / vacuum_thickness, _unique(sources))


def via_resistance(corner, pdk_root=None):
    """Resistance of one via (ohm) per via layer at the corner."""
    _check_corner(corner)
    rows = read_spec_rows(pdk_root, tuple(VIA_RESISTANCE_ROWS.values()))
    return {via: Value(_pick(rows[name], corner), (rows[name].source,)) for via, name in VIA_RESISTANCE_ROWS.items()}


def contact_resistance(corner, pdk_root=None):
    """Resistance of one contact (ohm) to nSD and to pSD diffusion at the corner."""
    _check_corner(corner)
    rows = read_spec_rows(pdk_root, tuple(CONTACT_RESISTANCE_ROWS.values()))
    return {implant: Value(_pick(rows[name], corner), (rows[name].source,))
            for implant, name in CONTACT_RESISTANCE_ROWS.items()}


# substrate

_SI_BULK = re.compile(rf"Si bulk\s+e\s*=\s*{_NUMBER}")
_MICROMETRES = re.compile(rf"^\s*{_NUMBER}\s*[µμu]m\b")


def _figure_lines(text, figure):
    # a caption sits below its figure, so the figure is the text since the previous caption
    for page in text.split("\f"):
        lines = page.split("\n")
        for index, line in enumerate(lines):
            if line.strip().startswith(f"{figure}:"):
                start = max((number + 1 for number in range(index) if lines[number].strip().startswith("Fig.")), default=0)
                return lines[start:index]
    raise SpecParseError(f"{figure} not found in the {SPEC_TITLE}")


def _silicon_bulk(text):
    lines = _figure_lines(text, SUBSTRATE_FIGURE)
    for index, line in enumerate(lines):
        match = _SI_BULK.search(line)
        if not match:
            continue
        for following in lines[index + 1:]:
            if following.strip():
                thickness = _MICROMETRES.match(following)
                if thickness:
                    return float(match.group(1)), float(thickness.group(1))
                break
        raise SpecParseError(f"no thickness under the Si bulk permittivity in {SUBSTRATE_FIGURE} of the {SPEC_TITLE}")
    raise SpecParseError(f"no Si bulk permittivity in {SUBSTRATE_FIGURE} of the {SPEC_TITLE}")


def substrate(pdk_root=None):
    """Bulk resistivity (ohm*cm), thickness (um) and permittivity of the
    silicon substrate, the same at every stack corner."""
    row = read_spec_rows(pdk_root, (SUBSTRATE_ROW,))[SUBSTRATE_ROW]
    permittivity, thickness = _silicon_bulk(spec_text(pdk_root))
    if permittivity <= 1 or thickness <= 0:
        raise SpecParseError(f"implausible Si bulk in {SUBSTRATE_FIGURE} of the {SPEC_TITLE}")
    figure = (f"{SPEC_TITLE}, {SUBSTRATE_FIGURE}",)
    return Substrate(
        resistivity=Value(row.target, (row.source,)),
        thickness=Value(thickness, figure),
        permittivity=Value(permittivity, figure),
    )
