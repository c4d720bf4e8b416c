import pytest

from novwind.extract import network


def ladder():
    # a chain of four 1 ohm steps with 2 ohm rungs to ground from each inner node
    built = network.Network(kept={"in", "out", "ground"})
    nodes = ["in", "a", "b", "c", "out"]
    for first, second in zip(nodes, nodes[1:]):
        built.add(first, second, 1.0)
    for node in ("a", "b", "c"):
        built.add(node, "ground", 2.0)
    return built


def test_reduction_keeps_the_resistance_between_kept_nodes():
    before = ladder()
    whole = network.resistance(before.elements(), ["in"], ["out"])
    to_ground = network.resistance(before.elements(), ["in"], ["ground"])
    after = ladder().reduce(8)
    assert {node for element in after.elements() for node in element[:2]} <= {"in", "out", "ground"}
    assert network.resistance(after.elements(), ["in"], ["out"]) == pytest.approx(whole, rel=1e-12)
    assert network.resistance(after.elements(), ["in"], ["ground"]) == pytest.approx(to_ground, rel=1e-12)


def test_star_becomes_its_delta():
    # 1, 2 and 3 ohm to a centre: the delta's sides are (R1 R2 + R2 R3 + R3 R1) / R_opposite
    star = network.Network(kept={"a", "b", "c"})
    for node, ohms in (("a", 1.0), ("b", 2.0), ("c", 3.0)):
        star.add(node, "centre", ohms)
    sides = {tuple(sorted(element[:2])): element[2] for element in star.reduce(3).elements()}
    assert sides == pytest.approx({("a", "b"): 11 / 3, ("b", "c"): 11.0, ("a", "c"): 5.5})


def test_degree_limit_keeps_busy_nodes():
    star = network.Network(kept={"a", "b", "c"})
    for node in ("a", "b", "c"):
        star.add(node, "centre", 1.0)
    assert any("centre" in element[:2] for element in star.reduce(2).elements())
    assert not any("centre" in element[:2] for element in star.reduce(3).elements())


def test_series_and_parallel_by_hand():
    elements = [("a", "m", 1.0), ("m", "b", 2.0), ("a", "b", 6.0)]
    assert network.resistance(elements, ["a"], ["b"]) == pytest.approx(2.0)
    # joined ends: a and m together, so 2 ohm in parallel with 6
    assert network.resistance(elements, ["a", "m"], ["b"]) == pytest.approx(1.5)


def test_a_floating_piece_does_not_disturb_the_solve():
    elements = [("a", "b", 5.0), ("x", "y", 1.0)]
    assert network.resistance(elements, ["a"], ["b"]) == pytest.approx(5.0)


@pytest.mark.parametrize("elements,source,sink,words", [
    ([("a", "b", 1.0), ("c", "d", 1.0)], ["a"], ["d"], "does not join"),
    ([("a", "b", 1.0)], ["a"], ["z"], "no element reaches z"),
    ([("a", "b", 1.0)], ["a"], ["a"], "apart"),
    ([("a", "b", 1.0)], [], ["b"], "non-empty"),
    ([("a", "b", 0.0)], ["a"], ["b"], "resistor of 0.0"),
    ([("a", "b", float("nan"))], ["a"], ["b"], "resistor of nan"),
])
def test_bad_solves_fail(elements, source, sink, words):
    with pytest.raises(network.NetworkError, match=words):
        network.resistance(elements, source, sink)


@pytest.mark.parametrize("ohms", [0.0, -1.0, float("nan")])
def test_bad_resistors_are_refused(ohms):
    with pytest.raises(network.NetworkError, match="resistor of"):
        network.Network().add("a", "b", ohms)
