import shutil
from pathlib import Path

import pytest

from novwind.views import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
RUN = CASES / "cal_mux"


@pytest.fixture(autouse=True)
def pending_case(monkeypatch):
    monkeypatch.setattr(datasheet, "PENDING", CASES / "pending")


def build(tmp_path, capsys, values=None, report=None):
    run = tmp_path / "runs" / "cal_mux"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values if values else RUN / "spec" / "values.csv", run / "spec" / "values.csv")
    shutil.copy(CASES / report if report else RUN / "report.json", run / "report.json")
    status = datasheet.main(["cal_mux", "--signoff", str(tmp_path / "runs"), "--out", str(tmp_path / "out"),
                             "--no-plots"])
    return status, capsys.readouterr().err, tmp_path / "out" / "cal_mux.md"


def test_datasheet_holds_ports_margins_and_open_items(tmp_path, capsys):
    status, error, target = build(tmp_path, capsys)
    assert status == 0, error
    text = target.read_text()
    assert "| IN_A | RF input from the balun, selected while SEL is low |" in text
    assert "| VSS | ground, bulk of every nmos |" in text
    assert "| `missing:cal_mux:view/lef` | not built yet |" in text
    assert "| `stretch:cal_mux:r_on` | best figure 44.25 ohm at ss |" in text
    assert "esd_pad" not in text and "fst" not in text
    assert "5.75 ohm (11.5 % of the limit) at ss | met" in text
    assert "31.01 to 31.5 over 30 samples" in text
    assert "18.5 ohm (37.0 % of the limit) at tt sample 17 | met" in text
    assert "13 dB (65.0 % of the limit) at ff | met" in text
    assert "Every row is met at every corner." in text


@pytest.mark.parametrize("values, report, reason", [
    ("values_garbled.csv", None, "insertion_loss at ss is '3.5O', not a number"),
    ("values_no_row.csv", None, "no value for row isolation"),
    ("values_no_corner.csv", None, "no value for row insertion_loss at corner ff"),
    ("values_no_sample.csv", None, "row r_on_mismatch at tt without 'sample 30'"),
    ("missing.csv", None, "no values.csv"),
    (None, "report_garbled.json", "is not JSON"),
    (None, "report_no_spec.json", "is of a run without the spec check"),
    (None, "report_stale.json", "spec.isolation = 34, but the worst value in values.csv is 33"),
    (None, "report_judged_otherwise.json", "the run judged row isolation missed"),
])
def test_a_bad_run_is_refused(tmp_path, capsys, values, report, reason):
    if values == "missing.csv":
        run = tmp_path / "runs" / "cal_mux"
        run.mkdir(parents=True)
        shutil.copy(RUN / "report.json", run / "report.json")
        status = datasheet.main(["cal_mux", "--signoff", str(tmp_path / "runs"), "--out", str(tmp_path / "out"),
                                 "--no-plots"])
        error, target = capsys.readouterr().err, tmp_path / "out" / "cal_mux.md"
    else:
        status, error, target = build(tmp_path, capsys, values, report)
    assert status == 1
    assert reason in error
    assert not target.exists()


@pytest.mark.parametrize("spec, first, second, where, amount", [
    ({"name": "r_on", "max": 50}, 40.0, 45.5, "ss", 4.5),
    ({"name": "isolation", "min": 20}, 34.75, 33.5, "ss", 13.5),
])
def test_margin_is_taken_at_the_worst_value_in_either_order(spec, first, second, where, amount):
    values = [datasheet.Value(spec["name"], "tt", "", first, "", "layout"),
              datasheet.Value(spec["name"], "ss", "", second, "", "layout")]
    for order in (values, values[::-1]):
        value, margin, _ = datasheet.worst(spec, order)
        assert value.corner == where
        assert margin == pytest.approx(amount)


def test_a_value_just_past_each_limit_misses():
    assert datasheet.margin({"name": "r_on", "max": 50}, 50.01)[0] == pytest.approx(-0.01)
    assert datasheet.margin({"name": "isolation", "min": 20}, 19.99)[0] == pytest.approx(-0.01)
    assert datasheet.margin({"name": "band", "min": 1, "max": 2}, 2.01)[0] == pytest.approx(-0.01)


def test_pending_rows_go_to_the_cell_their_key_names():
    assert [key for key, _ in datasheet.pending("fst")] == ["fst:lvs:fst"]
    assert [key for key, _ in datasheet.pending("fst_q")] == ["fst_q:lvs:fst", "missing:fst_q:views"]
    assert [key for key, _ in datasheet.pending("esd_pad")] == ["stretch:esd_pad:c_pad"]


def test_the_projects_own_rows_join_the_locked_ones():
    from novwind.views import datasheet

    _, limits, _ = datasheet.configuration("esd_pad")
    names = [spec["name"] for spec in limits["spec"]]
    assert "v_pad_pos" in names and "hbm_rail_neg_vdd" in names
    assert len(names) == len(set(names))
