"""Layout plan of eg_c2_1, the conventional C-element."""

from egrv.cells.celement import (PINS, draw_stack, stack_island, supply_straps, through_channel, upper_track,
                                 y_return, yb_line)
from egrv.cells.common import Row, gate_poly, metal2_path, new_cell, pad_size, pin_pad, strap, via_pad
from egrv.layout.columns import Island
from egrv.layout.rules import rules

def draw(schematic, row=None):
    """The stack island, then the narrow feedback network in the order YB Y n3 A VSS B n3.

    The feedback's Y gate carries Y across the channel as the keeper of eg_c2wk_1 does. Its two
    n3 (and p3) contacts meet on lines in the channel, where the supply straps between them do
    not reach. The feedback A and B gates get their inputs over Metal2 from the pin pads, because
    every Metal1 way back to the stack crosses a supply strap or the Y and YB lines.
    """
    r, row = rules(), row or Row()
    d = schematic.devices
    pad_half, pad_height = pad_size()
    stack = stack_island(schematic, row)

    # feedback columns
    feedback = Island(round(stack.right + r.activ_space, 4),
                      {"n": row.n_strip(d["XNY"].w), "p": row.p_strip(d["XPY"].w)})
    feedback.contact("f0")
    fy = feedback.gate("fy", d["XNY"].l, "Y")
    feedback.contact("f1")
    fa = feedback.gate("fa", d["XNA3"].l, "A")
    feedback.contact("f2", before=max(r.contact_to_gate, r.metal1_space + pad_half - d["XNA3"].l / 2))
    fb = feedback.gate("fb", d["XNB3"].l, "B", before=max(r.contact_to_gate,
                                                          r.metal1_space + pad_half - d["XNB3"].l / 2))
    feedback.contact("f3")
    feedback.end()

    cell = new_cell(schematic.cell, feedback.right, row)
    draw_stack(cell, stack, row)
    feedback.draw(cell)

    # YB and Y, as in the weak-feedback element
    through_channel(cell, feedback, "f0", n_place="low", p_place="low")
    yb_line(cell, stack, feedback["f0"], row)
    upper = upper_track(feedback, "f0", row, place="low")
    y_return(cell, stack, feedback, fy, upper, row)

    # supplies of the feedback pair, their N contacts low so the n3 line clears them
    supply_straps(cell, feedback, "f2", row, n_place="low")

    # n3 and p3 lines in the channel
    n3_top = feedback.span("f2", "n", "low")[1] + r.metal1_endcap + r.metal1_space + r.contact
    p3_bottom = feedback.span("f2", "p")[0] - r.metal1_endcap - r.metal1_space - r.contact
    for name in ("f1", "f3"):
        strap(cell, feedback, name, "n", up_to=n3_top, place="low")
        strap(cell, feedback, name, "p", down_to=p3_bottom)
    cell.box("Metal1", feedback["f1"].x0, n3_top - r.contact, feedback["f3"].x1, n3_top)
    cell.box("Metal1", feedback["f1"].x0, p3_bottom, feedback["f3"].x1, p3_bottom + r.contact)

    # Feedback A and B: pads above the P strip, Metal2 from the pin pads. Both wires stay in the
    # upper half, so the router can leave Y's pin line on Metal2 upwards as well as downwards.
    top = max(feedback.span(name, "p")[1] for name in ("f1", "f3")) + r.metal1_endcap
    pad_height_at = round(max(top + r.metal1_space + pad_height,
                              feedback.rows["p"][1] + r.poly_contact_to_activ + r.contact / 2), 3)
    a_pin = (round(stack["c2"].centre - stack.a_offset, 4), row.channel)
    b_pin = (stack["c1"].centre, row.channel)
    b_route = round(pad_height_at + r.metal2_width + r.metal2_space, 3)
    for gate, pin, route in ((fa, a_pin, pad_height_at), (fb, b_pin, b_route)):
        gate_poly(cell, feedback, gate.name, high=pad_height_at + r.contact / 2 + r.contact_in_poly)
        pin_pad(cell, None, gate.centre, pad_height_at)
        via_pad(cell, gate.centre, pad_height_at, vertical=False)
        via_pad(cell, *pin)
        metal2_path(cell, [pin, (pin[0], route), (gate.centre, route), (gate.centre, pad_height_at)])
    return cell
