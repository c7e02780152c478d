"""make temps: its deck, its worst pick and its table, without running ngspice."""

import math

import pytest

from egrv import temps

CORNERS = [{"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27},
           {"name": "slow", "process": "ss", "vdd": 1.08, "temp": 125}]


def test_deck_puts_models_temperature_and_netlists_after_the_title():
    deck = temps.deck_text("* title\nx1 a b c\n.tran 1p 1n\n", CORNERS[1], -40, ["/n/eg_c2wk_1.spice"])
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert lines[1:5] == [".lib cornerMOSlv.lib mos_ss", ".temp -40", ".param vdd=1.08", '.include "/n/eg_c2wk_1.spice"']
    assert lines[-1] == ".tran 1p 1n"


def test_deck_without_a_title_fails():
    with pytest.raises(temps.TempsError, match="title line"):
        temps.deck_text("x1 a b c\n", CORNERS[0], 27, [])


@pytest.mark.parametrize("values", [{-40: 1.0, 150: 2.0}, {150: 2.0, -40: 1.0}])
def test_worst_is_the_largest_in_either_order(values):
    assert temps.worst(values, 10) == (150, 2.0)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_worst_fails_on_a_missing_or_garbled_value(bad):
    with pytest.raises(temps.TempsError, match="not a number"):
        temps.worst({-40: 1.0, 0: bad}, 10)


def test_worst_of_nothing_fails():
    with pytest.raises(temps.TempsError):
        temps.worst({}, 10)


def test_figures_are_those_of_the_rows_that_read_the_bench():
    limits = {"spec": [
        {"name": "hold_x_high", "figure": "hold_x.high_pct", "max": 10, "unit": "%"},
        {"name": "hold_y_high", "figure": "hold_y.high_pct", "max": 10, "unit": "%"},
        {"name": "hold_x_low", "figure": "hold_x.low_pct", "max": 10, "unit": "%"},
    ]}
    assert temps.figures_of(limits, "hold_x") == {"high_pct": ("hold_x_high", 10.0, "%"), "low_pct": ("hold_x_low", 10.0, "%")}
    assert temps.figures_of(limits, "nobench") == {}


def test_table_marks_the_worst_temperature_of_each_corner(monkeypatch):
    monkeypatch.setattr(temps, "TEMPERATURES", (-40, 150))
    results = {("typ", -40): {"f": 3.0}, ("typ", 150): {"f": 1.0},
               ("slow", -40): {"f": 1.0}, ("slow", 150): {"f": 5.0}}
    lines = temps.table_lines("f", "row_f", 10, "%", results, CORNERS)
    assert lines[-2] == "| -40 | **3** | 1 |"
    assert lines[-1] == "| 150 | 1 | **5** |"
