"""The cells of the library and their layout plans."""

from egrv.cells import c2, c2rst, c2wk
from egrv.views.verilog import UDP_PREFIX, UdpTable, c_element_table, sequential_rows

C_ELEMENT = c_element_table(("A", "B"))


def c_element_with_reset(values, state):
    """Next state of a two-input C-element whose RESET_B, when low, forces the state to 0."""
    a, b, reset_b = values
    if not reset_b:
        return 0
    return a if a == b else state


C_ELEMENT_RESET = UdpTable(
    name=f"{UDP_PREFIX}c2rst",
    inputs=("A", "B", "RESET_B"),
    rows=tuple(sequential_rows(("A", "B", "RESET_B"), c_element_with_reset)),
    description="2-input Muller C-element with active-low reset",
)

# name: (layout plan, Verilog function)
CELLS = {
    "eg_c2wk_1": (c2wk, C_ELEMENT),
    "eg_c2_1": (c2, C_ELEMENT),
    "eg_c2rst_1": (c2rst, C_ELEMENT_RESET),
}
