"""Probe: flexcell canvas cells.

Usage:
    .venv/bin/python probes/flexcell_canvas.py RUN_FOLDER [--canvas NAME]...

Draws an inverter, a transmission gate and a clocked inverter with
c4m-flexcell on c4m's own IHP SG13G2 canvas (the control) and on tuned
3.78 um canvases, and writes one GDS file per cell and canvas into
RUN_FOLDER. For canvases whose cells carry no well taps it also writes a
row: flexcell's tap cell, then the three cells abutted. DRC evidence for
these cells, if it is needed again, comes from the project's sign-off
command (signoff), not from a wrapper of the kit's deck.
"""
import argparse
import sys
import traceback
from pathlib import Path

from klayout.db import CellInstArray, Trans
from pdkmaster.design import library as _library
from pdkmaster.io.klayout import export2db, merge
from pdkmaster.technology import geometry as _geometry

from c4m.flexcell import activecolumnscell as _columns, factory as _flexfactory
from c4m.flexcell.cell import StdCellT
from c4m.pdk import ihpsg13g2 as _pdk
from c4m.pdk.ihpsg13g2 import stdcell as _stdcell


# Canvas settings
# The control is the canvas that c4m-pdk-ihpsg13g2 ships. The tuned
# canvases keep the target height and grid. tuned_3 widens the rails to
# see where flexcell's well taps under the rails fit; tuned_4 and tuned_5
# keep the target rails and leave those taps out of the cells.
TARGET = dict(cell_height=3.78, cell_horplacement_grid=0.48,
              m1_vssrail_width=0.44, m1_vddrail_width=0.44)
CANVAS_SETTINGS = {
    "control": None,
    # c4m device widths, well edge at half height
    "tuned_1": dict(TARGET, nmos_min_w=0.78, pmos_min_w=0.78,
                    well_edge_height=1.89),
    # narrower devices, well edge lowered
    "tuned_2": dict(TARGET, nmos_min_w=0.50, pmos_min_w=0.70,
                    well_edge_height=1.70),
    # rails widened to 1.00 um (off target)
    "tuned_3": dict(TARGET, nmos_min_w=0.50, pmos_min_w=0.50,
                    well_edge_height=1.89,
                    m1_vssrail_width=1.00, m1_vddrail_width=1.00),
    # target rails, no well taps in the cells
    "tuned_4": dict(TARGET, nmos_min_w=0.50, pmos_min_w=0.70,
                    well_edge_height=1.89),
    # target rails, no well taps in the cells, c4m device widths
    "tuned_5": dict(TARGET, nmos_min_w=0.78, pmos_min_w=0.78,
                    well_edge_height=1.89),
}
CANVASES_WITHOUT_RAIL_TAPS = {"tuned_4", "tuned_5"}


