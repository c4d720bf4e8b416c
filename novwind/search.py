import argparse
import dataclasses
import datetime
import math
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from scipy import optimize

from novwind import kit
from novwind.blocks import fst as block
from novwind.model import drawn, fst, stack, subckt, twoport

# design margins over the binding rows
K_MARGIN = 0.72
L_MARGIN_NH = 2.6
SRF_MARGIN_GHZ = 6.5
BOX_UM = 180.0
TURNS = (3, 4, 5, 6, 7)
LOWER_METALS = ("Metal3", "Metal4", "Metal5")
# the crossing cell needs this pitch; a wider space only adds area
PITCH_UM = 8.0
# TopMetal2 over 5 um wide asks TM2.bR space, so the widest track keeps its 45-degree sides under it
WIDEST_UM = 4.99
NARROWEST_UM = 2.0
DIAMETER_STEP_UM = 1.0
WIDTH_EVALUATIONS = 8
OUTWARD_STEPS = 10


class SearchError(RuntimeError):
    pass


@dataclass
class Point:
    turns: int
    lower: str
    width: float
    space: float
    inner: float
    box: tuple = None
    k: float = None
    l_min: float = None
    srf: float = None
    q: float = None
    corner: str = ""
    note: str = ""

    @property
    def area(self):
        return self.box[0] * self.box[1] if self.box else math.inf

    def parameters(self):
        return block.FstParameters(turns=self.turns, width_um=self.width, space_um=self.space,
                                   inner_diameter_um=self.inner, lower_metal=self.lower)

    def meets(self):
        return (self.box is not None and max(self.box) <= BOX_UM and self.k is not None and self.k >= K_MARGIN
                and self.l_min >= L_MARGIN_NH and (self.srf is None or self.srf >= SRF_MARGIN_GHZ))


def snap(value_um, grid_nm=kit.GRID_NM):
    return round(value_um * 1000 / grid_nm) * grid_nm / 1000


def drawing_of(point, folder):
    """The candidate drawn and read back as the checks and the model read it."""
    cell = block.build(point.parameters())
    path = Path(folder) / f"candidate_{point.turns}_{point.lower}.gds"
    block.write_gds(cell, path)
    return drawn.read(path)


def judge_fast(point, folder):
    """Box, and k and the least L at the thick corner, where k is lowest."""
    try:
        drawing = drawing_of(point, folder)
    except (kit.RuleError, drawn.DrawnError) as error:
        return dataclasses.replace(point, note=str(error))
    result = fst.inductance(drawing, stack.THICK)
    return dataclasses.replace(point, box=(drawing.width, drawing.height), k=result.k,
                               l_min=min(result.l_dc + result.l_neumann), corner="thick")


def judge_full(point, folder):
    """Every margin at the three stack corners from the drawing, the model and the two-port; the
    figures are the worst over the corners and the corner is where k is lowest."""
    drawing = drawing_of(point, folder)
    found = []
    for corner in fst.CORNERS:
        model = fst.build(drawing, corner)
        path = Path(folder) / f"full_{model.corner_name}.sp"
        path.write_text(subckt.emit(model))
        values = twoport.extract(path, Path(folder) / f"run_{model.corner_name}").values()
        inductances = ([c.l_dc for c in model.coils] + [c.l_neumann for c in model.coils]
                       + [values["l_pri_nh"], values["l_sec_nh"]])
        found.append((model.k, min(inductances), min(values["srf_pri_ghz"], values["srf_sec_ghz"]),
                      min(values["q_pri_peak"], values["q_sec_peak"]), model.corner_name))
    weakest = min(found)
    return dataclasses.replace(point, box=(drawing.width, drawing.height), k=weakest[0],
                               l_min=min(entry[1] for entry in found), srf=min(entry[2] for entry in found),
                               q=min(entry[3] for entry in found), corner=weakest[4])


