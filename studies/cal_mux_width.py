"""The transmission gates' width against on-resistance, capacitance and the resonance that the
capacitance at IN_A makes with a 2.5 nH coil; then the select inverter against the same figures.

    python3 studies/cal_mux_width.py
"""

import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent))

import cal_mux_runs as runs  # noqa: E402

# whole 10 um fingers, equal nmos and pmos widths
WIDTHS_UM = (100.0, 160.0, 200.0, 240.0, 280.0, 320.0, 340.0, 360.0, 400.0, 480.0)
INVERTERS_UM = ((10.0, 20.0), (20.0, 40.0), (40.0, 80.0), (100.0, 200.0))
COIL_NH = 2.5
# the gates' shortest drawn lengths (rules Gat.a3 and Gat.a4), under their 3.3 V rating
SHORTEST_UM = {"nmos": 0.45, "pmos": 0.4}


def resonance_ghz(capacitance_ff, inductance_nh=COIL_NH):
    return 1 / (2 * math.pi * math.sqrt(inductance_nh * 1e-9 * capacitance_ff * 1e-15)) / 1e9


def shortest(text):
    # the design check refuses these lengths, so the netlist is edited instead
    for kind, length in SHORTEST_UM.items():
        text, count = re.subn(rf"^(XM{kind[0].upper()}[AB] .* sg13_hv_{kind} w=\S+) l=\S+", rf"\1 l={length:g}u", text,
                              flags=re.MULTILINE)
        if count != 2:
            raise SystemExit(f"cal_mux_width: {count} gate {kind} lines where two were expected")
    return text


def main():
    known = runs.corners()
    base = runs.design()
    switch, inverter = base["switch"], base["inverter"]
    ss, tt, ff = known["ss"], known["tt"], known["ff"]

    jobs = []
    for width in WIDTHS_UM:
        text = runs.netlist(runs.variant(base, **{"switch.nmos_width_um": width, "switch.pmos_width_um": width}))
        jobs += [(text, "ron.sp", ss), (text, "ron.sp", tt), (text, "ac.sp", ss), (text, "ac.sp", tt), (text, "ac.sp", ff)]
    for nmos, pmos in INVERTERS_UM:
        text = runs.netlist(runs.variant(base, **{"inverter.nmos_width_um": nmos, "inverter.pmos_width_um": pmos}))
        jobs += [(text, "ac.sp", ss), (text, "ac.sp", tt)]
    review = shortest(runs.netlist(runs.variant(base, **{"switch.nmos_width_um": 240.0, "switch.pmos_width_um": 240.0})))
    jobs += [(review, "ron.sp", ss), (review, "ac.sp", ss), (review, "ac.sp", tt)]
    results = iter(runs.run_all(jobs))

    lines = [runs.stamp("cal_mux_width.py") + ": gate width against r_on, il, iso and capacitance",
             f"equal nmos and pmos widths in {switch['finger_width_um']:g} um fingers, L {switch['nmos_length_um']:g} / "
             f"{switch['pmos_length_um']:g} um; inverter {inverter['nmos_width_um']:g} / {inverter['pmos_width_um']:g} um; "
             f"f_res is the resonance of c_on_in_a with {COIL_NH:g} nH",
             "| W um | r_on ss ohm | peak V ss | r_on tt ohm | il ss dB | iso ss dB | c_on_in_a tt fF | c_on_in_a ff fF "
             "| c_off_in_a tt fF | c_on_out_a tt fF | f_res tt GHz | f_res ff GHz |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for width in WIDTHS_UM:
        ron_ss, ron_tt, ac_ss, ac_tt, ac_ff = (next(results) for _ in range(5))
        lines.append(f"| {width:g} | {ron_ss['r_on_max_ohm']:.1f} | {ron_ss['r_on_peak_v']:.3f} | {ron_tt['r_on_max_ohm']:.1f} "
                     f"| {ac_ss['il_db']:.2f} | {ac_ss['iso_db']:.1f} | {ac_tt['c_on_in_a_ff']:.0f} | {ac_ff['c_on_in_a_ff']:.0f} "
                     f"| {ac_tt['c_off_in_a_ff']:.0f} | {ac_tt['c_on_out_a_ff']:.0f} | {resonance_ghz(ac_tt['c_on_in_a_ff']):.2f} "
                     f"| {resonance_ghz(ac_ff['c_on_in_a_ff']):.2f} |")

    lines += ["", f"select inverter at the committed gates ({switch['nmos_width_um']:g} um each)",
              "| inverter nmos / pmos um | il_a ss dB | il_b ss dB | iso_a ss dB | iso_b ss dB | c_on_in_a tt fF | c_on_in_b tt fF |",
              "|---|---|---|---|---|---|---|"]
    for nmos, pmos in INVERTERS_UM:
        ac_ss, ac_tt = next(results), next(results)
        lines.append(f"| {nmos:g} / {pmos:g} | {ac_ss['il_a_db']:.2f} | {ac_ss['il_b_db']:.2f} | {ac_ss['iso_a_db']:.1f} "
                     f"| {ac_ss['iso_b_db']:.1f} | {ac_tt['c_on_in_a_ff']:.0f} | {ac_tt['c_on_in_b_ff']:.0f} |")

    ron_ss, ac_ss, ac_tt = next(results), next(results), next(results)
    lines += ["", f"240 um gates at the shortest lengths, {SHORTEST_UM['nmos']:g} / {SHORTEST_UM['pmos']:g} um",
              f"r_on ss {ron_ss['r_on_max_ohm']:.1f} ohm at {ron_ss['r_on_peak_v']:.3f} V, il ss {ac_ss['il_db']:.2f} dB, "
              f"iso ss {ac_ss['iso_db']:.1f} dB, c_on_in_a tt {ac_tt['c_on_in_a_ff']:.0f} fF"]
    runs.publish(__file__, lines)


if __name__ == "__main__":
    main()
