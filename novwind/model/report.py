import argparse
import datetime
import sys
import tempfile
from pathlib import Path

from novwind.model import drawn, fst, magic, opinions, paper, subckt, twoport

SPEC = "SG13G2 Process Specification"
ITF = "SG13G2 typical interconnect technology file"


def cite(sources):
    """Sources grouped by document, each row or layer named once."""
    rows = {}
    layers = []
    other = []
    for source in dict.fromkeys(sources):
        if source.startswith(f"{SPEC}, section "):
            section, _, row = source[len(f"{SPEC}, section "):].partition(", row ")
            rows.setdefault(section, []).append(row)
        elif source.startswith(f"{ITF}, "):
            layers.append(source[len(f"{ITF}, "):])
        else:
            other.append(source)
    parts = []
    if rows:
        parts.append(f"{SPEC}, " + "; ".join(f"section {section} ({', '.join(names)})"
                                            for section, names in sorted(rows.items())))
    if layers:
        parts.append(f"{ITF} ({', '.join(layers)})")
    return ". ".join(parts + other)


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _per_corner(label, values, digits=3):
    return [label] + [f"{value:.{digits}f}" for value in values]


def stack_section(models):
    rows = []
    for model in models:
        metals = model.sources["metals"]
        for name in (model.sources["lower"], "TopMetal1", model.sources["top"]):
            metal = metals[name]
            sources = metal.bottom.sources + metal.thickness.sources + metal.sheet_resistance.sources
            rows.append([model.corner_name, name, f"{metal.bottom.value:.3f}", f"{metal.thickness.value:.3f}",
                         f"{1000 * metal.sheet_resistance.value:.1f}", cite(sources)])
    via_rows = []
    for model in models:
        for via, value in model.sources["vias"].items():
            via_rows.append([model.corner_name, via, f"{value.value:g}", cite(value.sources)])
    substrate = models[0].substrate
    lines = ["## Stack", "",
             "Heights are the bottom of each metal above the silicon surface. The thin and thick corners "
             "scale each metal by the target over the extreme sheet resistance and each gap by the target "
             "over the extreme area capacitance.", ""]
    lines += _table(["corner", "metal", "bottom (um)", "thickness (um)", "sheet resistance (mohm/sq)", "sources"],
                    rows)
    lines += ["", "Resistance of one via:", ""]
    lines += _table(["corner", "via", "ohm", "source"], via_rows)
    lines += ["", f"The substrate is {substrate['resistivity'].value:g} ohm cm "
              f"({cite(substrate['resistivity'].sources)}), {substrate['thickness'].value:g} um thick with a "
              f"relative permittivity of {substrate['permittivity'].value:g} "
              f"({cite(substrate['thickness'].sources)}), the same at every stack corner.", ""]
    return lines


def model_section(models):
    corners = [model.corner_name for model in models]
    rows = []
    for index, coil in enumerate(models[0].coils):
        pick = [model.coils[index] for model in models]
        rows += [
            _per_corner(f"{coil.name} L_DC, Wheeler (nH)", [c.l_dc for c in pick], 4),
            _per_corner(f"{coil.name} lead and underpass term (nH)", [c.l_lead for c in pick], 4),
            _per_corner(f"{coil.name} Neumann L (nH)", [c.l_neumann for c in pick], 4),
            _per_corner(f"{coil.name} R_DC (ohm)", [c.r_dc for c in pick], 3),
            _per_corner(f"{coil.name} R_DC in the via arrays (ohm)", [c.r_via for c in pick], 3),
            _per_corner(f"{coil.name} R_DC, paper equation (2) (ohm)", [c.r_paper for c in pick], 3),
        ]
    rows += [
        _per_corner("Neumann M (nH)", [m.m for m in models], 4),
        _per_corner("k, Neumann with the via stacks (the subcircuit's K)", [m.k for m in models], 4),
        _per_corner("k, Neumann without the via stacks", [m.k_without_stacks for m in models], 4),
        _per_corner("k, closed form 0.9 - d_s/d_avg (not used)", [m.k_closed_form for m in models], 4),
    ]
    return ["## Inductance, coupling and resistance", ""] + _table(["figure"] + corners, rows) + [""]


