"""Column placer for double-height cells.

A cell description draws each half row in its own coordinates, VSS at
y = 0 and VDD at y = 3.78 um. Transistors stand in columns: source and
drain contacts and gates alternate along a diffusion chain, NMOS at the
bottom of the half and PMOS at the top. The description then wires the
columns with Metal1 and GatPoly, and joins the halves with Metal2. The
top half is mirrored about the middle rail when the cell is assembled,
and the template (rails, ties, wells, implants, boundary) is drawn
around it. Every rule value comes from aster_keeper.technology.
"""

import math
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from aster_keeper.technology import LAYERS, rules
from aster_keeper.layout import template as tp

DBU = 0.001
# Via1 heights on the terminal pads of a column, in half-row coordinates
NMOS_VIA_Y = 0.73
PMOS_VIA_Y = 2.83


def _nm(value: float) -> int:
    """um to database units, refusing points off the 5 nm grid."""
    units = round(value / DBU)
    if units % 5:
        raise tp.TemplateError(f"coordinate {value} um is off the 5 nm grid")
    return units


class HalfRow:
    """Shapes of one half row, in half-row coordinates (um)."""

    def __init__(self):
        self.rules = rules()
        self.boxes = defaultdict(list)
        self.labels = []
        self.pins = []

    # plain shapes
    def box(self, layer, x0, y0, x1, y1):
        self.boxes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def metal1(self, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)

    def metal2(self, x0, y0, x1, y1):
        self.box("Metal2", x0, y0, x1, y1)

    def metal1_vertical(self, x, y0, y1, width=None):
        half = (width or self.rules.metal1_width) / 2
        self.metal1(x - half, y0, x + half, y1)

    def metal1_horizontal(self, y, x0, x1, width=None):
        half = (width or self.rules.metal1_width) / 2
        self.metal1(x0, y - half, x1, y + half)

    def poly_vertical(self, x, y0, y1, width=None):
        half = (width or self.rules.poly_width) / 2
        self.box("GatPoly", x - half, y0, x + half, y1)

    def poly_horizontal(self, y, x0, x1, width=None):
        half = (width or self.rules.poly_width) / 2
        self.box("GatPoly", x0 - self.rules.poly_width / 2, y - half, x1 + self.rules.poly_width / 2, y + half)

    def metal2_vertical(self, x, y0, y1):
        half = self.rules.metal2_width / 2
        self.metal2(x - half, y0, x + half, y1)

    # transistors
    def device_rows(self, kind, width):
        """Diffusion y range of an NMOS or PMOS of this width."""
        if kind == "n":
            return tp.NMOS_BOTTOM, nmos_top(width)
        if kind == "p":
            return pmos_bottom(width), tp.PMOS_TOP
        raise tp.TemplateError(f"device kind {kind!r} is neither 'n' nor 'p'")

    def gate_span(self, n_width, p_width):
        """y range between an NMOS and a PMOS of these widths, where their common gate runs."""
        return nmos_top(n_width), pmos_bottom(p_width)

    def chain_pair(self, terminals, gates, n_width, p_width, bare=()):
        """An NMOS chain and a PMOS chain on the same columns; returns both lists of pads."""
        return (self.chain("n", terminals, gates, n_width, bare),
                self.chain("p", terminals, gates, p_width, bare))

    def chain(self, kind, terminals, gates, width, bare=()):
        """A diffusion chain: terminal x positions with a gate x between each pair.

        Each terminal gets a column of contacts under a Metal1 pad, except
        those whose index is in bare (a node shared by stacked devices
        only); each gate gets GatPoly across the diffusion with its end cap
        on the rail side. Returns the pad (x0, y0, x1, y1) of each terminal,
        or None for a bare one.
        """
        r = self.rules
        if len(gates) != len(terminals) - 1:
            raise tp.TemplateError("a chain needs one gate between each pair of terminals")
        if width < r.activ_width:
            raise tp.TemplateError(f"device width {width} um is below the minimum diffusion width")
        bottom, top = self.device_rows(kind, width)
        edge = r.contact_size / 2 + r.contact_activ_enclosure
        self.box("Activ", terminals[0] - edge, bottom, terminals[-1] + edge, top)
        for x in gates:
            if kind == "n":
                self.poly_vertical(x, bottom - r.poly_endcap, top)
            else:
                self.poly_vertical(x, bottom, top + r.poly_endcap)
        return [None if index in bare else self.diffusion_contacts(x, bottom, top)
                for index, x in enumerate(terminals)]

    def diffusion_contacts(self, x, bottom, top):
        """Contacts spread along a terminal column, under a Metal1 pad."""
        r = self.rules
        usable = top - bottom - 2 * r.contact_activ_enclosure
        pitch = r.contact_size + r.contact_space
        count = max(1, math.floor((usable + r.contact_space) / pitch + 1e-9))
        span = count * r.contact_size + (count - 1) * r.contact_space
        start = round(((bottom + top) / 2 - span / 2) / 0.005) * 0.005
        half = r.contact_size / 2
        for index in range(count):
            y = start + index * pitch
            self.box("Cont", x - half, y, x + half, y + r.contact_size)
        pad = (x - r.metal1_width / 2, start - r.metal1_contact_end,
               x + r.metal1_width / 2, start + span + r.metal1_contact_end)
        self.metal1(*pad)
        return pad

    def poly_contact(self, x, y, pad="v"):
        """A gate contact: GatPoly landing, contact, and a Metal1 pad long in x ('h') or y ('v')."""
        r = self.rules
        half = r.contact_size / 2
        land = half + r.contact_poly_enclosure
        self.box("GatPoly", x - land, y - land, x + land, y + land)
        self.box("Cont", x - half, y - half, x + half, y + half)
        long = half + r.metal1_contact_end
        if pad == "h":
            self.metal1(x - long, y - half, x + long, y + half)
        else:
            self.metal1(x - half, y - long, x + half, y + long)

    def via1(self, x, y, pad="v"):
        """Via1 with its Metal1 and Metal2 enclosures, long in x ('h') or y ('v')."""
        r = self.rules
        half = r.via1_size / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        side1, end1 = half + r.via1_metal1_side, half + r.via1_metal1_end
        side2, end2 = half + r.via1_metal2_side, half + r.via1_metal2_end
        if pad == "h":
            self.metal1(x - end1, y - side1, x + end1, y + side1)
            self.metal2(x - end2, y - side2, x + end2, y + side2)
        else:
            self.metal1(x - side1, y - end1, x + side1, y + end1)
            self.metal2(x - side2, y - end2, x + side2, y + end2)

    def drain_strap(self, n_pad, p_pad):
        """Metal1 from an NMOS terminal pad up to the PMOS terminal pad above it."""
        self.metal1(n_pad[0], n_pad[1], p_pad[2], p_pad[3])

    def nmos_pad_via(self, x):
        """Via1 on an NMOS terminal pad, the pad grown to the least Metal1 area."""
        self.via1(x, NMOS_VIA_Y)
        self.metal1(x - 0.105, 0.44, x + 0.105, 0.875)

    def pads_to_metal2(self, x):
        """Via1 on both terminal pads of a column, for a net that Metal2 joins."""
        self.nmos_pad_via(x)
        self.via1(x, PMOS_VIA_Y)

    def rail_strap(self, pad):
        """Metal1 from a terminal pad to the rail of its half (VSS below the middle, VDD above)."""
        x0, y0, x1, y1 = pad
        if y0 < tp.ROW / 2:
            self.metal1(x0, 0.0, x1, y1)
        else:
            self.metal1(x0, y0, x1, tp.ROW)

    def pin(self, name, x0, y0, x1, y1):
        """A signal pin: Metal1 drawing, pin shape and label."""
        self.metal1(x0, y0, x1, y1)
        self.pins.append((name, (x0, y0, x1, y1)))


