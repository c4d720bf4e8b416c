"""The survivors of the review's random draw, each run as a case beside the clean design: the pad's
changes on the schematic against every esd_pad row at tt, ss and ff and the own esd check, and the
transformer's via drop against the fst rows at the three stack corners.

    python3 studies/esd_pad_draw.py
"""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs  # noqa: E402
from novwind import kit, sim  # noqa: E402
from novwind.blocks import esd_pad, fst  # noqa: E402
from novwind.checks import connectivity, direction, esd, symmetry  # noqa: E402
from novwind.model import drawn  # noqa: E402
from novwind.model import fst as fst_model  # noqa: E402
from novwind.model import stack  # noqa: E402
from tests import layout_edits  # noqa: E402

CASES = runs.ROOT / "tests" / "cases" / "draw"
PAD_CASES = ("timer_bridged_3", "timer_cap_half", "pulldown_removed", "first_nmos_half", "timer_bridged_7")
PAD_CONFIG = runs.ROOT / "signoff" / "esd_pad.toml"
PAD_CORNERS = ("tt", "ss", "ff")
SCHEMATIC = runs.ROOT / "cells" / "esd_pad.spice"
HBM = runs.BENCHES / "hbm.sp"
# the files a pad case may patch; a design patch is written out through esd_pad.netlist
PATCHABLE = ("designs/esd_pad.toml", "cells/esd_pad.spice")
FST_DESIGN = runs.ROOT / "designs" / "fst.toml"
FST_LIMITS = runs.ROOT / "signoff" / "fst.limits.toml"
FST_CASES = CASES / "via_drop_both.toml"
R_DC = re.compile(r"^# R_DC (\S+) and (\S+) ohm", re.MULTILINE)
# two runs at a time, one thread each
WORKERS = 2
# a hung check or bench is stopped here and fails
HANG_LIMIT_S = 600


class DrawError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Bound:
    name: str
    bench: str
    figure: str
    limit: float
    sense: str
    stretch: bool = False
    at: tuple = ()

    def holds(self, value):
        return value <= self.limit if self.sense == "max" else value >= self.limit

    def text(self):
        sign = "<=" if self.sense == "max" else ">="
        return f"{sign} {self.limit:g}" + (" stretch" if self.stretch else "")


# rows

def _load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DrawError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DrawError(f"{path}: {error}") from None


def rows(path):
    """The [[spec]] rows of a configuration and of the limits file it includes, as bounds."""
    table = _load(path)
    specs = list(table.get("spec", []))
    if "include" in table:
        specs += _load(runs.ROOT / table["include"]).get("spec", [])
    bounds = []
    for spec in specs:
        name = spec.get("name", "?")
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if not bench or not figure:
            raise DrawError(f"{path}: row {name} names no bench.figure")
        senses = [sense for sense in ("max", "min") if sense in spec]
        if len(senses) != 1 or isinstance(spec[senses[0]], bool) or not isinstance(spec[senses[0]], (int, float)):
            raise DrawError(f"{path}: row {name} needs exactly one numeric max or min")
        at = spec.get("at", {})
        if set(at) - {"temp", "vdd"} or not all(isinstance(value, (int, float)) for value in at.values()):
            raise DrawError(f"{path}: row {name} is measured at {at}, which this study can't set")
        bounds.append(Bound(name, bench, figure, float(spec[senses[0]]), senses[0], bool(spec.get("stretch")),
                            tuple(sorted(at.items()))))
    if not bounds:
        raise DrawError(f"{path}: no [[spec]] rows")
    return bounds


def benches(path):
    """Bench name to deck, from the configuration, with the HBM deck added where it exists."""
    decks = {}
    for bench in _load(path).get("bench", []):
        if "deck" in bench:
            decks[bench["name"]] = runs.ROOT / bench["deck"]
    if HBM.is_file() and HBM not in decks.values():
        decks["hbm"] = HBM
    return decks


def own_bounds(rail_v, pad_v, figures):
    """The esd check's rail bound at every corner, and the HBM bench's rail and pad bounds."""
    bounds = [Bound("esd_check_rail", "esd", "v_rail_peak_v", rail_v, "max")]
    for figure in sorted(figures):
        if re.fullmatch(r"hbm_rail_(pos|neg)_(vss|vdd)_v", figure):
            bounds.append(Bound("hbm rail", "hbm", figure, rail_v, "max"))
        elif re.fullmatch(r"hbm_pad_(pos|neg)_(vss|vdd)_v", figure):
            bounds.append(Bound("hbm pad", "hbm", figure, pad_v, "max", stretch=True))
    return bounds


