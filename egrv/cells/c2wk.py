"""Layout plan of eg_c2wk_1, the weak-feedback C-element."""

from egrv.cells.common import Row, clear_of_pad, gate_contact, gate_poly, new_cell, pad_reach, pin_pad, strap
from egrv.layout.columns import Island
from egrv.layout.rules import rules

PINS = [("A", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"),
        ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]


def draw(schematic, row=None):
    """Stack and output inverter share one island, and the narrow keeper has its own.

    The gate order B A A B puts both A gates side by side, joined by a poly bridge in the
    channel, while the outer B gates meet on the low track under the N strip. The keeper gate
    carries Y across the channel, so the YB line runs along the channel to the keeper's drain.
    """
    r, row = rules(), row or Row()
    d = schematic.devices
    poly_pad = r.contact / 2 + r.contact_in_poly

    # stack and output inverter
    stack = Island(r.activ_space / 2, {"n": row.n_strip(d["XNA1"].w), "p": row.p_strip(d["XPA1"].w)})
    stack.contact("d0")
    c1 = stack.gate("c1", d["XNB1"].l, "B", before=clear_of_pad(d["XNB1"].l))

    # A's pad sits left of c2, clear of both the YB strap and B's pad
    length_a = d["XNA1"].l
    a_offset = r.metal1_space + r.via1 / 2 + r.via1_side - r.contact_to_gate - length_a / 2
    c2_centre = c1.centre + 2 * poly_pad + r.poly_space + a_offset
    stack.bare("d1", c2_centre - length_a / 2 - c1.x1)
    c2 = stack.gate("c2", length_a, "A")
    stack.contact("d2")
    c3 = stack.gate("c3", d["XNA2"].l, "A")

    # B's low pad at c4 keeps a poly space from c3
    length_b = d["XNB2"].l
    stack.bare("d3", r.poly_space + poly_pad - length_b / 2)
    c4 = stack.gate("c4", length_b, "B")
    stack.contact("d4", before=clear_of_pad(length_b))
    c5 = stack.gate("c5", d["XNO"].l, "YB")
    stack.contact("d5")
    stack.end()

    # keeper
    keeper = Island(round(stack.right + r.activ_space, 4),
                    {"n": row.n_strip(d["XKN"].w), "p": row.p_strip(d["XKP"].w)})
    keeper.contact("e0")
    k = keeper.gate("k", d["XKN"].l, "Y")
    keeper.contact("e1", before=max(r.contact_to_gate, clear_of_pad(d["XKN"].l)))
    keeper.end()

    cell = new_cell(schematic.cell, keeper.right, row)
    stack.draw(cell)
    keeper.draw(cell)
    vss, vdd = row.vss_rail[1] - 0.01, row.vdd_rail[0] + 0.01

    # supplies
    for island, name in ((stack, "d0"), (stack, "d4"), (keeper, "e1")):
        strap(cell, island, name, "n", down_to=vss)
        strap(cell, island, name, "p", up_to=vdd)

    # YB through the channel, from the stack's drains to the inverter gate and keeper drain
    _, low, _, _ = strap(cell, stack, "d2", "n")
    _, _, _, high = strap(cell, stack, "d2", "p")
    cell.box("Metal1", stack["d2"].x0, low, stack["d2"].x1, high)
    _, keeper_low, _, _ = strap(cell, keeper, "e0", "n")
    _, _, _, keeper_high = strap(cell, keeper, "e0", "p")
    cell.box("Metal1", keeper["e0"].x0, keeper_low, keeper["e0"].x1, keeper_high)
    cell.poly_contact(c5.centre, row.channel)
    cell.box("Metal1", stack["d2"].x0, row.channel - r.contact / 2, keeper["e0"].x1, row.channel + r.contact / 2)

    # B: low track between c1 and c4, pin pad on c1 in the channel
    gate_poly(cell, stack, "c1", low=row.low_track - poly_pad)
    gate_poly(cell, stack, "c4", low=row.low_track - poly_pad)
    gate_contact(cell, c1.centre, row.low_track)
    gate_contact(cell, c4.centre, row.low_track)
    cell.box("Metal1", c1.centre - pad_reach(), row.low_track - r.contact / 2,
             c4.centre + pad_reach(), row.low_track + r.contact / 2)
    pin_pad(cell, "B", c1.centre, row.channel)

    # A: poly bridge from c2 to c3 in the channel, pin pad left of c2
    gate_poly(cell, stack, "c2")
    gate_poly(cell, stack, "c3")
    cell.box("GatPoly", c2.x0, row.channel - poly_pad, c3.x1, row.channel + poly_pad)
    pin_pad(cell, "A", round(c2.centre - a_offset, 4), row.channel)

    # output inverter gate
    gate_poly(cell, stack, "c5")

    # Y: the keeper gate joins the N and P drains, and the low track carries the pin
    strap(cell, stack, "d5", "n", down_to=row.low_track - r.contact / 2)
    n_drain = stack["d5"]
    upper = max(keeper.span("e0", "p")[1] + r.metal1_endcap + r.metal1_space + r.contact / 2,
                keeper.rows["p"][1] + r.poly_contact_to_activ + r.contact / 2)
    upper = round(upper, 4)
    strap(cell, stack, "d5", "p")
    gate_poly(cell, keeper, "k", low=row.low_track - poly_pad, high=upper + poly_pad)
    gate_contact(cell, k.centre, row.low_track)
    gate_contact(cell, k.centre, upper)
    cell.box("Metal1", stack["d5"].x0, upper - r.contact / 2, k.centre + pad_reach(), upper + r.contact / 2)
    pin_low = row.low_track - r.contact / 2
    pin_high = pin_low + r.via1 + 2 * r.via1_side
    cell.pin("Y", n_drain.x0, pin_low, k.centre + pad_reach(), pin_high)
    return cell