def diameters(turns, width, space):
    """Least and greatest grid inner diameter for the steps and the box; the crossing lanes
    stand out of the tracks when they are wider together than the track."""
    lanes = max(0.0, width + space - kit.rule_um("TM2.b") - width)
    widest = BOX_UM - 2 * (turns * width + (turns - 1) * space) - lanes
    try:
        least = block._least_inner_diameter(turns, kit.to_nm(width), kit.to_nm(space)) / 1000
    except kit.RuleError:
        return None, None
    return math.ceil(least / DIAMETER_STEP_UM) * DIAMETER_STEP_UM, math.floor(widest / DIAMETER_STEP_UM) * DIAMETER_STEP_UM


def least_diameter(turns, lower, width, folder, log):
    """The smallest inner diameter that meets k and L at the thick corner, by bisection on the grid;
    k and L both grow with the inner diameter."""
    space = snap(PITCH_UM - width)
    least, most = diameters(turns, width, space)
    if least is None or most < least:
        return Point(turns, lower, width, space, most or 0.0, note="the steps do not fit in the box")
    best = judge_fast(Point(turns, lower, width, space, most), folder)
    log.append(best)
    if not best.meets():
        return dataclasses.replace(best, note=best.note or "misses a margin at the largest inner diameter that fits")
    low, high = 0, round((most - least) / DIAMETER_STEP_UM)
    while low < high:
        middle = (low + high) // 2
        trial = judge_fast(Point(turns, lower, width, space, least + middle * DIAMETER_STEP_UM), folder)
        log.append(trial)
        if trial.meets():
            best, high = trial, middle
        else:
            low = middle + 1
    return best


def search_point(turns, lower, folder, log):
    """Least box over track width for one turn count and lower metal (scipy, bounded scalar)."""
    found = {}

    def area(width):
        width = snap(width, 10)
        if width not in found:
            found[width] = least_diameter(turns, lower, width, folder, log)
        return found[width].area if found[width].meets() else 1e9 + (K_MARGIN - (found[width].k or 0)) * 1e6

    # the widest track gives the best coupling, so a turn count that misses k there misses everywhere;
    # one whose steps do not fit may still fit on a narrower track
    widest = least_diameter(turns, lower, WIDEST_UM, folder, log)
    found[WIDEST_UM] = widest
    if not widest.meets() and widest.box is not None:
        return widest
    optimize.minimize_scalar(area, bounds=(NARROWEST_UM, WIDEST_UM), method="bounded",
                             options={"maxiter": WIDTH_EVALUATIONS, "xatol": 0.05})
    return min(found.values(), key=lambda point: (not point.meets(), point.area, -point.width))


def step_outward(point, folder):
    """Grow the inner diameter until the drawing meets every margin at every corner."""
    for _ in range(OUTWARD_STEPS):
        full = judge_full(point, folder)
        if full.meets():
            return full
        point = dataclasses.replace(point, inner=point.inner + DIAMETER_STEP_UM)
        if max(full.box) > BOX_UM:
            break
    raise SearchError(f"the drawing misses a margin within {OUTWARD_STEPS} steps of the search's point")


def table(points):
    lines = [f"{'turns':>5} {'metal':7} {'W um':>6} {'S um':>6} {'ID um':>7} {'box um':>15} {'worst k':>8} "
             f"{'least L nH':>10} {'SRF GHz':>8} {'peak Q':>7} {'corner':7} note"]
    for p in points:
        box = f"{p.box[0]:.2f} x {p.box[1]:.2f}" if p.box else "-"
        number = (lambda value, digits: f"{value:.{digits}f}" if value is not None else "-")
        lines.append(f"{p.turns:>5} {p.lower:7} {p.width:>6.2f} {p.space:>6.2f} {p.inner:>7.1f} {box:>15} "
                     f"{number(p.k, 4):>8} {number(p.l_min, 3):>10} {number(p.srf, 2):>8} {number(p.q, 2):>7} "
                     f"{p.corner:7} {p.note}")
    return lines


def run(turns=TURNS, lowers=LOWER_METALS):
    log = []
    best = []
    with tempfile.TemporaryDirectory(prefix="fst_search_") as folder:
        for count in turns:
            for lower in lowers:
                point = search_point(count, lower, Path(folder), log)
                if point.meets():
                    point = judge_full(point, Path(folder) / f"full_{count}_{lower}")
                best.append(point)
        chosen = choose(best)
        if chosen is None:
            return best, None, log
        chosen = step_outward(chosen, Path(folder) / "chosen")
    return best, chosen, log


