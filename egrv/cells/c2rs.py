"""Layout plan of eg_c2rs_1, the RS-latch C-element Y = NAND(NAND(A, B), OAI21(A, B, Y))."""

from egrv.cells.celement import PINS
from egrv.cells.common import (Row, gate_contact, gate_length, gate_poly, holds_contact, low_line, metal2_path,
                               new_cell, pad_reach, pad_size, poly_pad_half, strap, strip_width, via_pad)
from egrv.layout.columns import Island
from egrv.layout.rules import rules

# gate columns g1 to g9 and their N and P devices, in the order drawn
GATES = {"g1": ("XNSA", "XPSA", "A"), "g2": ("XNSB", "XPSB", "B"), "g3": ("XNYQ1", "XPYQ1", "Q"),
         "g4": ("XNYS1", "XPYS1", "S"), "g5": ("XNYS2", "XPYS2", "S"), "g6": ("XNYQ2", "XPYQ2", "Q"),
         "g7": ("XNQY", "XPQY", "Y"), "g8": ("XNQA", "XPQA", "A"), "g9": ("XNQB", "XPQB", "B")}

# one strip each for all N and all P devices
N_STRIP = tuple(n for n, _, _ in GATES.values())
P_STRIP = tuple(p for _, p, _ in GATES.values())


class Tracks:
    """Heights of the wires that run along the cell and of the contact bands between them.

    The gate contacts of the channel sit under pads whose Metal1 ends lie above and below them.
    The n line (S, then Q) runs over the top of the N strip and the p line (Y, also the Y pin)
    over the bottom of the P strip, each a Metal1 space from those pads. The a line (A) crosses
    the P strip above the p line, so the P contacts of VDD keep to a band above it and the other
    P contacts to a band below it.
    """

    def __init__(self, row, n_strip, p_strip):
        r = rules()
        pin = r.via1 + 2 * r.via1_side
        self.pad = (round(row.channel - r.contact / 2 - r.metal1_endcap, 4),
                    round(row.channel + r.contact / 2 + r.metal1_endcap, 4))
        self.n_line = (round(self.pad[0] - r.metal1_space - r.metal1_width, 4), round(self.pad[0] - r.metal1_space, 4))
        self.p_line = (round(self.pad[1] + r.metal1_space, 4), round(self.pad[1] + r.metal1_space + pin, 4))

        # one P contact at the foot of the strip, then the a line, then the VDD contacts
        self.p_low = (p_strip[0], round(p_strip[0] + r.contact + 2 * r.contact_in_activ, 4))
        low_top = self.p_low[1] - r.contact_in_activ + r.metal1_endcap
        self.a_line = (round(low_top + r.metal1_space, 4), round(low_top + r.metal1_space + r.metal1_width, 4))
        self.p_high = (round(self.a_line[1] + r.metal1_space + r.metal1_endcap - r.contact_in_activ, 4), p_strip[1])

        # N contacts under the n line, and N contacts over the low line
        self.n_under = (n_strip[0], round(self.n_line[0] - r.metal1_space - r.metal1_endcap + r.contact_in_activ, 4))
        self.n_over = (round(row.low_line[1] + r.metal1_space + r.metal1_endcap - r.contact_in_activ, 4), n_strip[1])


def draw(schematic, row=None):
    """One island in the gate order A B | Q S S Q | Y A B, with no diffusion break.

    The columns d0 to d9 carry S, s1, VSS, y1, Y, y2, VSS, q1, Q and q1 on the N strip and VDD,
    S, VDD, Y, VDD, Y, VDD, Q, q2 and VDD on the P strip. S runs on the n line from d0 and d1 to
    a pad on g4, whose poly bridge reaches g5 under the Y strap of d4. Q meets g3 and g6 on the
    low line, climbs at d5 and runs on the n line to d7 and d8. Y joins d3, d4 and d5 on the p
    line, which reaches g7. A runs on the a line from g1 to g8 and B on Metal2 from g2 to g9.
    """
    row = row or Row()
    width_n, width_p = strip_width(schematic, N_STRIP), strip_width(schematic, P_STRIP)
    length = {name: gate_length(schematic, n, p) for name, (n, p, _) in GATES.items()}
    island = Island(row.margin, {"n": row.n_strip(width_n), "p": row.p_strip(width_p)})
    tracks = Tracks(row, island.rows["n"], island.rows["p"])
    place(island, length)

    views = {"n_under": island.with_rows(n=tracks.n_under), "n_over": island.with_rows(n=tracks.n_over),
             "p_low": island.with_rows(p=tracks.p_low), "p_high": island.with_rows(p=tracks.p_high)}
    for name, view in views.items():
        side = name[0]
        holds_contact(schematic.cell, view.rows[side], f"{name.replace('_', ' ')} band of the {side.upper()} strip")

    cell = new_cell(schematic.cell, island.right, row)
    island.draw(cell)
    for name in GATES:
        gate_poly(cell, island, name, low=row.low_track - poly_pad_half() if name in ("g3", "g6") else None)
    pads = channel_pads(island)

    draw_supplies(cell, island, views, tracks, row)
    draw_s(cell, island, views, tracks, pads, row)
    draw_q(cell, island, views, tracks, row)
    draw_y(cell, island, views, tracks, pads, row)
    draw_q1(cell, island, views, row)
    draw_a(cell, tracks, pads, row)
    draw_b(cell, island, tracks, pads, row)
    return cell


