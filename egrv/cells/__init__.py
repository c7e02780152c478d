"""The cells of the library and their layout plans."""

from egrv.cells import c2, c2asym, c2rs, c2rst, c2sym, c2wk, c2wk2, c3
from egrv.views.verilog import UDP_PREFIX, UdpTable, c_element_table, sequential_rows

C_ELEMENT = c_element_table(("A", "B"))
C_ELEMENT_3 = c_element_table(("A", "B", "C"))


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


def asymmetric_c_element(values, state):
    """Next state of the asymmetric C-element: Y rises when A and B are 1 and falls when A is 0."""
    a, b = values
    return a & (b | state)


C_ELEMENT_ASYMMETRIC = UdpTable(
    name=f"{UDP_PREFIX}c2asym",
    inputs=("A", "B"),
    rows=tuple(sequential_rows(("A", "B"), asymmetric_c_element)),
    description="2-input asymmetric C-element, Y = A&(B|Y)",
)

# name: (layout plan, Verilog function)
CELLS = {
    "eg_c2wk_1": (c2wk, C_ELEMENT),
    "eg_c2wk_2": (c2wk2, C_ELEMENT),
    "eg_c2_1": (c2, C_ELEMENT),
    "eg_c2sym_1": (c2sym, C_ELEMENT),
    "eg_c2rst_1": (c2rst, C_ELEMENT_RESET),
    "eg_c2asym_1": (c2asym, C_ELEMENT_ASYMMETRIC),
    "eg_c2rs_1": (c2rs, C_ELEMENT),
    "eg_c3_1": (c3, C_ELEMENT_3),
}
