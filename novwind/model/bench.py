import argparse
import dataclasses
import os
import sys
from pathlib import Path

from novwind.model import drawn, fst, magic, subckt, twoport


def corner_from_environment():
    text = os.environ.get("SIGNOFF_STACK")
    if text is None:
        raise fst.ModelError("SIGNOFF_STACK is not set; it names the stack corner (0 nominal, -1 thin, +1 thick)")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (-1.0, 0.0, 1.0):
        raise fst.ModelError(f"SIGNOFF_STACK is {text.strip()!r}, not 0, -1 or +1")
    return int(value)


def figures(model, extracted, drawing):
    values = extracted.values()
    resistances = [coil.r_dc for coil in model.coils]
    values["rdc_mismatch_pct"] = fst.mismatch(*resistances)
    smaller = min(extracted.primary.l_nh, extracted.secondary.l_nh)
    values["l_per_area_ph_um2"] = 1000 * smaller / (drawing.width * drawing.height)
    order = ("l_pri_nh", "l_sec_nh", "l_mismatch_pct", "rdc_mismatch_pct", "k", "srf_pri_ghz", "srf_sec_ghz",
             "q_pri_peak", "q_sec_peak", "l_per_area_ph_um2")
    return {name: values[name] for name in order}


def scaled_to(model, extracted, kinds):
    """The model with the named kinds of capacitor scaled to Magic's totals."""
    scales = {"coils": extracted.coils / model.coil_to_coil()}
    for index in range(len(model.coils)):
        scales[("substrate", index)] = extracted.substrate[index] / model.coil_to_substrate(index)
    capacitors = []
    for capacitor in model.capacitors:
        key = capacitor.kind if capacitor.kind == "coils" else (capacitor.kind, capacitor.coils[0])
        scale = scales.get(key, 1.0) if capacitor.kind in kinds else 1.0
        capacitors.append(dataclasses.replace(capacitor, plate=capacitor.plate * scale,
                                              fringe=capacitor.fringe * scale))
    return dataclasses.replace(model, capacitors=capacitors)


def capacitance_lines(model, netlist, folder):
    extracted = magic.read(netlist)
    path = Path(folder) / f"fst_{model.corner_name}_magic_coupling.sp"
    path.write_text(subckt.emit(scaled_to(model, extracted, ("coils",))))
    k, _, _ = twoport.coupling(path, Path(folder) / "magic_coupling")
    path = Path(folder) / f"fst_{model.corner_name}_magic_all.sp"
    path.write_text(subckt.emit(scaled_to(model, extracted, ("coils", "substrate"))))
    resonances = [twoport.coil(path, kind, Path(folder) / f"magic_{kind}")[0].srf_ghz for kind in ("pri", "sec")]
    lines = [f"# k at 1 GHz with the capacitance between the coils scaled to Magic's: {k:.4f}",
             f"# SRF with every coil-to-coil and coil-to-substrate capacitance scaled to Magic's: "
             f"{resonances[0]:.2f} and {resonances[1]:.2f} GHz",
             f"# Magic's extraction: {extracted.coils:.2f} fF between the coils, model {model.coil_to_coil():.2f} fF, "
             f"ratio {model.coil_to_coil() / extracted.coils:.3f}"]
    for index, coil in enumerate(model.coils):
        ours = model.coil_to_substrate(index)
        lines.append(f"# Magic's extraction: {extracted.substrate[index]:.2f} fF from {coil.name} to substrate, "
                     f"model {ours:.2f} fF, ratio {ours / extracted.substrate[index]:.3f}")
    return lines


def run(gds, folder, netlist):
    corner = corner_from_environment()
    if not Path(gds).is_file():
        raise fst.ModelError(f"no layout at {gds}; run make first")
    drawing = drawn.read(gds)
    drawing.path = fst._relative(gds)
    model = fst.build(drawing, corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"fst_{model.corner_name}.sp"
    path.write_text(subckt.emit(model))
    extracted = twoport.extract(path, folder / "twoport")
    notes = [f"# stack corner {model.corner_name}: magnetic K {model.k:.4f} (Neumann, via stacks included), "
             f"k at 1 GHz {extracted.k:.4f}, the paper's equation (15) {extracted.k_paper:.4f}",
             f"# R_DC {model.coils[0].r_dc:.4f} and {model.coils[1].r_dc:.4f} ohm, "
             f"L at 1 GHz {extracted.primary.l_nh:.4f} and {extracted.secondary.l_nh:.4f} nH"]
    if netlist:
        notes += capacitance_lines(model, netlist, folder)
    else:
        notes.append("# Magic's capacitance: not compared, SIGNOFF_NETLIST is not set")
    return figures(model, extracted, drawing), notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.model.bench",
                                     description="the rf bench of fst at the stack corner that SIGNOFF_STACK names")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or "build/bench/rf"
    try:
        values, notes = run(arguments.gds, folder, os.environ.get("SIGNOFF_NETLIST"))
    except fst.FAILURES + (twoport.ExtractionError,) as error:
        print(f"rf: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(notes))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
