"""Row geometry and wiring helpers shared by the cell plans."""

import math

from egrv.layout.columns import CellLayout, load_template
from egrv.layout.rules import rules


class Row:
    """Vertical positions that every plan uses: strips, channel and the track above the VSS rail."""

    def __init__(self, template=None):
        t = template or load_template()
        r = rules()
        self.template = t
        self.height = t["site"]["height"]
        self.site = t["site"]["width"]
        self.vss_rail = t["rails"]["vss"]
        self.vdd_rail = t["rails"]["vdd"]

        # strips of the N and P devices
        self.n_top = round(t["nwell"]["bottom"] - r.nwell_past_pactiv, 4)
        self.p_bottom = round(max(t["nwell"]["bottom"] + r.nwell_past_pactiv,
                                  t["p_implant"]["bottom"] + r.pfet_gate_in_psd), 4)
        self.p_top_limit = round(t["p_implant"]["top"] - r.pfet_gate_in_psd, 4)

        # gate contacts between the strips
        self.channel = round((self.n_top + self.p_bottom) / 2, 4)

        # a Metal1 track just above the VSS rail, under the N strip
        self.low_track = round(self.vss_rail[1] + r.metal1_space + r.contact / 2, 4)
        self.n_bottom_limit = round(self.low_track + r.contact / 2 + r.poly_contact_to_activ, 4)

    def n_strip(self, width):
        bottom = round(self.n_top - width, 4)
        if bottom < self.n_bottom_limit - 1e-9:
            raise ValueError(f"an N strip of {width} um does not fit above the low track")
        return (bottom, self.n_top)

    def p_strip(self, width):
        top = round(self.p_bottom + width, 4)
        if top > self.p_top_limit + 1e-9:
            raise ValueError(f"a P strip of {width} um does not fit under the pSD edge")
        return (self.p_bottom, top)

    def sites_for(self, right_edge):
        return math.ceil((right_edge + rules().activ_space / 2) / self.site - 1e-9)


def new_cell(name, right_edge, row):
    cell = CellLayout(name, row.sites_for(right_edge), row.template)
    cell.frame()
    return cell


def pad_reach():
    """Half width of Metal1 over a gate contact, with its end cap along the wire."""
    r = rules()
    return r.contact / 2 + r.metal1_endcap


def clear_of_pad(length):
    """Space from a strap to a gate whose contact Metal1 must stay clear of that strap."""
    return round(rules().metal1_space + pad_reach() - length / 2, 4)


def strap(cell, island, name, row, down_to=None, up_to=None):
    """Contacts of one column on one strip, with Metal1 over them, stretched to down_to or up_to."""
    r = rules()
    column = island[name]
    low, high = island.contacts(cell, name, row)
    y0, y1 = low - r.metal1_endcap, high + r.metal1_endcap
    if down_to is not None:
        y0 = min(y0, down_to)
    if up_to is not None:
        y1 = max(y1, up_to)
    cell.box("Metal1", column.x0, y0, column.x1, y1)
    return (column.x0, y0, column.x1, y1)


def gate_poly(cell, island, name, low=None, high=None):
    """Poly of a gate column over both strips with its end caps, stretched to low or high."""
    r = rules()
    column = island[name]
    y0 = min(y for y, _ in island.rows.values()) - r.poly_endcap
    y1 = max(y for _, y in island.rows.values()) + r.poly_endcap
    if low is not None:
        y0 = min(y0, low)
    if high is not None:
        y1 = max(y1, high)
    cell.box("GatPoly", column.x0, y0, column.x1, y1)


def gate_contact(cell, x, y):
    """A gate contact with Metal1 over it, its end caps along x; returns the Metal1 box."""
    r = rules()
    cell.poly_contact(x, y)
    box = (x - pad_reach(), y - r.contact / 2, x + pad_reach(), y + r.contact / 2)
    cell.box("Metal1", *box)
    return box


def pin_pad(cell, name, x, y):
    """A gate contact under a pin pad that takes a Via1 and meets the Metal1 area rule."""
    r = rules()
    cell.poly_contact(x, y)
    half_width = round(r.via1 / 2 + r.via1_side, 4)
    half_height = max(r.metal1_area / (4 * half_width), r.via1 / 2 + r.via1_end)
    half_height = round(math.ceil(half_height / r.grid - 1e-9) * r.grid, 4)
    cell.pin(name, x - half_width, y - half_height, x + half_width, y + half_height)
    return (x - half_width, y - half_height, x + half_width, y + half_height)