def place(island, length):
    """Columns at the minimum pitch, but beside the low pads of Q.

    Q's pads on g3 and g6 sit off their gates, a Metal1 space from the VSS straps of d2 and d6,
    so g4 and g5 keep a poly space from them.
    """
    r = rules()
    island.contact("d0")
    for gate, contact in (("g1", "d1"), ("g2", "d2"), ("g3", "d3")):
        island.gate(gate, length[gate], GATES[gate][2])
        island.contact(contact)

    # g4 clears g3's low pad
    island.q_left = round(island["d2"].x1 + r.metal1_space + pad_reach(), 4)
    least = round(island.q_left + poly_pad_half() + r.poly_space - island["d3"].x1, 4)
    island.gate("g4", length["g4"], "S", before=max(r.contact_to_gate, least))
    island.contact("d4")
    island.gate("g5", length["g5"], "S")
    island.contact("d5")

    # g6's low pad, a Metal1 space left of d6, clears g5
    offset = round(r.contact_to_gate - r.metal1_space - pad_reach() - poly_pad_half(), 4)
    least = round(island["g5"].x1 + r.poly_space - offset - length["g6"] - island["d5"].x1, 4)
    island.gate("g6", length["g6"], "Q", before=max(r.contact_to_gate, least))
    island.contact("d6")
    island.q_right = round(island["d6"].x0 - r.metal1_space - pad_reach(), 4)
    for gate, contact in (("g7", "d7"), ("g8", "d8"), ("g9", "d9")):
        island.gate(gate, length[gate], GATES[gate][2])
        island.contact(contact)
    island.end()


def channel_pads(island):
    """x of each gate contact in the channel, off its gate where a strap crosses the channel beside it.

    The straps of d1 (S), d4 (Y) and d7 (Q) cross the channel. The pads of A and B hold a Via1
    and are wider than the plain ones. g9's pad keeps a poly space from g8's.
    """
    r = rules()
    plain, wide = r.contact / 2, pad_size()[0]
    d1, d4, d7 = island["d1"], island["d4"], island["d7"]
    pads = {"g1": d1.x0 - r.metal1_space - wide, "g2": d1.x1 + r.metal1_space + wide,
            "g4": d4.x0 - r.metal1_space - plain, "g7": d7.x0 - r.metal1_space - plain,
            "g8": d7.x1 + r.metal1_space + plain}
    pads["g9"] = max(island["g9"].centre, pads["g8"] + 2 * poly_pad_half() + r.poly_space,
                     pads["g8"] + plain + r.metal1_space + wide)
    return {name: round(x, 4) for name, x in pads.items()}


def draw_supplies(cell, island, views, tracks, row):
    """VSS of d2 and d6 under the n line, VDD of d0, d2, d4 and d6 over the a line, and of d9 over B's pad."""
    r = rules()
    for name in ("d2", "d6"):
        strap(cell, views["n_under"], name, "n", down_to=row.vss_rail[1] - 0.01, place="low")
    for name in ("d0", "d2", "d4", "d6"):
        strap(cell, views["p_high"], name, "p", up_to=row.vdd_rail[0] + 0.01)
    b_top = b_pad(tracks)[1]
    d9 = island.with_rows(p=(round(b_top + r.metal1_space + r.metal1_endcap - r.contact_in_activ, 4),
                             island.rows["p"][1]))
    strap(cell, d9, "d9", "p", up_to=row.vdd_rail[0] + 0.01)


