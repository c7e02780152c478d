"""Layout plan of eg_c2sym_1, the symmetric C-element."""

import math

from egrv.cells.celement import PINS, supply_straps, upper_track, y_return
from egrv.cells.common import (Row, clear_of_pad, devices, gate_contact, gate_length, gate_poly, low_line,
                               metal2_path, new_cell, pad_reach, pad_size, pin_pad, strap, strip_width, via_pad)
from egrv.layout.columns import Island
from egrv.layout.rules import rules

# gate columns and their N and P devices, in the order drawn
STACK_GATES = {"c1": ("XNB1", "XPB1", "B"), "c2": ("XNA1", "XPA1", "A"), "c3": ("XNB2", "XPB2", "B"),
               "c4": ("XNA2", "XPA2", "A"), "c5": ("XNO", "XPO", "YB")}
BRIDGE_GATE = ("XNY", "XPY", "Y")

# devices that share one strip
N_STRIP = ("XNB1", "XNA1", "XNB2", "XNA2", "XNO")
P_STRIP = ("XPB1", "XPA1", "XPB2", "XPA2", "XPO")


class Tracks:
    """Heights of the wires that run along the cell, from the bottom.

    The A line lies in the channel and must take a Via1. The n1 line runs over the top of the N
    strip and the p1 line over the bottom of the P strip, so the columns that they cross keep
    their contacts in the bands between those lines and the low track or the VDD rail.
    """

    def __init__(self, row):
        r = rules()
        line = r.via1 + 2 * r.via1_side
        self.a_line = (round(row.channel - line / 2, 4), round(row.channel + line / 2, 4))
        self.n1_line = (round(self.a_line[0] - r.metal1_space - r.metal1_width, 4),
                        round(self.a_line[0] - r.metal1_space, 4))
        self.p1_line = (round(self.a_line[1] + r.metal1_space, 4),
                        round(self.a_line[1] + r.metal1_space + r.metal1_width, 4))

        # Metal1 of the N columns under the n1 line, above the low line
        self.n_band = (round(row.low_line[1] + r.metal1_space, 4), round(self.n1_line[0] - r.metal1_space, 4))

        # Metal1 of the P columns over the p1 line
        self.p_band_bottom = round(self.p1_line[1] + r.metal1_space, 4)


def fits(cell_name, strip, rows, what):
    """Fail unless the contact rows of a view lie on the strip and hold a contact."""
    least = rules().contact + 2 * rules().contact_in_activ
    if rows[0] < strip[0] - 1e-9 or rows[1] > strip[1] + 1e-9 or rows[1] - rows[0] < least - 1e-9:
        raise ValueError(f"{cell_name}: the {what} leaves no room for contacts between the wires that cross it")