# Transmission gate
class TransmissionGate(_columns.ActiveColumnsCell):
    """NMOS and PMOS in parallel between a and b; gates on enable and enable_n."""
    def build_generator(self):
        circuit = self.circuit
        a = circuit.new_net(name="a", external=True)
        b = circuit.new_net(name="b", external=True)
        enable = circuit.new_net(name="enable", external=True)
        enable_n = circuit.new_net(name="enable_n", external=True)

        # a source/drain column
        a_nsd = self.signal_nsd(name="a_nsd", net=a, with_contact=True)
        a_psd = self.signal_psd(name="a_psd", net=a, with_contact=True)
        a_column = self.activecolumn(
            name="a_sd", connect=False, elements=(a_nsd, a_psd))

        # pass devices with separate gates
        enable_pad = self.polypad(name="enable_pad", net=enable)
        nmos = self.nmos(name="pass_nmos", net=enable, w_size="min")
        pmos = self.pmos(name="pass_pmos", net=enable_n, w_size="min")
        pass_column = self.activecolumn(
            name="pass", connect=False, elements=(nmos, pmos), left=enable_pad)
        enable_n_pad = self.polypad(
            name="enable_n_pad", net=enable_n, left=pass_column)

        # b source/drain column
        b_nsd = self.signal_nsd(name="b_nsd", net=b, with_contact=True)
        b_psd = self.signal_psd(name="b_psd", net=b, with_contact=True)
        b_column = self.activecolumn(
            name="b_sd", connect=False, elements=(b_nsd, b_psd),
            left=enable_n_pad)

        # poly rows
        enable_row = self.polyrow(name="enable_row", elements=(enable_pad, nmos))
        enable_n_row = self.polyrow(
            name="enable_n_row", elements=(pmos, enable_n_pad))

        # metal1 pins
        pins = (
            self.m1pin(name="a_pin", elements=(a_nsd, a_psd)),
            self.m1pin(name="enable_pin", elements=enable_pad),
            self.m1pin(name="enable_n_pin", elements=enable_n_pad),
            self.m1pin(name="b_pin", elements=(b_nsd, b_psd)),
        )

        return self.constraints(
            activecolumns=(a_column, pass_column, b_column),
            polyrows=(enable_row.multipolyrow, enable_n_row.multipolyrow),
            m1rows=(),
            m1columns=tuple(pin.multim1column for pin in pins),
        )


# Clocked inverter
class ClockedInverter(_columns.ActiveColumnsCell):
    """Stacks vdd-P(i)-P(clock_n)-nq and vss-N(i)-N(clock)-nq.

    The clock devices sit next to the output.
    """
    def build_generator(self):
        circuit = self.circuit
        i = circuit.new_net(name="i", external=True)
        clock = circuit.new_net(name="clock", external=True)
        clock_n = circuit.new_net(name="clock_n", external=True)
        nq = circuit.new_net(name="nq", external=True)
        n_stack = circuit.new_net(name="n_stack", external=False)
        p_stack = circuit.new_net(name="p_stack", external=False)

        # supply column
        supply_column = self.activecolumn(
            name="supply_sd", connect=False,
            elements=(self.vss_sd(name="vss_sd"), self.vdd_sd(name="vdd_sd")))

        # input devices
        i_pad = self.polypad(name="i_pad", net=i)
        i_nmos = self.nmos(name="i_nmos", net=i, w_size="min")
        i_knot = self.polyknot(name="i_knot", net=i)
        i_pmos = self.pmos(name="i_pmos", net=i, w_size="min")
        i_column = self.activecolumn(
            name="i_devices", connect=True, elements=(i_nmos, i_knot, i_pmos))

        # stack nodes without contacts
        stack_column = self.activecolumn(
            name="stack_sd", connect=False, elements=(
                self.signal_nsd(name="n_stack_nsd", net=n_stack, with_contact=False),
                self.signal_psd(name="p_stack_psd", net=p_stack, with_contact=False),
            ))

        # clock devices
        clock_pad = self.polypad(name="clock_pad", net=clock, left=i_column)
        clock_nmos = self.nmos(name="clock_nmos", net=clock, w_size="min")
        clock_n_pmos = self.pmos(name="clock_n_pmos", net=clock_n, w_size="min")
        clock_column = self.activecolumn(
            name="clock_devices", connect=False,
            elements=(clock_nmos, clock_n_pmos), left=clock_pad)
        clock_n_pad = self.polypad(
            name="clock_n_pad", net=clock_n, left=clock_column)

        # output column
        nq_nsd = self.signal_nsd(name="nq_nsd", net=nq, with_contact=True)
        nq_psd = self.signal_psd(name="nq_psd", net=nq, with_contact=True)
        nq_column = self.activecolumn(
            name="nq_sd", connect=False, elements=(nq_nsd, nq_psd),
            left=clock_n_pad)

        # poly rows
        lower_row = self.multipolyrow(name="lower_row", rows=(
            self.polyrow(name="i_row", elements=(i_pad, i_knot)),
            self.polyrow(name="clock_row", elements=(clock_pad, clock_nmos)),
        ))
        upper_row = self.polyrow(
            name="clock_n_row", elements=(clock_n_pmos, clock_n_pad)).multipolyrow

        # metal1 pins
        pins = (
            self.m1pin(name="i_pin", elements=i_pad),
            self.m1pin(name="clock_pin", elements=clock_pad),
            self.m1pin(name="clock_n_pin", elements=clock_n_pad),
            self.m1pin(name="nq_pin", elements=(nq_nsd, nq_psd)),
        )

        return self.constraints(
            activecolumns=(
                supply_column, i_column, stack_column, clock_column, nq_column),
            polyrows=(lower_row, upper_row),
            m1rows=(),
            m1columns=tuple(pin.multim1column for pin in pins),
        )


