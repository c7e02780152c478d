"""Row geometry and wiring helpers shared by the cell plans."""

import math

from egrv.layout.columns import CellLayout, load_template
from egrv.layout.rules import rules
from egrv.schematic import SchematicError


class Row:
    """Vertical positions that every plan uses: strips, channel and the track above the VSS rail."""

    def __init__(self, template=None):
        t = template or load_template()
        r = rules()
        self.template = t
        self.site = t["site"]["width"]
        self.vss_rail = t["rails"]["vss"]
        self.vdd_rail = t["rails"]["vdd"]

        # Strips of the N and P devices. The kit keeps N+ Activ 0.31 um from NWell (NW.d), as far
        # as NWell encloses P+ Activ, but the technology object gives only 0.24 um for that space,
        # so the enclosure serves for both.
        self.n_top = round(t["nwell"]["bottom"] - r.nwell_past_pactiv, 4)
        self.p_bottom = round(max(t["nwell"]["bottom"] + r.nwell_past_pactiv,
                                  t["p_implant"]["bottom"] + r.pfet_gate_in_psd), 4)
        self.p_top_limit = round(t["p_implant"]["top"] - r.pfet_gate_in_psd, 4)

        # gate contacts between the strips
        self.channel = round((self.n_top + self.p_bottom) / 2, 4)

        # A Metal1 line just above the VSS rail, under the N strip. It keeps the wide-metal space
        # from the rail, while its gate contacts sit lower on short pads at the plain space.
        self.low_track = round(self.vss_rail[1] + r.metal1_space + r.contact / 2, 4)
        self.low_line = (round(self.vss_rail[1] + r.metal1_wide_space, 4),
                         round(self.vss_rail[1] + r.metal1_wide_space + r.metal1_width, 4))
        self.n_bottom_limit = round(self.low_track + r.contact / 2 + r.poly_contact_to_activ, 4)

        # Lowest N Activ where no wire runs beneath it. The binding rule is the space from an N
        # gate to the tie's pSD, more than the Activ space and the end cap's poly space ask.
        tie = t["vss_tie"]
        self.n_floor = round(max(tie["activ"][1] + r.activ_space,
                                 tie["activ"][1] + r.poly_to_activ + r.poly_endcap,
                                 tie["psd"][1] + r.psd_to_nfet_gate), 4)

        # first Activ past the left edge: half a space, and the kit's pSD overhang must still enclose it
        self.margin = round(max(r.activ_space / 2, r.psd_past_activ - t["implant"]["overhang"]), 4)

    def n_strip(self, width):
        bottom = round(self.n_top - width, 4)
        if bottom < self.n_bottom_limit - 1e-9:
            raise ValueError(f"an N strip of {width} um does not fit above the low track")
        return (bottom, self.n_top)

    def n_strip_clear(self, width):
        """An N strip with no wire beneath it, which may reach down towards the VSS tie."""
        bottom = round(self.n_top - width, 4)
        if bottom < self.n_floor - 1e-9:
            raise ValueError(f"an N strip of {width} um does not fit above the VSS tie")
        return (bottom, self.n_top)

    def p_strip(self, width):
        top = round(self.p_bottom + width, 4)
        if top > self.p_top_limit + 1e-9:
            raise ValueError(f"a P strip of {width} um does not fit under the pSD edge")
        return (self.p_bottom, top)

    def sites_for(self, right_edge):
        return math.ceil((right_edge + self.margin) / self.site - 1e-9)


def devices(schematic, names):
    """The named devices of a schematic, which must hold every device that the plan draws."""
    missing = [name for name in names if name not in schematic.devices]
    if missing:
        raise SchematicError(f"{schematic.cell}: the layout plan draws {', '.join(missing)}, "
                             "which the schematic does not have")
    return {name: schematic.devices[name] for name in names}


# Widths of the devices that one strip draws may differ by this much (um), less than the 5 nm grid.
STRIP_TOLERANCE = 0.001


def strip_width(schematic, names, tolerance=STRIP_TOLERANCE):
    """Width of the one strip that draws the named devices, which must agree within the tolerance.

    A plan draws a strip at one device's width, so a width changed in the schematic for another
    device of that strip would go undrawn and only LVS would notice it.
    """
    widths = {name: device.w for name, device in devices(schematic, names).items()}
    if max(widths.values()) - min(widths.values()) > tolerance + 1e-9:
        listed = ", ".join(f"{name} {width:g} um" for name, width in widths.items())
        raise ValueError(f"{schematic.cell}: {', '.join(names)} share one strip, so they need one width "
                         f"(within {tolerance * 1000:g} nm); the schematic has {listed}")
    return widths[names[0]]


