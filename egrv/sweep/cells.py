"""The cells that the sweep runs beside its own elements, and the sweep's error."""

EXTRACTED_CELLS = ("eg_c2wk_1", "eg_c2wk_2", "eg_c2_1", "eg_c2sym_1", "eg_c2rst_1", "eg_c2rs_1")
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_a21oi_1", "sg13g2_nand2_1", "sg13g2_o21ai_1")
KIT_C_ELEMENT = "kit_c2"


class SweepError(RuntimeError):
    """The sweep cannot run or cannot decide a point."""
