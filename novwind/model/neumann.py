from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

# mu0 / (4 pi) in nH/um
MU_4PI = 1e-4

PARALLEL_TOLERANCE = 1e-9
GRADING_RATIO = 0.15
GRADING_LEVELS = 10
GAUSS_ORDER = 8
PAIR_CHUNK = 4096


class Segment(NamedTuple):
    start: tuple
    end: tuple
    width: float
    thickness: float


@dataclass(frozen=True)
class Coupling:
    l1: float
    l2: float
    m: float
    k: float


class SegmentArray(NamedTuple):
    start: np.ndarray
    end: np.ndarray
    width: np.ndarray
    thickness: np.ndarray

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)

    def __len__(self):
        return len(self.width)


def as_segments(segments):
    """Validate a list of (start, end, width, thickness) in um."""
    if isinstance(segments, SegmentArray):
        return segments
    rows = list(segments)
    if not rows:
        raise ValueError("empty segment list")
    try:
        start = np.array([row[0] for row in rows], dtype=float)
        end = np.array([row[1] for row in rows], dtype=float)
        width = np.array([row[2] for row in rows], dtype=float)
        thickness = np.array([row[3] for row in rows], dtype=float)
    except (TypeError, IndexError, ValueError) as error:
        raise ValueError(f"malformed segment: {error}") from None
    if start.shape != (len(rows), 3) or end.shape != (len(rows), 3):
        raise ValueError("segment end points must be xyz triples")
    for name, values in (("start", start), ("end", end), ("width", width), ("thickness", thickness)):
        bad = ~np.isfinite(values).reshape(len(rows), -1).all(axis=1)
        if bad.any():
            raise ValueError(f"segment {int(np.argmax(bad))} has a non-finite {name}")
    for name, values in (("width", width), ("thickness", thickness)):
        if (values <= 0).any():
            raise ValueError(f"segment {int(np.argmax(values <= 0))} has {name} <= 0")
    length = np.linalg.norm(end - start, axis=1)
    scale = max(1.0, float(np.abs(np.concatenate([start, end])).max()))
    short = length <= 1e-9 * scale
    if short.any():
        raise ValueError(f"segment {int(np.argmax(short))} has zero length")
    return SegmentArray(start, end, width, thickness)


def self_inductance(length, width, thickness):
    """Partial self inductance of a straight rectangular bar (nH)."""
    length = np.asarray(length, dtype=float)
    half_perimeter = np.asarray(width, dtype=float) + np.asarray(thickness, dtype=float)
    return 2 * MU_4PI * length * (
        np.log(2 * length / half_perimeter) + 0.5 + 0.2235 * half_perimeter / length
    )


def _graded_rule():
    # geometric refinement towards the point of closest approach, where the
    # integrand has a log singularity for touching segments
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_ORDER)
    nodes = 0.5 * (nodes + 1)
    weights = 0.5 * weights
    edges = GRADING_RATIO ** np.arange(GRADING_LEVELS + 1)
    edges = np.append(edges, 0.0)
    positions = []
    scales = []
    for outer, inner in zip(edges[:-1], edges[1:]):
        positions.append(inner + (outer - inner) * nodes)
        scales.append((outer - inner) * weights)
    return np.concatenate(positions), np.concatenate(scales)


_RULE = _graded_rule()


def _line_potential(points, start, direction, length):
    """Integral of 1/r along a straight segment, seen from each point."""
    offset = points - start[:, None, :]
    along = np.einsum("pnk,pk->pn", offset, direction)
    across = np.linalg.norm(offset - along[..., None] * direction[:, None, :], axis=-1)
    length = np.broadcast_to(length[:, None], along.shape)
    near = np.hypot(along, across)
    far = np.hypot(length - along, across)

    # pick the form without cancellation for each side of the segment
    before = along < 0
    beyond = along > length
    inside = ~(before | beyond)
    result = np.empty_like(along)
    a, l, n, f = along[before], length[before], near[before], far[before]
    result[before] = np.log((f + l - a) / (n - a))
    a, l, n, f = along[beyond], length[beyond], near[beyond], far[beyond]
    result[beyond] = np.log((n + a) / (f + a - l))
    # a node landing exactly on the other filament is a point of measure
    # zero in a log-singular integral, so it is given no weight
    a, l, r = along[inside], length[inside], across[inside]
    on_line = r == 0
    r = np.where(on_line, 1.0, r)
    result[inside] = np.where(on_line, 0.0, np.arcsinh((l - a) / r) + np.arcsinh(a / r))
    return result


def _closest_parameter(start1, delta1, start2, delta2):
    """Parameter in [0, 1] on the first of two skew segments nearest the second."""
    a = np.einsum("pk,pk->p", delta1, delta1)
    e = np.einsum("pk,pk->p", delta2, delta2)
    b = np.einsum("pk,pk->p", delta1, delta2)
    r = start1 - start2
    c = np.einsum("pk,pk->p", delta1, r)
    f = np.einsum("pk,pk->p", delta2, r)
    denominator = a * e - b * b
    s = np.clip((b * f - c * e) / denominator, 0.0, 1.0)
    t = (b * s + f) / e
    s = np.where(t < 0, np.clip(-c / a, 0.0, 1.0), s)
    s = np.where(t > 1, np.clip((b - c) / a, 0.0, 1.0), s)
    return s


