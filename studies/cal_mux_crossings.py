"""The mux's ron and ac benches at the corner crossings that the locked corners leave out.

    python3 studies/cal_mux_crossings.py [netlist]

The schematic, cells/cal_mux.spice, runs always, and a named netlist (Magic's extraction from signoff's
pex check, build/signoff/cal_mux/netlists/cal_mux.spice) beside it.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import cal_mux_runs as runs  # noqa: E402

SCHEMATIC = runs.ROOT / "cells" / "cal_mux.spice"
# figure, label, bound, True where the bound is a least value
FIGURES = [("ron.sp", "r_on_max_ohm", "r_on ohm (<= 50)", 50.0, False),
           ("ron.sp", "r_on_peak_v", "peak V", None, False),
           ("ac.sp", "il_db", "il dB (<= 6)", 6.0, False),
           ("ac.sp", "iso_db", "iso dB (>= 20)", 20.0, True)]


def crossings():
    known = runs.corners()
    ss, ff = known["ss"], known["ff"]
    return [
        ss.with_(name="ss, -40 C, 3.0 V", temp=-40),
        ff.with_(name="ff, 125 C, 3.0 V", temp=125, vdd=3.0),
        ff.with_(name="ff, -40 C, 3.6 V, wcs", res="wcs", cap="wcs"),
        ss.with_(name="ss, 125 C, 3.0 V, bcs", res="bcs", cap="bcs"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the mux's benches at the corner crossings")
    parser.add_argument("netlist", type=Path, nargs="?", help="an extraction to run beside the schematic")
    args = parser.parse_args(argv)
    views = [("schematic", SCHEMATIC)]
    if args.netlist is not None:
        views.insert(0, ("layout", args.netlist))
    for _, path in views:
        if not path.is_file():
            raise SystemExit(f"cal_mux_crossings: no netlist {path}")
    corners = crossings()
    jobs = [(path.read_text(), bench, corner) for corner in corners for _, path in views for bench in ("ron.sp", "ac.sp")]
    results = iter(runs.run_all(jobs))

    lines = [runs.stamp("cal_mux_crossings.py") + ": ron and ac benches at the corner crossings"]
    for view, path in views:
        shown = path.resolve()
        shown = shown.relative_to(runs.ROOT) if shown.is_relative_to(runs.ROOT) else path.name
        lines.append(f"{view}: {shown}")
    lines += ["| corner | view | " + " | ".join(label for _, _, label, _, _ in FIGURES) + " | misses |",
              "|---|---|" + "---|" * len(FIGURES) + "---|"]
    for corner in corners:
        for view, _ in views:
            figures = {**next(results), **next(results)}
            values, misses = [], []
            for _, name, label, bound, least in FIGURES:
                if name not in figures:
                    raise SystemExit(f"cal_mux_crossings: no {name} at {corner.name} on the {view}")
                value = figures[name]
                values.append(f"{value:.4g}")
                if bound is not None and (value < bound if least else value > bound):
                    misses.append(label.split()[0])
            lines.append(f"| {corner.name} | {view} | " + " | ".join(values) + f" | {', '.join(misses) or 'none'} |")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
