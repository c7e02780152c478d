"""Layout plan of eg_c2asym_1, the asymmetric C-element Y = A&(B|Y)."""

from egrv.cells.celement import PINS, supply_straps, upper_track, y_return
from egrv.cells.common import (Row, devices, gate_length, gate_poly, low_line, metal2_path, new_cell, pad_reach,
                               pad_size, pin_pad, strap, strip_width, via_pad)
from egrv.layout.columns import Island
from egrv.layout.rules import rules

# devices of each strip
NETWORK_N = ("XNA1", "XNA2", "XNB1", "XNB2", "XNY")
NETWORK_P = ("XPB", "XPY")
OUTPUT_N = ("XNO",)
OUTPUT_P = ("XPO", "XPA")
DRAWN = (*NETWORK_N, *NETWORK_P, *OUTPUT_N, *OUTPUT_P)


def draw(schematic, row=None):
    """The network island in the order n1 A VSS A n1 B YB B n1 Y YB, then the output island Y YB VSS A YB.

    The network island holds all five N devices of YB and the P hold pair PB and PY, whose
    narrow strip starts at the YB column f2. The output island holds the inverter and PA, a
    P-only gate beside the inverter's VDD. n1 is met in three columns, f5 and f3 joined in
    the channel over the VSS column and f3 and f1 on the low track under the YB column, so
    the YB line has the channel from f2 to PA's drain. Y returns to the NY and PY gate as in
    the conventional element. A reaches PA over Metal2 from its pin pad above the A gates.
    """
    r, row = rules(), row or Row()
    d = devices(schematic, DRAWN)
    network = network_island(d, schematic, row)
    output = output_island(d, schematic, row, round(network.right + r.activ_space, 4))

    cell = new_cell(schematic.cell, output.right, row)
    draw_network(cell, network, row)
    draw_output(cell, output, row)

    # Y back to the NY and PY gate, over the narrow P strip of f0 and under its N contact
    y_return(cell, output, network, network["y"], upper_track(network, "f0", row, place="low"), row, drain="d0")

    # YB line along the channel, from the network's drains past the inverter gate to PA's drain
    cell.box("Metal1", network["f2"].x0, row.channel - r.contact / 2, output["d2"].x1, row.channel + r.contact / 2)
    draw_a(cell, network, output, row)
    return cell


def network_island(d, schematic, row):
    r = rules()
    network = Island(row.margin, {"n": row.n_strip(strip_width(schematic, NETWORK_N)),
                                  "p": row.p_strip(strip_width(schematic, NETWORK_P))})
    network.contact("f5")
    network.gate("a1", d["XNA1"].l, "A")
    network.contact("f4")
    network.gate("a2", d["XNA2"].l, "A")
    network.contact("f3")
    network.gate("b2", d["XNB2"].l, "B")
    network.contact("f2")
    network.gate("b1", gate_length(schematic, "XNB1", "XPB"), "B")
    network.contact("f1")

    # Y's low pad keeps a Metal1 space from the n1 strap of f1
    length_y = gate_length(schematic, "XNY", "XPY")
    network.gate("y", length_y, "Y", before=max(r.contact_to_gate, r.metal1_space + pad_reach() - length_y / 2))
    network.contact("f0")
    network.end()
    return network


def output_island(d, schematic, row, left):
    """The inverter from its Y drain to VDD and VSS, then PA, whose gate clears the end of the N strip."""
    r = rules()
    output = Island(left, {"n": row.n_strip(strip_width(schematic, OUTPUT_N)),
                           "p": row.p_strip(strip_width(schematic, OUTPUT_P))})
    output.contact("d0")
    output.gate("yb", gate_length(schematic, "XNO", "XPO"), "YB")
    output.contact("d1")
    output.gate("a3", d["XPA"].l, "A", before=round(r.contact_in_activ + r.poly_to_activ, 4))
    output.contact("d2")
    output.end()
    return output