# pad cases

def case_netlist(patch, folder):
    """The schematic with a case's patch applied to a copy of the design file or of the netlist."""
    folder = Path(folder)
    if shutil.which("patch") is None:
        raise DrawError("the patch tool is not on the path")
    for name in PATCHABLE:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(runs.ROOT / name, folder / name)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                              "--reject-file=-", "--input", str(patch)], cwd=folder, capture_output=True, text=True)
    if applied.returncode:
        raise DrawError(f"{Path(patch).name} does not apply: {(applied.stdout + applied.stderr).strip()}")
    changed = [name for name in PATCHABLE if (folder / name).read_text() != (runs.ROOT / name).read_text()]
    if len(changed) != 1:
        raise DrawError(f"{Path(patch).name} changes {len(changed)} of {', '.join(PATCHABLE)}, not one")
    if changed[0] == "cells/esd_pad.spice":
        return (folder / changed[0]).read_text()
    return runs.netlist(esd_pad.read(folder / changed[0]))


def change_of(patch):
    """The case's own words: its first lines up to the diff."""
    lines = []
    for line in Path(patch).read_text().splitlines():
        if line.startswith("--- "):
            break
        lines.append(line.strip())
    text = " ".join(lines).removeprefix("test case, not a product switch:").strip()
    return text.split(". ")[0].rstrip(".")


def _one(job):
    text, deck, corner = job
    with tempfile.TemporaryDirectory(prefix="esd_draw_") as folder:
        netlist = Path(folder) / "esd_pad.spice"
        netlist.write_text(text)
        return sim.run(Path(deck).read_text(), corner, [netlist], folder, Path(deck).stem)


def conditions(bounds, bench):
    """Each set of conditions that some row of the bench is measured at, the corner's own first."""
    found = [()]
    for bound in bounds:
        if bound.bench == bench and bound.at not in found:
            found.append(bound.at)
    return found


def at_corner(corner, at):
    return corner.with_(**dict(at)) if at else corner


def describe_at(at):
    return ", ".join(f"{value:g} {'C' if key == 'temp' else 'V'}" for key, value in at)


def esd_check(text):
    """The own esd check's last line on a netlist, run as signoff's fault command runs it."""
    with tempfile.TemporaryDirectory(prefix="esd_draw_check_") as folder:
        netlist = Path(folder) / "esd_pad.spice"
        netlist.write_text(text)
        done = subprocess.run([sys.executable, "-m", "novwind.checks.esd", str(netlist)], cwd=runs.ROOT,
                              capture_output=True, text=True, timeout=HANG_LIMIT_S,
                              env=dict(os.environ, PYTHONPATH=str(runs.ROOT)))
    last = (done.stdout.strip().splitlines() or [""])[-1]
    if not last.startswith("esd: ") or ("PASS" in last) != (done.returncode == 0):
        raise DrawError(f"the esd check ended with exit {done.returncode} and '{last}'")
    return done.returncode == 0, last.removeprefix("esd: ")


def value_of(results, case, corner, bound):
    figures = results.get((case, corner, bound.bench, bound.at))
    if figures is None or bound.figure not in figures:
        raise DrawError(f"{case} at {corner}: the {bound.bench} bench printed no {bound.figure}"
                        + (f" at {describe_at(bound.at)}" if bound.at else ""))
    return figures[bound.figure]


def change(clean, value):
    if clean == value:
        return 0.0
    return abs(value - clean) / abs(clean) if clean else math.inf


def moved_most(pairs):
    """(label, corner, clean, value) of the largest relative change; the first one where they tie."""
    if not pairs:
        raise DrawError("no figures to compare")
    return max(pairs, key=lambda pair: change(pair[2], pair[3]))


def newly_failed(bounds, results, case, corners):
    """Bounds that hold on the clean design and fail on the case, with the corner and value."""
    failed = []
    for bound in bounds:
        for corner in corners:
            clean, value = value_of(results, "clean", corner, bound), value_of(results, case, corner, bound)
            if bound.holds(clean) and not bound.holds(value):
                failed.append((bound, corner, value))
    return failed


def failures(failed):
    """One entry per bound, its values and corners in the order found."""
    grouped = {}
    for bound, corner, value in failed:
        grouped.setdefault(bound, []).append((corner, value))
    return [f"{bound.name} {' / '.join(f'{value:.4g}' for _, value in found)} at {' / '.join(corner for corner, _ in found)}"
            for bound, found in grouped.items()]


def _label(bound):
    return f"{bound.bench}.{bound.figure}" + (f" ({describe_at(bound.at)})" if bound.at else "")