def capacitance_section(models, extracted):
    corners = [model.corner_name for model in models]
    rows = [_per_corner("between the coils (fF)", [m.coil_to_coil() for m in models], 1)]
    for index, coil in enumerate(models[0].coils):
        rows.append(_per_corner(f"{coil.name} to substrate (fF)", [m.coil_to_substrate(index) for m in models], 1))
        rows.append(_per_corner(f"{coil.name} oxide, paper equations (5), (6) (fF)",
                                [m.coils[index].c_ox_paper for m in models], 1))
    rows.append(_per_corner("within each coil, underpass under its turns (fF)",
                            [sum(c.total for c in m.capacitors if c.kind == "own") / 2 for m in models], 2))
    rows.append(_per_corner("C_sub, paper equation (8) (fF)", [m.substrate["c_sub"] for m in models], 2))
    rows.append(_per_corner("R_sub, paper equation (9) (ohm)", [m.substrate["r_sub"] for m in models], 0))
    lines = ["## Capacitance", ""] + _table(["figure"] + corners, rows) + [""]
    if extracted is None:
        lines += ["Magic's capacitance was not compared (no extracted netlist given).", ""]
        return lines
    ratios = [_per_corner("between the coils, model over Magic", [m.coil_to_coil() / extracted.coils for m in models])]
    for index, coil in enumerate(models[0].coils):
        ratios.append(_per_corner(f"{coil.name} to substrate, model over Magic",
                                  [m.coil_to_substrate(index) / extracted.substrate[index] for m in models]))
    lines += [f"Magic's extraction of the same GDS (signoff's pex netlist, typical stack) holds "
              f"{extracted.coils:.1f} fF between the coils and "
              + " and ".join(f"{value:.1f} fF" for value in extracted.substrate)
              + " from the coils to substrate. The ratios are printed, not bounded.", ""]
    lines += _table(["ratio"] + corners, ratios) + [""]
    return lines


def extraction_section(models, figures):
    corners = [model.corner_name for model in models]
    rows = []
    for label, pick, digits in (
            ("L of P1-P3 at 1 GHz (nH)", lambda f: f.primary.l_nh, 4),
            ("L of P2-P4 at 1 GHz (nH)", lambda f: f.secondary.l_nh, 4),
            ("L mismatch (%)", lambda f: f.values()["l_mismatch_pct"], 3),
            ("k at 1 GHz, Im Z21 / sqrt(Im Z11 Im Z22)", lambda f: f.k, 4),
            ("k by the paper's equation (15), a magnitude", lambda f: f.k_paper, 4),
            ("SRF of P1-P3 (GHz)", lambda f: f.primary.srf_ghz, 2),
            ("SRF of P2-P4 (GHz)", lambda f: f.secondary.srf_ghz, 2),
            ("peak Q of P1-P3", lambda f: f.primary.q_peak, 2),
            ("frequency of that peak (GHz)", lambda f: f.primary.q_peak_ghz, 2),
            ("peak Q of P2-P4", lambda f: f.secondary.q_peak, 2)):
        rows.append(_per_corner(label, [pick(f) for f in figures], digits))
    lines = ["## Extracted figures", "",
             "Each coil is its own two-port (P1 and P3, or P2 and P4, against SUB) with the other coil left open. "
             "L = Im(1/Y11) / (2 pi f) and Q = Im(1/Y11) / Re(1/Y11), the SRF is the first zero crossing of "
             "Im(1/Y11), and the peak Q is taken below it. k comes from Z of the transformer two-port, P1 against "
             "P2 with P3 and P4 grounded, P1 and P2 the dotted ends. Touchstone files of the three two-ports of "
             "each corner are written beside the subcircuits.", ""]
    lines += _table(["figure"] + corners, rows) + [""]
    lines += ["At 1 GHz the capacitance between the coils adds to Im Z21, so the extracted k lies above the "
              "subcircuit's magnetic K at every corner.", ""]
    return lines


def opinion_section(found):
    rows = [[o.name, f"{o.figure:.4g}", f"{o.reference:.4g}", o.bound, "yes" if o.passed else "no"] for o in found]
    return (["## Second opinions", ""]
            + _table(["comparison", "figure", "reference", "bound", "within"], rows)
            + ["", "At low frequency Im(1/Y11) / (2 pi f) of a coil with resistance R and shunt capacitance C tends "
               "to L - R^2 C, not to L. R is highest at the thin corner, where the subcircuit's L at 0.1 GHz reads "
               "about 2 % under its series L. Without capacitors the same extraction gives the series L.", ""])


