import math
import re

import numpy as np
import pytest

from novwind import sim
from novwind.blocks import esd_pad
from novwind.extract import esd_pad as extraction
from tests.conftest import ROOT

DESIGN = ROOT / "designs" / "esd_pad.toml"
PORTS = ("PAD", "VDD", "VSS")
# hand sum of the drawn 1 A path at wcs and 125 C (studies/esd_pad_path.txt), worst unit, equal shares
HAND_PATH_OHM = 0.3635


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    gds = folder / "esd_pad.gds"
    design = esd_pad.read(DESIGN)
    esd_pad.write_gds(esd_pad.build(design).cell, gds)
    return extraction.extract(design, gds), gds


def elements(text, letter):
    return [line.split() for line in text.splitlines() if line.startswith(letter)]


def test_devices_are_the_schematics(extracted):
    text, _ = extracted
    schematic = elements(esd_pad.netlist(esd_pad.read(DESIGN)), "X")
    devices = elements(text, "X")
    assert [device[0] for device in devices] == [device[0] for device in schematic]
    for device, original in zip(devices, schematic):
        # the same model and sizes; a node may only be a piece of the net it was
        count = 5 if device[0].startswith(("XM", "XRT", "XRG")) and len(original) > 5 else 4
        assert device[count:] == original[count:]
        for node, net in zip(device[1:count], original[1:count]):
            assert node == net or node.startswith(f"{net}__"), (device, original)


def test_every_piece_reaches_its_port_through_wires(extracted):
    text, _ = extracted
    links = {}
    for name, first, second, value, coefficient in elements(text, "RW"):
        assert float(value) > 0 and re.fullmatch(r"tc1=[-0-9.e]+", coefficient)
        assert first.split("__")[0] == second.split("__")[0], name
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)
    for node in links:
        seen, stack = {node}, [node]
        while stack:
            for other in links[stack.pop()] - seen:
                seen.add(other)
                stack.append(other)
        assert node.split("__")[0] in seen, f"{node} reaches no port"


def test_capacitors_join_named_nets(extracted):
    text, _ = extracted
    nets = set(PORTS) | {"gate", "timer", "stage1", "stage2"}
    for name, first, second, value in elements(text, "CW"):
        assert first in nets and second in nets and first != second, name
        assert float(value.rstrip("f")) > 0


def path_resistance(text, temperature, wires=True):
    """PAD to VSS with every VDD diode as 8.3 ohm, every VSS diode open and every clamp unit as
    12 ohm, VDD left to the network: a nodal solve of the extracted resistors."""
    resistors = []
    for name, first, second, value, coefficient in elements(text, "RW"):
        ohms = float(value) * (1 + float(coefficient.split("=")[1]) * (temperature - extraction.REFERENCE_C))
        resistors.append((first, second, ohms if wires else 1e-9))
    for device in elements(text, "X"):
        if device[-1] == "diodevdd_2kv" or "diodevdd_2kv" in device:
            resistors.append((device[2], device[1], 8.3))
        elif device[0].startswith("XMC"):
            resistors.append((device[1], device[3], 12.0))
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} - {"VSS"})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        for a, b in ((first, second), (second, first)):
            if a != "VSS":
                conductance[index[a], index[a]] += 1 / ohms
                if b != "VSS":
                    conductance[index[a], index[b]] -= 1 / ohms
    current = np.zeros(len(nodes))
    current[index["PAD"]] = 1.0
    return np.linalg.solve(conductance, current)[index["PAD"]]


def test_path_resistance_against_the_hand_sum(extracted):
    text, _ = extracted
    devices = 8.3 / 4 + 12.0 / 12
    assert path_resistance(text, 125, wires=False) == pytest.approx(devices, rel=1e-4)
    wiring = path_resistance(text, 125) - devices
    # the hand sum takes the worst unit's drop with equal shares, so it reads above the network
    assert 0.5 * HAND_PATH_OHM < wiring < HAND_PATH_OHM
    assert path_resistance(text, 25) < path_resistance(text, 125)


def test_pad_metal_against_a_hand_sum(extracted):
    _, gds = extracted
    from novwind.extract import capacitance

    found = capacitance.extract(gds, extraction.CORNER, well="VDD")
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


def test_a_gds_of_another_design_is_refused(tmp_path, fst_gds):
    with pytest.raises(extraction.ExtractError, match="not the drawing of this design"):
        extraction.extract(esd_pad.read(DESIGN), fst_gds)


def test_command_refuses_missing_inputs(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert extraction.main([str(DESIGN), str(tmp_path / "absent.gds"), str(output)]) == 2
    assert "esd_pad extraction:" in capsys.readouterr().err and not output.exists()
    garbled = tmp_path / "bad.toml"
    garbled.write_text("[diodes\n")
    assert extraction.main([str(garbled), str(tmp_path / "absent.gds"), str(output)]) == 2
    assert not output.exists()


def test_hand_figures_of_the_pad_square():
    # the typed figures above, from the thin corner's height and plate per area
    from novwind.extract import capacitance
    from novwind.model import stack

    height = capacitance.heights(stack.THIN)["TopMetal2"][0]
    per_area = stack.area_capacitance(0.0, height, stack.THIN).value / 1000
    assert height == pytest.approx(9.88, abs=0.01)
    assert per_area * 6400 == pytest.approx(24.0, abs=0.1)
    assert 320 * per_area * height / math.pi * (1 + math.log(1 + math.pi * 40 / height)) == pytest.approx(13.7, abs=0.1)
