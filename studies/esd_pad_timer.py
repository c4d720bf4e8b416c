import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import esd_pad_runs as runs
from novwind import kit, sim

SEGMENTS = (8, 10, 12)
# no pull-down is a 20 Mohm one, a thousand times the design's
CHAINS = {
    "plain, no pull-down": {"chain.0.nmos_width_um": 10.0, "chain.0.pmos_width_um": 20.0, "pulldown.length_um": 38500.0},
    "skewed, no pull-down": {"pulldown.length_um": 38500.0},
    "plain, pull-down": {"chain.0.nmos_width_um": 10.0, "chain.0.pmos_width_um": 20.0},
    "skewed, pull-down": {},
}


def _section_value(path, section, name):
    text = path.read_text()
    block = re.search(rf"(?ims)^\.lib\s+{section}\b(.*?)^\.endl", text)
    found = block and re.search(rf"(?im)^\s*\.param\s+{name}\s*=\s*([^\s]+)", block.group(1))
    if not found:
        raise SystemExit(f"no {name} in section {section} of {path.name}")
    return eval(found.group(1), {"__builtins__": {}})


def timer_rc_us(design, corner):
    """RC of the timer by hand from the kit's sheet values at this corner."""
    models = kit.kit_root() / sim.MODEL_FOLDER
    sheet = _section_value(models / "cornerRES.lib", f"res_{corner.res}", "rsh_rppd")
    area = _section_value(models / "cornerCAP.lib", f"cap_{corner.cap}", "cap_carea")
    tc1 = float(re.search(r"(?m)^\.model res_rppd r3_cmc(?:\n\+.*)*?\n\+tc1=(\S+)", (models / "resistors_mod.lib").read_text()).group(1))
    timer = design["timer"]
    resistance = timer["resistor_segments"] * sheet * timer["resistor_length_um"] / (timer["resistor_width_um"] + 0.006)
    resistance *= 1 + tc1 * (corner.temp - 27)
    capacitance = area * timer["cap_width_um"] * timer["cap_length_um"]
    return resistance * capacitance * 1e6


def with_ammeter(text):
    """The pad with a 0 V source in series with the clamp drains, which reads their current."""
    text = re.sub(r"(?m)^(XMC\d+) VDD ", r"\1 clamp_drain ", text)
    return text.replace(".ends esd_pad", "Vclamp VDD clamp_drain 0\n.ends esd_pad")


def main():
    known = runs.corners()
    base = runs.design()
    points, jobs = [], []
    for segments in SEGMENTS:
        for label, changes in CHAINS.items():
            table = runs.variant(base, **changes, **{"timer.resistor_segments": segments})
            text = runs.netlist(table)
            points.append((segments, label, table))
            jobs += [(with_ammeter(text), "ramp.sp", known["ss_wcs"]),
                     (with_ammeter(text), "ramp.sp", known["ff_hot_low"]),
                     (text, "gate.sp", known["ff_cold_bcs"])]
    results = runs.run_all(jobs)
    low, high = known["ff_cold_bcs"], known["ss_wcs"]
    lines = [runs.stamp("esd_pad_timer.py") + ": timer RC and inverter chain against the clamp",
             "current on the 20 us supply ramp at ss, 125 C, wcs and at ff, 125 C, 3.0 V, wcs, and the clamp gate",
             "during the +1 A event at ff, -40 C, bcs (least gate/rail ratio and largest lag from 2 to 100 ns).",
             "RC by hand from the kit's sheet values; plain is a 10/20 um first stage, skewed 60/10 um. The ramp",
             "current is the supply's, as the esd bench reads it, with the clamp drains' own beside it.",
             "segments  RC us low..high  chain                 ramp ss mA  clamp ss mA  ramp ff hot mA  clamp ff hot mA"
             "  gate/rail  lag mV  gate 1 V ns"]
    for index, (segments, label, table) in enumerate(points):
        ramp_ss, ramp_ff, gate = results[3 * index:3 * index + 3]
        lines.append(f"{segments:>8}  {timer_rc_us(table, low):>5.2f}..{timer_rc_us(table, high):<6.2f}   {label:<21} "
                     f"{ramp_ss['i_ramp_peak_ma']:>10.4f}  {ramp_ss['i_clamp_peak_ma']:>11.4f}  {ramp_ff['i_ramp_peak_ma']:>14.4f}  "
                     f"{ramp_ff['i_clamp_peak_ma']:>15.4f}  {gate['gate_drive_least']:>9.3f}  "
                     f"{gate['gate_lag_mv']:>6.1f}  {gate['gate_1v_ns']:>11.2f}")
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
