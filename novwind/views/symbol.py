import argparse
import math
import re
import sys
from pathlib import Path

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
DIRECTIONS = ("in", "out", "inout")
SIDES = ("left", "right", "top", "bottom")

# drawing units, on xschem's 10-unit snap
PITCH = 20
STUB = 20
PIN_HALF = 2.5
CHARACTER = 6
TEXT = 0.2


class SymbolError(ValueError):
    pass


def _check_name(kind, name):
    # xschem reads [ ] : , as bus syntax and = { } " \ @ as property syntax, and the name
    # also ends up as a SPICE node or subcircuit name
    if not NAME.match(name):
        raise SymbolError(f"{kind} {name!r} is not a name xschem can take: "
                          "use a letter, then letters, digits or underscores")


def default_side(port, direction):
    upper = port.upper()
    if upper.startswith(("VDD", "VCC", "VPWR")):
        return "top"
    if upper.startswith(("VSS", "GND", "VGND")) or upper == "SUB":
        return "bottom"
    return "right" if direction == "out" else "left"


def _checked(cell, ports, directions, sides, corner, lvs_ports):
    _check_name("cell", cell)
    if isinstance(ports, str):
        ports = ports.split()
    ports = list(ports)
    if not ports:
        raise SymbolError(f"{cell} has no ports")
    seen = {}
    for port in ports:
        _check_name("port", port)
        # SPICE node names are case-insensitive
        if port.upper() in seen:
            raise SymbolError(f"port {port} is repeated (as {seen[port.upper()]})")
        seen[port.upper()] = port

    for label, table, allowed in (("direction", directions, DIRECTIONS), ("side", sides, SIDES)):
        for port, value in table.items():
            if port not in ports:
                raise SymbolError(f"{label} given for {port}, which is not a port of {cell}")
            if value not in allowed:
                raise SymbolError(f"{label} {value!r} of {port} is not one of {', '.join(allowed)}")

    if corner is not None:
        _check_name("corner", corner)
    for port in lvs_ports:
        if port not in ports:
            raise SymbolError(f"LVS port {port} is not a port of {cell}")
    if len(set(lvs_ports)) != len(lvs_ports):
        raise SymbolError(f"an LVS port is repeated in {' '.join(lvs_ports)}")
    return ports


def _number(value):
    text = f"{value:.2f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _centred(count, pitch):
    return [pitch * index - pitch * (count - 1) / 2 for index in range(count)]


def _up_to(value, step):
    return step * math.ceil(value / step)


