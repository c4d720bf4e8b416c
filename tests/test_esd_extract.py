import math

import klayout.db as db
import pytest

from novwind import kit, sim
from novwind.blocks import esd_pad
from novwind.extract import capacitance, network, wires
from novwind.extract import esd_pad as extraction
from novwind.model import stack
from tests import draw_edits
from tests.conftest import ROOT

DESIGN = ROOT / "designs" / "esd_pad.toml"
PORTS = ("PAD", "VDD", "VSS")
# hand sum of the drawn 1 A path at wcs and 125 C (studies/esd_pad_path.txt), worst unit, equal
# shares; it leaves out the PCells' own metal, the contacts and Via1
HAND_PATH_OHM = 0.3635
# the kit's models as resistors: a diodevdd_2kv unit forward, a 40-finger clamp unit on
DIODE_OHM = 8.3
UNIT_OHM = 12.0


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("drawn") / "esd_pad.gds"
    esd_pad.write_gds(esd_pad.build(esd_pad.read(DESIGN)).cell, gds)
    return gds


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, drawn):
    folder = tmp_path_factory.mktemp("extract")
    found = extraction.build(drawn, folder / "lvs")
    text = extraction.extract(drawn, folder / "again")
    return text, found


def elements(text, letter):
    return [line.split() for line in text.splitlines() if line.startswith(letter)]


def wires_at(text, temperature):
    found = []
    for name, first, second, value, coefficient in elements(text, "RW"):
        ohms = float(value) * (1 + float(coefficient.split("=")[1]) * (temperature - extraction.REFERENCE_C))
        found.append((first, second, ohms))
    return found


def clamp_fingers(text):
    return [device for device in elements(text, "X") if len(device) > 5 and device[5] == "sg13_hv_nmos" and device[2] == "gate"]


# devices

