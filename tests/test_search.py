import pytest

from conftest import without_key
from novwind import search
from novwind.model import stack

MET = dict(box=(150.0, 150.0), k=0.73, l_min=3.0, srf=10.0)


def point(**changes):
    values = dict(turns=5, lower="Metal5", width=4.99, space=3.01, inner=80.0, **MET)
    values.update(changes)
    return search.Point(**values)


@pytest.mark.parametrize("order", [0, 1])
def test_least_area_is_chosen_in_either_order(order):
    small = point(box=(150.0, 150.0))
    large = point(box=(160.0, 150.0), inner=90.0)
    points = [small, large] if order == 0 else [large, small]
    assert search.choose(points) is small


@pytest.mark.parametrize("order", [0, 1])
def test_a_point_that_misses_a_margin_is_never_chosen(order):
    small = point(box=(140.0, 140.0), k=0.7199)
    large = point(box=(160.0, 160.0))
    points = [small, large] if order == 0 else [large, small]
    assert search.choose(points) is large


@pytest.mark.parametrize("change, meets", [
    (dict(k=0.72), True), (dict(k=0.7199), False),
    (dict(l_min=2.6), True), (dict(l_min=2.5999), False),
    (dict(srf=6.5), True), (dict(srf=6.4999), False),
    (dict(box=(180.0, 180.0)), True), (dict(box=(180.01, 150.0)), False), (dict(box=(150.0, 180.01)), False),
])
def test_margin_edges(change, meets):
    assert point(**change).meets() is meets


def test_no_point_meeting_the_margins_chooses_nothing():
    assert search.choose([point(k=0.71), point(l_min=2.0)]) is None


def test_fast_judgement_of_a_drawn_candidate(tmp_path):
    judged = search.judge_fast(search.Point(5, "Metal5", 4.99, 3.01, 90.0), tmp_path)
    print(judged)
    assert judged.box[1] == pytest.approx(90.0 + 2 * (5 * 4.99 + 4 * 3.01), abs=0.01)
    assert 0.7 < judged.k < 0.8 and judged.l_min > 3.0


def test_candidate_whose_steps_do_not_fit_is_noted(tmp_path):
    judged = search.judge_fast(search.Point(4, "Metal5", 4.99, 3.01, 40.0), tmp_path)
    assert judged.box is None and "too small for the steps" in judged.note
    assert not judged.meets()


def test_stack_with_a_metal_missing_fails(tmp_path, monkeypatch, capsys):
    without_key(monkeypatch, stack, "metal_stack", "Metal5")
    assert search.main(["--turns", "5", "--lower", "Metal5"]) == 1
    assert "stack has no Metal5" in capsys.readouterr().err
