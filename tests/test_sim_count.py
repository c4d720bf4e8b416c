import math

import pytest

from tests.conftest import ROOT
from novwind import sim

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "esd_pad.limits.toml"
DECK = (CASES / "count_rc.sp").read_text()
ENDS = [2e-6, 50e-6]
# the 50 us transient takes at least 5000 points at its 10 ns step, the 2 us one about 200
SHORT_COUNT = 1000
LONG_COUNT = 100000


@pytest.fixture(scope="module")
def corner():
    return sim.corners(LIMITS)["tt"]


@pytest.fixture(scope="module")
def counted(tmp_path_factory, corner):
    done = {}

    def run(points):
        if points not in done:
            folder = tmp_path_factory.mktemp(f"count_{points}")
            done[points] = sim.run_counted(DECK, corner, [], folder, "count_rc", points), folder / "count_rc.log"
        return done[points]
    return run


# a count that stops the long transient

def test_small_count_reports_the_long_transient_unfinished(counted):
    result, log = counted(SHORT_COUNT)
    short, long = result.transients
    assert short.finished
    assert not long.finished and not result.finished
    assert long.points == SHORT_COUNT
    assert 0 < long.reached < 50e-6
    assert long.describe().startswith(f"unfinished: {SHORT_COUNT} points, reached ")
    assert long.describe().endswith(" s of 5e-05 s")


def test_small_count_drops_the_figure_printed_after_the_stop(counted):
    result, log = counted(SHORT_COUNT)
    assert "v_end_v = " in log.read_text()
    assert "v_end_v" not in result.figures
    assert result.transients[1].figures == {}
    assert "v_tau_v" in result.figures


def test_run_with_a_count_fails_on_an_unfinished_transient(tmp_path, corner):
    with pytest.raises(sim.SimulationError, match=f"unfinished: {SHORT_COUNT} points, reached"):
        sim.run(DECK, corner, [], tmp_path, "count_rc", points=SHORT_COUNT)


# a count that lets both finish

def test_large_count_finishes_with_the_hand_figures(counted):
    result, _ = counted(LONG_COUNT)
    assert result.finished
    assert all(transient.points < LONG_COUNT for transient in result.transients)

    # one time constant into a 1 V step, and fully charged after fifty
    assert result.figures["v_tau_v"] == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert result.figures["v_end_v"] == pytest.approx(1.0, rel=1e-3)


def test_large_count_gives_the_figures_of_an_unlimited_run(counted, tmp_path, corner):
    result, _ = counted(LONG_COUNT)
    assert sim.run(DECK, corner, [], tmp_path, "count_rc") == result.figures
    assert sim.run(DECK, corner, [], tmp_path / "counted", "count_rc", points=LONG_COUNT) == result.figures


def test_count_equal_to_the_points_taken_is_unfinished(counted, tmp_path, corner):
    taken = counted(LONG_COUNT)[0].transients[0].points
    exact = sim.run_counted(DECK, corner, [], tmp_path / "exact", "count_rc", taken)
    assert not exact.transients[0].finished
    assert "v_tau_v" not in exact.figures

    # the stop on the last point must not halt the next transient early
    assert exact.transients[1].points == taken
    assert exact.transients[1].reached > 2e-6
    one_more = sim.run_counted(DECK, corner, [], tmp_path / "one_more", "count_rc", taken + 1)
    assert one_more.transients[0].finished
    assert one_more.transients[0].points == taken


@pytest.mark.parametrize("points,reached,finished", [(99, 1e-6, True), (100, 1e-6, False), (99, 0.99998e-6, False),
                                                     (99, 0.999995e-6, True)])
def test_finished_needs_both_fewer_points_than_the_count_and_the_end_time(points, reached, finished):
    assert sim.Transient(1e-6, 100, points, reached).finished is finished


# hang guard