def draw(schematic, row=None):
    """The stack B A B A with the output inverter, then the bridge, which carries Y across the channel.

    The stack's diffusion columns are VSS n1 YB n2 VSS Y (and VDD p1 YB p2 VDD Y), and the bridge
    island is n1 Y n2 (p1 Y p2). n1 and p1 reach the bridge on Metal1 lines over the strips, n2
    and p2 on Metal2. YB joins its N and P drains and the inverter gate on Metal2, so that the
    channel is free for the A line, which is the A pin.
    """
    r, row = rules(), row or Row()
    tracks = Tracks(row)
    width_n = strip_width(schematic, N_STRIP)
    width_p = strip_width(schematic, P_STRIP)
    bridge_n, bridge_p = devices(schematic, BRIDGE_GATE[:2]).values()
    length = {name: gate_length(schematic, n, p) for name, (n, p, _) in STACK_GATES.items()}
    pad_half_width, _ = pad_size()
    shift = b_shift(length["c1"])

    # stack island; B's two contacts on c1 lie off the gate, each away from the strap it must clear
    stack = Island(row.margin, {"n": row.n_strip(width_n), "p": row.p_strip(width_p)})
    stack.contact("d0")
    stack.gate("c1", length["c1"], "B", before=max(r.contact_to_gate, clear_of_pad(length["c1"]) - shift))
    stack.contact("d1", before=max(r.contact_to_gate,
                                   round(r.metal1_space + pad_half_width - shift - length["c1"] / 2, 4)))
    for gate, contact in (("c2", "d2"), ("c3", "d3"), ("c4", "d4"), ("c5", "d5")):
        stack.gate(gate, length[gate], STACK_GATES[gate][2])
        stack.contact(contact)
    stack.end()

    # Contacts of the columns that the n1 and p1 lines cross: under the n1 line (and above the low
    # line where that passes too), and above the p1 line
    n_band = (round(tracks.n_band[0] + r.metal1_endcap - r.contact_in_activ, 4),
              round(tracks.n_band[1] - r.metal1_endcap + r.contact_in_activ, 4))
    p_rows = (round(tracks.p_band_bottom + r.metal1_endcap - r.contact_in_activ, 4), stack.rows["p"][1])
    under = stack.with_rows(n=(stack.rows["n"][0], n_band[1]), p=p_rows)
    middle = stack.with_rows(n=n_band, p=p_rows)

    # d0's contacts stay a Metal1 space from B's pin pad, which lies over d0
    pad_reach_y = pad_size()[1] + r.metal1_space + r.metal1_endcap - r.contact_in_activ
    first = stack.with_rows(n=(stack.rows["n"][0], round(row.channel - pad_reach_y, 4)),
                            p=(round(row.channel + pad_reach_y, 4), stack.rows["p"][1]))
    for view in (middle, first):
        fits(schematic.cell, stack.rows["n"], view.rows["n"], f"stack's N strip of {width_n:g} um")
        fits(schematic.cell, stack.rows["p"], view.rows["p"], f"stack's P strip of {width_p:g} um")

    # bridge island
    for device in (bridge_n, bridge_p):
        if device.w < r.contact + 2 * r.contact_in_activ - 1e-9:
            raise ValueError(f"{schematic.cell}: {device.name} of {device.w:g} um would need a dog-bone "
                             "at each contact, which this plan does not draw")
    bridge = Island(round(stack.right + r.activ_space, 4),
                    {"n": row.n_strip(bridge_n.w), "p": row.p_strip(bridge_p.w)})
    bridge.contact("f0")
    bridge.gate("fy", gate_length(schematic, *BRIDGE_GATE[:2]), "Y")
    bridge.contact("f1")
    bridge.end()

    # Y runs under the bridge's N strip and over its P strip, clear of the p2 pad
    y_line_top = row.low_line[0] + r.via1 + 2 * r.via1_side
    lowest = min(bridge.span(name, "n")[0] for name in ("f0", "f1")) - r.metal1_endcap
    if lowest < y_line_top + r.metal1_space - 1e-9:
        raise ValueError(f"{schematic.cell}: the contacts of {bridge_n.name} of {bridge_n.w:g} um "
                         "come within a Metal1 space of the Y line")
    p2_pad_top = round(bridge_via_y(bridge, "p") + r.via1 / 2 + r.via1_end, 4)
    upper = max(upper_track(bridge, "f0", row), round(p2_pad_top + r.metal1_space + r.contact / 2, 4))
    if upper + r.contact / 2 + r.metal1_wide_space > row.vdd_rail[0] + 1e-9:
        raise ValueError(f"{schematic.cell}: {bridge_p.name} of {bridge_p.w:g} um leaves no room for Y "
                         "between it and the VDD rail")

    cell = new_cell(schematic.cell, bridge.right, row)
    stack.draw(cell)
    bridge.draw(cell)
    supply_straps(cell, first, "d0", row)
    supply_straps(cell, under, "d4", row, n_place="low")
    a_left = draw_inputs(cell, stack, tracks, row)
    draw_inner_lines(cell, stack, middle, bridge, tracks)
    draw_yb(cell, stack, middle, tracks, row, a_left)
    y_return(cell, under, bridge, bridge["fy"], upper, row)

    # A wide P bridge lifts the upper Y line above the inverter's P contacts
    strap(cell, under, "d5", "p", up_to=upper + r.contact / 2)
    return cell


def b_shift(length):
    """Offset of B's contacts from the centre of c1, so that each poly pad ends flush with one side of the gate."""
    r = rules()
    return round(r.contact / 2 + r.contact_in_poly - length / 2, 4)


def draw_inputs(cell, stack, tracks, row):
    """B on the low track from c1 to c3 with its pin pad on c1, and the A line in the channel.

    B's low contact on c1 lies right of the gate, clear of the VSS strap of d0, and its pin pad
    left of the gate over d0, whose N contacts are low, which leaves room for d1. The A line
    reaches from a Metal1 space past B's pad over c2 to c4. It is the A pin, and its part left of
    the YB Metal2 gives the router room for a Via1.
    """
    r = rules()
    poly_pad = r.contact / 2 + r.contact_in_poly
    c1, c2, c3, c4 = (stack[name] for name in ("c1", "c2", "c3", "c4"))
    pad_half_width, _ = pad_size()
    shift = b_shift(c1.x1 - c1.x0)

    for gate, x in ((c1, round(c1.centre + shift, 4)), (c3, c3.centre)):
        gate_poly(cell, stack, gate.name, low=row.low_track - poly_pad)
        gate_contact(cell, x, row.low_track, reach_up=row.low_line[1])
    low_line(cell, row, c1.centre + shift - pad_reach(), c3.centre + pad_reach())
    b_pad = pin_pad(cell, "B", round(c1.centre - shift, 4), row.channel)

    for gate in (c2, c4):
        gate_poly(cell, stack, gate.name)
        cell.poly_contact(gate.centre, row.channel)
    left = round(b_pad[2] + r.metal1_space, 4)
    cell.pin("A", left, tracks.a_line[0], c4.centre + pad_reach(), tracks.a_line[1])
    return left


