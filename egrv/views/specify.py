"""Verilog path delays read from a characterised Liberty file."""

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

# The delay of each path at a quick input edge and a load of about four unit inputs plus wire,
# taken at the nearest grid point of the tables.
SPECIFY_SLEW_NS = 0.0966
SPECIFY_LOAD_PF = 0.0234


class SpecifyError(ValueError):
    """A Liberty file that does not give the delays of a cell."""


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise SpecifyError(f"{path} is missing; run egrv char first")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:  # the parser raises its own exception types
        raise SpecifyError(f"cannot read {path}: {error}") from error


def table_grid(group):
    """(index_1, index_2, values) of a two-dimensional table, whose values must match its index."""
    try:
        index_1 = np.array([float(value) for value in group.get_array("index_1")[0]])
        index_2 = np.array([float(value) for value in group.get_array("index_2")[0]])
        values = np.array(group.get_array("values"), dtype=float)
    except (ValueError, TypeError, KeyError, IndexError) as error:
        raise SpecifyError(f"cannot read a {group.group_name} table: {error}") from error
    if values.shape != (len(index_1), len(index_2)):
        raise SpecifyError(f"a {group.group_name} table is {values.shape}, its index {len(index_1)} x {len(index_2)}")
    return index_1, index_2, values


def _table_value(group, slew, load):
    index_1, index_2, values = table_grid(group)
    return float(values[np.abs(index_1 - slew).argmin(), np.abs(index_2 - load).argmin()])


def cell_delays(library, cell, slew=SPECIFY_SLEW_NS, load=SPECIFY_LOAD_PF):
    """{(input, output): (rise, fall)} in ns; each is the slowest group of that path at the point."""
    cells = [group for group in library.get_groups("cell") if group.args and str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise SpecifyError(f"the library has {len(cells)} cells named {cell}")
    found = {}
    for pin in cells[0].get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type", "combinational")).strip('"')
            if kind not in ("combinational", "clear", "preset"):
                continue
            related = str(timing["related_pin"]).strip('"')
            entry = found.setdefault((related, output), [None, None])
            for edge, name in ((0, "cell_rise"), (1, "cell_fall")):
                for table in timing.get_groups(name):
                    value = _table_value(table, slew, load)
                    entry[edge] = value if entry[edge] is None else max(entry[edge], value)
    if not found:
        raise SpecifyError(f"{cell} has no delay tables")
    delays = {}
    for pair, (rise, fall) in found.items():
        if rise is None and fall is None:
            raise SpecifyError(f"{cell}: {pair[0]} -> {pair[1]} has no delay table")
        # a path that moves the output one way only takes that delay for both
        delays[pair] = (rise if rise is not None else fall, fall if fall is not None else rise)
    return delays