def test_devices_are_the_decks_with_the_schematics_sizes(extracted):
    text, _ = extracted
    devices = elements(text, "X")
    models = [next(field for field in device if field in extraction.PINS) for device in devices]
    assert {model: models.count(model) for model in set(models)} == {
        "sg13_hv_nmos": 510, "sg13_hv_pmos": 49, "diodevdd_2kv": 4, "diodevss_2kv": 2, "rppd": 11, "cap_cmim": 1}

    # every finger as drawn, so the widths add up to the schematic's devices on each gate
    widths = {}
    for device in devices:
        if len(device) > 5 and device[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            sizes = dict(field.split("=") for field in device[6:])
            key = (device[5], device[2], sizes["l"])
            widths[key] = widths.get(key, 0.0) + float(sizes["w"].rstrip("u"))
    schematic = {}
    for device in elements(esd_pad.netlist(esd_pad.read(DESIGN)), "X"):
        if len(device) > 5 and device[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            sizes = dict(field.split("=") for field in device[6:])
            key = (device[5], device[2], sizes["l"])
            schematic[key] = schematic.get(key, 0.0) + float(sizes["w"].rstrip("u"))
    assert widths == pytest.approx(schematic)
    assert not [device for device in devices if device[0].startswith(("XMC", "XDVDD", "XRT"))]


def test_every_terminal_node_reaches_its_port(extracted):
    text, _ = extracted
    links = {}
    for name, first, second, value, coefficient in elements(text, "RW"):
        assert float(value) > 0, name
        assert 0 < float(coefficient.split("=")[1]) < 0.0038, name
        assert first.split("__")[0] == second.split("__")[0], name
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)
    nodes = {node for device in elements(text, "X") for node in device[1:] if "__" in node}
    assert nodes and nodes <= set(links)
    for node in nodes:
        seen, stack_ = {node}, [node]
        while stack_:
            for other in links[stack_.pop()] - seen:
                seen.add(other)
                stack_.append(other)
        assert node.split("__")[0] in seen, f"{node} reaches no port"


def test_capacitors_join_named_nets(extracted):
    text, _ = extracted
    nets = set(PORTS) | {"gate", "timer", "stage1", "stage2"}
    for name, first, second, value in elements(text, "CW"):
        assert first in nets and second in nets and first != second, name
        assert float(value.rstrip("f")) > 0


# resistance

def path_resistance(text, temperature, with_wires=True):
    """PAD to VSS with every VDD diode as DIODE_OHM, every VSS diode open and every clamp finger as
    its share of UNIT_OHM, VDD left to the network: a nodal solve of the extracted resistors."""
    def node(name):
        # without wires every piece of a net is its port
        return name if with_wires else name.split("__")[0]

    resistors = wires_at(text, temperature) if with_wires else []
    for device in elements(text, "X"):
        if "diodevdd_2kv" in device:
            resistors.append((node(device[2]), node(device[1]), DIODE_OHM))
    for device in clamp_fingers(text):
        resistors.append((node(device[1]), node(device[3]), 40 * UNIT_OHM))
    return network.resistance(resistors, ["PAD"], ["VSS"])


def test_path_resistance_against_the_hand_sum(extracted):
    text, _ = extracted
    devices = DIODE_OHM / 4 + UNIT_OHM / 12
    assert path_resistance(text, 125, with_wires=False) == pytest.approx(devices, rel=1e-5)
    wiring = path_resistance(text, 125) - devices
    # the network holds the PCells' metal and the cuts that the hand sum leaves out
    assert HAND_PATH_OHM < wiring < 2 * HAND_PATH_OHM
    assert path_resistance(text, 25) < path_resistance(text, 125)


def test_cuts_under_the_anodes_against_a_hand_sum(extracted, drawn):
    _, found = extracted
    anodes = [device.nodes["E"] for device in found.devices if device.model == "diodevdd_2kv"]
    geometry = extraction._geometry(drawn)
    shapes = list(found.pieces.values())
    names = list(found.pieces)
    pad = [(name, shape) for name, shape in zip(names, shapes) if name.startswith("PAD__")]
    pad.sort(key=lambda item: int(item[0].split("__t")[1]))
    piece_names = {order: name for order, (name, _) in enumerate(pad)}
    contact = {implant: value.value for implant, value in stack.contact_resistance(extraction.CORNER).items()}

    def segment(scale_contacts=1.0, scale_via1=1.0):
        sheet = wires.Sheet(extraction.CORNER, 125)
        sheet.via["Via1"] *= scale_via1
        tech, ids = extraction._tech(sheet, {implant: value * scale_contacts for implant, value in contact.items()})
        built, named = extraction._net_network("PAD", geometry, [shape for _, shape in pad], tech, ids, 0.001)
        kept = {"PAD"} | set(piece_names.values())
        reduced = extraction._reduced(built, extraction._keys(built, named, piece_names), kept)
        return network.resistance(reduced.elements(), ["PAD"], anodes)

    # 231 contacts and 72 Via1 over each of the four anodes, at the thin corner's 22 and 20 ohm; the
    # hand sum shares the current equally, where the Metal1 between contacts and Via1 crowds it
    whole = segment()
    assert whole - segment(scale_contacts=1e-4) == pytest.approx(22.0 / (4 * 231), rel=0.2)
    assert whole - segment(scale_via1=1e-4) == pytest.approx(20.0 / (4 * 72), rel=0.2)


def test_a_strap_against_a_hand_sum(drawn):
    # the VSS bus, Metal3 to TopMetal1 in parallel with via arrays between, between two points
    bus = esd_pad.draw(esd_pad.read(DESIGN))[2]["vss_bus"]
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.top_cells()[0]
    top.flatten(-1, True)
    window = db.Region(db.Box(*bus))
    metals = ("Metal3", "Metal4", "Metal5", "TopMetal1")
    sheet = wires.Sheet(extraction.CORNER, extraction.REFERENCE_C)
    tech, ids = extraction._tech(sheet, {"nSD": 22.0, "pSD": 22.0})
    geo = {}
    for metal in metals:
        geo[ids[metal]] = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(metal)))) & window
    for offset, via in enumerate(kit.VIAS):
        if via in ("Via3", "Via4", "TopVia1"):
            geo[20 + offset] = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(via)))) & window
    middle = (bus[1] + bus[3]) // 2
    ends = [db.Point(bus[0] + 20000, middle), db.Point(bus[2] - 20000, middle)]
    built = extraction.pex.RNetExtractor(0.001).extract(tech, geo, {ids["TopMetal1"]: ends}, {})
    elements_ = [(element.a().object_id(), element.b().object_id(), element.resistance())
                 for element in built.each_element()]
    ports = [node.object_id() for node in built.each_node() if node.type() == extraction.pex.RNodeType.VertexPort]
    found = network.resistance(elements_, [ports[0]], [ports[1]])
    hand = sheet.run(metals, ends[1].x - ends[0].x, bus[3] - bus[1])
    assert found == pytest.approx(hand, rel=0.1)


def unit_resistance(found, box):
    """VDD to the clamp unit's drain strips and its source strips to VSS, each group joined, at 125 C."""
    resistors = found.at(125)
    inside = [name for name, shape in found.pieces.items() if box.contains(shape.bbox().center())]
    drains = [name for name in inside if name.startswith("VDD__")]
    sources = [name for name in inside if name.startswith("VSS__")]
    assert len(drains) == 20 and len(sources) == 21
    return network.resistance(resistors, ["VDD"], drains) + network.resistance(resistors, sources, ["VSS"])


