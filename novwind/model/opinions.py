import math
from dataclasses import dataclass
from pathlib import Path

from novwind.model import twoport

KNOWN_L_NH = 2.5
KNOWN_K = 0.8
# a small shunt capacitance puts the known coils' resonance near 50 GHz, inside the sweep
KNOWN_C_FF = 4.0
# an inductor between two driven ports would close a loop of sources at DC
KNOWN_R_OHM = 0.001
LC_L_NH = 2.0
LC_C_FF = 100.0
LC_R_OHM = 1.0
L_BOUND = 0.02
K_BOUND = 0.01
SRF_BOUND = 0.02
BARE_K_BOUND = 0.002


@dataclass
class Opinion:
    name: str
    figure: float
    reference: float
    bound: str
    passed: bool


def within_relative(figure, reference, bound):
    return math.isfinite(figure) and abs(figure / reference - 1) <= bound


def within_absolute(figure, reference, bound):
    return math.isfinite(figure) and abs(figure - reference) <= bound


def coupled_inductors(k):
    return "\n".join([
        f"* two {KNOWN_L_NH} nH coils coupled by K = {k:+g}",
        f".subckt known P1 P2 P3 P4 SUB",
        f"L1 P1 end1 {KNOWN_L_NH}n",
        f"L2 P2 end2 {KNOWN_L_NH}n",
        f"R1 end1 P3 {KNOWN_R_OHM}",
        f"R2 end2 P4 {KNOWN_R_OHM}",
        f"K1 L1 L2 {k:g}",
        f"C1 P1 SUB {KNOWN_C_FF}f",
        f"C2 P2 SUB {KNOWN_C_FF}f",
        ".ends known",
    ]) + "\n"


def tank():
    return "\n".join([
        f"* {LC_L_NH} nH with {LC_R_OHM} ohm across {LC_C_FF} fF between P1 and P3",
        ".subckt tank P1 P2 P3 P4 SUB",
        f"L1 P1 inner {LC_L_NH}n",
        f"R1 inner P3 {LC_R_OHM}",
        f"C1 P1 P3 {LC_C_FF}f",
        "R2 P2 P4 1",
        ".ends tank",
    ]) + "\n"


def tank_resonance_ghz():
    return 1 / (2 * math.pi * math.sqrt(LC_L_NH * 1e-9 * LC_C_FF * 1e-15)) / 1e9


def _element_lines(text, change):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and not line.lstrip().startswith(("*", ".")) and words[0][0].upper() in "LRCK":
            line = change(line)
        if line is not None:
            lines.append(line)
    return "\n".join(lines) + "\n"


def swap_secondary(text):
    """The subcircuit with the secondary's two ends exchanged inside, its port list unchanged."""
    def change(line):
        words = line.split()
        if words[0][0].upper() == "K":
            return line
        swap = {"P2": "P4", "P4": "P2"}
        return " ".join([words[0]] + [swap.get(word, word) for word in words[1:3]] + words[3:])
    return _element_lines(text, change)


def without_capacitors(text):
    return _element_lines(text, lambda line: None if line.split()[0][0].upper() == "C" else line)


def _write(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def known_circuits(folder):
    opinions = []
    for k in (KNOWN_K, -KNOWN_K):
        path = _write(folder, f"known_{'plus' if k > 0 else 'minus'}.sp", coupled_inductors(k))
        primary, _ = twoport.coil(path, "pri", Path(folder) / f"run_known_{k:+g}")
        extracted, _, _ = twoport.coupling(path, Path(folder) / f"run_known_{k:+g}")
        opinions += [
            Opinion(f"L of a {KNOWN_L_NH} nH coil, K = {k:+g} (nH)", primary.l_nh, KNOWN_L_NH, "2 %",
                    within_relative(primary.l_nh, KNOWN_L_NH, L_BOUND)),
            Opinion(f"k of coils coupled by K = {k:+g}", extracted, k, "0.01, same sign",
                    within_absolute(extracted, k, K_BOUND) and extracted * k > 0),
        ]
    path = _write(folder, "tank.sp", tank())
    resonance, _ = twoport.coil(path, "pri", Path(folder) / "run_tank")
    reference = tank_resonance_ghz()
    opinions.append(Opinion(f"SRF of {LC_L_NH} nH and {LC_C_FF} fF, against 1/(2 pi sqrt(LC)) (GHz)",
                            resonance.srf_ghz, reference, "2 %", within_relative(resonance.srf_ghz, reference, SRF_BOUND)))
    return opinions


def model_checks(model, figures, subckt, folder):
    """Second opinions on one corner's subcircuit and its extracted figures."""
    corner = model.corner_name
    text = Path(subckt).read_text()
    opinions = []
    for coil, extracted in zip(model.coils, (figures.primary, figures.secondary)):
        low = extracted.inductance_nh[0]
        opinions.append(Opinion(f"{corner}: {coil.name} L at {extracted.frequency[0] / 1e9:g} GHz against the "
                                f"series L (nH)", low, coil.l_series, "2 %", within_relative(low, coil.l_series, L_BOUND)))
    opinions.append(Opinion(f"{corner}: sign of the extracted k against the Neumann M", figures.k, model.m,
                            "same sign", figures.k * model.m > 0))
    swapped = _write(folder, f"{corner}_swapped.sp", swap_secondary(text))
    reversed_k, _, _ = twoport.coupling(swapped, Path(folder) / f"run_{corner}_swapped")
    opinions.append(Opinion(f"{corner}: k with the secondary's ends exchanged", reversed_k, -figures.k,
                            "opposite sign", reversed_k * figures.k < 0))
    bare = _write(folder, f"{corner}_bare.sp", without_capacitors(text))
    for coil, kind in zip(model.coils, ("pri", "sec")):
        frequency, y = twoport.admittance(bare, kind, Path(folder) / f"run_{corner}_bare_{kind}")
        low = (1 / y[0, 0, 0]).imag / (2 * math.pi * frequency[0]) * 1e9
        opinions.append(Opinion(f"{corner}: {coil.name} L at {frequency[0] / 1e9:g} GHz without capacitors "
                                f"against the series L (nH)", low, coil.l_series, "2 %",
                                within_relative(low, coil.l_series, L_BOUND)))
    bare_k, _, _ = twoport.coupling(bare, Path(folder) / f"run_{corner}_bare")
    opinions.append(Opinion(f"{corner}: k without capacitors against the Neumann K", bare_k, model.k, "0.002",
                            within_absolute(bare_k, model.k, BARE_K_BOUND)))
    return opinions

