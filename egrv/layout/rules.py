"""Design rule values taken from the c4m-pdk-ihpsg13g2 technology."""

from dataclasses import dataclass
from functools import lru_cache


@dataclass(frozen=True)
class Rules:
    grid: float
    activ_width: float
    activ_space: float
    poly_width: float
    poly_space: float
    poly_endcap: float
    activ_past_gate: float
    contact: float
    contact_space: float
    contact_in_activ: float
    contact_in_poly: float
    contact_to_gate: float
    poly_contact_to_activ: float
    poly_to_activ: float
    metal1_width: float
    metal1_space: float
    metal1_endcap: float
    metal1_area: float
    metal1_wide_space: float
    psd_past_activ: float
    pfet_gate_in_psd: float
    via1: float
    via1_side: float
    via1_end: float
    via1_in_metal2_side: float
    metal2_width: float
    metal2_space: float
    nwell_past_pactiv: float
    psd_to_nfet_gate: float


def _spacing(tech, first, second):
    """Value of the technology's spacing rule between two masks, in either order."""
    from pdkmaster.technology.mask import Spacing

    for rule in tech.rules:
        left = getattr(rule, "left", None)
        if isinstance(left, Spacing) and {left.mask1, left.mask2} == {first, second}:
            return float(rule.right)
    raise LookupError(f"the technology has no spacing rule between {first} and {second}")


@lru_cache(maxsize=1)
def rules():
    from c4m.pdk.ihpsg13g2 import tech

    primitives = tech.primitives
    activ, poly, cont = primitives["Activ"], primitives["GatPoly"], primitives["Cont"]
    metal1, gate = primitives["Metal1"], primitives["lvmosgate"]
    pmos, via1, metal2 = primitives["sg13g2_lv_pmos"], primitives["Via1"], primitives["Metal2"]
    nmos, psd = primitives["sg13g2_lv_nmos"], primitives["pSD"]
    via1_enclosure = via1.min_bottom_enclosure[0]
    activ_enclosure, poly_enclosure = cont.min_bottom_enclosure
    metal1_enclosure = cont.min_top_enclosure[0]
    return Rules(
        grid=tech.grid,
        activ_width=activ.min_width,
        activ_space=activ.min_space,
        poly_width=poly.min_width,
        poly_space=poly.min_space,
        poly_endcap=gate.min_polyactive_extension,
        activ_past_gate=gate.min_sd_width,
        contact=cont.width,
        contact_space=cont.min_space,
        contact_in_activ=activ_enclosure.max(),
        contact_in_poly=poly_enclosure.max(),
        contact_to_gate=gate.min_contactgate_space,
        poly_contact_to_activ=tech.computed.min_space(cont, activ),
        poly_to_activ=tech.computed.min_space(poly, activ),
        metal1_width=metal1.min_width,
        metal1_space=metal1.min_space,
        metal1_endcap=metal1_enclosure.max(),
        metal1_area=metal1.min_area,
        metal1_wide_space=metal1.space_table[0][1],
        psd_past_activ=activ.min_implant_enclosure[0].max(),
        pfet_gate_in_psd=pmos.min_gateimplant_enclosure[0].max(),
        nwell_past_pactiv=activ.min_well_enclosure[0].max(),
        via1=via1.width,
        via1_side=via1_enclosure.min(),
        via1_end=via1_enclosure.max(),
        via1_in_metal2_side=via1.min_top_enclosure[0].min(),
        metal2_width=metal2.min_width,
        metal2_space=metal2.min_space,
        psd_to_nfet_gate=_spacing(tech, nmos.gate4mosfet.mask, psd.mask),
    )