def test_dropped_contacts_raise_the_clamp_units_resistance(extracted, drawn, tmp_path):
    _, clean = extracted
    edited = tmp_path / "contact_drop.gds"
    draw_edits.apply("contact_drop", drawn, edited)
    dropped = extraction.build(edited, tmp_path / "lvs")
    # the east column's lowest unit, whose three easternmost strips lost 7 of their 29 contacts
    unit = db.Box(182000, 2000, 216000, 12200)
    before, after = unit_resistance(clean, unit), unit_resistance(dropped, unit)
    assert after > before

    # the drain strip at x = 214.58 um kept 22 of its 29 contacts at 22 ohm each, 0.241 ohm more by
    # hand, and lost Via1 besides
    def strip(found):
        name = next(name for name, shape in found.pieces.items() if shape.bbox().contains(db.Point(214580, 7000)))
        assert name.startswith("VDD__")
        return network.resistance(found.at(125), ["VDD"], [name])
    assert strip(dropped) - strip(clean) > 0.9 * (22.0 / 22 - 22.0 / 29)


# capacitance

def test_pad_metal_against_a_hand_sum(drawn):
    found = capacitance.extract(drawn, extraction.CORNER, well="VDD")
    pad = sum(coupling.total_ff for coupling in found.couplings
              if coupling.nets[0] == "PAD" and coupling.layers[0] == "TopMetal2")
    # the 80 um square of TopMetal2 at 9.88 um over the substrate (thin corner), 3.754 aF/um2:
    # plate 24.0 fF and an edge term of 320 um x 0.0371 fF/um / pi x (1 + ln(1 + pi 40 / 9.88)), 13.7 fF;
    # the exit's TopMetal2 stands over its own TopMetal1 but for two strips of 54.24 x 5.66 um, each
    # 1.15 fF of plate and 119.8 um x 0.0371 / pi x (1 + ln(1 + pi 5.66 / 9.88)), 2.87 fF, of edge;
    # the spine fingers add the rest
    hand = 24.0 + 13.7 + 2 * (1.15 + 2.87)
    assert hand < pad < 1.25 * hand


def test_pad_capacitance_is_the_schematics_plus_the_pad_wiring(extracted, tmp_path):
    text, _ = extracted
    corner = sim.corners(esd_pad.LIMITS)["ss"]
    deck = (esd_pad.BENCHES / "ac.sp").read_text()
    figures = {}
    for view, netlist in (("schematic", esd_pad.netlist(esd_pad.read(DESIGN))), ("layout", text)):
        cell = tmp_path / f"{view}.spice"
        cell.write_text(netlist)
        figures[view] = sim.run(deck, corner, [cell], tmp_path / view, "ac")["c_pad_ff"]
    wiring = sum(float(value.rstrip("f")) for _, first, second, value in elements(text, "CW") if "PAD" in (first, second))
    assert figures["layout"] - figures["schematic"] == pytest.approx(wiring, rel=0.05)


def test_hand_figures_of_the_pad_square():
    # the typed figures above, from the thin corner's height and plate per area
    height = capacitance.heights(stack.THIN)["TopMetal2"][0]
    per_area = stack.area_capacitance(0.0, height, stack.THIN).value / 1000
    assert height == pytest.approx(9.88, abs=0.01)
    assert per_area * 6400 == pytest.approx(24.0, abs=0.1)
    assert 320 * per_area * height / math.pi * (1 + math.log(1 + math.pi * 40 / height)) == pytest.approx(13.7, abs=0.1)


# refusals

def test_another_cell_is_refused(tmp_path, fst_gds):
    with pytest.raises(extraction.ExtractError, match="holds fst, not esd_pad"):
        extraction.build(fst_gds, tmp_path / "lvs")


def test_command_refuses_missing_or_garbled_layouts(tmp_path, capsys, garbled_gds):
    output = tmp_path / "out.spice"
    assert extraction.main([str(tmp_path / "absent.gds"), str(output)]) == 2
    assert "esd_pad extraction: no layout at" in capsys.readouterr().err and not output.exists()
    assert extraction.main([str(garbled_gds), str(output)]) == 2
    assert "esd_pad extraction: cannot read" in capsys.readouterr().err and not output.exists()


def test_a_database_without_the_cell_fails(tmp_path):
    database = tmp_path / "empty.lvsdb"
    database.write_text("#%lvsdb-klayout\n")
    with pytest.raises(extraction.ExtractError):
        extraction.read_devices(database)