def gate_length(schematic, n_name, p_name):
    """Length of a gate column that crosses both strips, which its N and P devices must share exactly.

    A plan draws one poly length for both devices, so an L changed in the schematic for only one
    of them would go undrawn and only LVS would notice it. The reader rounds lengths to 0.1 nm, so
    they are compared exactly, and a difference of 1 nm fails.
    """
    n_device, p_device = devices(schematic, (n_name, p_name)).values()
    if n_device.l != p_device.l:
        raise ValueError(f"{schematic.cell}: {n_name} and {p_name} share a gate column, so they need one length; "
                         f"the schematic has {n_name} {n_device.l:g} um and {p_name} {p_device.l:g} um")
    return n_device.l


def new_cell(name, right_edge, row):
    cell = CellLayout(name, row.sites_for(right_edge), row.template)
    cell.frame()
    return cell


def pad_reach():
    """Half width of Metal1 over a gate contact, with its end cap along the wire."""
    r = rules()
    return r.contact / 2 + r.metal1_endcap


def poly_pad_half():
    """Half the side of a gate contact's poly pad."""
    r = rules()
    return r.contact / 2 + r.contact_in_poly


def holds_contact(cell_name, rows, what):
    """Fail unless a band of a strip holds a contact."""
    r = rules()
    if rows[1] - rows[0] < r.contact + 2 * r.contact_in_activ - 1e-9:
        raise ValueError(f"{cell_name}: the {what} leaves no room for a contact between the wires that cross it")


def clear_of_pad(length):
    """Space from a strap to a gate whose contact Metal1 must stay clear of that strap."""
    return round(rules().metal1_space + pad_reach() - length / 2, 4)


def strap(cell, island, name, row, down_to=None, up_to=None, place="centre"):
    """Contacts of one column on one strip, with Metal1 over them, stretched to down_to or up_to."""
    r = rules()
    column = island[name]
    low, high = island.contacts(cell, name, row, place)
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


def gate_contact(cell, x, y, reach_up=None):
    """A gate contact with Metal1 over it, its end caps along x, stretched up to reach_up."""
    r = rules()
    cell.poly_contact(x, y)
    top = y + r.contact / 2 if reach_up is None else max(y + r.contact / 2, reach_up)
    box = (x - pad_reach(), y - r.contact / 2, x + pad_reach(), top)
    cell.box("Metal1", *box)
    return box


def low_line(cell, row, x0, x1, height=None):
    """A wire on the low track from x0 to x1; height, when given, makes it a pin that takes a Via1."""
    y0, y1 = row.low_line
    cell.box("Metal1", x0, y0, x1, y0 + height if height else y1)
    return (x0, y0, x1, y0 + height if height else y1)


def pad_size():
    """Half width and half height of Metal1 that takes a Via1 and meets the Metal1 area rule."""
    r = rules()
    half_width = round(r.via1 / 2 + r.via1_side, 4)
    half_height = max(r.metal1_area / (4 * half_width), r.via1 / 2 + r.via1_end)
    return half_width, round(math.ceil(half_height / r.grid - 1e-9) * r.grid, 4)


def pin_pad(cell, name, x, y):
    """A gate contact under a Metal1 pad for a Via1; a pin when name is given."""
    cell.poly_contact(x, y)
    half_width, half_height = pad_size()
    box = (x - half_width, y - half_height, x + half_width, y + half_height)
    if name:
        cell.pin(name, *box)
    else:
        cell.box("Metal1", *box)
    return box


def via_pad(cell, x, y, vertical=True):
    """Via1 at (x, y) with Metal1 and Metal2 around it, the end caps along y or along x."""
    r = rules()
    half = r.via1 / 2
    cell.box("Via1", x - half, y - half, x + half, y + half)
    side, end = half + r.via1_in_metal2_side, half + r.via1_end
    if vertical:
        cell.box("Metal2", x - side, y - end, x + side, y + end)
    else:
        cell.box("Metal2", x - end, y - side, x + end, y + side)


def metal2_path(cell, points):
    """A Manhattan Metal2 wire of minimum width through the given points."""
    half = rules().metal2_width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        cell.box("Metal2", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
