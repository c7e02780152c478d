"""The keeper trial's worst-case selector, choice rule and a second measurement of contention."""

import importlib.util
from pathlib import Path

import pytest

from egrv.ngspice import read_measures, run_deck

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("run_keeper", ROOT / "studies" / "run_keeper.py")
keeper = importlib.util.module_from_spec(spec)
spec.loader.exec_module(keeper)

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_is_the_larger_in_both_orders(values):
    assert keeper.worst_of(values) == ("b", 2.0)


@pytest.mark.parametrize("values", [{"a": None, "b": 2.0}, {"b": 2.0, "a": None}])
def test_no_switch_is_worst_in_both_orders(values):
    assert keeper.worst_of(values) == ("a", None)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(keeper.TrialError):
        keeper.worst_of(values)


def result(width, length, contention, droop):
    trial = keeper.Result(width, length)
    trial.contention = {("slow", "fall"): contention}
    trial.hold = {("typ", "high_ab"): droop}
    return trial


def test_limits_just_past_each_bound():
    limits = keeper.load_spec()
    over_time = result(0.30, 0.5, limits.contention_limit_ps + 1, 1.0)
    over_droop = result(0.30, 0.6, 100.0, keeper.HOLD_SHARE_OF_LIMIT * limits.hold_limit_pct + 0.01)
    at_limits = result(0.30, 0.7, limits.contention_limit_ps, keeper.HOLD_SHARE_OF_LIMIT * limits.hold_limit_pct)

    chosen, notes = keeper.choose([over_time, over_droop, at_limits], limits)

    assert (chosen.width, chosen.length) == (0.30, 0.7)
    assert notes[(0.30, 0.5)] == "over the contention limit"
    assert notes[(0.30, 0.6)].startswith("droop over")


def test_no_eligible_keeper_fails():
    limits = keeper.load_spec()
    with pytest.raises(keeper.TrialError):
        keeper.choose([result(1.20, 0.13, None, 1.0)], limits)


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_wide_keeper_within_tolerance(order):
    limits = keeper.load_spec()
    narrow = result(0.15, 0.5, 160.0, 1.0)
    short = result(0.30, 0.4, 200.0 + keeper.PREFERENCE_TOLERANCE_PS + 1, 1.0)
    middle = result(0.30, 0.5, 200.0 + keeper.PREFERENCE_TOLERANCE_PS, 1.0)
    best = result(0.30, 0.8, 200.0, 1.0)

    chosen, _ = keeper.choose([narrow, short, middle, best][::order], limits)

    assert (chosen.width, chosen.length) == (0.30, 0.5)


def test_narrow_keeper_only_when_no_wide_one_qualifies():
    limits = keeper.load_spec()
    narrow = result(0.15, 0.5, 160.0, 1.0)
    wide = result(0.30, 0.5, limits.contention_limit_ps + 1, 1.0)

    chosen, _ = keeper.choose([wide, narrow], limits)

    assert (chosen.width, chosen.length) == (0.15, 0.5)


def test_keeper_lines_are_replaced_and_missing_ones_fail():
    text = (ROOT / "schematics" / "eg_c2wk_1.spice").read_text()

    assert keeper.read_keeper(keeper.set_keeper(text, 0.15, 0.4)) == ((0.15, 0.4), (0.15, 0.4))
    with pytest.raises(keeper.TrialError):
        keeper.set_keeper(text.replace("XKP", "XKQ"), 0.15, 0.4)


def crossing(times, values, level, rising, after):
    """First crossing of level in the given sense after a time, by linear interpolation."""
    for index in range(1, len(times)):
        if times[index - 1] < after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise AssertionError("no crossing")


def test_contention_against_waveform_crossings(tmp_path):
    """A second measurement of the contention figure, from the waveforms instead of .meas."""
    limits = keeper.load_spec()
    corner = next(corner for corner in limits.contention_corners if corner.name == "slow")
    width, length = keeper.read_keeper((ROOT / "schematics" / "eg_c2wk_1.spice").read_text())[0]
    deck, files = keeper.job_files(keeper.CONTENTION_DECK, corner, width, length)
    deck = deck.replace("run\n", "run\nwrdata waves.txt v(br) v(yr) v(bf) v(yf)\n", 1)

    values = read_measures(run_deck(tmp_path, deck, keeper.CONTENTION_DECK, files),
                           keeper.CONTENTION_MEASURES + keeper.CONTENTION_CHECKS)

    # wrdata writes a time column before each vector
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "waves.txt").read_text().splitlines()
            if line.strip()]
    times = [row[0] for row in rows]
    half = corner.vdd / 2
    b_rise, y_rise = [row[1] for row in rows], [row[3] for row in rows]
    b_fall, y_fall = [row[5] for row in rows], [row[7] for row in rows]
    b_rises = crossing(times, b_rise, half, True, 1.9e-9)
    b_falls = crossing(times, b_fall, half, False, 1.9e-9)
    rise = crossing(times, y_rise, half, True, b_rises) - b_rises
    fall = crossing(times, y_fall, half, False, b_falls) - b_falls

    assert values["contention_rise"] == pytest.approx(rise, abs=1e-12)
    assert values["contention_fall"] == pytest.approx(fall, abs=1e-12)
    assert 0 < rise < 400e-12 and 0 < fall < 400e-12


def test_contention_job_reads_a_failed_contention_as_no_switch(monkeypatch, tmp_path):
    log = (ROOT / "tests" / "cases" / "keeper" / "starting_keeper_slow.log").read_text()
    log = log.replace("y_start_fall", "y_end_rise          =  1.2e-07\ny_end_fall          =  1.079e+00\ny_start_fall")
    monkeypatch.setattr(keeper, "run_deck", lambda folder, deck, name, files: log)
    monkeypatch.setattr(keeper, "RUN_ROOT", tmp_path)
    corner = next(corner for corner in keeper.load_spec().contention_corners if corner.name == "slow")

    delays, ends = keeper.run_job(("contention", corner, 1.20, 0.13))

    assert delays["fall"] is None and delays["rise"] == pytest.approx(415.8543)
    assert ends == {"rise": pytest.approx(1.2e-07), "fall": pytest.approx(1.079)}


def test_hold_job_with_a_failed_measure_fails(monkeypatch, tmp_path):
    log = (ROOT / "tests" / "cases" / "keeper" / "starting_keeper_slow.log").read_text()
    monkeypatch.setattr(keeper, "run_deck", lambda folder, deck, name, files: log)
    monkeypatch.setattr(keeper, "RUN_ROOT", tmp_path)
    corner = keeper.load_spec().hold_corners[0]

    with pytest.raises(keeper.TrialError, match="hold_typ"):
        keeper.run_job(("hold", corner, 1.20, 0.13))
