"""eg_c2rst_1: the slew of the RESET_B clear arc in our Liberty against fresh runs from every state with Y high."""

import pytest

from egrv.char.characterise import OPTIONS
from egrv.char.run import load_corner
from egrv.char.session import HISTORY_RAMP, settle_time
from egrv.ngspice import NgspiceError, read_measures, run_deck

from reset_bench import CELL, LIBERTIES, RAMP_PER_SLEW, extracted_ports, header, instance, pin_group, ramp, source

# the first point of the tables
SLEW = 18.6e-12
LOAD_PF = 0.001

# signoff's rule for a delay or slew against ngspice
RELATIVE, ABSOLUTE = 0.05, 2e-12

# (A, B) of every state whose Y is high and which RESET_B clears
STATES = {"A and B high": (1, 1), "A low, B high": (0, 1), "A high, B low": (1, 0)}


def clear_tables(path):
    """(delay, slew) of the clear arc at the first point of its tables (s)."""
    groups = [timing for timing in pin_group(path, "Y").get_groups("timing")
              if str(timing.get("related_pin")).strip('"') == "RESET_B"
              and str(timing.get("timing_type")).strip('"') == "clear"]
    if len(groups) != 1:
        pytest.fail(f"{path}: {CELL} has {len(groups)} clear arcs from RESET_B")
    found = []
    for name in ("cell_fall", "fall_transition"):
        try:
            table = groups[0].get_groups(name)[0]
            slews = [float(value) for value in table.get_array("index_1")[0]]
            loads = [float(value) for value in table.get_array("index_2")[0]]
            value = float(table.get_array("values")[0][0])
        except (IndexError, ValueError, TypeError) as error:
            pytest.fail(f"{path}: cannot read the {name} table of the clear arc: {error}")
        if not (slews[0] == pytest.approx(SLEW * 1e9) and loads[0] == pytest.approx(LOAD_PF)):
            pytest.fail(f"{path}: the clear arc's {name} table starts at {slews[0]} ns and {loads[0]} pF")
        found.append(value * 1e-9)
    return tuple(found)


def clear_runs(corner, ports, folder):
    """{state: (delay, slew)} of Y's fall when RESET_B falls, one copy of the cell a state (s)."""
    vdd, slot = corner.vdd, settle_time(LOAD_PF * 1e-12)
    edge = 3 * slot
    lines = header(f"eg_c2rst_1 clear arc at {corner.name}", corner)
    names = []
    for number, (a_level, b_level) in enumerate(STATES.values()):
        a, b, reset, y = f"a{number}", f"b{number}", f"r{number}", f"y{number}"

        # A and B rise to set Y, then the input that ends low falls and Y holds 1
        levels = {}
        for pin, level in (("A", a_level), ("B", b_level)):
            points = ramp(slot, 0, vdd, HISTORY_RAMP)
            if not level:
                points += ramp(2 * slot, vdd, 0, HISTORY_RAMP)
            levels[pin] = points
        lines += [source(f"a{number}", a, levels["A"]), source(f"b{number}", b, levels["B"])]
        lines.append(source(f"r{number}", reset, ramp(edge - SLEW * RAMP_PER_SLEW / 2, vdd, 0, SLEW * RAMP_PER_SLEW)))
        lines.append(instance(f"dut{number}", {"A": a, "B": b, "RESET_B": reset, "Y": y, "VDD": "vdd", "VSS": "0"},
                              ports))
        lines.append(f"cload{number} {y} 0 {LOAD_PF:g}p")

        lines.append(f".meas tran d{number} trig v({reset}) val={vdd / 2:.6g} fall=1 targ v({y}) val={vdd / 2:.6g} fall=1")
        lines.append(f".meas tran s{number} trig v({y}) val={0.8 * vdd:.6g} fall=1 targ v({y}) val={0.2 * vdd:.6g} fall=1")
        names += [f"d{number}", f"s{number}"]
    lines += [f".option {OPTIONS}", f".tran 1p {edge + slot:.9g} 0 {slot / 40:.4g}", ".end", ""]

    try:
        values = read_measures(run_deck(folder, "\n".join(lines), "clear.sp"), names, where=str(folder))
    except NgspiceError as error:
        pytest.fail(f"{corner.name}: {error}")
    return {state: (values[f"d{number}"], values[f"s{number}"]) for number, state in enumerate(STATES)}


@pytest.fixture(scope="module")
def ports():
    return extracted_ports()


@pytest.mark.parametrize("corner", LIBERTIES)
def test_clear_slew_covers_every_state(ports, tmp_path, corner):
    """The fall_transition of the clear arc at 18.6 ps and 1 fF is within 5% or 2 ps of the
    slowest fresh slew over the states that it clears."""
    delay, slew = clear_tables(LIBERTIES[corner])
    fresh = clear_runs(load_corner(corner), ports, tmp_path)
    report = "\n".join(f"  {state}: delay {found[0] * 1e12:.1f} ps, slew {found[1] * 1e12:.1f} ps"
                       for state, found in fresh.items())
    print(f"{corner}: table delay {delay * 1e12:.1f} ps, slew {slew * 1e12:.1f} ps\n{report}")

    slowest = max(found[1] for found in fresh.values())
    assert abs(slew - slowest) <= max(RELATIVE * slowest, ABSOLUTE), report