def nmos_top(width):
    """Top of an NMOS row of this width, in half-row coordinates."""
    return tp.NMOS_BOTTOM + width


def pmos_bottom(width):
    """Bottom of a PMOS row of this width, in half-row coordinates."""
    return tp.PMOS_TOP - width


def cell_y(y):
    """Cell y of a top-half y."""
    return round(tp.HEIGHT - y, 3)


def _mirror(box):
    x0, y0, x1, y1 = box
    return x0, tp.HEIGHT - y1, x1, tp.HEIGHT - y0


def _template(width):
    """Rails, ties, NWell, pSD and boundary of a double-height cell, in cell coordinates."""
    boxes = defaultdict(list)
    half_rail = tp.RAIL_WIDTH / 2
    for y in (0.0, tp.ROW, tp.HEIGHT):
        boxes["Metal1"].append((0.0, y - half_rail, width, y + half_rail))
        boxes["Activ"].append((0.0, y - tp.TIE_ACTIV_HALF, width, y + tp.TIE_ACTIV_HALF))
        count = round(width / tp.TIE_CONTACT_PITCH)
        half = rules().contact_size / 2
        for index in range(count):
            x = tp.TIE_CONTACT_FIRST + index * tp.TIE_CONTACT_PITCH
            boxes["Cont"].append((x - half, y - half, x + half, y + half))
    for y in (0.0, tp.HEIGHT):
        boxes["pSD"].append((-tp.PSD_OVERHANG, y - tp.TIE_PSD_HALF, width + tp.PSD_OVERHANG, y + tp.TIE_PSD_HALF))
    pmos = (-tp.PSD_OVERHANG, tp.PSD_PMOS_BOTTOM, width + tp.PSD_OVERHANG, tp.PSD_PMOS_TOP)
    boxes["pSD"] += [pmos, _mirror(pmos)]
    boxes["NWell"].append((-tp.NWELL_OVERHANG, tp.NWELL_BOTTOM, width + tp.NWELL_OVERHANG, tp.HEIGHT - tp.NWELL_BOTTOM))
    boxes["prBoundary"].append((0.0, 0.0, width, tp.HEIGHT))
    return boxes


