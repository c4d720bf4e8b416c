import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs

# VDD side with the VSS side at two units, then the VSS side with the VDD side at four
POINTS = [(vdd, 2) for vdd in (2, 3, 4, 5, 6)] + [(4, vss) for vss in (1, 3, 4)]


def main():
    known = runs.corners()
    base = runs.design()
    jobs = []
    for vdd_units, vss_units in POINTS:
        text = runs.netlist(runs.variant(base, **{"diodes.vdd_units": vdd_units, "diodes.vss_units": vss_units}))
        jobs += [(text, "ac.sp", known["ss"]), (text, "esd.sp", known["ss"]),
                 (text, "esd.sp", known["ff"])]
    results = runs.run_all(jobs)
    lines = [runs.stamp("esd_pad_units.py") + ": diode units a side against the pad capacitance",
             "at ss (worst over PAD 0 to 3.3 V) and the 1 A pad voltages at ss and ff, clamp as designed",
             "VDD units  VSS units  c_pad fF  at PAD V  v_pad_pos ss  v_pad_neg ss  v_pad_neg ff"]
    for index, (vdd_units, vss_units) in enumerate(POINTS):
        ac, esd_ss, esd_ff = results[3 * index:3 * index + 3]
        lines.append(f"{vdd_units:>9}  {vss_units:>9}  {ac['c_pad_ff']:>8.1f}  {ac['c_pad_bias_v']:>8.1f}  "
                     f"{esd_ss['v_pad_pos_v']:>12.3f}  {esd_ss['v_pad_neg_v']:>12.3f}  {esd_ff['v_pad_neg_v']:>12.3f}")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
