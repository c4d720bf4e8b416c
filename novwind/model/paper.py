import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from novwind import kit
from novwind.geometry import octagon
from novwind.model import fst, neumann

FIXTURE = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "paper_013um_stack.toml"


@dataclass
class Rerun:
    source: str
    l_dc: float
    l_neumann: float
    m: float
    k: float
    k_closed_form: float
    r_dc: float
    reported: dict


def _centreline(track):
    apothem = track.centre / 1000
    diagonal = (track.inner_diagonal + track.outer_diagonal) / 2000
    return [octagon.vertex(index, apothem, diagonal) for index in range(8)], apothem


def coil_path(tracks, pitch, heights, thicknesses, width):
    """Coil 1 counter-clockwise from its outer end on the north side: the upper half of every
    turn on the top metal, the lower half on the lower metal, one step per turn on the north side
    and the inner end led out under the turns on the lower metal."""
    def segment(a, b, level):
        z = heights[level]
        return neumann.Segment((a[0], a[1], z), (b[0], b[1], z), width, thicknesses[level])

    outer = tracks[0].centre / 1000
    port = outer + pitch
    segments = [segment((-pitch / 2, port), (-pitch / 2, outer), "top")]
    for index, track in enumerate(tracks):
        corners, apothem = _centreline(track)
        west = [(-pitch / 2, apothem), corners[2], corners[3], (-apothem, 0.0)]
        south = [(-apothem, 0.0), corners[4], corners[5], corners[6], corners[7], (apothem, 0.0)]
        east = [(apothem, 0.0), corners[0], corners[1], (pitch / 2, apothem)]
        for points, level in ((west, "top"), (south, "lower"), (east, "top")):
            segments += [segment(a, b, level) for a, b in zip(points[:-1], points[1:])]
        if index + 1 < len(tracks):
            segments.append(segment((pitch / 2, apothem), (-pitch / 2, tracks[index + 1].centre / 1000), "top"))
    segments.append(segment((pitch / 2, tracks[-1].centre / 1000), (pitch / 2, port), "lower"))
    return segments


def _read(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise fst.ModelError(f"the published coil's table cannot be read: {error}") from None
    needed = {"source": ("title", "tables"), "coil": ("turns", "inner_diameter_um", "width_um", "outer_diameter_um"),
              "technology": ("top_metal_thickness_um", "metal_thickness_um", "metal_resistivity_mohm_um",
                             "via_resistance_mohm_per_um", "plate_separation_um", "top_metal_height_um",
                             "lower_metal_height_um"),
              "reported": ("l_range_nh", "l_dc_computed_nh", "l_dc_measured_nh", "r_dc_computed_ohm",
                           "r_dc_measured_ohm", "k")}
    missing = [f"{group}.{key}" for group, keys in needed.items() for key in keys if key not in data.get(group, {})]
    if missing:
        raise fst.ModelError(f"the published coil's table lacks {', '.join(missing)}")
    return data


def rerun(path=FIXTURE):
    data = _read(path)
    technology, coil = data["technology"], data["coil"]
    turns = coil["turns"]
    width = coil["width_um"]
    space = (coil["outer_diameter_um"] - coil["inner_diameter_um"] - 2 * turns * width) / (2 * (turns - 1))
    tracks = octagon.tracks(kit.to_nm(coil["inner_diameter_um"] / 2), turns, kit.to_nm(width), kit.to_nm(space))

    # centre planes one face-to-face separation and half of each thickness apart
    lower_thickness = technology["metal_thickness_um"]
    top_thickness = technology["top_metal_thickness_um"]
    lower_middle = technology["lower_metal_height_um"] + lower_thickness / 2
    offset = technology["plate_separation_um"] + (lower_thickness + top_thickness) / 2
    heights = {"top": lower_middle + offset, "lower": lower_middle}
    thicknesses = {"top": top_thickness, "lower": lower_thickness}
    first = coil_path(tracks, width + space, heights, thicknesses, width)
    second = [neumann.Segment((-a[0], -a[1], a[2]), (-b[0], -b[1], b[2]), w, t) for a, b, w, t in first]
    result = neumann.coupling(first, second)

    # the paper's equation (2) on the same centreline, half the length on each metal
    length = sum(math.dist(segment.start, segment.end) for segment in first)
    resistivity = technology["metal_resistivity_mohm_um"] / 1000
    via = technology["via_resistance_mohm_per_um"] / 1000 * (technology["top_metal_height_um"]
                                                              - technology["lower_metal_height_um"])
    r_dc = (resistivity * length / (2 * width * top_thickness) + resistivity * length / (2 * width * lower_thickness)
            + via)

    average = (coil["outer_diameter_um"] + coil["inner_diameter_um"]) / 2
    return Rerun(f"{data['source']['title']}, {data['source']['tables']}",
                 fst.wheeler(turns, coil["outer_diameter_um"], coil["inner_diameter_um"]),
                 result.l1, result.m, result.k, fst.closed_form_k(offset, average), r_dc, data["reported"])
