import importlib
import re
import sys

import numpy as np
import pytest

from novwind.model import stack
from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))
path_study = importlib.import_module("esd_pad_path")
budget = importlib.import_module("esd_pad_budget")


@pytest.fixture(scope="module")
def nominal():
    return path_study.Sheet(stack.NOMINAL, path_study.ROOM_C)


@pytest.fixture(scope="module")
def hot():
    return path_study.Sheet(stack.THIN, path_study.HOT_C)


def test_sheet_values_by_hand(nominal, hot):
    # the process specification's typical TopMetal2 and Metal1 sheets, and the thin corner warmed by 100 K
    assert nominal.sheet["TopMetal2"] == pytest.approx(0.011)
    assert nominal.sheet["Metal1"] == pytest.approx(0.11)
    assert hot.sheet["TopMetal2"] == pytest.approx(0.0145 * (1 + 3800e-6 * 100))
    assert nominal.via["Via1"] == pytest.approx(9.0) and nominal.via["TopVia2"] == pytest.approx(1.1)


def test_run_is_squares_times_sheet(nominal):
    assert nominal.run(("TopMetal2",), 20000, 5000) == pytest.approx(4 * 0.011)
    both = 1 / (1 / 0.011 + 1 / 0.018)
    assert nominal.run(("TopMetal1", "TopMetal2"), 10000, 1000) == pytest.approx(10 * both)
    assert nominal.run(("Metal1",), -500, 1000) == 0


def test_stack_divides_each_via_level_by_its_count(nominal):
    # a 2.6 um square Metal2 to Metal3 holds Via2 only; less the 300 nm inset and the 50 nm enclosure
    # it leaves 1.9 um, which takes 4 cuts of 0.19 um at the 0.29 um space of arrays over 3 x 3: 16 cuts
    box = (0, 0, 2600, 2600)
    assert nominal.stack("Metal2", "Metal3", box) == pytest.approx(9.0 / 16)
    assert nominal.stacks("Metal2", "Metal3", [box, (5000, 0, 7600, 2600)]) == pytest.approx(9.0 / 32)


def nodal_drops(taps, feed, ohm_per_nm):
    """Drops to each tap of a rail fed at one end, each tap drawing an equal share of 1 A, by nodal analysis."""
    points = sorted(set([feed] + list(taps)), key=lambda point: abs(point - feed))
    count = len(points)
    conductance = np.zeros((count, count))
    for index in range(count - 1):
        g = 1 / (ohm_per_nm * abs(points[index + 1] - points[index]))
        for a, b in ((index, index), (index + 1, index + 1)):
            conductance[a, b] += g
        conductance[index, index + 1] -= g
        conductance[index + 1, index] -= g
    drawn = np.array([1 / len(taps) if point in taps else 0.0 for point in points])
    # the feed node is held at 0 V; every tap sinks its share
    voltages = np.linalg.solve(conductance[1:, 1:], -drawn[1:])
    by_point = dict(zip(points[1:], voltages))
    return [-by_point[tap] for tap in taps]


@pytest.mark.parametrize("along,taps,feed", [
    ("down", [90000, 80000, 45000], 100000),
    ("down", [45000, 90000, 80000], 100000),
    ("up", [3000, 30000, 31000, 70000], 0),
    ("up", [70000, 3000, 31000, 30000], 0),
])
def test_ladder_matches_a_nodal_solve(nominal, along, taps, feed):
    width = 4000
    drops = path_study.ladder(taps, feed, ("Metal3",), width, nominal, along)
    expected = nodal_drops(taps, feed, 0.088 / width)
    assert drops == pytest.approx(expected, rel=1e-9)


def test_ladder_two_taps_by_hand(nominal):
    # 1 A over the first 10 um, half of it over the next 10 um: 10 + 5 squares of a 1 um rail
    near, far = path_study.ladder([90000, 80000], 100000, ("Metal2",), 1000, nominal, "down")
    assert near == pytest.approx(10 * 0.088)
    assert far == pytest.approx(15 * 0.088)


def committed_rows():
    rows = {}
    for line in (ROOT / "studies" / "esd_pad_path.txt").read_text().splitlines():
        match = re.match(r"\| (.+?) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$", line)
        if match:
            rows[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
    return rows


def test_drawn_path_is_the_committed_table_and_within_budget(nominal, hot):
    from novwind.blocks import esd_pad

    drawn = esd_pad.build(esd_pad.read(ROOT / "designs" / "esd_pad.toml"))
    cool, warm = path_study.segments(drawn.path, nominal), path_study.segments(drawn.path, hot)
    rows = committed_rows()
    assert len(rows) == 4
    for key, name in path_study.NAMES.items():
        assert rows[name] == (round(cool[key], 4), round(warm[key], 4), budget.BUDGET[key])
        assert cool[key] < warm[key] < budget.BUDGET[key]
    assert sum(warm.values()) < sum(budget.BUDGET.values())