def paper_section(rerun):
    reported = rerun.reported
    rows = [
        ["L_DC, Wheeler (nH)", f"{rerun.l_dc:.3f}", f"{reported['l_dc_computed_nh']} computed, "
                                                    f"{reported['l_dc_measured_nh']} measured"],
        ["Neumann L, ideal centreline (nH)", f"{rerun.l_neumann:.3f}",
         f"{reported['l_range_nh'][0]:g} to {reported['l_range_nh'][1]:g} drawn for"],
        ["k, Neumann", f"{rerun.k:.3f}", f"{reported['k']}"],
        ["k, closed form", f"{rerun.k_closed_form:.3f}", f"{reported['k']}"],
        ["R_DC, equation (2) (ohm)", f"{rerun.r_dc:.3f}", f"{reported['r_dc_computed_ohm']} computed, "
                                                          f"{reported['r_dc_measured_ohm']} measured"],
    ]
    return (["## The published coil", "",
             "The transformer paper's 4-turn coil (inner diameter 100 um, track 6 um, outer diameter 160 um, so "
             "2 um between tracks) is drawn with the project's octagon tracks and modelled on the paper's 0.13 um "
             f"technology ({rerun.source}). It is a comparison only.", ""]
            + _table(["figure", "this model", "the paper"], rows) + [""])


def plots(models, figures, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    for quantity, label, pick in (("l", "L (nH)", lambda coil: coil.inductance_nh),
                                  ("q", "Q", lambda coil: coil.quality)):
        figure, axes = pyplot.subplots(figsize=(7, 4.5))
        for model, found in zip(models, figures):
            for coil, style in ((found.primary, "-"), (found.secondary, "--")):
                name = "P1-P3" if coil is found.primary else "P2-P4"
                below = coil.frequency <= coil.srf_ghz * 1e9
                axes.plot(coil.frequency[below] / 1e9, pick(coil)[below], style, label=f"{name} {model.corner_name}")
        axes.set_xscale("log")
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        path = Path(folder) / f"fst_{quantity}.png"
        figure.tight_layout()
        figure.savefig(path, dpi=120)
        pyplot.close(figure)
        written.append(path)
    return written


def write(gds, model_folder, netlist, target, command):
    drawing = drawn.read(gds)
    drawing.path = fst._relative(gds)
    models = [fst.build(drawing, corner) for corner in fst.CORNERS]
    extracted = magic.read(netlist) if netlist else None
    model_folder = Path(model_folder)
    found = []
    figures = []
    with tempfile.TemporaryDirectory(prefix="fst_report_") as runs:
        runs = Path(runs)
        found += opinions.known_circuits(runs / "known")
        for model in models:
            path = model_folder / f"fst_{model.corner_name}.sp"
            if not path.is_file():
                raise fst.ModelError(f"no subcircuit {path.name} in {fst._relative(model_folder)}; run the model first")
            if path.read_text() != subckt.emit(model):
                raise fst.ModelError(f"{path.name} is not the model of {drawing.path}; run the model again")
            extraction = twoport.extract(path, runs / model.corner_name)
            twoport.write_touchstone(extraction, model_folder, path.stem)
            figures.append(extraction)
            found += opinions.model_checks(model, extraction, path, runs / f"{model.corner_name}_checks")
    images = plots(models, figures, model_folder)
    rerun = paper.rerun()

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# fst model", "",
             f"Generated by `{command}` (the last step of `make model`) on {when} from `{drawing.path}` ({drawing.width:.2f} x "
             f"{drawing.height:.2f} um, {models[0].coils[0].turns} turns, outer diameter "
             f"{models[0].coils[0].outer_diameter:.2f} um, inner diameter {models[0].coils[0].inner_diameter:.2f} um). "
             "Do not edit it by hand.", ""]
    lines += model_section(models) + capacitance_section(models, extracted) + extraction_section(models, figures)
    lines += opinion_section(found) + paper_section(rerun) + stack_section(models)
    lines += ["## Plots", "",
              "L and Q of each coil against frequency at the three stack corners, up to each coil's SRF, are "
              "written by the same command to " + " and ".join(f"`{fst._relative(image)}`" for image in images)
              + " (not committed).", ""]
    Path(target).write_text("\n".join(lines))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.model.report",
                                     description="the fst model report from the drawn GDS and its subcircuits")
    parser.add_argument("gds")
    parser.add_argument("--model", required=True, help="folder with fst_nominal.sp, fst_thin.sp and fst_thick.sp")
    parser.add_argument("--magic", help="Magic's extracted netlist of the same GDS")
    parser.add_argument("--out", required=True, help="the report to write")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m novwind.model.report"] + list(sys.argv[1:] if argv is None else argv))
    try:
        found = write(arguments.gds, arguments.model, arguments.magic, arguments.out, command)
    except fst.FAILURES + (twoport.ExtractionError,) as error:
        print(f"report: FAIL: {error}", file=sys.stderr)
        return 1
    for opinion in found:
        print(f"{'within' if opinion.passed else 'OUTSIDE'} {opinion.bound:>16s}  {opinion.name}: "
              f"{opinion.figure:.4g} against {opinion.reference:.4g}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
