import tomllib
from pathlib import Path

import klayout.db as db

from novwind import kit
from novwind.layout import reader

CASES = Path(__file__).resolve().parent / "cases" / "draw" / "layout_cases.toml"
KINDS = ("remove_shapes",)


class EditError(RuntimeError):
    pass


def load(path=CASES):
    try:
        with open(path, "rb") as handle:
            text = tomllib.load(handle)
    except OSError as error:
        raise EditError(f"can't read the case file {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise EditError(f"the case file {Path(path).name} is garbled: {error}") from error
    cases = text.get("case")
    if not isinstance(cases, list) or not cases:
        raise EditError(f"the case file {Path(path).name} holds no [[case]] tables")
    found = {}
    for case in cases:
        _check_case(case)
        if case["name"] in found:
            raise EditError(f"case {case['name']} is given twice")
        found[case["name"]] = case
    return found


def _check_case(case):
    if not isinstance(case, dict) or not isinstance(case.get("name"), str):
        raise EditError(f"a case needs a name, not {case!r}")
    where = f"case {case['name']}"
    if not isinstance(case.get("block"), str):
        raise EditError(f"{where} names no block")
    edits = case.get("edits")
    if not isinstance(edits, list) or not edits:
        raise EditError(f"{where} has no edits")
    for number, edit in enumerate(edits, 1):
        _check_edit(edit, f"{where}, edit {number}")
    removed = case.get("removed")
    if not isinstance(removed, dict) or not removed:
        raise EditError(f"{where} gives no removed counts per layer")
    for layer, count in removed.items():
        _whole(count, f"{where}, removed {layer}")
    counted = {}
    for edit in edits:
        counted[edit["layer"]] = counted.get(edit["layer"], 0) + edit["count"]
    if counted != removed:
        raise EditError(f"{where}: its edits remove {counted}, its removed counts say {removed}")


def _check_edit(edit, where):
    if not isinstance(edit, dict) or edit.get("kind") not in KINDS:
        kind = edit.get("kind") if isinstance(edit, dict) else edit
        raise EditError(f"{where}: unknown edit {kind!r}, the kinds are {', '.join(KINDS)}")
    if not isinstance(edit.get("layer"), str):
        raise EditError(f"{where} names no layer")
    try:
        kit.layer(edit["layer"])
    except kit.KitError as error:
        raise EditError(f"{where}: {error}") from error
    window = edit.get("window")
    if (not isinstance(window, list) or len(window) != 4
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in window)
            or window[2] <= window[0] or window[3] <= window[1]):
        raise EditError(f"{where}: the window must be [x0, y0, x1, y1] in um with x0 < x1 and y0 < y1, "
                        f"not {window!r}")
    _whole(edit.get("count"), f"{where}, count")


def _whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise EditError(f"{where} must be a whole number of 1 or more, not {value!r}")


def _nm(value):
    return round(value * 1000)


def _remove_shapes(layout, top, edit, where):
    index = layout.layer(*kit.layer(edit["layer"]))
    window = db.Box(*(_nm(value) for value in edit["window"]))
    shapes = top.shapes(index)
    found = [shape for shape in shapes.each() if not shape.is_text() and shape.bbox().inside(window)]
    if len(found) != edit["count"]:
        raise EditError(f"{where}: {len(found)} {edit['layer']} shapes lie in {edit['window']}, "
                        f"the case says {edit['count']}")
    removed = db.Region([shape.polygon for shape in found])
    for shape in found:
        shapes.erase(shape)

    # a shape left over the removed ones would keep the place drawn
    left = db.Region(shapes) & removed
    if not left.is_empty():
        raise EditError(f"{where}: {edit['layer']} still covers {left.bbox()} after the removal")


def apply(case_name, gds_in, gds_out, cases=CASES):
    found = load(cases)
    if case_name not in found:
        raise EditError(f"no case {case_name!r} in {Path(cases).name}; it holds {', '.join(found)}")
    case = found[case_name]

    try:
        layout, top = reader.read_layout(gds_in)
    except (OSError, ValueError) as error:
        raise EditError(f"can't read the layout {gds_in}: {error}") from error
    if top.name != case["block"]:
        raise EditError(f"case {case_name} edits {case['block']}, but {Path(gds_in).name} has the top cells {top.name}")
    top.flatten(-1, True)

    for number, edit in enumerate(case["edits"], 1):
        _remove_shapes(layout, top, edit, f"case {case_name}, edit {number}")

    Path(gds_out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_out))
    return Path(gds_out)
