import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from novwind.model import fst, subckt
from novwind.views import symbol

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = {"cal_mux": {"directions": {"SEL": "in"}, "sides": {"OUT": "right"}}, "esd_pad": {}}
TRANSFORMER = {"sides": {"P2": "right", "P4": "right"}, "corner": fst.CORNER_FILES[fst.CORNERS[0]],
               "lvs_ports": subckt.PORTS[:4]}
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+) sim_pinnumber=(\d+)\}$")
RC = """set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
"""


def schematic_ports(cell):
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    pytest.fail(f"cells/{cell}.spice has no .subckt {cell} line")


def pins(text):
    """Name, centre and outward direction of each pin, read back from the symbol text."""
    lines = text.splitlines()
    found = []
    for line in lines:
        match = PIN.match(line)
        if not match:
            continue
        x = (float(match[1]) + float(match[3])) / 2
        y = (float(match[2]) + float(match[4])) / 2
        stubs = [[float(value) for value in other.split()[2:6]] for other in lines if other.startswith("L 4 ")]
        stub = next(values for values in stubs if values[:2] == [x, y])
        found.append((match[5], x, y, (x - stub[2], y - stub[3])))
    return found


def write_testbench(folder, cell, text, properties=""):
    # a wire out of every pin, ending on a label named after the pin
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=x1{properties}}}"]
    for index, (port, x, y, (dx, dy)) in enumerate(pins(text), start=1):
        end_x, end_y = x + 2 * dx, y + 2 * dy
        net = f"tb_{port.lower()}"
        lines.append(f"N {x:g} {y:g} {end_x:g} {end_y:g} {{lab={net}}}")
        lines.append(f"C {{iopin.sym}} {end_x:g} {end_y:g} 0 0 {{name=p{index} lab={net}}}")
    (folder / f"{cell}.sym").write_text(text)
    (folder / "tb.sch").write_text("\n".join(lines) + "\n")


