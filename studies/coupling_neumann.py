import math
import sys
from pathlib import Path

from scipy.special import ellipe, ellipk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from novwind.blocks import fst
from novwind.model import neumann, stack

MU0_NH_PER_UM = 4e-4 * math.pi
TAN_HALF_SIDE = math.tan(math.radians(22.5))
LOWER_METALS = ("Metal3", "Metal4", "Metal5")
TURNS = (3, 4, 5, 6)
WIDTH = 5.0
SPACE = 3.0
OUTER_SIZE = 160.0
REVIEW_POINT = dict(lower="Metal3", turns=4, width=5.0, space=3.0, d_avg=130.0)


def vertex(apothem, angle_degrees):
    radius = apothem / math.cos(math.radians(22.5))
    angle = math.radians(angle_degrees)
    return (radius * math.cos(angle), radius * math.sin(angle))


def coil_path(apothems, pitch, heights, thicknesses, width):
    """Coil 1 as (start, end, width, thickness) segments, counter-clockwise
    from the outer port on the north side."""
    def segment(a, b, level):
        z = heights[level]
        return neumann.Segment((a[0], a[1], z), (b[0], b[1], z), width, thicknesses[level])

    outer = apothems[0]
    port = outer + pitch
    segments = [segment((-pitch / 2, port), (-pitch / 2, outer), "top")]

    for index, apothem in enumerate(apothems):
        upper_west = [(-pitch / 2, apothem), vertex(apothem, 112.5), vertex(apothem, 157.5), (-apothem, 0.0)]
        lower_half = [(-apothem, 0.0)] + [vertex(apothem, a) for a in (202.5, 247.5, 292.5, 337.5)] + [(apothem, 0.0)]
        upper_east = [(apothem, 0.0), vertex(apothem, 22.5), vertex(apothem, 67.5), (pitch / 2, apothem)]
        for points, level in ((upper_west, "top"), (lower_half, "lower"), (upper_east, "top")):
            segments += [segment(a, b, level) for a, b in zip(points[:-1], points[1:])]

        # step inward on the north side
        if index + 1 < len(apothems):
            segments.append(segment((pitch / 2, apothem), (-pitch / 2, apothems[index + 1]), "top"))

    # inner end leaves under the turns
    segments.append(segment((pitch / 2, apothems[-1]), (pitch / 2, port), "lead"))
    return segments


def rotate_half_turn(segments):
    return [
        neumann.Segment((-a[0], -a[1], a[2]), (-b[0], -b[1], b[2]), width, thickness)
        for a, b, width, thickness in segments
    ]


def maxwell_mutual(radius1, radius2, distance):
    m = 4 * radius1 * radius2 / ((radius1 + radius2) ** 2 + distance**2)
    k = math.sqrt(m)
    return MU0_NH_PER_UM * math.sqrt(radius1 * radius2) * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))


def coaxial_loop_sum(radii, width, thickness, offset):
    gmd = 0.2235 * (width + thickness)
    self_terms = sum(MU0_NH_PER_UM * r * (math.log(8 * r / gmd) - 2) for r in radii)
    same_plane = sum(maxwell_mutual(a, b, 0.0) for a in radii for b in radii if a != b)
    across = sum(maxwell_mutual(a, b, offset) for a in radii for b in radii)
    inductance = self_terms + same_plane
    return inductance, across, across / inductance


def evaluate(lower, turns, width, space, outer_apothem, corner):
    metals = stack.metal_stack(corner)
    pitch = width + space
    apothems = [outer_apothem - i * pitch for i in range(turns)]
    heights = {
        "top": metals["TopMetal2"].middle,
        "lower": metals[lower].middle,
        "lead": metals["TopMetal1"].middle,
    }
    thicknesses = {
        "top": metals["TopMetal2"].thickness.value,
        "lower": metals[lower].thickness.value,
        "lead": metals["TopMetal1"].thickness.value,
    }
    coil1 = coil_path(apothems, pitch, heights, thicknesses, width)
    coil2 = rotate_half_turn(coil1)
    result = neumann.coupling(coil1, coil2)

    offset = heights["top"] - heights["lower"]
    d_avg = apothems[0] + apothems[-1]
    mean_thickness = 0.5 * (thicknesses["top"] + thicknesses["lower"])
    hand = coaxial_loop_sum(apothems, width, mean_thickness, offset)
    return dict(
        lower=lower, turns=turns, width=width, space=space, d_avg=d_avg,
        d_outer=2 * apothems[0] + width, offset=offset, corner=stack.CORNER_NAMES[corner],
        l1=result.l1, l2=result.l2, m=result.m, k=result.k,
        k_formula=0.9 - offset / d_avg, l_hand=hand[0], m_hand=hand[1], k_hand=hand[2],
    )


HEADER = (
    f"{'L':7} {'N':>2} {'W':>5} {'S':>5} {'d_avg':>6} {'d_out':>6} {'d_s':>6} {'corner':6} "
    f"{'L1':>6} {'L2':>6} {'M':>6} {'k_neu':>6} {'k_form':>6} | {'L_loop':>6} {'M_loop':>6} {'k_loop':>6}"
)


def row(r):
    return (
        f"{r['lower']:7} {r['turns']:>2} {r['width']:>5.2f} {r['space']:>5.2f} {r['d_avg']:>6.1f} "
        f"{r['d_outer']:>6.1f} {r['offset']:>6.2f} {r['corner']:6} {r['l1']:>6.3f} {r['l2']:>6.3f} "
        f"{r['m']:>6.3f} {r['k']:>6.3f} {r['k_formula']:>6.3f} | {r['l_hand']:>6.3f} "
        f"{r['m_hand']:>6.3f} {r['k_hand']:>6.3f}"
    )


def print_sources(corners):
    print("\nstack values used (middle height and thickness in um)")
    for corner in corners:
        metals = stack.metal_stack(corner)
        for name in LOWER_METALS + ("TopMetal1", "TopMetal2"):
            metal = metals[name]
            print(
                f"  {stack.CORNER_NAMES[corner]:5} {name:9} mid {metal.middle:7.3f} "
                f"t {metal.thickness.value:5.3f}  t from {'; '.join(metal.thickness.sources)}"
            )


def main():
    corners = (stack.NOMINAL, stack.THICK, stack.THIN)
    print("generated by studies/coupling_neumann.py from the kit's ITF and process specification")
    print("L1, L2, M in nH, lengths in um, k_form = 0.9 - d_s/d_avg, loop columns from coaxial circles")
    print("rows: the review point, the tracks of designs/fst.toml, then the scan at 160 um")
    print(HEADER)

    review = REVIEW_POINT
    outer_apothem = (review["d_avg"] + (review["turns"] - 1) * (review["width"] + review["space"])) / 2
    for corner in corners:
        print(row(evaluate(review["lower"], review["turns"], review["width"], review["space"], outer_apothem, corner)))
    print()

    design = fst.FstParameters.from_toml(Path(__file__).resolve().parents[1] / "designs" / "fst.toml")
    outer_track = fst.frame(design).tracks[0]
    outer_apothem = outer_track.centre / 1000
    for corner in corners:
        print(row(evaluate(design.lower_metal, design.turns, design.width_um, design.space_um, outer_apothem, corner)))
    print()

    outer_apothem = (OUTER_SIZE - WIDTH) / 2
    for lower in LOWER_METALS:
        for turns in TURNS:
            for corner in corners:
                print(row(evaluate(lower, turns, WIDTH, SPACE, outer_apothem, corner)))

    print_sources(corners)


if __name__ == "__main__":
    main()