def write(cell, ports, directions=None, sides=None, corner=None, lvs_ports=()):
    """xschem symbol text of a cell whose pins are netlisted in the order of ports.

    With a corner, an instance calls the model subcircuit CELL_CORNER, where CORNER is the
    instance's corner property and defaults to the one given. lvs_ports are the pins of the
    LVS netlist where they differ."""
    directions = dict(directions or {})
    sides = dict(sides or {})
    lvs_ports = list(lvs_ports)
    ports = _checked(cell, ports, directions, sides, corner, lvs_ports)
    direction = {port: directions.get(port, "inout") for port in ports}
    side = {port: sides.get(port) or default_side(port, direction[port]) for port in ports}
    placed = {name: [port for port in ports if side[port] == name] for name in SIDES}

    # box size
    rows = max(len(placed["left"]), len(placed["right"]), 1)
    row_y = _centred(rows, PITCH)
    longest = {name: max((len(port) for port in placed[name]), default=0) for name in SIDES}
    across = max(longest["top"], longest["bottom"])
    column_pitch = max(PITCH, _up_to(CHARACTER * across + 10, PITCH))
    columns = max(len(placed["top"]), len(placed["bottom"]))
    half_width = max(40,
                     _up_to((CHARACTER * (longest["left"] + longest["right"]) + 30) / 2, 10),
                     _up_to(column_pitch * max(columns - 1, 0) / 2 + CHARACTER * across / 2 + 10, 10))
    top = row_y[0] - PITCH - (10 if placed["top"] else 0)
    bottom = row_y[-1] + PITCH + (10 if placed["bottom"] else 0)

    # header
    pinlist = " ".join(f"@@{port}" for port in lvs_ports)
    if corner is not None:
        properties = [f'format="@name @pinlist {cell}_@corner"']
        if lvs_ports:
            properties.append(f'lvs_format="@name {pinlist} {cell}"')
        properties.append(f'template="name=x1 corner={corner}"')
    else:
        properties = ['format="@name @pinlist @symname"']
        if lvs_ports:
            properties.append(f'lvs_format="@name {pinlist} @symname"')
        properties.append('template="name=x1"')
    # the netlist includes the cell's SPICE view found beside the symbol on the library path,
    # so the path is resolved by the designer's xschem and never written here
    properties.append(f'spice_sym_def="tcleval(.include [abs_sym_path {cell}.spice])"')
    lines = [XSCHEM_HEADER, "G {}", "K {type=subcircuit", *properties, "}", "V {}", "S {}", "E {}"]

    # outline
    corners_of_box = [(-half_width, top), (half_width, top), (half_width, bottom), (-half_width, bottom)]
    for (x1, y1), (x2, y2) in zip(corners_of_box, corners_of_box[1:] + corners_of_box[:1]):
        lines.append(f"L 4 {_number(x1)} {_number(y1)} {_number(x2)} {_number(y2)} {{}}")

    # pins
    position = {}
    for port, y in zip(placed["left"], row_y):
        position[port] = (-half_width - STUB, y, -half_width, y, -half_width + 5, y - 4, 0, "")
    for port, y in zip(placed["right"], row_y):
        position[port] = (half_width + STUB, y, half_width, y, half_width - 5, y - 4, 1, "")
    for port, x in zip(placed["top"], _centred(len(placed["top"]), column_pitch)):
        position[port] = (x, top - STUB, x, top, x, top + 4, 0, " hcenter=true")
    for port, x in zip(placed["bottom"], _centred(len(placed["bottom"]), column_pitch)):
        position[port] = (x, bottom + STUB, x, bottom, x, bottom - 14, 0, " hcenter=true")
    for number, port in enumerate(ports, start=1):
        x, y, inner_x, inner_y, *_ = position[port]
        lines.append(f"B 5 {_number(x - PIN_HALF)} {_number(y - PIN_HALF)} {_number(x + PIN_HALF)} "
                     f"{_number(y + PIN_HALF)} {{name={port} dir={direction[port]} sim_pinnumber={number}}}")
        lines.append(f"L 4 {_number(x)} {_number(y)} {_number(inner_x)} {_number(inner_y)} {{}}")
    for port in ports:
        *_, text_x, text_y, flip, extra = position[port]
        lines.append(f"T {{{port}}} {_number(text_x)} {_number(text_y)} 0 {flip} {TEXT} {TEXT} {{{extra.strip()}}}")

    # names
    lines.append(f"T {{@name}} {_number(-half_width)} {_number(top - 14)} 0 0 {TEXT} {TEXT} {{}}")
    lines.append(f"T {{@symname}} {_number(-half_width)} {_number(bottom + 4)} 0 0 {TEXT} {TEXT} {{}}")
    if corner is not None:
        lines.append(f"T {{@corner}} {_number(half_width)} {_number(bottom + 4)} 0 1 {TEXT} {TEXT} {{}}")
    return "\n".join(lines) + "\n"


def _split(text):
    return text.split() if text else []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novwind.views.symbol",
                                     description="write a cell's xschem symbol")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True, help="pins in the order of the cell's .subckt line")
    parser.add_argument("--in", dest="inputs", default="", help="pins xschem takes as inputs (default inout)")
    parser.add_argument("--out", dest="outputs", default="", help="pins xschem takes as outputs")
    for name in SIDES:
        parser.add_argument(f"--{name}", default="", help=f"pins drawn on the {name} side")
    parser.add_argument("--corner", help="default model corner; an instance calls CELL_CORNER")
    parser.add_argument("--lvs-ports", default="", help="pins of the LVS netlist, when fewer than --ports")
    arguments = parser.parse_args(argv)

    directions = {}
    sides = {}
    try:
        for value, names in (("in", arguments.inputs), ("out", arguments.outputs)):
            for port in _split(names):
                if port in directions:
                    raise SymbolError(f"{port} is given more than one direction")
                directions[port] = value
        for name in SIDES:
            for port in _split(getattr(arguments, name)):
                if port in sides:
                    raise SymbolError(f"{port} is given more than one side")
                sides[port] = name
        text = write(arguments.cell, _split(arguments.ports), directions, sides,
                     arguments.corner, _split(arguments.lvs_ports))
        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except (SymbolError, OSError) as error:
        print(f"symbol: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
