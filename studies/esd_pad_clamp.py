import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs

# units of 10 um fingers, as the design draws its clamp
WIDTHS = ((5, 29), (10, 29), (10, 43), (12, 40), (10, 50))


def main():
    known = runs.corners()
    base = runs.design()
    jobs = []
    for units, fingers in WIDTHS:
        text = runs.netlist(runs.variant(base, **{"clamp.units": units, "clamp.fingers": fingers}))
        jobs += [(text, "esd.sp", known["ss"]), (text, "gate.sp", known["ss"]),
                 (text, "dc.sp", known["ss"]), (text, "gate.sp", known["ff_cold_bcs"])]
    results = runs.run_all(jobs)
    lines = [runs.stamp("esd_pad_clamp.py") + ": clamp width against the +1 A event at ss, 125 C,",
             f"wcs (four VDD units, {base['clamp']['finger_width_um']:g} um fingers of {base['clamp']['length_um']:g} um), "
             "its supply current at ss and its gate at ff, -40 C, bcs",
             "units x fingers  width mm  v_pad_pos V  rail peak V  rail 20-100 ns V  i_vdd uA  gate lag mV (ff cold)"]
    for index, (units, fingers) in enumerate(WIDTHS):
        esd, gate, dc, cold = results[4 * index:4 * index + 4]
        width = units * fingers * base["clamp"]["finger_width_um"] / 1000
        lines.append(f"{units:>5} x {fingers:<9}  {width:>8.2f}  {esd['v_pad_pos_v']:>11.3f}  {esd['v_rail_peak_v']:>11.3f}  "
                     f"{gate['rail_flat_v']:>16.3f}  {dc['i_vdd_ua']:>8.4f}  {cold['gate_lag_mv']:>8.1f}")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
