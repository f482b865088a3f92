"""Double-height cell template.

A cell is two 3.78 um rows: the bottom half is an ordinary SG13G2 row with
VSS at y = 0 and VDD at y = 3.78 um, the top half is its mirror image with
VSS at y = 7.56 um. The rail, tie and implant numbers are those that
sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dlhq_1 draw in the kit's GDS
(doc/template.rst lists them).
"""

# outline
ROW = 3.78
HEIGHT = 2 * ROW
SITE = 0.48
SITE_NAME = "DoubleCoreSite"

# rails and ties
RAIL_WIDTH = 0.44
TIE_ACTIV_HALF = 0.15
TIE_PSD_HALF = 0.18
TIE_CONTACT_PITCH = 0.48
TIE_CONTACT_FIRST = 0.24

# wells and implants, in half-row coordinates
NWELL_BOTTOM = 1.75
NWELL_OVERHANG = 0.24
PSD_PMOS_BOTTOM = 1.76
PSD_PMOS_TOP = 3.60
PSD_OVERHANG = 0.07

# device rows, in half-row coordinates
NMOS_BOTTOM = 0.48
PMOS_TOP = 3.20

# pin access grid, cell-relative
METAL1_TRACK_PITCH = 0.42
METAL2_TRACK_PITCH = 0.48


class TemplateError(ValueError):
    """A cell description breaks the template."""


def check_width(width: float) -> int:
    """Number of sites of a cell width; the width must be a whole number of sites."""
    sites = round(width / SITE)
    if sites < 1 or abs(sites * SITE - width) > 1e-6:
        raise TemplateError(f"cell width {width} um is not a multiple of the {SITE} um site")
    return sites
