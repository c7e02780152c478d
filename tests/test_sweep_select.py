"""The sweep's worst case and mean: labels, order of listing, runs that do not switch, bad measurements."""

import math

import pytest

from egrv.sweep.select import DOES_NOT_SWITCH, SelectError, checked, mean, worst

GARBLED = [None, "1.2e-10", math.nan, math.inf, 0.0, -95e-12, True]


# Worst case

@pytest.mark.parametrize("measurements, expected", [
    ({"A first, Y rise": 120e-12, "B first, Y rise": 95e-12}, "A first, Y rise"),
    ({"A first, Y rise": 95e-12, "B first, Y rise": 120e-12}, "B first, Y rise"),
], ids=["a_first_later", "b_first_later"])
def test_larger_delay_keeps_its_order_label(measurements, expected):
    assert worst(measurements) == (expected, 120e-12), f"expected ({expected!r}, 120e-12)"


@pytest.mark.parametrize("measurements", [
    {"together, Y fall": 130e-12, "A first, Y rise": 80e-12, "B first, Y fall": 95e-12},
    {"A first, Y rise": 80e-12, "B first, Y fall": 95e-12, "together, Y fall": 130e-12},
], ids=["larger_first", "larger_last"])
def test_order_of_listing_does_not_decide(measurements):
    assert worst(measurements) == ("together, Y fall", 130e-12)


def test_equal_delays_keep_the_first_listed():
    assert worst({"B first, Y fall": 100e-12, "A first, Y fall": 100e-12}) == ("B first, Y fall", 100e-12)


@pytest.mark.parametrize("position", [0, 1, 2], ids=["first", "middle", "last"])
def test_no_switch_is_worse_than_any_delay(position):
    labels = ["A first, Y rise", "B first, Y rise", "together, Y rise"]
    measurements = {label: 1e-9 for label in labels}
    measurements[labels[position]] = DOES_NOT_SWITCH
    assert worst(measurements) == (labels[position], DOES_NOT_SWITCH)


def test_no_switch_is_a_measurement():
    assert checked("together, Y fall", DOES_NOT_SWITCH) is DOES_NOT_SWITCH
    assert worst({"together, Y fall": DOES_NOT_SWITCH}) == ("together, Y fall", DOES_NOT_SWITCH)


@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_missing_or_garbled_delay_fails(value):
    with pytest.raises(SelectError):
        worst({"A first, Y rise": 120e-12, "B first, Y rise": value})


@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_garbled_delay_fails_beside_a_run_that_does_not_switch(value):
    with pytest.raises(SelectError):
        worst({"A first, Y rise": DOES_NOT_SWITCH, "B first, Y rise": value})


def test_no_measurements_fail():
    with pytest.raises(SelectError):
        worst({})


def test_integer_delay_is_a_number():
    assert checked("A first, Y rise", 1) == 1.0


# Mean

def test_mean_of_unequal_values():
    assert mean({"Y rise": 2e-15, "Y fall": 6e-15}) / 4e-15 == pytest.approx(1, abs=0)


@pytest.mark.parametrize("position", [0, 1, 2], ids=["first", "middle", "last"])
def test_mean_with_a_run_that_does_not_switch(position):
    measurements = [3e-15, 4e-15, 5e-15]
    measurements[position] = DOES_NOT_SWITCH
    assert mean(dict(zip(("A first", "B first", "together"), measurements))) is DOES_NOT_SWITCH


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "4e-15", True], ids=repr)
def test_mean_of_missing_or_garbled_energy_fails(value):
    with pytest.raises(SelectError):
        mean({"Y rise": 3e-15, "Y fall": value})


def test_mean_of_no_measurements_fails():
    with pytest.raises(SelectError):
        mean({})