def draw_network(cell, network, row):
    """Strips, supplies, n1, the YB drains and the B gates of the network island."""
    r = rules()
    poly_pad = r.contact / 2 + r.contact_in_poly
    n_strip, p_strip = network.rows["n"], network.rows["p"]
    f2 = network["f2"]
    cell.box("Activ", network.left, n_strip[0], network.right, n_strip[1])
    cell.box("Activ", f2.x0 - r.contact_in_activ, p_strip[0], network.right, p_strip[1])

    # supplies: VSS between the A gates, VDD of PB
    strap(cell, network, "f4", "n", down_to=row.vss_rail[1] - 0.01)
    strap(cell, network, "f2", "p", up_to=row.vdd_rail[0] + 0.01)

    # n1: f5 and f3 meet in the channel, f3 and f1 on the low track
    channel_top = row.channel + r.contact / 2
    strap(cell, network, "f5", "n", up_to=channel_top)
    strap(cell, network, "f3", "n", down_to=row.low_line[0], up_to=channel_top)
    strap(cell, network, "f1", "n", down_to=row.low_line[0])
    cell.box("Metal1", network["f5"].x0, channel_top - r.contact, network["f3"].x1, channel_top)
    low_line(cell, row, network["f3"].x0, network["f1"].x1)

    # YB drains: f2's N contacts high to clear the n1 line beneath, and f0's N side one contact
    # at the top to clear Y's pin on the low track
    strap(cell, network, "f2", "n", up_to=channel_top, place="high")
    f0 = network["f0"]
    top_contact = network.contact_rows("n", "high")[-1]
    cell.box("Cont", f0.x0, top_contact, f0.x1, top_contact + r.contact)
    cell.box("Metal1", f0.x0, top_contact - r.metal1_endcap, f0.x1, channel_top)
    strap(cell, network, "f0", "p", down_to=row.channel - r.contact / 2, place="low")

    # B: the N-only gate b2 stops in the channel, on a poly bridge to b1, which holds the pin above
    # the P strip. The pad lies right of b1, over f1, whose P side has no contacts, so that it
    # keeps a Metal1 space from the VDD strap of f2.
    b1, b2 = network["b1"], network["b2"]
    bottom = n_strip[0] - r.poly_endcap
    pin_x = round(max(b1.centre, f2.x1 + r.metal1_space + pad_size()[0]), 4)
    pin_y = round(p_strip[1] + r.poly_contact_to_activ + r.contact / 2, 4)
    cell.box("GatPoly", b2.x0, bottom, b2.x1, row.channel + poly_pad)
    cell.box("GatPoly", b2.x0, row.channel - poly_pad, b1.x1, row.channel + poly_pad)
    cell.box("GatPoly", b1.x0, bottom, b1.x1, pin_y + poly_pad)
    cell.box("GatPoly", b1.x0, pin_y - poly_pad, pin_x, pin_y + poly_pad)
    pin_pad(cell, "B", pin_x, pin_y)


def draw_output(cell, output, row):
    """Strips, supplies, the inverter gate on the YB line and PA's drain, which reaches down to that line."""
    r = rules()
    n_strip, p_strip = output.rows["n"], output.rows["p"]
    d1 = output["d1"]
    cell.box("Activ", output.left, n_strip[0], d1.x1 + r.contact_in_activ, n_strip[1])
    cell.box("Activ", output.left, p_strip[0], output.right, p_strip[1])

    supply_straps(cell, output, "d1", row)
    gate_poly(cell, output, "yb")
    cell.poly_contact(output["yb"].centre, row.channel)
    strap(cell, output, "d2", "p", down_to=row.channel - r.contact / 2)


def draw_a(cell, network, output, row):
    """A: pin pad on a poly bar over the two N gates, and Metal2 to PA's gate contact under the channel.

    The pad sits above the n1 line in the channel, where the network island has no P strip.
    PA's contact lies right of its gate, clear of the inverter's VSS strap and of the end of
    the N strip, and low enough to keep a Metal1 space under the YB line.
    """
    r = rules()
    poly_pad = r.contact / 2 + r.contact_in_poly
    pad_half_width, pad_half_height = pad_size()
    a1, a2, f4 = network["a1"], network["a2"], network["f4"]
    channel_top = row.channel + r.contact / 2
    pin_y = round(channel_top + r.metal1_space + pad_half_height, 4)
    bottom = network.rows["n"][0] - r.poly_endcap
    for gate in (a1, a2):
        cell.box("GatPoly", gate.x0, bottom, gate.x1, pin_y + poly_pad)
    cell.box("GatPoly", a1.x0, pin_y - poly_pad, a2.x1, pin_y + poly_pad)
    pin_pad(cell, "A", f4.centre, pin_y)
    via_pad(cell, f4.centre, pin_y)

    a3, d1 = output["a3"], output["d1"]
    x = round(max(d1.x1 + r.metal1_space + pad_half_width,
                  d1.x1 + r.contact_in_activ + r.poly_to_activ + poly_pad), 4)
    y = round(row.channel - r.contact / 2 - r.metal1_space - pad_half_height, 4)
    cell.box("GatPoly", a3.x0, y - poly_pad, a3.x1, output.rows["p"][1] + r.poly_endcap)
    cell.box("GatPoly", a3.x0, y - poly_pad, max(a3.x1, x + poly_pad), y + poly_pad)
    pin_pad(cell, None, x, y)
    via_pad(cell, x, y)
    metal2_path(cell, [(f4.centre, pin_y), (x, pin_y), (x, y)])
