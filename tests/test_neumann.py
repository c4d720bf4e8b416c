import math

import numpy as np
import pytest
from scipy.special import ellipe, ellipk

from novwind.model import neumann

MU0 = 4e-7 * math.pi
NH_PER_UM = 1e3  # H/m times um gives nH


def maxwell_mutual(radius1, radius2, distance):
    # scipy takes the parameter m = k^2
    m = 4 * radius1 * radius2 / ((radius1 + radius2) ** 2 + distance**2)
    k = math.sqrt(m)
    return (
        MU0 * NH_PER_UM * math.sqrt(radius1 * radius2)
        * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))
    )


def polygon_loop(radius, height, sides=128, width=0.2, thickness=0.2):
    angles = np.linspace(0.0, 2 * math.pi, sides + 1)
    points = [(radius * math.cos(a), radius * math.sin(a), height) for a in angles]
    return [(points[i], points[i + 1], width, thickness) for i in range(sides)]


def square_loop(side, width, thickness, pieces=1, height=0.0):
    corners = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    segments = []
    for (x0, y0), (x1, y1) in zip(corners[:-1], corners[1:]):
        for step in range(pieces):
            a = step / pieces
            b = (step + 1) / pieces
            start = (x0 + a * (x1 - x0), y0 + a * (y1 - y0), height)
            end = (x0 + b * (x1 - x0), y0 + b * (y1 - y0), height)
            segments.append((start, end, width, thickness))
    return segments


def reverse(segments):
    return [(end, start, width, thickness) for start, end, width, thickness in reversed(segments)]


# straight bar

def test_bar_self_inductance_matches_closed_form():
    # 100 um x 5 um x 3 um: 2e-4 * 100 * (ln 25 + 0.5 + 0.2235 * 0.08) nH
    bar = [((0, 0, 0), (100, 0, 0), 5.0, 3.0)]
    assert neumann.loop_inductance(bar) == pytest.approx(0.074735, rel=1e-4)


def test_bar_split_into_collinear_pieces_keeps_its_inductance():
    whole = neumann.loop_inductance([((0, 0, 0), (300, 0, 0), 2.0, 2.0)])
    pieces = [((100 * i, 0, 0), (100 * (i + 1), 0, 0), 2.0, 2.0) for i in range(3)]
    assert neumann.loop_inductance(pieces) == pytest.approx(whole, rel=0.01)


# coaxial loops

@pytest.mark.parametrize(
    "radius1, radius2, distance",
    [(60.0, 60.0, 9.455), (53.0, 77.0, 0.0), (60.0, 62.0, 2.0), (50.0, 80.0, 20.0)],
)
def test_coaxial_polygons_match_maxwell(radius1, radius2, distance):
    loop1 = polygon_loop(radius1, 0.0)
    loop2 = polygon_loop(radius2, distance)
    mutual = neumann.mutual_matrix(loop1, loop2).sum()
    assert mutual == pytest.approx(maxwell_mutual(radius1, radius2, distance), rel=0.01)


# square loop

def test_square_loop_matches_grover():
    # Grover: L = (2 mu0 a / pi) (ln(a / g) - 0.774), g the geometric mean
    # distance of the section, 0.2235 (w + t) for a rectangle
    side, width, thickness = 200.0, 2.0, 1.0
    gmd = 0.2235 * (width + thickness)
    expected = 2 * MU0 * NH_PER_UM * side / math.pi * (math.log(side / gmd) - 0.774)
    loop = square_loop(side, width, thickness)
    assert neumann.loop_inductance(loop) == pytest.approx(expected, rel=0.03)


def test_square_loop_subdivision_is_consistent():
    coarse = neumann.loop_inductance(square_loop(200.0, 2.0, 1.0))
    fine = neumann.loop_inductance(square_loop(200.0, 2.0, 1.0, pieces=4))
    assert fine == pytest.approx(coarse, rel=0.005)


# touching filaments

@pytest.mark.parametrize("angle_degrees", [45.0, 90.0, 135.0])
def test_filaments_sharing_an_end_match_grover(angle_degrees):
    # both filaments point away from the shared end
    length1, length2 = 10.0, 7.0
    angle = math.radians(angle_degrees)
    third = math.sqrt(length1**2 + length2**2 - 2 * length1 * length2 * math.cos(angle))
    expected = 1e-4 * 2 * math.cos(angle) * (
        length1 * math.atanh(length2 / (length1 + third))
        + length2 * math.atanh(length1 / (length2 + third))
    )
    first = [((0, 0, 0), (length1, 0, 0), 1.0, 1.0)]
    second = [((0, 0, 0), (length2 * math.cos(angle), length2 * math.sin(angle), 0), 1.0, 1.0)]
    mutual = neumann.mutual_matrix(first, second)[0, 0]
    assert np.isfinite(mutual)
    assert mutual == pytest.approx(expected, rel=1e-5, abs=1e-12)


def test_t_junction_is_finite():
    first = [((0, 0, 0), (10, 0, 0), 1.0, 1.0)]
    second = [((4, 0, 0), (7, 6, 0), 1.0, 1.0)]
    mutual = neumann.mutual_matrix(first, second)[0, 0]
    assert np.isfinite(mutual) and mutual > 0


# direction and sign

def test_reversing_a_coil_flips_the_mutual():
    coil1 = square_loop(100.0, 5.0, 3.0)
    coil2 = square_loop(100.0, 5.0, 0.5, height=-9.0)
    forward = neumann.coupling(coil1, coil2)
    backward = neumann.coupling(coil1, reverse(coil2))
    assert forward.m > 0
    assert backward.m == pytest.approx(-forward.m, rel=1e-9)
    assert backward.k == pytest.approx(-forward.k, rel=1e-9)
    assert backward.l2 == pytest.approx(forward.l2, rel=1e-9)
    assert 0.3 < forward.k < 0.8


# garbled input

@pytest.mark.parametrize(
    "segment",
    [
        ((1, 2, 3), (1, 2, 3), 1.0, 1.0),
        ((0, 0, 0), (float("nan"), 0, 0), 1.0, 1.0),
        ((0, 0, 0), (10, 0, 0), -1.0, 1.0),
        ((0, 0, 0), (10, 0, 0), 1.0, 0.0),
        ((0, 0, 0), (10, 0, 0), float("inf"), 1.0),
        ((0, 0), (10, 0), 1.0, 1.0),
    ],
)
def test_garbled_segment_is_rejected(segment):
    good = ((0, 50, 0), (10, 50, 0), 1.0, 1.0)
    other = ((0, -50, 0), (10, -50, 0), 1.0, 1.0)
    with pytest.raises(ValueError):
        neumann.coupling([good, segment], [other])


def test_overlapping_collinear_segments_are_rejected():
    with pytest.raises(ValueError):
        neumann.mutual_matrix(
            [((0, 0, 0), (10, 0, 0), 1.0, 1.0)], [((5, 0, 0), (15, 0, 0), 1.0, 1.0)]
        )
