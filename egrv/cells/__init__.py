"""The cells of the library and their layout plans."""

from egrv.cells import c2, c2wk
from egrv.views.verilog import c_element_table

C_ELEMENT = c_element_table(("A", "B"))

# name: (layout plan, Verilog function)
CELLS = {
    "eg_c2wk_1": (c2wk, C_ELEMENT),
    "eg_c2_1": (c2, C_ELEMENT),
}
