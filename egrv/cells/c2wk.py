"""Layout plan of eg_c2wk_1, the weak-feedback C-element."""

from egrv.cells.celement import (PINS, draw_stack, stack_island, supply_straps, through_channel, upper_track,
                                 y_return, yb_line)
from egrv.cells.common import Row, clear_of_pad, gate_length, new_cell, strip_width
from egrv.layout.columns import Island
from egrv.layout.rules import rules


def draw(schematic, row=None):
    """The stack island, then the narrow keeper, whose gate carries Y across the channel."""
    r, row = rules(), row or Row()
    stack = stack_island(schematic, row)
    length = gate_length(schematic, "XKN", "XKP")

    keeper = Island(round(stack.right + r.activ_space, 4),
                    {"n": row.n_strip(strip_width(schematic, ("XKN",))),
                     "p": row.p_strip(strip_width(schematic, ("XKP",)))})
    keeper.contact("e0")
    k = keeper.gate("k", length, "Y")
    keeper.contact("e1", before=max(r.contact_to_gate, clear_of_pad(length)))
    keeper.end()

    cell = new_cell(schematic.cell, keeper.right, row)
    draw_stack(cell, stack, row)
    keeper.draw(cell)
    supply_straps(cell, keeper, "e1", row)
    through_channel(cell, keeper, "e0")
    yb_line(cell, stack, keeper["e0"], row)
    y_return(cell, stack, keeper, k, upper_track(keeper, "e0", row), row)
    return cell