# track and space for the quality-factor point: the area point's, and wider tracks at TM2.bR space
Q_TRACKS = ((4.99, 3.01), (6.0, 5.0), (8.0, 5.0), (10.0, 5.0))
Q_TURNS = (3, 4, 5, 6)


def run_q(turns=Q_TURNS, lowers=("Metal5",)):
    """The point of highest peak Q at its worst corner under the same margins, each track at the
    largest inner diameter that fits in the box."""
    log = []
    rows = []
    with tempfile.TemporaryDirectory(prefix="fst_search_q_") as folder:
        for count in turns:
            for lower in lowers:
                for width, space in Q_TRACKS:
                    least, most = diameters(count, width, space)
                    if least is None or most < least:
                        rows.append(Point(count, lower, width, space, most or 0.0, note="the steps do not fit in the box"))
                        continue
                    point = judge_fast(Point(count, lower, width, space, most), Path(folder))
                    log.append(point)
                    if point.meets():
                        point = judge_full(point, Path(folder) / f"full_{count}_{lower}_{width:g}")
                    rows.append(point)
        feasible = [point for point in rows if point.meets()]
        chosen = max(feasible, key=lambda point: (point.q, -point.area)) if feasible else None
    return rows, chosen, log


def choose(points):
    """The least box among the points that meet every margin, the better coupling on a tie."""
    feasible = [point for point in points if point.meets()]
    return min(feasible, key=lambda point: (point.area, -point.k)) if feasible else None


def write_design(point, path):
    Path(path).write_text(
        "[fst]\n"
        f"turns = {point.turns}\n"
        f"width_um = {point.width:.2f}\n"
        f"space_um = {point.space:.2f}\n"
        f"inner_diameter_um = {point.inner:.1f}\n"
        f'lower_metal = "{point.lower}"\n'
        'underpass_metal = "TopMetal1"\n'
        "crossing_vias = 3\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.search",
                                     description="least-area fst under the binding rows with design margins")
    parser.add_argument("--design", help="write the chosen point to this design file")
    parser.add_argument("--table", help="write the candidate table to this file")
    parser.add_argument("--objective", choices=("area", "q"), default="area",
                        help="least box (default), or highest peak Q at the worst corner")
    parser.add_argument("--turns", type=int, nargs="*")
    parser.add_argument("--lower", nargs="*")
    arguments = parser.parse_args(argv)
    started = time.process_time()
    wall = time.monotonic()
    try:
        if arguments.objective == "q":
            best, chosen, log = run_q(arguments.turns or Q_TURNS, arguments.lower or ("Metal5",))
        else:
            best, chosen, log = run(arguments.turns or TURNS, arguments.lower or LOWER_METALS)
    except fst.FAILURES + (SearchError, twoport.ExtractionError) as error:
        print(f"search: FAIL: {error}", file=sys.stderr)
        return 1
    heading = ("best point of each turn count and lower metal" if arguments.objective == "area"
               else "each turn count and track at the largest inner diameter that fits, for peak Q")
    lines = [f"{heading} (k, L, SRF and Q the worst over the stack corners where a point meets the margins, "
             "the thick corner otherwise)"] + table(best)
    if chosen:
        lines += ["", "chosen, drawn and evaluated again at the three stack corners"] + table([chosen])
    lines += ["", f"{len(log)} candidates judged on the model at the thick corner, "
                  f"{time.process_time() - started:.0f} s of processor time, {time.monotonic() - wall:.0f} s in all"]
    print("\n".join(lines))
    if not chosen:
        print(f"search: FAIL: no point within {BOX_UM:g} um meets every margin", file=sys.stderr)
        return 1
    if arguments.table:
        Path(arguments.table).write_text(
            f"generated by python3 -m novwind.search (make search), run of "
            f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC\n\n" + "\n".join(lines)
            + "\n")
    if arguments.design:
        write_design(chosen, arguments.design)
    return 0


if __name__ == "__main__":
    sys.exit(main())
