"""The parts that the two-input C-elements share: the YB chains, the output inverter, Y's return and the feedback."""

from egrv.cells.common import (clear_of_pad, gate_contact, gate_length, gate_poly, low_line, metal2_path, pad_reach,
                               pad_size, pin_pad, strap, strip_width, via_pad)
from egrv.layout.columns import Island
from egrv.layout.rules import rules

# pins of every two-input C-element, in the schematic's port order
PINS = [("A", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"),
        ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

# devices of the two chains, which share the stack island's strips with the output inverter
CHAIN_N = ("XNA1", "XNB1", "XNA2", "XNB2")
CHAIN_P = ("XPA1", "XPB1", "XPA2", "XPB2")
FEEDBACK_N = ("XNY", "XNA3", "XNB3")
FEEDBACK_P = ("XPY", "XPA3", "XPB3")

# the N and P device of each gate column
CHAIN_GATES = {"c1": ("XNB1", "XPB1"), "c2": ("XNA1", "XPA1"), "c3": ("XNA2", "XPA2"), "c4": ("XNB2", "XPB2")}
INVERTER_GATE = ("XNO", "XPO")
FEEDBACK_GATES = {"fy": ("XNY", "XPY"), "fa": ("XNA3", "XPA3"), "fb": ("XNB3", "XPB3")}


def chain_columns(schematic, row, inverter=(INVERTER_GATE,)):
    """Columns d0 to d4 of the two YB chains, in the gate order B A A B.

    The gate order B A A B puts both A gates side by side, joined by a poly bridge in the
    channel, while the outer B gates meet on the low track under the N strip. inverter holds
    the N and P device of each output inverter finger, whose strips are the chains' own.
    """
    r = rules()
    poly_pad = r.contact / 2 + r.contact_in_poly
    n_names = (*CHAIN_N, *(n_name for n_name, _ in inverter))
    p_names = (*CHAIN_P, *(p_name for _, p_name in inverter))
    stack = Island(row.margin, {"n": row.n_strip(strip_width(schematic, n_names)),
                                "p": row.p_strip(strip_width(schematic, p_names))})
    length = {name: gate_length(schematic, *pair) for name, pair in CHAIN_GATES.items()}
    stack.contact("d0")
    c1 = stack.gate("c1", length["c1"], "B", before=clear_of_pad(length["c1"]))

    # A's pin pad sits left of c2, clear of both the YB strap and B's pad
    length_a = length["c2"]
    stack.a_offset = round(r.metal1_space + r.via1 / 2 + r.via1_side - r.contact_to_gate - length_a / 2, 4)
    c2_centre = c1.centre + 2 * poly_pad + r.poly_space + stack.a_offset
    stack.bare("d1", c2_centre - length_a / 2 - c1.x1)
    stack.gate("c2", length_a, "A")
    stack.contact("d2")
    stack.gate("c3", length["c3"], "A")

    # B's low pad at c4 keeps a poly space from c3
    length_b = length["c4"]
    stack.bare("d3", r.poly_space + poly_pad - length_b / 2)
    stack.gate("c4", length_b, "B")
    stack.contact("d4", before=clear_of_pad(length_b))
    return stack


def inverter_columns(stack, schematic, before=None):
    """The output inverter's gate c5 and drain d5, after a source column of the island."""
    stack.gate("c5", gate_length(schematic, *INVERTER_GATE), "YB", before=before)
    stack.contact("d5")


def stack_island(schematic, row):
    """Columns of the YB stack (two chains, B A A B) followed by the output inverter."""
    stack = chain_columns(schematic, row)
    inverter_columns(stack, schematic)
    stack.end()
    return stack


def draw_stack(cell, stack, row):
    """Supplies, YB strap, A and B gates with their pins, and the inverter gate of the stack island."""
    stack.draw(cell)

    # supplies
    for name in ("d0", "d4"):
        supply_straps(cell, stack, name, row)

    draw_chains(cell, stack, row)
    draw_inverter_gate(cell, stack, row)


def draw_chains(cell, stack, row):
    """YB strap of the chains, and their A and B gates with the pins."""
    r = rules()
    poly_pad = r.contact / 2 + r.contact_in_poly
    c1, c2, c3, c4 = stack["c1"], stack["c2"], stack["c3"], stack["c4"]

    # YB drains, joined through the channel, their N contacts high to clear B's low line
    through_channel(cell, stack, "d2", n_place="high")

    # B: low track between c1 and c4, pin pad on c1 in the channel
    for gate in (c1, c4):
        gate_poly(cell, stack, gate.name, low=row.low_track - poly_pad)
        gate_contact(cell, gate.centre, row.low_track, reach_up=row.low_line[1])
    low_line(cell, row, c1.centre - pad_reach(), c4.centre + pad_reach())
    pin_pad(cell, "B", c1.centre, row.channel)

    # A: poly bridge from c2 to c3 in the channel, pin pad left of c2
    gate_poly(cell, stack, "c2")
    gate_poly(cell, stack, "c3")
    cell.box("GatPoly", c2.x0, row.channel - poly_pad, c3.x1, row.channel + poly_pad)
    pin_pad(cell, "A", round(c2.centre - stack.a_offset, 4), row.channel)


def draw_inverter_gate(cell, stack, row):
    """The output inverter's gate, reached by the YB line in the channel."""
    gate_poly(cell, stack, "c5")
    cell.poly_contact(stack["c5"].centre, row.channel)


def supply_straps(cell, island, name, row, n_place="centre"):
    strap(cell, island, name, "n", down_to=row.vss_rail[1] - 0.01, place=n_place)
    strap(cell, island, name, "p", up_to=row.vdd_rail[0] + 0.01)


def through_channel(cell, island, name, n_place="centre", p_place="centre"):
    """N and P contacts of one column joined by a strap across the channel."""
    _, low, _, _ = strap(cell, island, name, "n", place=n_place)
    _, _, _, high = strap(cell, island, name, "p", place=p_place)
    column = island[name]
    cell.box("Metal1", column.x0, low, column.x1, high)


def yb_line(cell, stack, far, row):
    """The YB line along the channel, from the stack's drains past the inverter gate to the far island."""
    r = rules()
    cell.box("Metal1", stack["d2"].x0, row.channel - r.contact / 2, far.x1, row.channel + r.contact / 2)


def y_return(cell, stack, island, gate, upper, row, drain="d5"):
    """Y from the inverter drains to a gate of the far island, whose poly joins the N and P sides.

    The low track carries Y from the N drain and holds the pin. The upper line carries it from
    the P drain, so no Y strap crosses the channel where the YB line runs. The far island may
    lie on either side of the drain column.
    """
    r = rules()
    poly_pad = r.contact / 2 + r.contact_in_poly
    column = stack[drain]
    if gate.centre > column.centre:
        near, far = column.x0, gate.centre + pad_reach()
    else:
        near, far = column.x1, gate.centre - pad_reach()
    strap(cell, stack, drain, "n", down_to=row.low_line[0])
    strap(cell, stack, drain, "p")
    gate_poly(cell, island, gate.name, low=row.low_track - poly_pad, high=upper + poly_pad)
    pin_height = r.via1 + 2 * r.via1_side
    gate_contact(cell, gate.centre, row.low_track, reach_up=row.low_line[0] + pin_height)
    gate_contact(cell, gate.centre, upper)
    cell.box("Metal1", near, upper - r.contact / 2, far, upper + r.contact / 2)
    cell.pin("Y", *low_line(cell, row, near, far, height=pin_height))


def upper_track(island, first, row, place="centre"):
    """Height of the upper Y line: clear of the far island's first P strap and of its P strip."""
    r = rules()
    above_strap = island.span(first, "p", place)[1] + r.metal1_endcap + r.metal1_space + r.contact / 2
    above_strip = island.rows["p"][1] + r.poly_contact_to_activ + r.contact / 2
    return round(max(above_strap, above_strip), 4)


def feedback_island(schematic, row, left):
    """Columns of the narrow feedback network of the conventional element, in the order YB Y n3 A VSS B n3.

    The feedback's Y gate carries Y across the channel as the keeper of eg_c2wk_1 does.
    """
    r = rules()
    pad_half, _ = pad_size()
    feedback = Island(left, {"n": row.n_strip(strip_width(schematic, FEEDBACK_N)),
                             "p": row.p_strip(strip_width(schematic, FEEDBACK_P))})
    length = {name: gate_length(schematic, *pair) for name, pair in FEEDBACK_GATES.items()}
    feedback.contact("f0")
    feedback.gate("fy", length["fy"], "Y")
    feedback.contact("f1")
    feedback.gate("fa", length["fa"], "A")
    feedback.contact("f2", before=max(r.contact_to_gate, r.metal1_space + pad_half - length["fa"] / 2))
    feedback.gate("fb", length["fb"], "B", before=max(r.contact_to_gate,
                                                      r.metal1_space + pad_half - length["fb"] / 2))
    feedback.contact("f3")
    feedback.end()
    return feedback


def draw_feedback(cell, stack, feedback, row, footed=False):
    """YB, Y and the supplies of the feedback island, its n3 and p3 lines, and A and B over Metal2.

    The two n3 (and p3) contacts meet on lines in the channel, where the supply straps between
    them do not reach. The feedback A and B gates get their inputs over Metal2 from the pin pads,
    because every Metal1 way back to the stack crosses a supply strap or the Y and YB lines.
    With footed set, the N source f2 gets a strap of its own instead of the one down to VSS.
    """
    r = rules()
    _, pad_height = pad_size()
    fa, fb = feedback["fa"], feedback["fb"]
    feedback.draw(cell)

    # YB and Y, as in the weak-feedback element
    through_channel(cell, feedback, "f0", n_place="low", p_place="low")
    yb_line(cell, stack, feedback["f0"], row)
    upper = upper_track(feedback, "f0", row, place="low")
    y_return(cell, stack, feedback, feedback["fy"], upper, row)

    # supplies of the feedback pair, their N contacts low so the n3 line clears them
    if footed:
        strap(cell, feedback, "f2", "n", place="low")
        strap(cell, feedback, "f2", "p", up_to=row.vdd_rail[0] + 0.01)
    else:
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
