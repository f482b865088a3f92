"""Storage-node diffusion spacing.

The figure is the least Euclidean distance between the drain diffusions
of two different storage nodes of a latch. A drain diffusion of a net is
transistor source/drain diffusion (Activ minus GatPoly, ties excluded)
that the extracted netlist connects to that net.

The layout labels only its ports, so storage nodes are found by name
through layout-versus-schematic: the GDS is extracted with KLayout, the
extracted netlist is compared with the schematic, and the cross
reference names each layout net by its schematic net. A layout that does
not match its schematic gives no figure.

Wire it into the command line with add_parser(sub); report() holds the
table that the command prints.
"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from aster_keeper.gds import read_cell
from aster_keeper.kit import kit_root
from aster_keeper.library import CELLS, KIT_LATCH, cell as library_cell
from aster_keeper.technology import LAYERS

# device models of the kit's low-voltage transistors
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# supply nets joined by label: a double-height cell has two VSS rails
JOINED_NETS = ("VSS", "VDD")


class SpacingError(ValueError):
    """A spacing that cannot be measured."""


@dataclass(frozen=True)
class Spacing:
    """Least drain-diffusion distance between two storage nodes of a cell."""
    cell: str
    distance: float  # um
    nets: tuple  # (first, second), storage node names as asked


# schematic
class _TransistorReader(db.NetlistSpiceReaderDelegate):
    """Turns M cards and X calls of the kit's MOS models into MOS4 devices.

    Elements of subcircuits other than the cell are dropped unread, as the
    kit's CDL holds diodes and other devices in cells we do not measure.
    """

    def __init__(self, cell):
        super().__init__()
        self.cell = cell.lower()

    def wants_subcircuit(self, name):
        return name.lower() in (NMOS, PMOS)

    def element(self, circuit, element, name, model, value, nets, params):
        if circuit.name.lower() != self.cell:
            return True
        if element not in ("M", "X") or model.lower() not in (NMOS, PMOS):
            self.error(f"element {element}{name}: model {model} is neither {NMOS} nor {PMOS}")
        if len(nets) != 4:
            self.error(f"transistor {element}{name} has {len(nets)} terminals, not drain, gate, source, bulk")
        if "W" not in params or "L" not in params:
            self.error(f"transistor {element}{name} lacks w or l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model.lower())
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model.lower()
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        # SI metres in the card, um in the device; m copies are combined into W
        multiplier = params.get("M", 1.0)
        device.set_parameter("W", params["W"] * 1e6 * multiplier)
        device.set_parameter("L", params["L"] * 1e6)
        return True


def read_schematic(path, cell):
    """The schematic netlist of one cell, read from a SPICE or CDL file holding it."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"there is no schematic file {path}")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_TransistorReader(cell)))
    except RuntimeError as error:
        raise SpacingError(f"cannot read schematic {path}: {error}") from error
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise SpacingError(f"{path} holds no subcircuit {cell}")
    # the kit's CDL holds every cell: keep this one only
    for other in [c for c in netlist.each_circuit() if c.name != circuit.name]:
        netlist.remove(other)
    return netlist