# Cells without rail taps
class WithoutRailTaps:
    """Mixin that leaves flexcell's well taps under the rails out.

    It repeats the transistor implant drawing of flexcell's
    ActiveColumnsCellFrame.set_width and skips the tap drawing before it.
    """
    def set_width(self, **arguments):
        width = StdCellT.set_width(self, **arguments)
        canvas = self.canvas
        columns_canvas = self.ac_canvas

        # n implant, if the process draws one
        if canvas._nimplant is not None:
            enclosure = canvas._min_active_nimplant_enc.first
            left = min(0.0, 0.5*canvas._min_active_space - enclosure)
            right = max(width, width - 0.5*canvas._min_active_space + enclosure)
            self.layouter.add_portless(prim=canvas._nimplant, shape=_geometry.Rect(
                left=left, right=right,
                bottom=columns_canvas._nact_bottom - canvas._min_nsd_enc.second,
                top=canvas._well_edge_height))

        # p implant
        enclosure = canvas._min_active_pimplant_enc.first
        left = min(0.0, 0.5*canvas._min_active_space - enclosure)
        right = max(width, width - 0.5*canvas._min_active_space + enclosure)
        self.layouter.add_portless(prim=canvas._pimplant, shape=_geometry.Rect(
            left=left, right=right, bottom=canvas._well_edge_height,
            top=columns_canvas._pact_top + canvas._min_psd_enc.second))
        return width


class InverterWithoutTaps(WithoutRailTaps, _flexfactory._Inv):
    pass


class TransmissionGateWithoutTaps(WithoutRailTaps, TransmissionGate):
    pass


class ClockedInverterWithoutTaps(WithoutRailTaps, ClockedInverter):
    pass


# Cell factory
class ProbeFactory(_flexfactory.StdCellFactory):
    """Flexcell factory with the probe cells, optionally without rail taps."""
    def __init__(self, *, rail_taps=True, **arguments):
        super().__init__(**arguments)
        self.rail_taps = rail_taps

    def inverter(self):
        if self.rail_taps:
            return self.inv(drive=1)
        return self.getcreate_cell(
            name="inv_x1", cell_class=InverterWithoutTaps, drive=1)

    def transmission_gate(self):
        return self.getcreate_cell(name="tgate_x1", cell_class=(
            TransmissionGate if self.rail_taps else TransmissionGateWithoutTaps))

    def clocked_inverter(self):
        return self.getcreate_cell(name="clkinv_x1", cell_class=(
            ClockedInverter if self.rail_taps else ClockedInverterWithoutTaps))


CELL_BUILDERS = {
    "inv_x1": lambda factory: factory.inverter(),
    "tgate_x1": lambda factory: factory.transmission_gate(),
    "clkinv_x1": lambda factory: factory.clocked_inverter(),
}


ROW_NAME = "row"


def make_canvas(name):
    settings = CANVAS_SETTINGS[name]
    if settings is None:
        return _stdcell.stdcellcanvas
    return _flexfactory.StdCellCanvas(
        tech=_pdk.tech,
        nmos=_pdk.tech.primitives["sg13g2_lv_nmos"],
        pmos=_pdk.tech.primitives["sg13g2_lv_pmos"],
        **settings,
    )


