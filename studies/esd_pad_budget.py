import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs

OHMS = (0.0, 0.25, 0.5, 1.0)
LIMIT_V = 6.0
# the budget that the layout draws to
BUDGET = {"pad": 0.15, "rail": 0.2, "vss": 0.15}


def with_wiring(text, place, ohms):
    """The pad with one ideal wiring resistance in its 1 A path: pad metal, VDD rail or VSS return."""
    if place == "pad":
        text = re.sub(r"(?m)^(XD(?:VDD|VSS)\d+ VDD) PAD ", r"\1 pad_wire ", text)
        wire = f"Rwire PAD pad_wire {ohms}"
    elif place == "rail":
        text = re.sub(r"(?m)^(XDVDD\d+) VDD ", r"\1 rail_wire ", text)
        wire = f"Rwire rail_wire VDD {ohms}"
    else:
        text = re.sub(r"(?m)^(XMC\d+ VDD gate) VSS VSS ", r"\1 vss_wire VSS ", text)
        wire = f"Rwire vss_wire VSS {ohms}"
    return text.replace(".ends esd_pad", f"{wire}\n.ends esd_pad")


def crossing(points):
    """The resistance at which the pad voltage reaches the limit, by straight-line fit."""
    count = len(points)
    mean_r = sum(r for r, _ in points) / count
    mean_v = sum(v for _, v in points) / count
    slope = sum((r - mean_r) * (v - mean_v) for r, v in points) / sum((r - mean_r) ** 2 for r, _ in points)
    return slope, mean_r + (LIMIT_V - mean_v) / slope


def main():
    corner = runs.corners()["ss_wcs"]
    text = runs.netlist(runs.design())
    places = ("pad", "rail", "vss")
    jobs = [(with_wiring(text, place, ohms or 1e-6), "esd.sp", corner) for place in places for ohms in OHMS]
    budgeted = text
    for place, ohms in BUDGET.items():
        budgeted = with_wiring(budgeted, place, ohms).replace("Rwire ", f"Rwire_{place} ")
    jobs.append((budgeted, "esd.sp", corner))
    results = runs.run_all(jobs)
    lines = [runs.stamp("esd_pad_budget.py") + ": wiring resistance in the +1 A path at ss, 125 C, wcs,",
             "one place at a time, against the 6 V pad row and the 5.3 V rail",
             "place  " + "".join(f"{f'{ohms:g} ohm':>12}" for ohms in OHMS) + "   V per ohm  ohm to 6 V  rail at the largest"]
    for index, place in enumerate(places):
        chunk = results[index * len(OHMS):(index + 1) * len(OHMS)]
        slope, reach = crossing(list(zip(OHMS, (figures["v_pad_pos_v"] for figures in chunk))))
        lines.append(f"{place:<6} " + "".join(f"{figures['v_pad_pos_v']:>12.3f}" for figures in chunk)
                     + f"   {slope:>9.3f}  {reach:>10.3f}  {chunk[-1]['v_rail_peak_v']:>8.3f}")
    whole = results[-1]
    lines.append("budget " + ", ".join(f"{place} {ohms:g} ohm" for place, ohms in BUDGET.items())
                 + f": v_pad_pos {whole['v_pad_pos_v']:.3f} V, rail peak {whole['v_rail_peak_v']:.3f} V, "
                 f"margin {LIMIT_V - whole['v_pad_pos_v']:.3f} V")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