def assemble(name, width, bottom: HalfRow, top: HalfRow, metal2=()):
    """Build the double-height cell: template, bottom half, mirrored top half, Metal2 crossings.

    metal2 holds (x0, y0, x1, y1) boxes in cell coordinates for nets that
    cross the middle rail. Returns a klayout.db.Layout holding one cell.
    """
    tp.check_width(width)
    boxes = _template(width)
    for layer, shapes in bottom.boxes.items():
        boxes[layer] += shapes
    for layer, shapes in top.boxes.items():
        boxes[layer] += [_mirror(b) for b in shapes]
    boxes["Metal2"] += list(metal2)
    pins = list(bottom.pins) + [(n, _mirror(b)) for n, b in top.pins]

    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    for layer, shapes in boxes.items():
        region = db.Region()
        for x0, y0, x1, y1 in shapes:
            region.insert(db.Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1)))
        if layer in ("Metal1", "Metal2", "GatPoly", "Activ", "pSD", "NWell"):
            region.merge()
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
    pin_layer, text_layer = layout.layer(*LAYERS["Metal1.pin"]), layout.layer(*LAYERS["Metal1.text"])
    for pin_name, (x0, y0, x1, y1) in pins:
        cell.shapes(pin_layer).insert(db.Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1)))
        centre = db.Trans(round((x0 + x1) / 2 / DBU / 5) * 5, round((y0 + y1) / 2 / DBU / 5) * 5)
        cell.shapes(text_layer).insert(db.Text(pin_name, centre))
    # supply pins: the rails
    half_rail = tp.RAIL_WIDTH / 2
    for pin_name, y in (("VSS", 0.0), ("VDD", tp.ROW), ("VSS", tp.HEIGHT)):
        cell.shapes(pin_layer).insert(db.Box(0, _nm(y - half_rail), _nm(width), _nm(y + half_rail)))
        cell.shapes(text_layer).insert(db.Text(pin_name, db.Trans(_nm(width / 2), _nm(y))))
    return layout


def write_gds(layout, path):
    """Write the layout, creating the folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