def test_hang_guard_that_fires_is_a_failure(tmp_path, corner):
    deck = (CASES / "count_hang.sp").read_text()
    with pytest.raises(sim.SimulationError, match="ran past 3 s"):
        sim.run_counted(deck, corner, [], tmp_path, "count_hang", 10**9, limit_s=3)
    assert (tmp_path / "count_hang.log").exists()


# garbled and missing output

@pytest.fixture(scope="module")
def stopped_log(counted):
    return counted(SHORT_COUNT)[1].read_text()


def test_recorded_output_reads_back(stopped_log):
    result = sim.read_counted(stopped_log, ENDS, SHORT_COUNT)
    assert [transient.finished for transient in result.transients] == [True, False]


@pytest.mark.parametrize("old,new,message", [
    (f"transient_reached {SHORT_COUNT} ", "transient_reached 1x3 ", "not a count and a time"),
    (f"transient_reached {SHORT_COUNT} ", f"transient_reached {SHORT_COUNT}.5 ", "not a count and a time"),
    (f"transient_reached {SHORT_COUNT} ", "lost line ", "2 transients were run, but 1"),
    (" tran2\n", " tran1\n", "transients share a plot"),
    ("v_end_v = ", "v_end_v = 0.9x", "is not a number"),
    ("v_tau_v = ", "v_tau_v = nan\nv_tau_v = ", "not a number"),
])
def test_garbled_output_fails(stopped_log, old, new, message):
    assert old in stopped_log
    with pytest.raises(sim.SimulationError, match=message):
        sim.read_counted(stopped_log.replace(old, new, 1), ENDS, SHORT_COUNT)


def test_empty_output_fails():
    with pytest.raises(sim.SimulationError, match="2 transients were run, but 0"):
        sim.read_counted("", ENDS, SHORT_COUNT)


def test_transient_cut_short_with_no_reason_fails(stopped_log):
    short = stopped_log.replace(f"transient_reached {SHORT_COUNT} ", "transient_reached 40 ", 1)
    with pytest.raises(sim.SimulationError, match="with no reason given"):
        sim.read_counted(short, ENDS, SHORT_COUNT)


def test_transient_that_ngspice_gave_up_on_is_unfinished(stopped_log):
    gave_up = ("doAnalyses: TRAN:  Timestep too small; time = 1.1e-07, timestep = 1.25e-22: "
               "trouble with d-instance d.x1.d1\n")
    short = stopped_log.replace(f"transient_reached {SHORT_COUNT} ", "transient_reached 40 ", 1) + gave_up
    result = sim.read_counted(short, ENDS, SHORT_COUNT)
    assert result.transients[1].describe().endswith(", timestep too small in d-instance d.x1.d1")
    assert result.figures["v_tau_v"] == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert "v_end_v" not in result.figures


def test_give_up_with_every_transient_accounted_for_fails(stopped_log):
    with pytest.raises(sim.SimulationError, match="gave up on more transients"):
        sim.read_counted(stopped_log + "Timestep too small; time = 1e-07\n", ENDS, SHORT_COUNT)


# decks a count cannot be put on

@pytest.mark.parametrize("points", [1, True, 1.5, None])
def test_count_must_be_a_whole_number(points):
    with pytest.raises(sim.SimulationError, match="whole number"):
        sim.limit_points(DECK, points)


def test_deck_without_a_control_transient_fails():
    deck = "plain\nR1 A 0 1k\n.tran 10n 1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sim.SimulationError, match="no transient in its control block"):
        sim.limit_points(deck, 100)


def test_end_time_that_is_not_a_number_fails():
    with pytest.raises(sim.SimulationError, match="is not a number"):
        sim.limit_points(DECK.replace("tran 10n 50u", "tran 10n {tstop}"), 100)


def test_each_transient_gets_its_own_stop():
    limited, ends = sim.limit_points(DECK, 1234)
    assert ends == pytest.approx(ENDS)
    lines = limited.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("tran 10n"):
            assert lines[index - 1] == "stop after 1234"
            assert lines[index + 4] == "delete all"
    assert limited.count("stop after 1234") == 2
    assert limited.count("ac lin 1 1 1") == 2
