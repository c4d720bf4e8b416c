"""The SPICE view of a cell: the transformers' model subcircuits at each stack corner, the pad's and
the mux's schematics with the kit's device names.

    python3 -m novwind.views.spice CELL OUT.spice
"""

import argparse
import sys
from pathlib import Path

from novwind import kit
from novwind.blocks import cal_mux, esd_pad

TRANSFORMERS = {"fst": "build/gds/fst.gds", "fst_q": "build/gds/fst_q.gds"}
BLOCKS = {"esd_pad": (esd_pad, "designs/esd_pad.toml"), "cal_mux": (cal_mux, "designs/cal_mux.toml")}
CELLS = tuple(TRANSFORMERS) + tuple(BLOCKS)


class ViewError(RuntimeError):
    pass


def _title(cell, source):
    return f"* {cell} SPICE view, written by python3 -m novwind.views.spice from {source}; do not edit"


def transformer(cell, gds):
    from novwind.model import drawn, fst, subckt

    drawing = drawn.read(gds)
    drawing.path = Path(gds).as_posix()
    lines = [_title(cell, drawing.path),
             f"* one subcircuit per stack corner: {', '.join(f'{cell}_{fst.CORNER_FILES[corner]}' for corner in fst.CORNERS)}; "
             "ports P1 P2 P3 P4 and the substrate SUB"]
    for corner in fst.CORNERS:
        model = fst.build(drawing, corner)
        lines.append("")
        lines.append(subckt.emit(model, f"{cell}_{fst.CORNER_FILES[corner]}").rstrip("\n"))
    return "\n".join(lines) + "\n"


def block(cell, module, design):
    text = module.netlist(module.read(design), design)
    body = [line for line in text.splitlines() if not line.startswith("* " + cell + ", written by")]
    return "\n".join([_title(cell, design)] + body) + "\n"


def view(cell, root="."):
    if cell in TRANSFORMERS:
        gds = Path(root) / TRANSFORMERS[cell]
        if not gds.is_file():
            raise ViewError(f"no {TRANSFORMERS[cell]}; run make first")
        return transformer(cell, gds)
    if cell in BLOCKS:
        module, design = BLOCKS[cell]
        return block(cell, module, design)
    raise ViewError(f"unknown cell {cell!r}; the cells are {', '.join(CELLS)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.views.spice", description="write a cell's SPICE view")
    parser.add_argument("cell", help=", ".join(CELLS))
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        text = view(arguments.cell)
    except (ViewError, OSError, ValueError, RuntimeError, kit.KitError) as error:
        print(f"spice view: {error}", file=sys.stderr)
        return 2
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
