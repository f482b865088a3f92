"""SG13G2 rule values from PDKMaster.

Every rule value the layout generators use is read here from the
c4m-pdk-ihpsg13g2 technology, so the generators carry no copy of the
design rule manual. GDS numbers are the kit's.
"""

from dataclasses import dataclass
from functools import lru_cache


class TechnologyError(RuntimeError):
    """The technology could not be read."""


@dataclass(frozen=True)
class Rules:
    # layer widths and spaces
    activ_width: float
    activ_space: float
    poly_width: float
    poly_space: float
    poly_endcap: float
    poly_activ_space: float
    contact_size: float
    contact_space: float
    contact_activ_enclosure: float
    contact_poly_enclosure: float
    contact_gate_space: float
    poly_contact_activ_space: float
    metal1_width: float
    metal1_space: float
    metal1_contact_end: float
    via1_size: float
    via1_space: float
    via1_metal1_side: float
    via1_metal1_end: float
    via1_metal2_side: float
    via1_metal2_end: float
    metal2_width: float
    metal2_space: float
    nwell_activ_enclosure: float
    nwell_activ_space: float
    psd_gate_enclosure: float
    psd_nmos_gate_space: float
    grid: float = 0.005


# kit GDS layer numbers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def _enclosure(value):
    """(side, end) of a PDKMaster Enclosure, which holds one or two numbers."""
    spec = value.spec
    if isinstance(spec, tuple):
        return min(spec), max(spec)
    return spec, spec


@lru_cache(maxsize=1)
def rules() -> Rules:
    """Read the rule values; fails when PDKMaster or the kit technology is missing."""
    try:
        from c4m.pdk import ihpsg13g2
    except ImportError as error:
        raise TechnologyError(f"c4m-pdk-ihpsg13g2 is not installed: {error}") from error
    prims = ihpsg13g2.tech.primitives
    try:
        activ, poly, metal1, metal2 = prims["Activ"], prims["GatPoly"], prims["Metal1"], prims["Metal2"]
        contact, via1, gate = prims["Cont"], prims["Via1"], prims["lvmosgate"]
        pmos = prims["sg13g2_lv_pmos"]
        spacing = {p.name: p.min_space for p in prims if type(p).__name__ == "Spacing"}
        v1_m1 = _enclosure(via1.min_bottom_enclosure[0])
        v1_m2 = _enclosure(via1.min_top_enclosure[0])
        _, m1_end = _enclosure(contact.min_top_enclosure[0])
        return Rules(
            activ_width=activ.min_width,
            activ_space=activ.min_space,
            poly_width=poly.min_width,
            poly_space=poly.min_space,
            poly_endcap=gate.min_polyactive_extension,
            poly_activ_space=spacing["Spacing(Activ,GatPoly,0.07)"],
            contact_size=contact.width,
            contact_space=contact.min_space,
            contact_activ_enclosure=_enclosure(contact.min_bottom_enclosure[0])[1],
            contact_poly_enclosure=_enclosure(contact.min_bottom_enclosure[1])[1],
            contact_gate_space=gate.min_contactgate_space,
            poly_contact_activ_space=spacing["Spacing(Cont,Activ,0.14)"],
            metal1_width=metal1.min_width,
            metal1_space=metal1.min_space,
            metal1_contact_end=m1_end,
            via1_size=via1.width,
            via1_space=via1.min_space,
            via1_metal1_side=v1_m1[0],
            via1_metal1_end=v1_m1[1],
            via1_metal2_side=v1_m2[0],
            via1_metal2_end=v1_m2[1],
            metal2_width=metal2.min_width,
            metal2_space=metal2.min_space,
            nwell_activ_enclosure=_enclosure(activ.min_well_enclosure[0])[1],
            nwell_activ_space=_enclosure(activ.min_substrate_enclosure)[1],
            psd_gate_enclosure=_enclosure(pmos.min_gateimplant_enclosure[0])[1],
            psd_nmos_gate_space=spacing["Spacing(gate:mosfet:sg13g2_lv_nmos,pSD,0.3)"],
        )
    except (KeyError, IndexError, AttributeError) as error:
        raise TechnologyError(f"the SG13G2 technology lacks a rule the generators need: {error!r}") from error
