"""Layout plan of eg_c2wk_2, the weak-feedback C-element with a two-finger output inverter."""

import math

from egrv.cells.celement import PINS, chain_columns, draw_chains, supply_straps, through_channel
from egrv.cells.common import (Row, clear_of_pad, gate_contact, gate_length, gate_poly, new_cell, pad_reach, strap,
                               strip_width)
from egrv.layout.columns import snap
from egrv.layout.rules import rules

# N and P device of each output inverter finger
FINGERS = (("XNO1", "XPO1"), ("XNO2", "XPO2"))
KEEPER = ("XKN", "XKP")

# one site more than eg_c2wk_1 at most, as the kit's inv_2 has over its inv_1
SITES = 11


def draw(schematic, row=None):
    """The chains, both inverter fingers and the keeper on one island, c5 d5 c6 d6 k e0 (YB Y YB VSS Y YB) after d4.

    The fingers share the Y drain d5, and the keeper shares the source d6 with the second finger,
    on strips that step down to the keeper's width past d6. Y joins its drains across the channel
    at d5 and runs along the channel to the keeper gate, since d6's supply straps cut every other
    Metal1 way. YB comes along the channel from d2 to a contact beside c5, and a poly bar under the
    N strip takes it on to c6 and to the keeper's drain e0.
    """
    r, row = rules(), row or Row()
    clear = round(r.contact_in_activ + r.poly_to_activ, 4)

    stack = chain_columns(schematic, row, inverter=FINGERS)
    stack.gate("c5", gate_length(schematic, *FINGERS[0]), "YB")
    stack.contact("d5")
    stack.gate("c6", gate_length(schematic, *FINGERS[1]), "YB")
    stack.contact("d6")

    # The keeper gate keeps the poly space from the wide strips' step and from a dog-bone at e0.
    # A length of an odd number of 5 nm steps would put e0 off the grid, so its space is rounded up.
    length = gate_length(schematic, *KEEPER)
    stack.gate("k", length, "Y", before=clear)
    space = math.ceil(max(clear, clear_of_pad(length)) / r.grid - 1e-9) * r.grid
    stack.contact("e0", before=round(space, 4))
    stack.end()

    keeper, pads = keeper_rows(schematic, stack, row)
    sites = row.sites_for(stack.right)
    if sites > SITES:
        raise ValueError(f"{schematic.cell}: a keeper of L {length:g} um needs {sites} sites, "
                         f"more than the {SITES} that this plan allows")

    cell = new_cell(schematic.cell, stack.right, row)
    draw_strips(cell, stack, keeper, pads)
    for name in ("d0", "d4", "d6"):
        supply_straps(cell, stack, name, row)
    draw_chains(cell, stack, row)
    draw_yb(cell, stack, pads, row)
    draw_y(cell, stack, keeper, row)
    return cell


def keeper_rows(schematic, stack, row):
    """Views of the island on the keeper's strips, and on the strips under e0's contacts.

    A keeper narrower than a contact and its enclosure gets a dog-bone at e0, as wide as the
    contact needs.
    """
    r = rules()
    least = r.contact + 2 * r.contact_in_activ
    width = {"n": strip_width(schematic, KEEPER[:1]), "p": strip_width(schematic, KEEPER[1:])}
    for side, name in zip(("n", "p"), KEEPER):
        y0, y1 = stack.rows[side]
        if width[side] > y1 - y0 + 1e-9:
            raise ValueError(f"{schematic.cell}: {name} of {width[side]:g} um is wider than the inverter "
                             "fingers, whose strips step down to the keeper's")
    keeper = stack.with_rows(n=row.n_strip(width["n"]), p=row.p_strip(width["p"]))
    pads = stack.with_rows(n=row.n_strip(max(width["n"], least)), p=row.p_strip(max(width["p"], least)))
    return keeper, pads


def draw_strips(cell, stack, keeper, pads):
    """Activ of the island: the chains' and fingers' strips up to d6, then the keeper's, widened at e0 where needed."""
    r = rules()
    step = round(stack["d6"].x1 + r.contact_in_activ, 4)
    pad_left = round(stack["e0"].x0 - r.contact_in_activ, 4)
    for side in ("n", "p"):
        (y0, y1), (k0, k1), (p0, p1) = stack.rows[side], keeper.rows[side], pads.rows[side]
        cell.box("Activ", stack.left, y0, step, y1)
        cell.box("Activ", step, k0, stack.right, k1)
        if (p0, p1) != (k0, k1):
            cell.box("Activ", pad_left, p0, stack.right, p1)


def draw_yb(cell, stack, pads, row):
    """YB: the line along the channel from d2 to a contact left of c5, and a poly bar from c5 to e0.

    The contact lies left of the gate, over d4, so that its Metal1 keeps a space from Y's strap
    on d5. The bar runs under the N strip, where d5's and d6's straps cross it on Metal1, and e0
    reaches down to it.
    """
    r = rules()
    poly_pad = r.contact / 2 + r.contact_in_poly
    c5, e0 = stack["c5"], stack["e0"]
    x = round(min(c5.centre, stack["d5"].x0 - r.metal1_space - pad_reach()), 4)

    # channel contact and line
    cell.poly_contact(x, row.channel)
    cell.box("GatPoly", x, row.channel - poly_pad, c5.centre, row.channel + poly_pad)
    cell.box("Metal1", stack["d2"].x0, row.channel - r.contact / 2, x + pad_reach(), row.channel + r.contact / 2)

    # poly bar under the N strip
    bottom = round(row.low_track - poly_pad, 4)
    for name in ("c5", "c6"):
        gate_poly(cell, stack, name, low=bottom)
    cell.box("GatPoly", c5.x0, bottom, e0.centre + poly_pad, row.low_track + poly_pad)
    gate_contact(cell, e0.centre, row.low_track)

    # keeper drain, N and P joined across the channel and down to the bar
    _, _, _, top = strap(cell, pads, "e0", "p")
    strap(cell, pads, "e0", "n", down_to=row.low_track - r.contact / 2, up_to=top)


def draw_y(cell, stack, keeper, row):
    """Y: d5's drains joined across the channel, and the pin along the channel to the keeper gate's contact.

    The pin takes a Via1 anywhere along it, over c6 and d6, whose straps stop short of the channel.
    """
    r = rules()
    d5 = stack["d5"]
    x = snap(stack["k"].centre)
    through_channel(cell, stack, "d5")
    gate_poly(cell, keeper, "k")
    cell.poly_contact(x, row.channel)
    half = (r.via1 + 2 * r.via1_side) / 2
    cell.pin("Y", d5.x0, row.channel - half, x + pad_reach(), row.channel + half)
