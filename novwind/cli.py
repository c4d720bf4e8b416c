import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from novwind import kit
from novwind.blocks import fst as block
from novwind.model import drawn, fst, subckt, twoport

REPORT = "fst_report.txt"


def _parameters(arguments):
    if arguments.design:
        if any(value is not None for value in (arguments.turns, arguments.width, arguments.space, arguments.inner)):
            raise kit.RuleError("give either --design or the parameters, not both")
        path = Path(arguments.design)
        if not path.is_file():
            raise kit.RuleError(f"no design file at {path}")
        try:
            return block.FstParameters.from_toml(path)
        except (ValueError, TypeError) as error:
            raise kit.RuleError(f"{path.name} cannot be read: {error}") from None
    missing = [name for name in ("turns", "width", "space", "inner") if getattr(arguments, name) is None]
    if missing:
        raise kit.RuleError(f"missing {', '.join('--' + name for name in missing)} (or give --design)")
    return block.FstParameters(turns=arguments.turns, width_um=arguments.width, space_um=arguments.space,
                               inner_diameter_um=arguments.inner, lower_metal=arguments.lower,
                               underpass_metal=arguments.underpass, crossing_vias=arguments.crossing_vias)


def _report(parameters, drawing, models, extracted):
    lines = [f"fst: {parameters.turns} turns of {parameters.width_um:g} um at {parameters.space_um:g} um, "
             f"inner diameter {parameters.inner_diameter_um:g} um, {parameters.lower_metal} under TopMetal2",
             f"box {drawing.width:.2f} x {drawing.height:.2f} um",
             f"{'corner':8} {'L nH':>7} {'k':>7} {'R_DC ohm':>9} {'SRF GHz':>8} {'peak Q':>7}"]
    for model, figures in zip(models, extracted):
        values = figures.values()
        lines.append(f"{model.corner_name:8} {min(values['l_pri_nh'], values['l_sec_nh']):>7.3f} {values['k']:>7.4f} "
                     f"{max(coil.r_dc for coil in model.coils):>9.2f} "
                     f"{min(values['srf_pri_ghz'], values['srf_sec_ghz']):>8.2f} "
                     f"{min(values['q_pri_peak'], values['q_sec_peak']):>7.2f}")
    lines.append("L, SRF and peak Q of the weaker coil, R_DC of the larger, k from Z at 1 GHz")
    return "\n".join(lines) + "\n"


def generate(parameters, folder, progress):
    """Every output for one set of parameters, written into folder."""
    folder = Path(folder)
    progress("drawing the layout")
    cell = block.build(parameters)
    gds = folder / "fst.gds"
    block.write_gds(cell, gds)

    progress("modelling the three stack corners")
    drawing = drawn.read(gds)
    drawing.path = gds.name
    models = [fst.build(drawing, corner) for corner in fst.CORNERS]
    netlists = []
    for model in models:
        path = folder / f"fst_{model.corner_name}.sp"
        path.write_text(subckt.emit(model))
        netlists.append(path)

    extracted = []
    with tempfile.TemporaryDirectory(prefix="novwind_twoport_") as runs:
        for model, path in zip(models, netlists):
            progress(f"two-port extraction at the {model.corner_name} corner")
            figures = twoport.extract(path, Path(runs) / model.corner_name)
            twoport.write_touchstone(figures, folder, path.stem)
            extracted.append(figures)
    report = _report(parameters, drawing, models, extracted)
    (folder / REPORT).write_text(report)
    return report


def fst_command(arguments):
    if arguments.kit != kit.KIT_NAME:
        raise kit.KitError(f"unknown kit '{arguments.kit}': novwind draws for {kit.KIT_NAME} only")
    kit.kit_root(arguments.kit)
    parameters = _parameters(arguments)
    block.frame(parameters)

    out = Path(arguments.out)
    if out.exists() and not out.is_dir():
        raise kit.RuleError(f"{out} is not a folder")
    with tempfile.TemporaryDirectory(prefix="novwind_fst_") as staging:
        report = generate(parameters, staging, lambda step: print(f"novwind fst: {step}", flush=True))
        out.mkdir(parents=True, exist_ok=True)
        for path in sorted(Path(staging).iterdir()):
            shutil.copyfile(path, out / path.name)
    print(report, end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novwind", description="SG13G2 RF blocks from parameters")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("fst", help="the fully symmetrical 1:1 transformer with its model")
    command.add_argument("--turns", type=int, help="turns per coil")
    command.add_argument("--width", type=float, help="track width (um)")
    command.add_argument("--space", type=float, help="space between tracks (um)")
    command.add_argument("--inner", type=float, help="inner diameter across flats (um)")
    command.add_argument("--lower", default="Metal5", help="lower turn metal (default Metal5)")
    command.add_argument("--underpass", default="TopMetal1", help="underpass metal (default TopMetal1)")
    command.add_argument("--crossing-vias", type=int, default=3, help="TopVia2 per crossing lane (default 3)")
    command.add_argument("--design", help="a design file such as designs/fst.toml, in place of the parameters")
    command.add_argument("--kit", default=kit.KIT_NAME, help=f"the kit, under PDK_ROOT (default {kit.KIT_NAME})")
    command.add_argument("--out", required=True, help="folder for the GDS, subcircuits, Touchstone files and report")
    arguments = parser.parse_args(argv)
    try:
        return fst_command(arguments)
    except fst.FAILURES + (twoport.ExtractionError,) as error:
        print(f"novwind fst: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