# layout
class _Extraction:
    """Netlist extraction of one cell, with its drain diffusion layers."""

    def __init__(self, gds, cell):
        layout, _ = read_cell(gds, cell, SpacingError)
        self.layout = layout
        self.lvs = lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, layout.cell(cell), []))

        def drawn(name):
            return lvs.make_polygon_layer(layout.layer(*LAYERS[name]), name)

        def derived(region, name):
            lvs.register(region, name)
            return region

        # drawn layers
        activ, poly, contact = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
        metal1 = derived(drawn("Metal1") + drawn("Metal1.pin"), "metal1")
        via1, metal2 = drawn("Via1"), drawn("Metal2")
        select, well = drawn("pSD"), drawn("NWell")
        labels = lvs.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "labels")
        bulk = lvs.make_layer("bulk")

        # devices and ties
        p_activ = activ & select
        n_activ = activ - select
        n_gate = derived(n_activ & poly, "n_gate")
        p_gate = derived(p_activ & poly, "p_gate")
        self.n_diffusion = derived((n_activ - poly) - well, "n_diffusion")
        self.p_diffusion = derived((p_activ - poly) & well, "p_diffusion")
        substrate_tie = derived(p_activ - well, "substrate_tie")
        well_tie = derived(n_activ & well, "well_tie")

        # device extraction
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS),
                            {"SD": self.n_diffusion, "G": n_gate, "P": poly, "W": bulk})
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor(PMOS),
                            {"SD": self.p_diffusion, "G": p_gate, "P": poly, "W": well})

        # connectivity
        for layer in (self.n_diffusion, self.p_diffusion, substrate_tie, well_tie, well,
                      poly, contact, metal1, via1, metal2):
            lvs.connect(layer)
        for layer in (self.n_diffusion, self.p_diffusion, substrate_tie, well_tie, poly):
            lvs.connect(layer, contact)
        lvs.connect(well, well_tie)
        lvs.connect(contact, metal1)
        lvs.connect(metal1, via1)
        lvs.connect(via1, metal2)
        lvs.connect(metal1, labels)
        lvs.connect_global(bulk, "SUBSTRATE")
        lvs.connect_global(substrate_tie, "SUBSTRATE")
        for name in JOINED_NETS:
            lvs.join_net_names(name)
        lvs.extract_netlist()
        lvs.netlist().simplify()

    def compare(self, schematic):
        """Compare with the schematic; the cross reference, or SpacingError on mismatch."""
        schematic.simplify()
        self.lvs.reference = schematic
        if not self.lvs.compare(db.NetlistComparer()):
            raise SpacingError("layout does not match schematic:\n" + _mismatches(self.lvs.xref()))
        return self.lvs.xref()


def _mismatches(xref):
    """Lines naming what the comparer could not pair."""
    lines = []
    for circuits in xref.each_circuit_pair():
        names = [c.name if c else "(none)" for c in (circuits.first(), circuits.second())]
        lines.append(f"  circuit {names[0]} / {names[1]}: {circuits.status()}")
        for kind, pairs in (("net", xref.each_net_pair(circuits)),
                            ("device", xref.each_device_pair(circuits)),
                            ("pin", xref.each_pin_pair(circuits))):
            for pair in pairs:
                if pair.status() not in (db.NetlistCrossReference.Match,
                                         db.NetlistCrossReference.MatchWithWarning):
                    first, second = pair.first(), pair.second()
                    lines.append(f"    {kind} layout {_name(first)} / schematic {_name(second)}: {pair.status()}")
    return "\n".join(lines)


def _name(item):
    return "(none)" if item is None else item.expanded_name()


