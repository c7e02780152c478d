"""Layout plan of eg_c2_1, the conventional C-element."""

from egrv.cells.celement import PINS, draw_feedback, draw_stack, feedback_island, stack_island
from egrv.cells.common import Row, new_cell
from egrv.layout.rules import rules


def draw(schematic, row=None):
    """The stack island, then the narrow feedback network in the order YB Y n3 A VSS B n3."""
    r, row = rules(), row or Row()
    stack = stack_island(schematic, row)
    feedback = feedback_island(schematic, row, round(stack.right + r.activ_space, 4))

    cell = new_cell(schematic.cell, feedback.right, row)
    draw_stack(cell, stack, row)
    draw_feedback(cell, stack, feedback, row)
    return cell
