"""Layout plan of eg_c2rst_1, the conventional C-element with an active-low reset."""

from egrv.cells.celement import (chain_columns, draw_chains, draw_feedback, draw_inverter_gate, feedback_island,
                                 inverter_columns, supply_straps)
from egrv.cells.common import (Row, devices, gate_length, gate_poly, new_cell, pad_size, pin_pad, strap, strip_width,
                               via_pad)
from egrv.layout.rules import rules

PINS = [("A", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL"), ("RESET_B", "INPUT", "SIGNAL"),
        ("Y", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

FOOTER = ("XNR1", "XNR2", "XNR3")
DRAWN = ("XNB1", "XNA1", "XNA2", "XNB2", "XPB1", "XPA1", "XPA2", "XPB2", "XNY", "XNA3", "XNB3",
         "XPY", "XPA3", "XPB3", "XNO", "XPO", *FOOTER, "XPR")


def draw(schematic, row=None):
    """The chains, the footer with the reset pull-up, the output inverter, then the feedback.

    The footer's three RESET_B gates lie between the chains and the inverter, in the order
    nf VSS nf VSS. Its first nf is the second chain's source and its last VSS the inverter's,
    both in shared diffusion. The first gate also crosses a narrow P strip from the chains'
    VDD to a YB contact, which is the reset pull-up. Nothing runs under the footer, so its N
    strip is taller than the chains'. The chain sources, the footer's middle contact and the
    feedback source meet on a Metal2 line, the footer node nf.
    """
    r, row = rules(), row or Row()
    d = devices(schematic, DRAWN)
    width = strip_width(schematic, FOOTER)
    if width < d["XNA1"].w:
        raise ValueError(f"{schematic.cell}: the footer fingers must be at least as wide as the chains, "
                         "because the columns beside them keep their contacts on the chains' strip")

    # A gate beside a strip that ends 0.07 um past its contacts keeps the poly space from it.
    clear = round(r.contact_in_activ + r.poly_to_activ, 4)

    stack = chain_columns(schematic, row)
    stack.gate("r1", gate_length(schematic, "XNR1", "XPR"), "RESET_B", before=clear)
    stack.contact("x1")
    stack.gate("r2", d["XNR2"].l, "RESET_B", before=clear)
    stack.contact("x2")
    stack.gate("r3", d["XNR3"].l, "RESET_B")
    stack.contact("x3", before=clear)
    inverter_columns(stack, schematic)
    stack.end()
    footer = stack.with_rows(n=row.n_strip_clear(width), p=row.p_strip(strip_width(schematic, ("XPR",))))

    feedback = feedback_island(schematic, row, round(stack.right + r.activ_space, 4))
    cell = new_cell(schematic.cell, feedback.right, row)
    draw_strips(cell, stack, footer)

    # chain sources on nf, their P sides on VDD
    nf_y = round(feedback.span("f2", "n", "low")[1] + r.metal1_endcap - r.via1_end - r.via1 / 2, 4)
    for name in ("d0", "d4"):
        strap(cell, stack, name, "n")
        nf_via(cell, stack[name], nf_y)
        strap(cell, stack, name, "p", up_to=row.vdd_rail[0] + 0.01)
    draw_chains(cell, stack, row)

    # footer sources on VSS and its middle drain on nf, the last source shared with the inverter
    strap(cell, footer, "x1", "n", down_to=row.vss_rail[1] - 0.01)
    strap(cell, footer, "x2", "n")
    nf_via(cell, stack["x2"], nf_y)
    supply_straps(cell, stack, "x3", row)

    # reset pull-up drain, down to the YB line
    strap(cell, footer, "x1", "p", down_to=row.channel - r.contact / 2)
    draw_reset_gates(cell, stack, footer, row)

    draw_inverter_gate(cell, stack, row)
    draw_feedback(cell, stack, feedback, row, footed=True)
    nf_via(cell, feedback["f2"], nf_y)

    # nf line on Metal2, from the first chain's source to the feedback's
    end = r.via1 / 2 + r.via1_end
    cell.box("Metal2", stack["d0"].centre - end, nf_y - r.metal2_width / 2,
             feedback["f2"].centre + end, nf_y + r.metal2_width / 2)
    return cell


def draw_strips(cell, stack, footer):
    """Activ of the island: the footer's N strip and the reset's P strip differ from the rest.

    Each step of the N strip lies an Activ extension past the outer footer gate. The chains'
    P strip ends past the last chain contact, where the reset's narrow strip takes over, and the
    inverter's starts before its source; the second and third footer gates cross no P strip.
    """
    r = rules()
    d4, x1, x3 = stack["d4"], stack["x1"], stack["x3"]
    step_left = round(stack["r1"].x0 - r.activ_past_gate, 4)
    step_right = round(stack["r3"].x1 + r.activ_past_gate, 4)
    n_chain, p_chain = stack.rows["n"], stack.rows["p"]
    n_footer, p_reset = footer.rows["n"], footer.rows["p"]

    cell.box("Activ", stack.left, n_chain[0], step_left, n_chain[1])
    cell.box("Activ", step_left, n_footer[0], step_right, n_footer[1])
    cell.box("Activ", step_right, n_chain[0], stack.right, n_chain[1])

    cell.box("Activ", stack.left, p_chain[0], d4.x1 + r.contact_in_activ, p_chain[1])
    cell.box("Activ", d4.x1 + r.contact_in_activ, p_reset[0], x1.x1 + r.contact_in_activ, p_reset[1])
    cell.box("Activ", x3.x0 - r.contact_in_activ, p_chain[0], stack.right, p_chain[1])


def draw_reset_gates(cell, stack, footer, row):
    """RESET_B poly of the three footer gates, and its pin pad above the channel.

    The first two gates meet on a poly bridge above the reset's P strip, the last two on a bar
    that holds the pin's contact over the middle footer contact. The pad keeps a Metal1 space
    above the YB line and leaves room for a Via1 under the Metal2 of A.
    """
    r = rules()
    poly_pad = r.contact / 2 + r.contact_in_poly
    r1, r2, r3, x2 = stack["r1"], stack["r2"], stack["r3"], stack["x2"]
    bridge = round(footer.rows["p"][1] + r.poly_to_activ, 4)
    pin_y = round(row.channel + r.contact / 2 + r.metal1_space + pad_size()[1], 4)

    gate_poly(cell, footer, "r1", high=bridge + r.poly_width)
    gate_poly(cell, footer, "r2", high=bridge + r.poly_width)
    gate_poly(cell, footer, "r3", high=pin_y + poly_pad)
    cell.box("GatPoly", r1.x0, bridge, r2.x1, bridge + r.poly_width)
    cell.box("GatPoly", r2.x0, pin_y - poly_pad, r3.x1, pin_y + poly_pad)
    pin_pad(cell, "RESET_B", x2.centre, pin_y)


def nf_via(cell, column, y):
    """Via1 from a column's strap up to the nf line.

    The Metal1 around the via is widened to enclose it and reaches down far enough for the area
    rule, because the feedback source's strap covers its one contact only.
    """
    r = rules()
    half_width, half_height = pad_size()
    top = y + r.via1 / 2 + r.via1_end
    cell.box("Metal1", column.centre - half_width, top - 2 * half_height, column.centre + half_width, top)
    via_pad(cell, column.centre, y, vertical=False)
