"""The sweep's worst case: the largest delay over arrival orders and edges, with its own label."""

import math


class SelectError(ValueError):
    """A measurement that is missing, garbled or cannot be compared."""


class NoSwitch:
    """The result of a run whose output does not cross 50% of vdd inside its window.

    It is a measurement, not a missing value, and it is worse than any delay.
    """

    def __repr__(self):
        return "DOES_NOT_SWITCH"

    def __str__(self):
        return "does not switch"


DOES_NOT_SWITCH = NoSwitch()


def checked(label, value):
    """The value of one measurement; None, text, NaN, infinity and a delay of zero or less fail."""
    if value is DOES_NOT_SWITCH:
        return value
    if value is None:
        raise SelectError(f"{label}: the measurement is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SelectError(f"{label}: the measurement {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SelectError(f"{label}: the delay {value!r} is not a positive finite number")
    return float(value)


def worst(measurements):
    """(label, value) of the largest delay among {label: delay}.

    A run that does not switch is the worst of all; where several do not switch, the first listed
    is returned. Equal delays keep the first listed.
    """
    labels = list(measurements)
    if not labels:
        raise SelectError("no measurements to pick the worst from")
    values = [checked(label, measurements[label]) for label in labels]

    found = None
    for label, value in zip(labels, values):
        if value is DOES_NOT_SWITCH:
            return label, value
        if found is None or value > found[1]:
            found = (label, value)
    return found


def mean(measurements):
    """Mean of {label: energy}, or DOES_NOT_SWITCH where any run did not switch.

    An energy may be zero or negative: where Y falls, the input's edge can push more charge back
    into the element's supply through its gate overlap than the element draws.
    """
    if not measurements:
        raise SelectError("no measurements to average")
    total = 0.0
    for label, value in measurements.items():
        if value is DOES_NOT_SWITCH:
            return DOES_NOT_SWITCH
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SelectError(f"{label}: the energy {value!r} is not a finite number")
        total += value
    return total / len(measurements)