def b_pad(tracks):
    """Bottom and top of B's pads in the channel, which take a Via1 and meet the Metal1 area rule."""
    return tracks.pad[0], round(tracks.pad[0] + 2 * pad_size()[1], 4)


def draw_s(cell, island, views, tracks, pads, row):
    """S: d0's N contacts and d1's P contact on the n line, which ends at g4's pad; poly from g4 to g5."""
    r = rules()
    strap(cell, island, "d0", "n", up_to=tracks.n_line[1])
    strap(cell, views["p_low"], "d1", "p", down_to=tracks.n_line[0])
    x = pads["g4"]
    cell.box("Metal1", island["d0"].x0, tracks.n_line[0], x + r.contact / 2, tracks.n_line[1])
    cell.poly_contact(x, row.channel)
    cell.box("Metal1", x - r.contact / 2, tracks.n_line[0], x + r.contact / 2, tracks.pad[1])

    # bridge under d4's Y strap
    half = poly_pad_half()
    cell.box("GatPoly", x - half, row.channel - half, island["g5"].x1, row.channel + half)


def draw_q(cell, island, views, tracks, row):
    """Q: low pads of g3 and g6 on the low line, up at d5 to the n line, which meets d8's N and d7's P contacts."""
    for x in (island.q_left, island.q_right):
        gate_contact(cell, x, row.low_track, reach_up=row.low_line[1])
    low_line(cell, row, island.q_left - pad_reach(), island.q_right + pad_reach())
    d5 = island["d5"]
    cell.box("Metal1", d5.x0, row.low_line[0], d5.x1, tracks.n_line[1])
    cell.box("Metal1", d5.x0, tracks.n_line[0], island["d8"].x1, tracks.n_line[1])
    strap(cell, views["n_over"], "d8", "n", up_to=tracks.n_line[1], place="high")
    strap(cell, views["p_low"], "d7", "p", down_to=tracks.n_line[0])


def draw_y(cell, island, views, tracks, pads, row):
    """Y: the p line from d3 past d5 to g7's pad, d4's N contacts up to it, and the pin on it."""
    r = rules()
    for name in ("d3", "d5"):
        strap(cell, views["p_low"], name, "p", down_to=tracks.p_line[0])
    strap(cell, views["n_over"], "d4", "n", up_to=tracks.p_line[1], place="high")
    x = pads["g7"]
    cell.poly_contact(x, row.channel)
    cell.box("Metal1", x - r.contact / 2, tracks.pad[0], x + r.contact / 2, tracks.p_line[1])
    cell.pin("Y", island["d3"].x0, tracks.p_line[0], x + r.contact / 2, tracks.p_line[1])


def draw_q1(cell, island, views, row):
    """q1: d7 and d9 on the low line, under d8's Q contacts."""
    strap(cell, views["n_under"], "d7", "n", down_to=row.low_line[0], place="low")
    strap(cell, island, "d9", "n", down_to=row.low_line[0])
    low_line(cell, row, island["d7"].x0, island["d9"].x1)


def draw_a(cell, tracks, pads, row):
    """A: the pin from g1's pad up to the a line, which runs to g8's pad."""
    r = rules()
    half = pad_size()[0]
    left, right = pads["g1"], pads["g8"]
    cell.poly_contact(left, row.channel)
    cell.poly_contact(right, row.channel)
    cell.pin("A", left - half, tracks.pad[0], left + half, tracks.a_line[1])
    cell.box("Metal1", left - half, tracks.a_line[0], right + r.contact / 2, tracks.a_line[1])
    cell.box("Metal1", right - r.contact / 2, tracks.pad[0], right + r.contact / 2, tracks.a_line[1])


def draw_b(cell, island, tracks, pads, row):
    """B: the pin on g2's pad, and Metal2 over the N strip to g9's pad.

    The Metal2 stays below the p line, so that a router's Via1 on the Y pin can leave it upwards.
    """
    half = pad_size()[0]
    y0, y1 = b_pad(tracks)
    via_y = round((y0 + y1) / 2, 4)
    wire_y = round((island.rows["n"][0] + island.rows["n"][1]) / 2, 4)
    for x in (pads["g2"], pads["g9"]):
        cell.poly_contact(x, row.channel)
        cell.box("Metal1", x - half, y0, x + half, y1)
        via_pad(cell, x, via_y)
    cell.pin("B", pads["g2"] - half, y0, pads["g2"] + half, y1)
    metal2_path(cell, [(pads["g2"], via_y), (pads["g2"], wire_y), (pads["g9"], wire_y), (pads["g9"], via_y)])