def draw_inner_lines(cell, stack, middle, bridge, tracks):
    """n1 and p1 on Metal1 lines over the strips, n2 and p2 on Metal2, from the stack to the bridge."""
    f0, f1, d3 = bridge["f0"], bridge["f1"], stack["d3"]

    # n1 and p1
    strap(cell, stack, "d1", "n", up_to=tracks.n1_line[1], place="high")
    strap(cell, stack, "d1", "p", down_to=tracks.p1_line[0])
    strap(cell, bridge, "f0", "n", up_to=tracks.n1_line[1])
    strap(cell, bridge, "f0", "p", down_to=tracks.p1_line[0])
    cell.box("Metal1", stack["d1"].x0, tracks.n1_line[0], f0.x1, tracks.n1_line[1])
    cell.box("Metal1", stack["d1"].x0, tracks.p1_line[0], f0.x1, tracks.p1_line[1])

    # n2 and p2: the stack's contact under a band pad, the bridge's under a via pad
    n_via, p_via = band_via(cell, middle, "d3", "n", tracks), band_via(cell, middle, "d3", "p", tracks)
    for side, stack_via in (("n", n_via), ("p", p_via)):
        y = bridge_via_y(bridge, side)
        strap(cell, bridge, "f1", side)
        bridge_pad(cell, f1.centre, y, side)
        via_pad(cell, f1.centre, y)
        metal2_path(cell, [(d3.centre, stack_via), (d3.centre, y), (f1.centre, y)])


def draw_yb(cell, stack, middle, tracks, row, a_left):
    """YB: N and P drains of d2 on a Metal2 column, and a Metal2 line in the channel to the inverter gate.

    The Metal2 covers the A line from d2 on, so its column moves right within d2's pads as far as
    it must to leave a Via1 and its Metal2 on the first Metal2 track over the A line. The
    inverter gate's pad reaches right from the gate, away from the A line, and is wide enough for
    the Metal1 area rule within the A line's height.
    """
    r = rules()
    d2, c5 = stack["d2"], stack["c5"]
    pitch = row.template["tracks"]["metal2_pitch"]
    track = math.ceil((a_left + r.via1 / 2 + r.via1_end) / pitch - 1e-9) * pitch
    clear = round(track + r.metal2_width + r.metal2_space, 4)
    x = min(max(d2.centre, clear), round(d2.centre + n_pad_width(tracks) / 2 - r.via1 / 2 - r.via1_side, 4))
    n_via = band_via(cell, middle, "d2", "n", tracks, x)
    p_via = band_via(cell, middle, "d2", "p", tracks, x)

    gate_poly(cell, stack, "c5")
    cell.poly_contact(c5.centre, row.channel)
    height = tracks.a_line[1] - tracks.a_line[0]
    width = math.ceil(r.metal1_area / height / r.grid - 1e-9) * r.grid
    left = round(c5.centre - r.via1 / 2 - r.via1_end, 4)
    cell.box("Metal1", left, tracks.a_line[0], round(left + width, 4), tracks.a_line[1])
    via_pad(cell, c5.centre, row.channel, vertical=False)

    metal2_path(cell, [(x, n_via), (x, p_via)])
    metal2_path(cell, [(x, row.channel), (c5.centre, row.channel)])


def n_pad_width(tracks):
    """Width of the Metal1 pad of an N column in the band, which holds one contact: the area rule sets it."""
    r = rules()
    y0, y1 = tracks.n_band
    return max(pad_size()[0] * 2, math.ceil(r.metal1_area / (y1 - y0) / (2 * r.grid) - 1e-9) * 2 * r.grid)


def band_via(cell, middle, name, side, tracks, x=None):
    """Contacts of a stack column in its band, under a Metal1 pad that takes a Via1; returns the via height.

    An N column between the low line and the n1 line has room for one contact only, so its pad is
    widened until it meets the Metal1 area rule. A P column keeps its contacts above the p1 line,
    and its pad, at the foot of the strap, meets the area rule where the strip holds one contact.
    """
    r = rules()
    column = middle[name]
    x = column.centre if x is None else x
    low, high = middle.contacts(cell, name, side)
    if side == "n":
        y0, y1 = tracks.n_band
        width = n_pad_width(tracks)
        cell.box("Metal1", column.centre - width / 2, y0, column.centre + width / 2, y1)
        y = round(math.floor((y0 + y1) / 2 / r.grid + 1e-9) * r.grid, 4)
    else:
        bottom = low - r.metal1_endcap
        cell.box("Metal1", column.x0, bottom, column.x1, high + r.metal1_endcap)
        y = round(bottom + r.via1 / 2 + r.via1_end, 4)
        half_width, half_height = pad_size()
        cell.box("Metal1", x - half_width, bottom, x + half_width, bottom + 2 * half_height)
    via_pad(cell, x, y)
    return y


def bridge_via_y(bridge, side):
    """Height of the Via1 on a bridge column: the middle of its contacts."""
    low, high = bridge.span("f1", side)
    return round((low + high) / 2, 4)


def bridge_pad(cell, x, y, side):
    """Metal1 around a bridge Via1 that meets the area rule, reaching into the channel, away from Y's pads."""
    r = rules()
    half_width, half_height = pad_size()
    end = r.via1 / 2 + r.via1_end
    if side == "n":
        cell.box("Metal1", x - half_width, y - end, x + half_width, y - end + 2 * half_height)
    else:
        cell.box("Metal1", x - half_width, y + end - 2 * half_height, x + half_width, y + end)