def build_gds(canvas_name, gds_folder):
    """Build the cells on one canvas; return {cell: gds path or error text}."""
    canvas = make_canvas(canvas_name)
    library = _library.RoutingGaugeLibrary(
        name=f"probe_{canvas_name}", tech=_pdk.tech,
        routinggauge=canvas.routinggauge)
    factory = ProbeFactory(
        lib=library, cktfab=_pdk.cktfab, layoutfab=_pdk.layoutfab,
        canvas=canvas,
        rail_taps=canvas_name not in CANVASES_WITHOUT_RAIL_TAPS)

    results = {}
    built = []
    for cell_name, builder in CELL_BUILDERS.items():
        try:
            cell = builder(factory)
            box = cell.layout.boundary
            print(f"  built {canvas_name}/{cell_name}: boundary {box}",
                  flush=True)
            built.append(cell_name)
        except Exception as error:
            results[cell_name] = f"build failed: {type(error).__name__}: {error}"
            print(f"  BUILD FAILED {canvas_name}/{cell_name}: {error}",
                  flush=True)
            traceback.print_exc()

    # tap cell for the row check
    # The plain tie cell draws the p implant over its n tap on this canvas,
    # so the widest-diffusion variant, which draws no implants, is used.
    tap_name = None
    if not factory.rail_taps and len(built) == len(CELL_BUILDERS):
        try:
            tap_name = factory.fill(
                well_tie=True, max_diff=True, width=2).name
            print(f"  built {canvas_name}/{tap_name}", flush=True)
        except Exception as error:
            results[ROW_NAME] = f"tap cell failed: {type(error).__name__}: {error}"
            print(f"  TAP CELL FAILED {canvas_name}: {error}", flush=True)

    merge(library)
    layout = export2db(
        library, gds_layers=_pdk.gds_layers,
        textgds_layers=_pdk.textgds_layers, merge=False, add_pin_label=True)
    for cell in list(layout.each_cell()):
        if cell.name in built:
            path = gds_folder / f"{canvas_name}_{cell.name}.gds"
            cell.write(str(path))
            results[cell.name] = path

    # row check: tap cell, then the three cells abutted
    if tap_name is not None:
        row = layout.create_cell(ROW_NAME)
        x = 0
        for name in (tap_name, *CELL_BUILDERS):
            child = layout.cell(name)
            row.insert(CellInstArray(child.cell_index(), Trans(x, 0)))
            x += round(factory.lib.cells[name].layout.boundary.right / layout.dbu)
        path = gds_folder / f"{canvas_name}_{ROW_NAME}.gds"
        row.write(str(path))
        results[ROW_NAME] = path
        print(f"  built {canvas_name}/{ROW_NAME}: {tap_name} and the three cells",
              flush=True)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--canvas", action="append", choices=CANVAS_SETTINGS,
                        help="canvas to draw (default: all)")
    arguments = parser.parse_args()

    canvases = arguments.canvas or list(CANVAS_SETTINGS)
    run_folder = arguments.run_folder.resolve()
    run_folder.mkdir(parents=True, exist_ok=True)

    # build and export
    built = {}
    for canvas_name in canvases:
        print(f"Building cells on canvas {canvas_name}", flush=True)
        built[canvas_name] = build_gds(canvas_name, run_folder)

    # table
    print()
    print("| canvas | cell | GDS or error |")
    print("| --- | --- | --- |")
    for canvas_name, results in built.items():
        for cell_name in (*CELL_BUILDERS, ROW_NAME):
            if cell_name == ROW_NAME and canvas_name not in CANVASES_WITHOUT_RAIL_TAPS:
                continue
            result = results.get(cell_name, "not built")
            print(f"| {canvas_name} | {cell_name} | {result} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
