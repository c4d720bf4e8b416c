"""The drawn pad's esd and dc benches at the corner crossings that the locked corners leave out,
on its extraction, with the schematic beside it.

    make build/extract/esd_pad.spice && python3 studies/esd_pad_crossings.py
"""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs  # noqa: E402

EXTRACTED = runs.ROOT / "build" / "extract" / "esd_pad.spice"
SCHEMATIC = runs.ROOT / "cells" / "esd_pad.spice"
FIGURES = [("esd.sp", "v_pad_pos_v", "v_pad_pos V", 6.0), ("esd.sp", "v_rail_peak_v", "rail V", 5.3),
           ("esd.sp", "v_pad_neg_v", "v_pad_neg V", 6.0), ("esd.sp", "i_ramp_peak_ma", "ramp mA", 1.0),
           ("dc.sp", "i_vdd_ua", "supply uA", 10.0)]


def crossings():
    known = runs.corners()
    ss, ff = known["ss"], known["ff"]
    return [
        ss.with_(name="ss, -40 C, 3.0 V", temp=-40),
        ff.with_(name="ff, 125 C, 3.0 V", temp=125, vdd=3.0),
        ff.with_(name="ff, -40 C, 3.6 V, wcs", res="wcs", cap="wcs"),
        ss.with_(name="ss, 125 C, 3.0 V, bcs", res="bcs", cap="bcs"),
    ]


def main():
    if not EXTRACTED.is_file():
        raise SystemExit(f"esd_pad_crossings: no {EXTRACTED.relative_to(runs.ROOT)}; run make first")
    texts = {"layout": EXTRACTED.read_text(), "schematic": SCHEMATIC.read_text()}
    corners = crossings()
    jobs = [(text, bench, corner) for corner in corners for text in texts.values() for bench in ("esd.sp", "dc.sp")]
    results = iter(runs.run_all(jobs))
    table = {}
    for corner in corners:
        for view in texts:
            esd, dc = next(results), next(results)
            table[(corner.name, view)] = {**esd, **dc}

    lines = [runs.stamp("esd_pad_crossings.py") + ": esd and dc benches at the corner crossings",
             "layout is build/extract/esd_pad.spice, schematic is cells/esd_pad.spice; v_pad_neg is the magnitude",
             "| corner | view | " + " | ".join(f"{label} (<= {limit:g})" for _, _, label, limit in FIGURES) + " | misses |",
             "|---|---|" + "---|" * len(FIGURES) + "---|"]
    for corner in corners:
        for view in texts:
            figures = table[(corner.name, view)]
            values, misses = [], []
            for _, name, label, limit in FIGURES:
                if name not in figures:
                    raise SystemExit(f"esd_pad_crossings: no {name} at {corner.name} on the {view}")
                value = abs(figures[name])
                values.append(f"{value:.4g}")
                if value > limit:
                    misses.append(label)
            lines.append(f"| {corner.name} | {view} | " + " | ".join(values) + f" | {', '.join(misses) or 'none'} |")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