def _skew_mutual(start1, end1, start2, end2):
    delta1 = end1 - start1
    delta2 = end2 - start2
    length1 = np.linalg.norm(delta1, axis=1)
    length2 = np.linalg.norm(delta2, axis=1)
    direction1 = delta1 / length1[:, None]
    direction2 = delta2 / length2[:, None]
    cosine = np.einsum("pk,pk->p", direction1, direction2)

    split = _closest_parameter(start1, delta1, start2, delta2) * length1
    positions, scales = _RULE
    left = split[:, None] - positions[None, :] * split[:, None]
    right = split[:, None] + positions[None, :] * (length1 - split)[:, None]
    nodes = np.concatenate([left, right], axis=1)
    weights = np.concatenate(
        [scales[None, :] * split[:, None], scales[None, :] * (length1 - split)[:, None]], axis=1
    )

    # a side of zero span puts its nodes on the touching point itself
    points = start1[:, None, :] + nodes[..., None] * direction1[:, None, :]
    with np.errstate(invalid="ignore"):
        potential = _line_potential(points, start2, direction2, length2)
    potential = np.where(weights > 0, potential, 0.0)
    return MU_4PI * cosine * np.einsum("pn,pn->p", weights, potential)


def _parallel_mutual(start1, end1, start2, end2):
    delta1 = end1 - start1
    length1 = np.linalg.norm(delta1, axis=1)
    direction = delta1 / length1[:, None]
    first = np.einsum("pk,pk->p", start2 - start1, direction)
    last = np.einsum("pk,pk->p", end2 - start1, direction)
    offset = start2 - start1 - first[:, None] * direction
    distance = np.linalg.norm(offset, axis=1)
    scale = np.maximum(length1, np.abs(last - first))
    collinear = distance <= PARALLEL_TOLERANCE * scale

    overlap = np.minimum(length1, np.maximum(first, last)) - np.maximum(0.0, np.minimum(first, last))
    if (collinear & (overlap > PARALLEL_TOLERANCE * scale)).any():
        raise ValueError("overlapping collinear segments have no finite mutual inductance")

    safe = np.where(collinear, 1.0, distance)[:, None]

    def primitive(z):
        spaced = z * np.arcsinh(z / safe) - np.hypot(z, safe)
        magnitude = np.abs(z)
        with np.errstate(divide="ignore", invalid="ignore"):
            touching = np.where(magnitude > 0, magnitude * (np.log(magnitude) - 1), 0.0)
        return np.where(collinear[:, None], touching, spaced)

    z = np.stack([length1 - first, -first, length1 - last, -last], axis=1)
    g = primitive(z)
    return MU_4PI * (g[:, 0] - g[:, 1] - g[:, 2] + g[:, 3])


def _pair_mutual(start1, end1, start2, end2):
    delta1 = end1 - start1
    delta2 = end2 - start2
    direction1 = delta1 / np.linalg.norm(delta1, axis=1)[:, None]
    direction2 = delta2 / np.linalg.norm(delta2, axis=1)[:, None]
    sine = np.linalg.norm(np.cross(direction1, direction2), axis=1)
    cosine = np.einsum("pk,pk->p", direction1, direction2)

    result = np.zeros(len(start1))
    parallel = sine <= PARALLEL_TOLERANCE
    skew = ~parallel & (np.abs(cosine) > 1e-12)
    if parallel.any():
        result[parallel] = _parallel_mutual(
            start1[parallel], end1[parallel], start2[parallel], end2[parallel]
        )
    indices = np.flatnonzero(skew)
    for first in range(0, len(indices), PAIR_CHUNK):
        chunk = indices[first:first + PAIR_CHUNK]
        result[chunk] = _skew_mutual(start1[chunk], end1[chunk], start2[chunk], end2[chunk])
    return result


def mutual_matrix(first, second):
    """Mutual inductance (nH) between every segment of two lists, on filaments
    at the segment centrelines."""
    first = as_segments(first)
    second = as_segments(second)
    rows, columns = np.meshgrid(np.arange(len(first)), np.arange(len(second)), indexing="ij")
    rows = rows.ravel()
    columns = columns.ravel()
    values = _pair_mutual(
        first.start[rows], first.end[rows], second.start[columns], second.end[columns]
    )
    return values.reshape(len(first), len(second))


def inductance_matrix(segments):
    """Partial inductance matrix (nH) with bar self terms on the diagonal."""
    segments = as_segments(segments)
    count = len(segments)
    rows, columns = np.triu_indices(count, k=1)
    matrix = np.zeros((count, count))
    if len(rows):
        values = _pair_mutual(
            segments.start[rows], segments.end[rows], segments.start[columns], segments.end[columns]
        )
        matrix[rows, columns] = values
        matrix[columns, rows] = values
    matrix[np.diag_indices(count)] = self_inductance(
        segments.length, segments.width, segments.thickness
    )
    return matrix


def _weights(weights, count):
    if weights is None:
        return np.ones(count)
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (count,) or not np.isfinite(weights).all():
        raise ValueError(f"need {count} finite current shares, one per segment")
    return weights


def loop_inductance(segments, weights=None):
    """Inductance (nH) of a path, the sum of its partial inductance matrix, each
    segment carrying its share of the current (1 where none is given)."""
    matrix = inductance_matrix(segments)
    shares = _weights(weights, len(matrix))
    return float(shares @ matrix @ shares)


def coupling(coil1, coil2, weights1=None, weights2=None):
    """L1, L2 and M (nH) and k of two coils given as segment lists.  M is
    positive when currents along both lists link the same flux."""
    coil1 = as_segments(coil1)
    coil2 = as_segments(coil2)
    shares1 = _weights(weights1, len(coil1))
    shares2 = _weights(weights2, len(coil2))
    l1 = loop_inductance(coil1, shares1)
    l2 = loop_inductance(coil2, shares2)
    m = float(shares1 @ mutual_matrix(coil1, coil2) @ shares2)
    if l1 <= 0 or l2 <= 0:
        raise ValueError("a coil has non-positive self inductance, check its segments")
    return Coupling(l1, l2, m, m / float(np.sqrt(l1 * l2)))
