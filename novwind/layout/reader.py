from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from novwind import kit


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path} as a layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


@dataclass
class Extraction:
    layout: db.Layout
    top: db.Cell
    netlist: db.LayoutToNetlist
    metals: dict
    cuts: dict
    labels: list


def extract_nets(path):
    layout, top = read_layout(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    metals = {}
    for metal in kit.METALS:
        metals[metal] = l2n.make_layer(layout.layer(*kit.layer(metal)), metal)
        l2n.connect(metals[metal])
    cuts = {}
    for lower, via in zip(kit.METALS, kit.VIAS):
        upper = kit.METALS[kit.METALS.index(lower) + 1]
        cuts[via] = l2n.make_layer(layout.layer(*kit.layer(via)), via)
        l2n.connect(metals[lower], cuts[via])
        l2n.connect(cuts[via], metals[upper])
    l2n.extract_netlist()

    # labels are probed on their own metal, from the top cell only
    text_layers = {kit.layer(metal, "text"): metal for metal in kit.METALS}
    labels = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        metal = text_layers.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                text = shape.text
                point = db.DPoint(text.x * layout.dbu, text.y * layout.dbu)
                labels.append((text.string, metal, point, l2n.probe_net(metals[metal], point)))
    return Extraction(layout, top, l2n, metals, cuts, labels)
