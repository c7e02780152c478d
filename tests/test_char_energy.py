"""Switching energy from traces: the settled leakage, the settling share, missing and garbled traces."""

import numpy as np
import pytest

from egrv.char.energy import SETTLED_SHARE, Trace, TraceError, integral, internal_energy, read_trace

VDD = 1.2
LOAD = 0.3e-12
TAU = 0.8e-9
LEAKAGE = 1.5e-9
# internal charge of the cell, as our cells draw at the slowest slew and the largest load
INTERNAL = 4.0e-15
EDGE = 1.0e-9
PULSE = 0.1e-9
FULL = 60e-9
START = 0.5e-9


def rise(residual_at=None, end=FULL, falling=False):
    """A rise (or fall) of the output through the load, with an internal pulse at the edge and leakage.

    With residual_at = (time, share), tau is chosen so that the output is that share of vdd
    from its rail at that time.
    """
    tau = TAU
    if residual_at:
        at, share = residual_at
        tau = (at - EDGE) / -np.log(share)
    # a point just before the edge, so that the step of the load current is not spread back in time
    time = np.concatenate((np.linspace(0, EDGE - 1e-15, 50), [EDGE], EDGE + np.geomspace(1e-13, end - EDGE, 4000)))
    after = np.clip(time - EDGE, 0, None)
    moved = 1 - np.exp(-after / tau)
    pulse = INTERNAL / (PULSE * np.sqrt(2 * np.pi)) * np.exp(-((time - EDGE - 2 * PULSE) / PULSE) ** 2 / 2)
    load = LOAD * VDD / tau * np.exp(-after / tau) * (time >= EDGE)
    if falling:
        return Trace(time, LEAKAGE + pulse, VDD * (1 - moved), -load), tau
    return Trace(time, LEAKAGE + pulse + load, VDD * moved, load), tau


def full_integral(trace, start, stop):
    """What VDD gives between start and stop, less the leakage, as a plain integral of the supply current (J)."""
    return VDD * (integral(trace, trace.current, start, stop) - LEAKAGE * (stop - start))


# Still charging at the end of the window

def test_still_charging_window_agrees_with_the_full_integral():
    stop = 11e-9
    trace, tau = rise(residual_at=(stop, 0.5 * SETTLED_SHARE))
    current_at_stop = float(np.interp(stop, trace.time, trace.current))
    assert current_at_stop > 10 * LEAKAGE

    windowed = internal_energy(trace, START, stop, VDD, LEAKAGE, (0, 1))
    full = full_integral(trace, START, FULL) - LOAD * VDD ** 2

    # the old rule took the current at the end of the window for the leakage, and C V squared for the load
    old = VDD * (integral(trace, trace.current, START, stop) - current_at_stop * (stop - START)) - LOAD * VDD ** 2
    print(f"internal energy: full {full * 1e15:.4f} fJ, windowed {windowed * 1e15:.4f} fJ "
          f"({windowed / full - 1:+.2%}), old rule {old * 1e15:.4f} fJ ({old / full - 1:+.2%})")
    assert windowed == pytest.approx(full, rel=0.01, abs=0)
    assert abs(old / full - 1) > 0.01
    assert full == pytest.approx(VDD * INTERNAL, rel=0.01, abs=0)


# The settling share

@pytest.mark.parametrize("falling", [False, True], ids=["rise", "fall"])
@pytest.mark.parametrize("share, settles", [(0.99 * SETTLED_SHARE, True), (1.01 * SETTLED_SHARE, False)],
                         ids=["just inside", "just past"])
def test_window_end_against_the_share(falling, share, settles):
    stop = 9e-9
    trace, _ = rise(residual_at=(stop, share), falling=falling)
    levels = (1, 0) if falling else (0, 1)

    if settles:
        assert internal_energy(trace, START, stop, VDD, LEAKAGE, levels) > 0
    else:
        with pytest.raises(TraceError, match="ends with the output .* not settled"):
            internal_energy(trace, START, stop, VDD, LEAKAGE, levels)


@pytest.mark.parametrize("share, settles", [(0.99 * SETTLED_SHARE, True), (1.01 * SETTLED_SHARE, False)],
                         ids=["just inside", "just past"])
def test_window_start_against_the_share(share, settles):
    trace, _ = rise()
    shifted = Trace(trace.time, trace.current, trace.output + share * VDD * (trace.time < EDGE), trace.load)

    if settles:
        internal_energy(shifted, START, FULL, VDD, LEAKAGE, (0, 1))
    else:
        with pytest.raises(TraceError, match="starts with the output"):
            internal_energy(shifted, START, FULL, VDD, LEAKAGE, (0, 1))


def test_wrong_rail_fails():
    trace, _ = rise()
    with pytest.raises(TraceError, match="not settled"):
        internal_energy(trace, START, FULL, VDD, LEAKAGE, (1, 1))


