"""Layout plan of eg_c3_1, the three-input conventional C-element."""

import math

from egrv.cells.common import (Row, gate_contact, gate_length, gate_poly, holds_contact, metal2_path, new_cell,
                               pad_reach, pad_size, poly_pad_half, strap, strip_width, via_pad)
from egrv.layout.columns import Island, snap
from egrv.layout.rules import rules

PINS = [("A", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL"), ("C", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"),
        ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

# gate columns with their N and P devices and their net, in the order drawn
CHAIN_GATES = {"g1": ("XNC1", "XPC1", "C"), "g2": ("XNB1", "XPB1", "B"), "g3": ("XNA1", "XPA1", "A"),
               "g4": ("XNA2", "XPA2", "A"), "g5": ("XNB2", "XPB2", "B"), "g6": ("XNC2", "XPC2", "C"),
               "g7": ("XNC3", "XPC3", "C"), "g8": ("XNB3", "XPB3", "B"), "g9": ("XNA3", "XPA3", "A")}
FEEDBACK_GATES = {"fy": ("XNY", "XPY", "Y"), "fa": ("XNA4", "XPA4", "A"), "fb": ("XNB4", "XPB4", "B"),
                  "fc": ("XNC4", "XPC4", "C")}
INVERTER_GATE = {"gi": ("XNO", "XPO", "YB")}
GATES = {**CHAIN_GATES, **FEEDBACK_GATES, **INVERTER_GATE}

# devices that share one strip
N_WIDE = (*(n for n, _, _ in CHAIN_GATES.values()), "XNO")
P_CHAINS = tuple(p for _, p, _ in CHAIN_GATES.values())
N_FEEDBACK = tuple(n for n, _, _ in FEEDBACK_GATES.values())
P_FEEDBACK = tuple(p for _, p, _ in FEEDBACK_GATES.values())
P_INVERTER = ("XPO",)


def line_above(top):
    """A Metal1 line of minimum width, a Metal1 space above the given top."""
    r = rules()
    bottom = round(top + r.metal1_space, 4)
    return bottom, round(bottom + r.metal1_width, 4)


def band(strip, low=None, high=None):
    """Contact rows of a strip whose Metal1 keeps a space from Metal1 that ends at low or begins at high."""
    r = rules()
    y0, y1 = strip
    if low is not None:
        y0 = max(y0, round(low + r.metal1_space + r.metal1_endcap - r.contact_in_activ, 4))
    if high is not None:
        y1 = min(y1, round(high - r.metal1_space - r.metal1_endcap + r.contact_in_activ, 4))
    return y0, y1


class Tracks:
    """Heights of the strips and of the wires that run along the cell.

    Over the chains the YB line runs along the top of the N strip and the B line across the P
    strip, with the channel contacts between them, so the VSS contacts keep below the YB line
    and the VDD contacts above the B line. The feedback strips are narrow, the N one at the
    foot of the N devices and the P one at the head of the P devices. That leaves room for five
    lines between them, n7, YB, Y, B and p7 from the bottom.
    """

    def __init__(self, row, widths):
        r = rules()
        self.pin = round(r.via1 + 2 * r.via1_side, 4)

        # strips
        self.n_wide = row.n_strip(widths["n_wide"])
        self.p_chains = row.p_strip(widths["p_chains"])
        self.n_feedback = (row.n_bottom_limit, round(row.n_bottom_limit + widths["n_feedback"], 4))
        self.p_feedback = (round(row.p_top_limit - widths["p_feedback"], 4), row.p_top_limit)
        self.p_inverter = (round(row.p_top_limit - widths["p_inverter"], 4), row.p_top_limit)
        if self.n_feedback[1] > row.n_top + 1e-9:
            raise ValueError(f"a feedback N strip of {widths['n_feedback']} um does not fit under the channel")
        for name in ("p_feedback", "p_inverter"):
            if getattr(self, name)[0] < row.p_bottom - 1e-9:
                raise ValueError(f"a {name.replace('_', ' ')} strip of {widths[name]} um does not fit over the channel")

        # over the chains
        self.riser = round(row.channel - r.contact / 2 - r.metal1_endcap, 4)
        self.yb_line = (round(self.riser - r.metal1_space - r.metal1_width, 4), round(self.riser - r.metal1_space, 4))
        self.c_pad = (self.riser, round(self.riser + 2 * pad_size()[1], 4))
        self.yb_p = (self.p_chains[0], round(self.p_chains[0] + r.contact + 2 * r.contact_in_activ, 4))
        self.b_line = line_above(self.yb_p[1] - r.contact_in_activ + r.metal1_endcap)
        self.b_pin = (self.b_line[0], round(self.b_line[0] + r.via1 + 2 * r.via1_end, 4))
        self.vss = band(self.n_wide, high=self.yb_line[0])
        self.yb_n = band(self.n_wide, low=row.low_line[1])
        self.vdd = band(self.p_chains, low=self.b_line[1])
        self.first_vdd = band(self.p_chains, low=self.c_pad[1])

        # over the feedback and the inverter, from the bottom
        self.low_pad = (round(row.low_track - r.contact / 2, 4), round(row.low_track - r.contact / 2 + self.pin, 4))
        self.n7_line = line_above(self.n_feedback[0] + r.contact_in_activ + r.contact + r.metal1_endcap)
        self.yb_feedback = line_above(self.n7_line[1])
        self.inverter_contact = round(self.n_wide[1] + r.poly_contact_to_activ + r.contact / 2, 4)
        y_bottom = round(max(self.yb_feedback[1], self.inverter_contact + r.contact / 2) + r.metal1_space, 4)
        self.y_line = (y_bottom, round(y_bottom + self.pin, 4))
        self.b_feedback = line_above(self.y_line[1])
        self.p7_line = line_above(self.b_feedback[1])
        self.n7 = band(self.n_feedback, low=max(row.low_line[1], self.low_pad[1]))
        self.feedback_vdd = band(self.p_feedback, low=self.p7_line[1])
        self.inverter_vss = band(self.n_wide, high=self.yb_feedback[0])
        self.inverter_vdd = band(self.p_inverter, low=self.y_line[1])


def draw(schematic, row=None):
    """One island with no diffusion break, in the gate order C B A | A B C | C B A | Y A B C | YB.

    The N strip carries VSS, n2, n1, YB, n3, n4, VSS, n6, n5 and YB between the chain gates,
    narrows for the feedback (n7, VSS, n7, VSS) and widens again for the output inverter's Y
    drain, and the P strip is the same with VDD and p1 to p7. The A gates meet on the line
    above the VSS rail, which hops over the middle VSS strap on Metal2. The B gates climb from
    the channel to a line across the P strip, and the C gates meet on Metal2. YB joins its
    drains on a line over the N strip and runs through the feedback to the inverter gate, and
    Y comes back above it to the feedback's Y gate.
    """
    row = row or Row()
    widths = {"n_wide": strip_width(schematic, N_WIDE), "p_chains": strip_width(schematic, P_CHAINS),
              "n_feedback": strip_width(schematic, N_FEEDBACK), "p_feedback": strip_width(schematic, P_FEEDBACK),
              "p_inverter": strip_width(schematic, P_INVERTER)}
    length = {name: gate_length(schematic, n, p) for name, (n, p, _) in GATES.items()}
    tracks = Tracks(row, widths)
    for name in ("vss", "yb_n", "vdd", "first_vdd", "n7", "feedback_vdd", "inverter_vss", "inverter_vdd"):
        holds_contact(schematic.cell, getattr(tracks, name), f"{name.replace('_', ' ')} band")

    island = Island(row.margin, {"n": tracks.n_wide, "p": tracks.p_chains})
    place(island, length)

    cell = new_cell(schematic.cell, island.right, row)
    draw_strips(cell, island, tracks)
    low = row.low_track - poly_pad_half()
    for name in CHAIN_GATES:
        gate_poly(cell, island, name, low=low if name in ("g3", "g4", "g9") else None)
    feedback = island.with_rows(n=tracks.n_feedback, p=tracks.p_feedback)
    for name in FEEDBACK_GATES:
        gate_poly(cell, feedback, name, low=low if name in ("fa", "fc") else None)
    gate_poly(cell, island.with_rows(p=tracks.p_inverter), "gi")

    draw_supplies(cell, island, tracks, row)
    draw_yb(cell, island, tracks)
    draw_y(cell, island, tracks)
    draw_feedback_nodes(cell, island, tracks)
    draw_a(cell, island, tracks, row)
    draw_b(cell, island, tracks, row)
    draw_c(cell, island, tracks, row)
    return cell


def place(island, length):
    """Columns at the minimum pitch, but where B's pads and B's line need room.

    Each B gate keeps a poly space from its neighbours to the edge of its channel pad. The
    first feedback contact leaves room for the step of the B line between it and d3.
    """
    r = rules()
    step = round(r.contact_in_activ + r.poly_to_activ, 4)
    island.contact("d0")
    for gates, contact in ((("g1", "g2", "g3"), "d1"), (("g4", "g5", "g6"), "d2"), (("g7", "g8", "g9"), "d3")):
        spread = round(r.poly_space + poly_pad_half() - length[gates[1]] / 2, 4)
        for index, gate in enumerate(gates):
            if index:
                island.bare(f"b{gate[1:]}", spread)
            island.gate(gate, length[gate], GATES[gate][2])
        island.contact(contact)

    # The feedback gates stand a poly-to-Activ space off the ends of the wide strips.
    island.gate("fy", length["fy"], "Y", before=step)
    jog = round(island["d3"].x1 + 2 * r.metal1_space + r.metal1_width - island["fy"].x1, 4)
    island.contact("f1", before=max(r.contact_to_gate, jog))
    for gate, contact in (("fa", "f2"), ("fb", "f3")):
        island.gate(gate, length[gate], GATES[gate][2])
        island.contact(contact)
    island.gate("fc", length["fc"], "C")
    island.contact("f4", before=step)
    island.gate("gi", length["gi"], "YB")
    island.contact("d5")
    island.end()


def draw_strips(cell, island, tracks):
    """Activ of the chains, of the narrow feedback and of the inverter.

    The feedback strips run from the YB column d3 to the inverter's source f4, whose contacts
    lie on the wide strips.
    """
    r = rules()
    d3, f4 = island["d3"], island["f4"]
    chains_end = round(d3.x1 + r.contact_in_activ, 4)
    inverter_start = round(f4.x0 - r.contact_in_activ, 4)
    for rows in (tracks.n_wide, tracks.p_chains):
        cell.box("Activ", island.left, rows[0], chains_end, rows[1])
    for rows in (tracks.n_feedback, tracks.p_feedback):
        cell.box("Activ", d3.x0, rows[0], f4.x1, rows[1])
    for rows in (tracks.n_wide, tracks.p_inverter):
        cell.box("Activ", inverter_start, rows[0], island.right, rows[1])


def draw_supplies(cell, island, tracks, row):
    """VSS and VDD straps of d0, d2, f2 and f4, each in the band that the wires beside it leave."""
    vss, vdd = row.vss_rail[1] - 0.01, row.vdd_rail[0] + 0.01
    strap(cell, island, "d0", "n", down_to=vss)
    strap(cell, island.with_rows(p=tracks.first_vdd), "d0", "p", up_to=vdd, place="high")
    strap(cell, island.with_rows(n=tracks.vss), "d2", "n", down_to=vss, place="low")
    strap(cell, island.with_rows(p=tracks.vdd), "d2", "p", up_to=vdd, place="high")
    strap(cell, island.with_rows(n=tracks.n_feedback), "f2", "n", down_to=vss, place="low")
    strap(cell, island.with_rows(p=tracks.feedback_vdd), "f2", "p", up_to=vdd, place="high")
    strap(cell, island.with_rows(n=tracks.inverter_vss), "f4", "n", down_to=vss)
    strap(cell, island.with_rows(p=tracks.inverter_vdd), "f4", "p", up_to=vdd, place="low")


def draw_yb(cell, island, tracks):
    """YB: drains d1 and d3 across the channel, the YB line between them, and on to the inverter gate.

    The inverter's contact sits left of its gate, a Metal1 space from the Y strap of d5.
    """
    r = rules()
    d1, d3 = island["d1"], island["d3"]
    for name in ("d1", "d3"):
        _, low, _, _ = strap(cell, island.with_rows(n=tracks.yb_n), name, "n", place="high")
        _, _, _, high = strap(cell, island.with_rows(p=tracks.yb_p), name, "p")
        cell.box("Metal1", island[name].x0, low, island[name].x1, high)
    cell.box("Metal1", d1.x0, tracks.yb_line[0], d3.x1, tracks.yb_line[1])

    x, y = round(island["d5"].x0 - r.metal1_space - pad_reach(), 4), tracks.inverter_contact
    cell.poly_contact(x, y)
    cell.box("GatPoly", x, y - poly_pad_half(), island["gi"].x1, y + poly_pad_half())
    cell.box("Metal1", x - pad_reach(), y - r.contact / 2, x + pad_reach(), y + r.contact / 2)
    cell.box("Metal1", d3.x0, tracks.yb_feedback[0], x + pad_reach(), tracks.yb_feedback[1])


def draw_y(cell, island, tracks):
    """Y: the inverter's drains d5 across the channel, and the Y line back to the feedback's Y gate.

    The line is the Y pin. Its contact lies right of the gate, so that the line ends a Metal1
    space from the YB strap of d3.
    """
    r = rules()
    d3, d5 = island["d3"], island["d5"]
    _, low, _, _ = strap(cell, island, "d5", "n")
    _, _, _, high = strap(cell, island.with_rows(p=tracks.p_inverter), "d5", "p")
    cell.box("Metal1", d5.x0, low, d5.x1, high)

    x = round(d3.x1 + r.metal1_space + pad_reach(), 4)
    y = round((tracks.y_line[0] + tracks.y_line[1]) / 2, 4)
    cell.poly_contact(x, y)
    cell.box("GatPoly", island["fy"].x0, y - poly_pad_half(), x, y + poly_pad_half())
    cell.pin("Y", x - pad_reach(), tracks.y_line[0], d5.x1, tracks.y_line[1])


def draw_feedback_nodes(cell, island, tracks):
    """n7 and p7: the contacts of f1 and f3 on lines that pass over the feedback's source f2."""
    f1, f3 = island["f1"], island["f3"]
    for name in ("f1", "f3"):
        strap(cell, island.with_rows(n=tracks.n7), name, "n", up_to=tracks.n7_line[1], place="low")
        strap(cell, island.with_rows(p=tracks.p_feedback), name, "p", down_to=tracks.p7_line[0], place="low")
    cell.box("Metal1", f1.x0, tracks.n7_line[0], f3.x1, tracks.n7_line[1])
    cell.box("Metal1", f1.x0, tracks.p7_line[0], f3.x1, tracks.p7_line[1])


def draw_a(cell, island, tracks, row):
    """A: a poly bar under d1 joins A1 and A2, and the low line runs from its pad past A3 to the feedback's A gate.

    The VSS strap of d2 cuts the low line, so A hops over it on Metal2. The feedback gate's pad
    sits left of the gate, a Metal1 space from the VSS strap of f2. The pin is the low line
    between d1 and the hop, raised to take a Via1.
    """
    r = rules()
    g3, g4, g9, d1, d2 = (island[name] for name in ("g3", "g4", "g9", "d1", "d2"))
    cell.box("GatPoly", g3.x0, row.low_track - poly_pad_half(), g4.x1, row.low_track + poly_pad_half())
    gate_contact(cell, d1.centre, row.low_track)
    gate_contact(cell, g9.centre, row.low_track)
    x_fa = round(island["f2"].x0 - r.metal1_space - pad_reach(), 4)
    cell.box("GatPoly", x_fa, row.low_track - poly_pad_half(), island["fa"].x1, row.low_track + poly_pad_half())
    gate_contact(cell, x_fa, row.low_track)

    # hop over d2
    half = round(r.via1 / 2 + r.via1_end, 4)
    left, right = round(d2.x0 - r.metal1_space - half, 4), round(d2.x1 + r.metal1_space + half, 4)
    top = round(row.low_line[0] + tracks.pin, 4)
    y = round(row.low_line[0] + tracks.pin / 2, 4)
    for x in (left, right):
        cell.box("Metal1", x - half, row.low_line[0], x + half, top)
        via_pad(cell, x, y, vertical=False)
    metal2_path(cell, [(left, y), (right, y)])

    cell.box("Metal1", d1.centre - pad_reach(), row.low_line[0], left + half, row.low_line[1])
    cell.pin("A", round(d1.x1 + r.metal1_space, 4), row.low_line[0], left + half, top)
    cell.box("Metal1", right - half, row.low_line[0], x_fa + pad_reach(), row.low_line[1])


def draw_b(cell, island, tracks, row):
    """B: the three B gates climb from the channel to the B line, which steps down past d3 to the feedback's B gate.

    The pin is the part of the B line over the second chain, raised to take a Via1.
    """
    r = rules()
    for name in ("g2", "g5", "g8"):
        x = island[name].centre
        cell.poly_contact(x, row.channel)
        cell.box("Metal1", x - r.contact / 2, tracks.riser, x + r.contact / 2, tracks.b_line[1])
    step = round(island["d3"].x1 + r.metal1_space + r.metal1_width, 4)
    cell.box("Metal1", island["g2"].centre - r.contact / 2, tracks.b_line[0], step, tracks.b_line[1])
    cell.box("Metal1", step - r.metal1_width, tracks.b_feedback[0], step, tracks.b_line[1])

    fb = island["fb"]
    cell.poly_contact(fb.centre, round((tracks.b_feedback[0] + tracks.b_feedback[1]) / 2, 4))
    cell.box("Metal1", step - r.metal1_width, tracks.b_feedback[0], fb.centre + pad_reach(), tracks.b_feedback[1])
    cell.pin("B", round(island["d1"].x1 + r.metal1_space, 4), tracks.b_pin[0],
             round(island["d2"].x0 - r.metal1_space, 4), tracks.b_pin[1])


def draw_c(cell, island, tracks, row):
    """C: Metal2 from the pin pad of C1 to the pad of the bridge from C2 to C3, and on to the feedback's C gate.

    The feedback gate's pad lies under f3, a Metal1 space from the VSS strap of f4. The Metal2
    leaves the channel past d3 and runs over the feedback's N devices, so a router can reach
    the Y line from above along its whole length.
    """
    r = rules()
    g1, g6, g7, d2 = island["g1"], island["g6"], island["g7"], island["d2"]
    half_width, _ = pad_size()
    y = round((tracks.c_pad[0] + tracks.c_pad[1]) / 2, 4)

    # C1's pad keeps a poly space from B1's, so it leans over d0
    x_c1 = min(g1.centre, round(island["g2"].centre - 2 * poly_pad_half() - r.poly_space, 4))
    cell.poly_contact(x_c1, row.channel)
    cell.box("GatPoly", x_c1, row.channel - poly_pad_half(), g1.x1, row.channel + poly_pad_half())
    cell.pin("C", x_c1 - half_width, tracks.c_pad[0], x_c1 + half_width, tracks.c_pad[1])

    # bridge
    cell.box("GatPoly", g6.x0, row.channel - poly_pad_half(), g7.x1, row.channel + poly_pad_half())
    cell.poly_contact(d2.centre, row.channel)
    cell.box("Metal1", d2.centre - half_width, tracks.c_pad[0], d2.centre + half_width, tracks.c_pad[1])
    for x in (x_c1, d2.centre):
        via_pad(cell, x, y)

    # feedback gate, its pad wide enough for the Metal1 area rule
    x_fc = round(island["f4"].x0 - r.metal1_space - pad_reach(), 4)
    cell.poly_contact(x_fc, row.low_track)
    cell.box("GatPoly", x_fc, row.low_track - poly_pad_half(), island["fc"].x1, row.low_track + poly_pad_half())
    pad_right = round(x_fc + pad_reach(), 4)
    pad_left = round(pad_right - math.ceil(r.metal1_area / tracks.pin / r.grid - 1e-9) * r.grid, 4)
    cell.box("Metal1", pad_left, tracks.low_pad[0], pad_right, tracks.low_pad[1])
    x_via, y_via = snap((pad_left + pad_right) / 2), round(sum(tracks.low_pad) / 2, 4)
    via_pad(cell, x_via, y_via)

    turn = round(island["d3"].x1 + r.metal2_space, 4)
    run = round(sum(tracks.n_feedback) / 2, 4)
    metal2_path(cell, [(x_c1, y), (turn, y), (turn, run), (x_via, run), (x_via, y_via)])