# distance
def _point_segment(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def _edges(polygon):
    return [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in polygon.each_edge()]


def least_distance(first: db.Region, second: db.Region) -> float:
    """Least Euclidean distance in database units between two regions; 0 where they touch."""
    if first.is_empty() or second.is_empty():
        raise SpacingError("cannot measure the distance to an empty region")
    if not first.interacting(second).is_empty():
        return 0.0
    best = math.inf
    for a in first.each():
        edges_a = _edges(a)
        for b in second.each():
            for ax0, ay0, ax1, ay1 in edges_a:
                for bx0, by0, bx1, by1 in _edges(b):
                    best = min(best,
                               _point_segment(ax0, ay0, bx0, by0, bx1, by1),
                               _point_segment(ax1, ay1, bx0, by0, bx1, by1),
                               _point_segment(bx0, by0, ax0, ay0, ax1, ay1),
                               _point_segment(bx1, by1, ax0, ay0, ax1, ay1))
    return best


# the figure
def _node_diffusions(gds, schematic, cell, nodes):
    """The extraction and, for each storage node, its (NMOS, PMOS) drain diffusion regions."""
    reference = read_schematic(schematic, cell)
    extraction = _Extraction(gds, cell)
    xref = extraction.compare(reference)

    # schematic nets to layout nets
    circuit = reference.circuit_by_name(cell)
    schematic_nets = {net.name.lower(): net for net in circuit.each_net() if net.name}
    diffusion = {}
    for node in nodes:
        net = schematic_nets.get(node.lower())
        if net is None:
            raise SpacingError(f"{cell}: storage node {node} is not a net of the schematic {schematic}")
        layout_net = xref.other_net_for(net)
        if layout_net is None:
            raise SpacingError(f"{cell}: storage node {node} has no layout net in the cross reference")
        n_region = extraction.lvs.shapes_of_net(layout_net, extraction.n_diffusion, True).merged()
        p_region = extraction.lvs.shapes_of_net(layout_net, extraction.p_diffusion, True).merged()
        if n_region.is_empty() and p_region.is_empty():
            raise SpacingError(f"{cell}: storage node {node} has no drain diffusion in the layout")
        diffusion[node] = (n_region, p_region)
    return extraction, diffusion


def storage_spacing(gds, schematic, cell, nodes) -> Spacing:
    """Least drain-diffusion distance between two different storage nodes of a cell.

    gds and schematic are file paths, cell the cell and subcircuit name,
    nodes the storage node names of the schematic (two or more).
    """
    nodes = tuple(nodes)
    if len(set(n.lower() for n in nodes)) < 2:
        raise SpacingError(f"{cell}: need two or more different storage nodes, got {', '.join(nodes) or 'none'}")
    extraction, found = _node_diffusions(gds, schematic, cell, nodes)
    diffusion = {node: (n_region + p_region).merged() for node, (n_region, p_region) in found.items()}

    # least over pairs
    best = None
    for index, first in enumerate(nodes):
        for second in nodes[index + 1:]:
            distance = least_distance(diffusion[first], diffusion[second])
            if best is None or distance < best[0]:
                best = (distance, (first, second))
    distance = round(best[0] * extraction.layout.dbu, 6)
    return Spacing(cell, distance, best[1])


def collecting_spacing(gds, schematic, cell, first, second) -> Spacing:
    """Distance between the drains that collect a two-node strike's charges.

    first and second are (node, polarity): a negative strike draws charge
    out of a node, as an NMOS drain collects electrons; a positive one
    drives charge in, as a PMOS drain collects holes.
    """
    (node_a, polarity_a), (node_b, polarity_b) = first, second
    if node_a.lower() == node_b.lower():
        raise SpacingError(f"{cell}: a pair needs two different nodes, got {node_a} twice")
    extraction, found = _node_diffusions(gds, schematic, cell, (node_a, node_b))
    regions = []
    for node, polarity in ((node_a, polarity_a), (node_b, polarity_b)):
        region = found[node][0 if polarity < 0 else 1]
        if region.is_empty():
            raise SpacingError(f"{cell}: node {node} has no {'NMOS' if polarity < 0 else 'PMOS'} drain to collect "
                               f"a {'negative' if polarity < 0 else 'positive'} strike")
        regions.append(region)
    distance = round(least_distance(*regions) * extraction.layout.dbu, 6)
    return Spacing(cell, distance, (node_a, node_b))


# kit latch and command line
def kit_paths():
    """(GDS, CDL) of the kit's standard cells."""
    library = kit_root(SpacingError) / "libs.ref" / "sg13g2_stdcell"
    return library / "gds" / "sg13g2_stdcell.gds", library / "cdl" / "sg13g2_stdcell.cdl"


def kit_spacing() -> Spacing:
    gds, cdl = kit_paths()
    return storage_spacing(gds, cdl, KIT_LATCH, library_cell(KIT_LATCH).storage)


def cell_paths(gds_folder, name, cells_folder=None):
    """(GDS, schematic) of a library cell; the kit latch's from the kit."""
    if name == KIT_LATCH:
        return kit_paths()
    folder = Path(cells_folder) if cells_folder else Path(__file__).resolve().parent.parent / "cells"
    return Path(gds_folder) / f"{name}.gds", folder / f"{name}.spice"


def cell_spacing(gds_folder, name, cells_folder=None) -> Spacing:
    """Spacing of a library cell from its GDS in gds_folder and its schematic in cells/."""
    folder = Path(cells_folder) if cells_folder else Path(__file__).resolve().parent.parent / "cells"
    schematic = folder / f"{name}.spice"
    return storage_spacing(Path(gds_folder) / f"{name}.gds", schematic, name, library_cell(name).storage)


def report(gds_folder, cells) -> str:
    """A table of the spacing of each cell, the kit latch first."""
    rows = ["| cell | spacing um | between |", "| --- | --- | --- |"]
    for result in [kit_spacing()] + [cell_spacing(gds_folder, name) for name in cells]:
        rows.append(f"| {result.cell} | {result.distance:.3f} | {result.nets[0]}, {result.nets[1]} |")
    return "\n".join(rows) + "\n"


def command_spacing(args):
    """Command body: args.cells (list, empty for all) and args.gds (folder)."""
    print(report(Path(args.gds), args.cells or list(CELLS)), end="", flush=True)


def add_parser(sub):
    """Add the 'spacing' command to the command line's subparsers."""
    parser = sub.add_parser("spacing", help="least diffusion distance between storage nodes")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default="build/gds")
    parser.set_defaults(run=command_spacing)
    return parser