def _cell(bound, value):
    return f"{value:.4g}" + ("" if bound is None or bound.holds(value) else " *")


def pad_table(case, bounds, results, corners, decks):
    """Every figure of every bench at each corner, the case beside the clean pad."""
    judged = {(bound.bench, bound.figure, bound.at): bound for bound in bounds}
    header = "| figure | bound | " + " | ".join(f"{corner} clean | {corner} case" for corner in corners) + " |"
    lines = [header, "|---|---|" + "---|---|" * len(corners)]
    for bench in decks:
        for at in conditions(bounds, bench):
            names = list(results[("clean", corners[0], bench, at)])
            for figure in names:
                bound = judged.get((bench, figure, at))
                label = f"{bench}.{figure}" + (f" ({describe_at(at)})" if at else "")
                cells = []
                for corner in corners:
                    for who in ("clean", case):
                        figures = results[(who, corner, bench, at)]
                        if figure not in figures:
                            raise DrawError(f"{who} at {corner}: the {bench} bench printed no {figure}")
                        cells.append(_cell(bound, figures[figure]))
                lines.append(f"| {label} | {bound.text() if bound else ''} | " + " | ".join(cells) + " |")
    return lines


def _moved(pair):
    label, corner, before, after = pair
    text = f"{label} {before:.4g} to {after:.4g} at {corner}"
    return text + (f" ({100 * (after - before) / before:+.1f} %)" if before else "")


