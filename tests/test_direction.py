import math

import pytest

from novwind.checks import direction
from novwind.layout import coils
from tests.conftest import VARIANTS
from tests.layout_edits import assert_case_fails, cases


def test_built_transformer_runs_one_way(fst_gds):
    report = direction.check(fst_gds)
    assert report.passed, report.lines()
    for name, segments in report.coils.items():
        assert {segment.sense for segment in segments} == {1, 0}, name
        assert {segment.quadrant for segment in segments if segment.sense} == set(coils.QUADRANTS)


@pytest.mark.parametrize("case", cases("direction"), ids=lambda case: case["name"])
def test_edited_copy_fails(fst_gds, tmp_path, case):
    assert_case_fails(direction.check, fst_gds, tmp_path, case)


def _segment(angle_degrees, tilt_degrees, radius=50.0, length=4.0):
    # a segment at the given polar angle, turned tilt degrees from the side's normal towards counter-clockwise
    x, y = radius * math.cos(math.radians(angle_degrees)), radius * math.sin(math.radians(angle_degrees))
    heading = math.radians(angle_degrees + tilt_degrees)
    dx, dy = 0.5 * length * math.cos(heading), 0.5 * length * math.sin(heading)
    return coils.classify("TopMetal2", (x - dx, y - dy), (x + dx, y + dy), (0.0, 0.0))


@pytest.mark.parametrize("angle", [0.0, 45.0, 90.0, 180.0, 315.0])
def test_radial_limit_just_inside_and_just_past(angle):
    assert _segment(angle, 4.9).sense == 0
    assert _segment(angle, -4.9).sense == 0
    assert _segment(angle, 5.1).sense == 1
    assert _segment(angle, -5.1).sense == -1
    assert _segment(angle, 180 + 5.1).sense == -1


def test_tangential_sense_sign():
    assert _segment(90.0, 90.0).sense == 1
    assert _segment(90.0, -90.0).sense == -1


def _run(senses, start_radius=60.0, end_radius=40.0):
    # a walk of unit segments, each at the next quadrant, with the given senses
    radii = [start_radius + (end_radius - start_radius) * index / max(1, len(senses) - 1) for index in range(len(senses))]
    return [_segment(45.0 + 90.0 * index, 90.0 * sense, radius, 1.0) for index, (sense, radius) in
            enumerate(zip(senses, radii))]


@pytest.mark.parametrize("senses,minority", [([1, 1, -1], "clockwise"), ([-1, -1, 1], "counter-clockwise")])
def test_minority_sense_fails_in_both_orders(senses, minority):
    report = direction.judge([("P1-P3", _run(senses))])
    assert any(f"1 segments (1.00 um) run {minority} against" in problem for problem in report.problems), report.problems


def test_equal_senses_are_undecided():
    report = direction.judge([("P1-P3", _run([1, -1]))])
    assert report.problems == ["coil P1-P3: as much runs clockwise as counter-clockwise, so its sense is undecided"]


def test_opposite_coils_and_outward_runs_fail():
    report = direction.judge([("P1-P3", _run([1, 1, 1])), ("P2-P4", _run([-1, -1, -1]))])
    assert report.problems == ["coils run in opposite senses: P1-P3 counter-clockwise, P2-P4 clockwise"]
    report = direction.judge([("P1-P3", _run([1, 1, 1], 40.0, 60.0))])
    assert report.problems[0].startswith("coil P1-P3 runs outward from its first port")


def test_coil_with_only_radial_segments_fails():
    report = direction.judge([("P1-P3", [_segment(90.0, 0.0)])])
    assert report.problems == ["coil P1-P3: no segment turns about the centre"]


def test_missing_and_garbled_layouts_fail(tmp_path, garbled_gds):
    assert "cannot read" in direction.check(garbled_gds).problems[0]
    assert "no layout" in direction.check(tmp_path / "absent.gds").problems[0]


def test_command_line_prints_the_table_and_exit_codes(fst_gds, tmp_path, capsys):
    assert direction.main([str(fst_gds), "--segments"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == "direction: PASS"
    assert sum(line.startswith("P1-P3    NE") for line in output) == 1
    assert direction.main([str(tmp_path / "absent.gds")]) == 1


@pytest.mark.parametrize("turns,inner,lower", VARIANTS)
def test_other_turn_counts_and_lower_metals_run_one_way(fst_variant, turns, inner, lower):
    path = fst_variant(turns, inner, lower)
    report = direction.check(path)
    assert report.passed, report.lines()
