"""Switching energy of one run, from the traces of its supply current, its output and its load."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Both ends of an energy window must find the output this close to its rail (share of vdd). A
# rise that stops short by this share leaves out that share of C V squared of the load: at
# 0.3 pF and 1.2 V that is 0.04 fJ, about 1% of the smallest rise energy of our cells.
SETTLED_SHARE = 1e-4

# ngspice ends a run at the stop time as the deck prints it, to nine digits, and wrdata prints
# its last point the same way, so the window's stop may lie this far past the trace (s)
ROUNDING = 1e-15


class TraceError(ValueError):
    """A trace that cannot be read, or a window that it cannot give an energy for."""


@dataclass(frozen=True)
class Trace:
    """Time (s), current drawn from VDD (A), output voltage (V) and current into the load (A) of one run."""

    time: np.ndarray
    current: np.ndarray
    output: np.ndarray
    load: np.ndarray

    def level(self, at):
        return float(np.interp(at, self.time, self.output))


def header(output):
    return ("time", "i(vvdd)", f"v({output.lower()})", f"i(vload_{output.lower()})")


def read_trace(path, output):
    """The trace that `wrdata FILE i(vvdd) v(Y) i(vload_y)` wrote with wr_singlescale and wr_vecnames.

    ngspice gives a source's current positive into its plus node, so the current drawn from VDD
    is the negative of i(vvdd), while i(vload_y) flows from the output into the load.
    """
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"trace {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    names = header(output)
    if not lines or tuple(lines[0].split()) != names:
        raise TraceError(f"{path} does not start with the header {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise TraceError(f"{path}:{number}: not {len(names)} finite numbers: {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise TraceError(f"{path} holds {len(rows)} points")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise TraceError(f"{path}: time does not rise from point to point")
    return Trace(table[:, 0], -table[:, 1], table[:, 2], table[:, 3])


def integral(trace, values, start, stop):
    """Integral of one of the trace's currents between start and stop, by the trapezoidal rule over its points."""
    inside = (trace.time > start) & (trace.time < stop)
    time = np.concatenate(([start], trace.time[inside], [stop]))
    current = np.interp(time, trace.time, values)
    return float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2)


def internal_energy(trace, start, stop, vdd, leakage, levels, share=SETTLED_SHARE):
    """Energy that VDD gives between start and stop, less the leakage of the settled final state
    and, where the output rises, less what the load takes (J).

    `leakage` is the current that VDD gives in the final state, from its own operating point, and
    `levels` the output's rails (0 or 1) at the start and at the stop. The current at the stop
    is no measure of leakage: where the output still moves, it is mostly load current. The load's
    current is taken off before the integral, at the same points as the supply current, so the
    load's C V squared does not leave its integration error in the small difference.
    """
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise TraceError(f"the window {start:.4g} to {stop:.4g} s is empty")
    if start < trace.time[0] or stop > trace.time[-1] + ROUNDING:
        raise TraceError(f"the window {start:.4g} to {stop:.4g} s is not inside the trace "
                         f"({trace.time[0]:.4g} to {trace.time[-1]:.4g} s)")
    stop = min(stop, trace.time[-1])
    if not math.isfinite(leakage):
        raise TraceError(f"the settled leakage {leakage!r} is not a number")

    for name, at, rail in (("starts", start, levels[0]), ("ends", stop, levels[1])):
        off = abs(trace.level(at) / vdd - rail)
        if off > share:
            raise TraceError(f"the window {name} with the output {off:.2e} of vdd from {rail}, more than the "
                             f"settled share {share:.0e}; the output has not settled there")

    drawn = trace.current - trace.load if levels == (0, 1) else trace.current
    return vdd * (integral(trace, drawn, start, stop) - leakage * (stop - start))