def pad_study():
    bounds = rows(PAD_CONFIG)
    decks = benches(PAD_CONFIG)
    missing = sorted({bound.bench for bound in bounds} - set(decks))
    if missing:
        raise DrawError(f"{PAD_CONFIG.name}: no deck for the bench {', '.join(missing)}")
    known = runs.corners()
    # ff hot at the low supply, with the timer of wcs passives and with ff's own bcs ones
    crossings = [known["ff_hot_low"], known["ff_hot_low"].with_(name="ff_hot_low_bcs", res="bcs", cap="bcs")]
    clean = SCHEMATIC.read_text()
    if clean.splitlines()[1:] != runs.netlist(runs.design()).splitlines()[1:]:
        raise DrawError("cells/esd_pad.spice is not the netlist of designs/esd_pad.toml; rebuild it first")

    texts = {"clean": clean}
    with tempfile.TemporaryDirectory(prefix="esd_draw_cases_") as folder:
        for name in PAD_CASES:
            texts[name] = case_netlist(CASES / f"{name}.patch", Path(folder) / name)

    keys, jobs = [], []
    for who, text in texts.items():
        for corner in PAD_CORNERS:
            for bench, deck in decks.items():
                for at in conditions(bounds, bench):
                    keys.append((who, corner, bench, at))
                    jobs.append((text, deck, at_corner(known[corner], at)))
        for crossing in crossings:
            keys.append((who, crossing.name, "esd", ()))
            jobs.append((text, decks["esd"], crossing))
    with ProcessPoolExecutor(WORKERS) as pool:
        results = dict(zip(keys, pool.map(_one, jobs)))

    rail_v, pad_v = esd.drain_breakdown_v(), esd.pad_limit_v()
    hbm_figures = results[("clean", PAD_CORNERS[0], "hbm", ())] if "hbm" in decks else {}
    added = [bound for bound in own_bounds(rail_v, pad_v, hbm_figures)
             if not any((row.bench, row.figure) == (bound.bench, bound.figure) for row in bounds)]
    judged = bounds + added
    checks = {who: esd_check(text) for who, text in texts.items()}

    lines = [runs.stamp("esd_pad_draw.py") + ": the random draw's survivors on the schematic",
             "Each case is a patch in tests/cases/draw on cells/esd_pad.spice or designs/esd_pad.toml. Bounds are the",
             "rows of signoff/esd_pad.toml with its locked limits, and the study's own "
             + ", ".join(f"{bound.name} ({bound.bench}.{bound.figure} {bound.text()})" for bound in added) + ".",
             "* marks a value outside its bound. The own esd check runs at ss as signoff's fault command runs it.",
             "timer_bridged_7 is the draw's change that the HBM bench catches, run beside the survivors as a control.",
             "HBM bench: " + (f"{HBM.relative_to(runs.ROOT)}, run at every corner" if "hbm" in decks
                              else f"not run, there is no {HBM.relative_to(runs.ROOT)}"),
             "", f"clean pad: esd check {checks['clean'][1]}"]
    summary = []
    for name in PAD_CASES:
        table = pad_table(name, judged, results, PAD_CORNERS, decks)
        failed = newly_failed(judged, results, name, PAD_CORNERS)
        passed, said = checks[name]
        everything = [(f"{bench}.{figure}" + (f" ({describe_at(at)})" if at else ""), corner, before,
                       results[(name, corner, bench, at)][figure])
                      for (who, corner, bench, at), figures in results.items()
                      if who == "clean" and corner in PAD_CORNERS for figure, before in figures.items()]
        bounded = [(_label(bound), corner, value_of(results, "clean", corner, bound), value_of(results, name, corner, bound))
                   for bound in judged for corner in PAD_CORNERS]
        seen = failures(failed)
        hbm_seen = any(bound.bench == "hbm" for bound, _, _ in failed)
        if not passed and checks["clean"][0]:
            seen.append(f"esd check: {said}")
        lines += ["", f"case {name}: {change_of(CASES / f'{name}.patch')}", *table,
                  f"fails: {'; '.join(seen) if seen else 'nothing that holds on the clean pad'}",
                  f"esd check at ss: {said}", f"moved most: {_moved(moved_most(everything))}",
                  f"moved most of the bounded figures: {_moved(moved_most(bounded))}"]
        summary.append(f"| {name} | {'; '.join(seen) or 'none'} | {said} | "
                       f"{('sees it' if hbm_seen else 'does not see it') if 'hbm' in decks else 'not run'} | "
                       f"{_moved(moved_most(everything))} | {'caught' if seen else 'survives'} |")
    lines += ["", "| case | rows or checks failing | esd check at ss | HBM bench | moved most | outcome |",
              "|---|---|---|---|---|---|", *summary]

    # crossings that no locked corner holds, for the reason a row misses a change
    names = list(results[("clean", crossings[0].name, "esd", ())])
    lines += ["", "esd bench at ff, 125 C, 3.0 V, crossings outside the locked corners (studies/esd_pad_timer.py sizes the",
              "chain on the first)", "| case | passives | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for who in texts:
        for crossing in crossings:
            figures = results[(who, crossing.name, "esd", ())]
            if set(names) - set(figures):
                raise DrawError(f"{who} at {crossing.name}: the esd bench printed no "
                                f"{', '.join(sorted(set(names) - set(figures)))}")
            lines.append(f"| {who} | res {crossing.res}, cap {crossing.cap} | "
                         + " | ".join(f"{figures[figure]:.4g}" for figure in names) + " |")
    return lines


# the transformer

def fst_corners():
    corners = {}
    for corner in _load(FST_LIMITS).get("corner", []):
        value = corner.get("params", {}).get("stack")
        if value not in (-1, 0, 1):
            raise DrawError(f"{FST_LIMITS.name}: corner {corner.get('name')} has no stack of -1, 0 or 1")
        corners[corner["name"]] = value
    if not corners:
        raise DrawError(f"{FST_LIMITS.name}: no [[corner]] entries")
    return corners


def rf_bench(gds, corner, folder):
    """The rf bench as signoff runs it, returning its figures and both coils' R_DC."""
    environment = dict(os.environ, SIGNOFF_STACK=str(corner), SIGNOFF_DIR=str(folder), PYTHONPATH=str(runs.ROOT))
    environment.pop("SIGNOFF_NETLIST", None)
    done = subprocess.run([sys.executable, "-m", "novwind.model.bench", str(gds)], cwd=runs.ROOT, capture_output=True,
                          text=True, timeout=HANG_LIMIT_S, env=environment)
    if done.returncode:
        raise DrawError(f"the rf bench failed at stack {corner:+d}: {done.stderr.strip()}")
    resistance = R_DC.search(done.stdout)
    if not resistance:
        raise DrawError(f"the rf bench printed no R_DC at stack {corner:+d}")
    return sim.figures(done.stdout), tuple(float(value) for value in resistance.groups())


def vias_near(gds, at_um, reach_um=3.0):
    """Via count per layer within reach of a point, counted on the GDS itself."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    box = db.Box(*(round(1000 * value) for value in (at_um[0] - reach_um, at_um[1] - reach_um,
                                                     at_um[0] + reach_um, at_um[1] + reach_um)))
    return {via: db.Region(top.begin_shapes_rec_touching(layout.layer(*kit.layer(via)), box)).count()
            for via in kit.VIAS}


def hand_via_ohm(before, after, corner):
    """Added via resistance of one stack from its counts before and after, at the corner's per-via values."""
    per_via = stack.via_resistance(corner)
    total = 0.0
    for via, count in before.items():
        if count != after[via]:
            if after[via] < 1:
                raise DrawError(f"{via} left with no via: the stack is open")
            total += per_via[via].value * (1 / after[via] - 1 / count)
    return total


def fst_study():
    bounds = [bound for bound in rows(FST_LIMITS) if bound.bench == "rf"]
    corners = fst_corners()
    table = _load(FST_CASES)
    lines = ["", "The transformer's survivor on designs/fst.toml, drawn afresh and edited as tests/layout_edits.py edits a",
             "built GDS. The rf bench (python3 -m novwind.model.bench) runs at each stack corner and is judged by the rf",
             "rows of signoff/fst.limits.toml. Width and height are not rerun, because the edits leave the outline alone.",
             "The hand sum counts the vias of each edited stack on the GDS and adds their resistance at the corner's",
             "per-via value, beside the model's own via and metal terms."]
    with tempfile.TemporaryDirectory(prefix="fst_draw_") as folder:
        folder = Path(folder)
        clean_gds = folder / "fst.gds"
        fst.write_gds(fst.build(fst.FstParameters.from_toml(FST_DESIGN)), clean_gds)
        clean = {name: rf_bench(clean_gds, value, folder / f"clean_{name}") for name, value in corners.items()}
        for case in table.get("case", []):
            gds = layout_edits.edited_copy(clean_gds, case["edits"], folder / f"{case['name']}.gds")
            edited = {name: rf_bench(gds, value, folder / f"{case['name']}_{name}") for name, value in corners.items()}
            lines += ["", f"case {case['name']}: {case['change']}",
                      "| figure | bound | " + " | ".join(f"{name} clean | {name} case" for name in corners) + " |",
                      "|---|---|" + "---|---|" * len(corners)]
            for coil, label in enumerate(("P1-P3", "P2-P4")):
                cells = [f"{clean[name][1][coil]:.4f} | {edited[name][1][coil]:.4f}" for name in corners]
                lines.append(f"| R_DC {label} ohm | | " + " | ".join(cells) + " |")
            judged = {bound.figure: bound for bound in bounds}
            failed = []
            for figure in clean[next(iter(corners))][0]:
                bound = judged.get(figure)
                cells = []
                for name in corners:
                    if figure not in edited[name][0]:
                        raise DrawError(f"{case['name']} at {name}: the rf bench printed no {figure}")
                    before, after = clean[name][0][figure], edited[name][0][figure]
                    cells.append(f"{_cell(bound, before)} | {_cell(bound, after)}")
                    if bound and bound.holds(before) and not bound.holds(after):
                        failed.append(f"{bound.name} {after:.4g} at {name}")
                lines.append(f"| {figure} | {bound.text() if bound else ''} | " + " | ".join(cells) + " |")
            raised = [100 * (edited[name][1][coil] / clean[name][1][coil] - 1) for name in corners for coil in (0, 1)]
            reports = {"symmetry": symmetry.check(gds), "connectivity": connectivity.check(gds),
                       "direction": direction.check(gds)}
            lines += [f"R_DC raised {min(raised):.2f} to {max(raised):.2f} % over the coils and corners",
                      "own checks: " + "; ".join(f"{name} {'PASS' if report.passed else 'FAIL: ' + report.problems[0]}"
                                                 for name, report in reports.items()),
                      f"rows failing: {'; '.join(failed) if failed else 'none'}",
                      "outcome: " + ("caught" if failed or not all(report.passed for report in reports.values())
                                     else "survives, no row or own check sees it")]
            models = {name: [fst_model.build(drawn.read(path), corner) for path in (clean_gds, gds)]
                      for name, corner in corners.items()}
            counted = [(place, vias_near(clean_gds, place), vias_near(gds, place)) for place in case.get("hand", [])]
            for name, corner in corners.items():
                sums = [f"({place[0]:g}, {place[1]:g}) um "
                        + ", ".join(f"{via} {before[via]} to {after[via]}" for via in before if before[via] != after[via])
                        + f" {hand_via_ohm(before, after, corner):.4f} ohm" for place, before, after in counted]
                added = [f"{new.r_via - old.r_via:.4f} in vias and {new.r_metal - old.r_metal:.4f} in metal ({old.name})"
                         for old, new in zip(*(model.coils for model in models[name]))]
                lines.append(f"hand sum, {name}: {'; '.join(sums)}; the model adds {' and '.join(added)} ohm")
    return lines


def main():
    try:
        lines = pad_study() + fst_study()
    except (DrawError, sim.SimulationError, esd.EsdCheckError, kit.KitError, fst_model.ModelError,
            drawn.DrawnError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"esd_pad_draw: {error}")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