def netlist(folder, lvs=False):
    """Instance lines and messages of the testbench netlisted by xschem in batch mode."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on the path"
    (folder / "xschemrc").write_text(RC)
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(folder / "xschemrc"), "-l", "xschem.log",
               "--netlist_path", str(folder), "--netlist_filename", "tb.spice"]
    if lvs:
        command += ["--tcl", "set lvs_netlist 1"]
    # a home of its own, so no user's xschemrc is read
    environment = {"PATH": os.environ["PATH"], "HOME": str(folder)}
    done = subprocess.run(command + ["tb.sch"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=60)
    log = (folder / "xschem.log").read_text() if (folder / "xschem.log").is_file() else ""
    messages = done.stdout + done.stderr + log
    assert done.returncode == 0, f"xschem exit {done.returncode}:\n{messages}"
    assert "Error" not in messages, messages
    text = (folder / "tb.spice").read_text()
    return [line for line in text.splitlines() if line.startswith("x")], text, messages


def expected(ports, model):
    return " ".join(["x1"] + [f"tb_{port.lower()}" for port in ports] + [model])


@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_block_netlists_in_schematic_order(cell, tmp_path, capsys):
    ports = schematic_ports(cell)
    arguments = [cell, str(tmp_path / f"{cell}.sym"), "--ports", " ".join(ports)]
    if cell == "cal_mux":
        arguments += ["--in", "SEL", "--right", "OUT"]
    assert symbol.main(arguments) == 0, capsys.readouterr().err
    text = (tmp_path / f"{cell}.sym").read_text()
    assert text == symbol.write(cell, ports, **BLOCKS[cell])

    # no SPICE view beside the symbol, so xschem keeps the symbol's own order
    write_testbench(tmp_path, cell, text)
    instances, netlisted, _ = netlist(tmp_path)
    assert instances == [expected(ports, cell)]
    assert f".include {tmp_path}/{cell}.spice" in netlisted.splitlines()


@pytest.mark.parametrize("cell", ["fst", "fst_q"])
def test_transformer_calls_the_corner_model(cell, tmp_path):
    text = symbol.write(cell, subckt.PORTS, **TRANSFORMER)
    write_testbench(tmp_path, cell, text)
    assert netlist(tmp_path)[0] == [expected(subckt.PORTS, f"{cell}_nominal")]
    assert netlist(tmp_path, lvs=True)[0] == [expected(subckt.PORTS[:4], cell)]

    write_testbench(tmp_path, cell, text, " corner=thick")
    assert netlist(tmp_path)[0] == [expected(subckt.PORTS, f"{cell}_thick")]


@pytest.mark.parametrize("fault", ["SEL dropped", "IN_A and IN_B swapped"])
def test_wrong_symbol_fails_the_comparison(fault, tmp_path):
    ports = schematic_ports("cal_mux")
    if fault == "SEL dropped":
        drawn = [port for port in ports if port != "SEL"]
    else:
        drawn = [ports[1], ports[0]] + ports[2:]
    write_testbench(tmp_path, "cal_mux", symbol.write("cal_mux", drawn, sides={"OUT": "right"}))
    instances, _, _ = netlist(tmp_path)
    assert len(instances) == 1
    assert instances[0] != expected(ports, "cal_mux")


def test_xschem_finds_the_schematic_subcircuit(tmp_path):
    # with the SPICE source beside it, xschem compares the symbol's pins with the .subckt line
    ports = schematic_ports("cal_mux")
    shutil.copy(ROOT / "cells" / "cal_mux.spice", tmp_path / "cal_mux.spice")
    write_testbench(tmp_path, "cal_mux", symbol.write("cal_mux", ports, **BLOCKS["cal_mux"]))
    instances, _, messages = netlist(tmp_path)
    assert instances == [expected(ports, "cal_mux")]
    assert "do not match" not in messages and "no matching" not in messages

    write_testbench(tmp_path, "cal_mux", symbol.write("cal_mux", [port for port in ports if port != "SEL"]))
    assert "symbol and .subckt pins do not match" in netlist(tmp_path)[2]


def test_sides():
    def sides(text):
        found = {}
        for port, _, _, (dx, dy) in pins(text):
            found[port] = {(-1, 0): "left", (1, 0): "right", (0, -1): "top", (0, 1): "bottom"}[
                ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))]
        return found

    assert sides(symbol.write("cal_mux", schematic_ports("cal_mux"), **BLOCKS["cal_mux"])) == {
        "IN_A": "left", "IN_B": "left", "SEL": "left", "OUT": "right", "VDD": "top", "VSS": "bottom"}
    assert sides(symbol.write("fst", subckt.PORTS, **TRANSFORMER)) == {
        "P1": "left", "P3": "left", "P2": "right", "P4": "right", "SUB": "bottom"}
    assert sides(symbol.write("esd_pad", schematic_ports("esd_pad"))) == {
        "PAD": "left", "VDD": "top", "VSS": "bottom"}


def test_rebuild_is_byte_identical(tmp_path):
    arguments = ["--ports", " ".join(subckt.PORTS), "--right", "P2 P4", "--corner", "nominal",
                 "--lvs-ports", " ".join(subckt.PORTS[:4])]
    assert symbol.main(["fst", str(tmp_path / "first.sym")] + arguments) == 0
    assert symbol.main(["fst", str(tmp_path / "second.sym")] + arguments) == 0
    first = (tmp_path / "first.sym").read_bytes()
    assert first == (tmp_path / "second.sym").read_bytes()
    assert first == symbol.write("fst", subckt.PORTS, **TRANSFORMER).encode()


@pytest.mark.parametrize("cell, extra, message", [
    ("cal_mux", ["--ports", ""], "cal_mux has no ports"),
    ("cal_mux", ["--ports", "   "], "cal_mux has no ports"),
    ("cal_mux", ["--ports", "IN_A IN_B IN_A"], "port IN_A is repeated"),
    ("cal_mux", ["--ports", "VDD vdd"], "port vdd is repeated (as VDD)"),
    ("cal_mux", ["--ports", "IN[0] OUT"], "port 'IN[0]' is not a name xschem can take"),
    ("cal_mux", ["--ports", "A=1 OUT"], "port 'A=1' is not a name xschem can take"),
    ("cal_mux", ["--ports", "{A} OUT"], "port '{A}' is not a name xschem can take"),
    ("1mux", ["--ports", "A B"], "cell '1mux' is not a name xschem can take"),
    ("cal_mux", ["--ports", "A B", "--out", "C"], "direction given for C, which is not a port of cal_mux"),
    ("cal_mux", ["--ports", "A B", "--in", "A", "--out", "A"], "A is given more than one direction"),
    ("cal_mux", ["--ports", "A B", "--left", "A", "--top", "A"], "A is given more than one side"),
    ("fst", ["--ports", "P1 P2", "--lvs-ports", "P1 P3"], "LVS port P3 is not a port of fst"),
    ("fst", ["--ports", "P1 P2", "--corner", "thin-film"], "corner 'thin-film' is not a name xschem can take"),
])
def test_bad_input_exits_2(cell, extra, message, tmp_path, capsys):
    output = tmp_path / "out.sym"
    assert symbol.main([cell, str(output)] + extra) == 2
    assert message in capsys.readouterr().err
    assert not output.exists()
