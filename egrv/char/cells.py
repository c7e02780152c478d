"""The logic that egrv char times for each cell."""

from dataclasses import dataclass

from egrv.char.function import asymmetric_c_element, c_element, c_element_reset


@dataclass(frozen=True)
class CellLogic:
    function: object
    asynchronous: tuple = ()
    footprint: str = ""


# Each cell has a footprint of its own, so that no tool swaps one C-element for another.
LOGIC = {
    "eg_c2wk_1": CellLogic(c_element(("A", "B")), footprint="eg_c2wk"),
    "eg_c2_1": CellLogic(c_element(("A", "B")), footprint="eg_c2"),
    "eg_c2sym_1": CellLogic(c_element(("A", "B")), footprint="eg_c2sym"),
    "eg_c2rst_1": CellLogic(c_element_reset(("A", "B")), asynchronous=("RESET_B",), footprint="eg_c2rst"),
    "eg_c2asym_1": CellLogic(asymmetric_c_element(("A", "B")), footprint="eg_c2asym"),
    "eg_c2rs_1": CellLogic(c_element(("A", "B")), footprint="eg_c2rs"),
    "eg_c2wk_2": CellLogic(c_element(("A", "B")), footprint="eg_c2wk2"),
    "eg_c3_1": CellLogic(c_element(("A", "B", "C")), footprint="eg_c3"),
}