# Window and leakage

@pytest.mark.parametrize("falling", [False, True], ids=["rise", "fall"])
def test_load_is_taken_off_a_rise_only(falling):
    trace, _ = rise(falling=falling)
    levels = (1, 0) if falling else (0, 1)

    energy = internal_energy(trace, START, FULL, VDD, LEAKAGE, levels)

    load = VDD * integral(trace, trace.load, START, FULL) if not falling else 0.0
    assert energy == pytest.approx(full_integral(trace, START, FULL) - load, rel=1e-9, abs=0)
    assert energy == pytest.approx(VDD * INTERNAL, rel=0.01, abs=0)


def test_leakage_of_the_whole_window_is_taken_off():
    trace, _ = rise()
    with_leakage = internal_energy(trace, START, FULL, VDD, LEAKAGE, (0, 1))
    without = internal_energy(trace, START, FULL, VDD, 0.0, (0, 1))
    assert without - with_leakage == pytest.approx(VDD * LEAKAGE * (FULL - START), rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop", [(START, 70e-9), (-1e-9, 30e-9), (20e-9, 10e-9)],
                         ids=["past the end", "before the start", "reversed"])
def test_window_outside_the_trace_fails(start, stop):
    trace, _ = rise()
    with pytest.raises(TraceError, match="window"):
        internal_energy(trace, start, stop, VDD, LEAKAGE, (0, 1))


@pytest.mark.parametrize("past, inside", [(0.5e-15, True), (2e-15, False)], ids=["rounding", "past it"])
def test_window_stop_just_past_the_trace(past, inside):
    trace, _ = rise()
    if inside:
        internal_energy(trace, START, FULL + past, VDD, LEAKAGE, (0, 1))
    else:
        with pytest.raises(TraceError, match="not inside the trace"):
            internal_energy(trace, START, FULL + past, VDD, LEAKAGE, (0, 1))


def test_leakage_that_is_not_a_number_fails():
    trace, _ = rise()
    with pytest.raises(TraceError, match="leakage"):
        internal_energy(trace, START, FULL, VDD, float("nan"), (0, 1))


# Trace files

def written(path, rows, header="time i(vvdd) v(y) i(vload_y)"):
    path.write_text("\n".join([f" {header} ", *(" ".join(f"{value: .8e}" for value in row) for row in rows)]) + "\n")
    return path


def test_trace_file_reads_back(tmp_path):
    path = written(tmp_path / "trace0.txt", [(0.0, -1e-9, 0.0, 0.0), (1e-9, -2e-6, 0.6, 1.5e-6),
                                              (2e-9, -1e-9, 1.2, 0.0)])

    trace = read_trace(path, "Y")

    assert trace.time.tolist() == [0.0, 1e-9, 2e-9]
    assert trace.current.tolist() == [1e-9, 2e-6, 1e-9]
    assert trace.output.tolist() == [0.0, 0.6, 1.2]
    assert trace.load.tolist() == [0.0, 1.5e-6, 0.0]


def test_missing_trace_fails(tmp_path):
    with pytest.raises(TraceError, match="missing"):
        read_trace(tmp_path / "trace0.txt", "Y")


HEADER = "time i(vvdd) v(y) i(vload_y)"


@pytest.mark.parametrize("rows, header", [
    ([(0.0, -1e-9, 0.0, 0.0), (1e-9, -2e-6, 0.6)], HEADER),
    ([(0.0, -1e-9, 0.0, 0.0), (1e-9, -2e-6, 0.6, 0.0)], "time i(vvdd) v(a) i(vload_a)"),
    ([(0.0, -1e-9, 0.0), (1e-9, -2e-6, 0.6)], "time i(vvdd) v(y)"),
    ([(0.0, -1e-9, 0.0, 0.0), (0.0, -2e-6, 0.6, 0.0)], HEADER),
    ([(0.0, -1e-9, 0.0, 0.0)], HEADER),
    ([(0.0, -1e-9, 0.0, 0.0), (1e-9, float("nan"), 0.6, 0.0)], HEADER),
], ids=["short row", "other output", "no load column", "time stands", "one point", "not a number"])
def test_garbled_trace_fails(tmp_path, rows, header):
    path = written(tmp_path / "trace0.txt", rows, header)
    with pytest.raises(TraceError):
        read_trace(path, "Y")


def test_text_in_a_trace_fails(tmp_path):
    path = written(tmp_path / "trace0.txt", [(0.0, -1e-9, 0.0, 0.0), (1e-9, -2e-6, 0.6, 0.0)])
    path.write_text(path.read_text() + "Error: timestep too small\n")
    with pytest.raises(TraceError, match="not 4 finite numbers"):
        read_trace(path, "Y")
