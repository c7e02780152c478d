"""reports/liberty_summary.md: the main figures of lib/*.lib beside the kit's inverter and NAND."""

import sys
from pathlib import Path

import numpy as np

from egrv.char.plan import LOADS_PF, SLEWS_NS
from egrv.kit import kit_root
from egrv.views.specify import SPECIFY_LOAD_PF, SPECIFY_SLEW_NS, SpecifyError, read_library, table_grid

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m egrv.char.summary"
CORNERS = (("typ", "egrv_typ_1p20V_27C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
           ("slow", "egrv_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"))
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")

# the kit-gate C-element drawn as one cell
RS_CELL = "eg_c2rs_1"

# the three-input element and the two-input one that it replaces twice
THREE_INPUT, TWO_INPUT = "eg_c3_1", "eg_c2_1"
SLOWEST_NS, LARGEST_PF = max(SLEWS_NS), max(LOADS_PF)


def name_of(group):
    return str(group.args[0]).strip('"')


def nearest(table, axis, value):
    index = np.array([float(number) for number in table.get_array(axis)[0]])
    return int(np.abs(index - value).argmin())


def at_point(table):
    values = np.array(table.get_array("values"), dtype=float)
    if values.ndim == 1 or values.shape[0] == 1 and "index_2" not in table.attributes:
        return float(values.flatten()[nearest(table, "index_1", SPECIFY_SLEW_NS)])
    return float(values[nearest(table, "index_1", SPECIFY_SLEW_NS), nearest(table, "index_2", SPECIFY_LOAD_PF)])


def interpolate(table, slew, load):
    """Bilinear value of a delay or slew table, as a timing tool reads it between grid points."""
    slews = np.array([float(number) for number in table.get_array("index_1")[0]])
    loads = np.array([float(number) for number in table.get_array("index_2")[0]])
    values = np.array(table.get_array("values"), dtype=float)
    across = np.array([np.interp(load, loads, row) for row in values])
    return float(np.interp(slew, slews, across))


def kit_timing(library, cell, related, output, kind):
    """A kit cell's delay or slew table of one arc, the first group that has it."""
    group = next(group for group in library.get_groups("cell") if name_of(group) == cell)
    pin = next(pin for pin in group.get_groups("pin") if name_of(pin) == output)
    for timing in pin.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related and timing.get_groups(kind):
            return timing.get_groups(kind)[0]
    raise SpecifyError(f"{cell} has no {kind} table from {related} to {output}")


def cell_group(library, name):
    found = [group for group in library.get_groups("cell") if name_of(group) == name]
    if not found:
        raise SpecifyError(f"the library has no cell {name}")
    return found[0]


def pin_capacitance(cell, pin):
    return float(next(entry for entry in cell.get_groups("pin") if name_of(entry) == pin)["capacitance"])


def kit_pin_capacitance(library, cell, pin):
    return pin_capacitance(cell_group(library, cell), pin)


def kit_gate_c_element(library):
    """(rise, fall) in ns of Y = NAND(NAND(A, B), O21AI(A, B, Y)) from the later input, composed by hand
    from the kit's tables: a rise runs through the first NAND's fall and the last NAND's rise, a fall
    through the O21AI's rise and the last NAND's fall. Y also loads the O21AI's B1 input."""
    load = SPECIFY_LOAD_PF + kit_pin_capacitance(library, "sg13g2_o21ai_1", "B1")
    inner_a = kit_pin_capacitance(library, "sg13g2_nand2_1", "A")
    inner_b = kit_pin_capacitance(library, "sg13g2_nand2_1", "B")
    stages = {
        "rise": [("sg13g2_nand2_1", "A", "cell_fall", "fall_transition", inner_a),
                 ("sg13g2_nand2_1", "A", "cell_rise", "rise_transition", load)],
        "fall": [("sg13g2_o21ai_1", "A1", "cell_rise", "rise_transition", inner_b),
                 ("sg13g2_nand2_1", "B", "cell_fall", "fall_transition", load)],
    }
    found = {}
    for edge, chain in stages.items():
        slew, delay = SPECIFY_SLEW_NS, 0.0
        for cell, related, kind, transition, stage_load in chain:
            delay += interpolate(kit_timing(library, cell, related, "Y", kind), slew, stage_load)
            slew = interpolate(kit_timing(library, cell, related, "Y", transition), slew, stage_load)
        found[edge] = delay
    return found["rise"], found["fall"]


def slowest_arc(cell, related, edge, slew, load):
    """(delay, slew) in ns of the slowest timing group from related to Y on one output edge."""
    delay_kind, slew_kind = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
    found = None
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != related or not timing.get_groups(delay_kind):
                continue
            value = (interpolate(timing.get_groups(delay_kind)[0], slew, load),
                     interpolate(timing.get_groups(slew_kind)[0], slew, load))
            found = value if found is None else (max(found[0], value[0]), max(found[1], value[1]))
    if found is None:
        raise SpecifyError(f"{name_of(cell)} has no {delay_kind} table from {related}")
    return found


def two_in_series(library):
    """{edge: delay in ns} of two eg_c2_1 in series, Y = C(C(A, B), C), from the later input at the Verilog
    point, composed stage by stage from our tables. A and B pass both stages and C only the second, whose
    A input loads the first stage."""
    cell = cell_group(library, TWO_INPUT)
    inner = pin_capacitance(cell, "A")
    found = {}
    for edge in ("rise", "fall"):
        paths = []
        for related in ("A", "B"):
            delay, slew = slowest_arc(cell, related, edge, SPECIFY_SLEW_NS, inner)
            paths.append(delay + slowest_arc(cell, "A", edge, slew, SPECIFY_LOAD_PF)[0])
        paths.append(slowest_arc(cell, "B", edge, SPECIFY_SLEW_NS, SPECIFY_LOAD_PF)[0])
        found[edge] = max(paths)
    return found


def three_input_lines(library):
    """The comparison of eg_c3_1 with two eg_c2_1 in series, or nothing while the library lacks eg_c3_1."""
    three = next((group for group in library.get_groups("cell") if name_of(group) == THREE_INPUT), None)
    if three is None:
        return []
    two = cell_group(library, TWO_INPUT)
    ours = slowest_edges(cell_rows(three))
    pair = two_in_series(library)
    caps = lambda values: ", ".join(f"{pin} {value * 1000:.2f}" for pin, value in values)
    three_caps = caps((pin, pin_capacitance(three, pin)) for pin in "ABC")
    two_caps = caps((("A", pin_capacitance(two, "A")), ("B", pin_capacitance(two, "B")), ("C", pin_capacitance(two, "B"))))
    return ["", f"{THREE_INPUT} against two {TWO_INPUT} in series (the first joining A and B, the second its output and C), "
            "from the later input to Y at the same point. The pair's delay is composed stage by stage from our tables.", "",
            "| cells | rise (ps) | fall (ps) | area (um2) | input capacitance (fF) |", "|---|---|---|---|---|",
            f"| {THREE_INPUT} | {ours['rise'] * 1000:.1f} | {ours['fall'] * 1000:.1f} | {float(three['area']):.2f} | {three_caps} |",
            f"| two {TWO_INPUT} | {pair['rise'] * 1000:.1f} | {pair['fall'] * 1000:.1f} | {2 * float(two['area']):.2f} | {two_caps} |"]


def first(table):
    return float(np.array(table.get_array("values"), dtype=float).flatten()[0])


def cell_rows(cell):
    """Delay and slew rows, one for each related pin and output edge, the slowest group of each."""
    rows = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type", "combinational")).strip('"')
            if kind not in ("combinational", "clear", "preset"):
                continue
            related = str(timing["related_pin"]).strip('"')
            for edge, delay, slew in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
                for table in timing.get_groups(delay):
                    key = (f"{related} to {name_of(pin)}", edge)
                    value = (at_point(table), at_point(timing.get_groups(slew)[0]))
                    rows[key] = max(rows.get(key, value), value)
    return rows


def slowest_edges(rows):
    """{edge: delay} of the slowest path of each output edge, from the rows of cell_rows."""
    found = {}
    for (_, edge), (delay, _) in rows.items():
        found[edge] = max(found.get(edge, delay), delay)
    if set(found) != {"rise", "fall"}:
        raise SpecifyError(f"rows of both output edges are needed, found {sorted(found) or 'none'}")
    return found


def power_rows(cell):
    """{(related pin, edge): (energy at the Verilog point, energy at the slowest slew and largest load)}
    of the output's internal power in pJ, each the largest over the groups of that pin and edge."""
    rows = {}
    for pin in cell.get_groups("pin"):
        if str(pin["direction"]).strip('"') != "output":
            continue
        for group in pin.get_groups("internal_power"):
            related = str(group["related_pin"]).strip('"')
            for edge in ("rise", "fall"):
                for table in group.get_groups(f"{edge}_power"):
                    slews, loads, values = table_grid(table)
                    point = values[np.abs(slews - SPECIFY_SLEW_NS).argmin(), np.abs(loads - SPECIFY_LOAD_PF).argmin()]
                    heavy = values[slews.argmax(), loads.argmax()]
                    found = rows.get((related, edge), (point, heavy))
                    rows[(related, edge)] = (max(found[0], point), max(found[1], heavy))
    if not rows:
        raise SpecifyError(f"{name_of(cell)} has no internal power table on its output")
    return rows


def constraint_rows(cell):
    rows = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type", "")).strip('"')
            if kind.startswith(("recovery", "removal", "min_pulse_width")):
                for table in timing.groups:
                    if table.group_name.endswith("_constraint"):
                        related = str(timing["related_pin"]).strip('"')
                        rows.append((f"{kind} of {name_of(pin)}" + (f" to {related}" if related != name_of(pin) else ""), first(table)))
    return rows


def summary(root=ROOT):
    lines = [f"<!-- Generated by {COMMAND} from lib/*.lib and the kit's Liberty; do not edit. -->", "",
             "# Liberty summary", "",
             f"Delays and output slews are read at an input slew of {SPECIFY_SLEW_NS * 1000:g} ps and a load of "
             f"{SPECIFY_LOAD_PF * 1000:g} fF, the grid point that `egrv views` writes into the Verilog models. "
             "Each row is the slowest timing group of that path. The kit's rows come from its own Liberty at the "
             "nearest corner (typ at 1.20 V and 25 C, slow at 1.08 V and 125 C), ours from `egrv char` on the "
             "extracted netlists (typ at 27 C, slow at 125 C).", ""]
    kit_folder = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib"
    for corner, ours, kits in CORNERS:
        library = read_library(Path(root) / "lib" / ours)
        kit = read_library(kit_folder / kits)
        lines += [f"## {corner}", "", "| cell | path | edge | delay (ps) | slew (ps) |", "|---|---|---|---|---|"]
        cells = sorted(library.get_groups("cell"), key=name_of)
        kit_cells = [group for group in kit.get_groups("cell") if name_of(group) in KIT_CELLS]
        for cell in [*cells, *sorted(kit_cells, key=name_of)]:
            for (path, edge), (delay, slew) in sorted(cell_rows(cell).items()):
                lines.append(f"| {name_of(cell)} | {path} | {edge} | {delay * 1000:.1f} | {slew * 1000:.1f} |")
        lines += ["", "| cell | area (um2) | leakage (pW) | input capacitance (fF) |", "|---|---|---|---|"]
        for cell in [*cells, *sorted(kit_cells, key=name_of)]:
            caps = ", ".join(f"{name_of(pin)} {float(pin['capacitance']) * 1000:.2f}" for pin in cell.get_groups("pin")
                             if str(pin["direction"]).strip('"') == "input")
            lines.append(f"| {name_of(cell)} | {float(cell['area']):.2f} | {float(cell['cell_leakage_power']):.1f} | {caps} |")
        lines += ["", "Internal energy of the output for each input and edge, the largest over the `when` conditions, "
                  f"at the same point and at the heaviest grid point ({SLOWEST_NS * 1000:g} ps input slew, "
                  f"{LARGEST_PF * 1000:g} fF):", "",
                  "| cell | input | edge | energy (fJ) | at the heaviest point (fJ) |", "|---|---|---|---|---|"]
        for cell in [*cells, *sorted(kit_cells, key=name_of)]:
            for (related, edge), (point, heavy) in sorted(power_rows(cell).items()):
                lines.append(f"| {name_of(cell)} | {related} | {edge} | {point * 1000:.2f} | {heavy * 1000:.2f} |")
        rise, fall = kit_gate_c_element(kit)
        lines += ["", "The kit-gate C-element, Y = NAND(NAND(A, B), O21AI(A, B, Y)) of sg13g2_nand2_1, sg13g2_o21ai_1 and "
                  "sg13g2_nand2_1, composed by hand from the kit's tables at the same point (the later input through two "
                  f"gates, with Y also loading the O21AI): rise {rise * 1000:.1f} ps, fall {fall * 1000:.1f} ps, "
                  "on 23.59 um2 of cells."]
        drawn = next((cell for cell in cells if name_of(cell) == RS_CELL), None)
        if drawn is not None:
            worst = slowest_edges(cell_rows(drawn))
            lines[-1] += (f" {RS_CELL}, the same circuit drawn as one cell, takes rise {worst['rise'] * 1000:.1f} ps "
                          f"and fall {worst['fall'] * 1000:.1f} ps from the slower of A and B, on "
                          f"{float(drawn['area']):.2f} um2.")
        lines += three_input_lines(library)
        constraints = [(name_of(cell), text, value) for cell in cells for text, value in constraint_rows(cell)]
        if constraints:
            lines += ["", "Constraints at the quickest slews of both pins:", "",
                      "| cell | constraint | value (ps) |", "|---|---|---|"]
            lines += [f"| {cell} | {text} | {value * 1000:.1f} |" for cell, text, value in constraints]
        lines.append("")
    path = Path(root) / "reports" / "liberty_summary.md"
    path.write_text("\n".join(lines))
    return path


if __name__ == "__main__":
    try:
        print(f"wrote {summary()}")
    except SpecifyError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        sys.exit(1)
