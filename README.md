# aster-keeper

aster-keeper is a cell library for IHP SG13G2 and the Python tool that draws it. Its cells are
upset-hardened latches and Muller C-elements, drawn as double-height layouts (two 3.78 um rows,
VSS on both outer rails, VDD on the shared middle rail). Each cell has a schematic written apart
from its layout, a layout generator, and the views a block needs. The cells are extracted, simulated in
ngspice and compared on critical charge, timing, power and area with the kit's own latch,
sg13g2_dlhq_1.

## Cells

| cell | circuit | ports | size | area against sg13g2_dlhq_1 | least critical charge, extracted, typ / slow |
| --- | --- | --- | --- | --- | --- |
| aster_latch_ref_1 | transmission-gate reference latch, transparent while GATE is high | D GATE Q | 4.80 um by 7.56 um | 1.18 | 11.56 / 9.08 fC |
| aster_latch_st_1 | ST latch: the reference latch with I1 replaced by a six-transistor Schmitt trigger | D GATE Q | 5.76 um by 7.56 um | 1.41 | 15.63 / 12.59 fC |
| aster_latch_cascst_1 | cascode ST latch: the ST latch with a clocked, stacked inverter as its feedback | D GATE Q | 4.32 um by 7.56 um | 1.06 | 16.17 / 13.19 fC |
| aster_latch_dice_1 | DICE latch: four interlocked nodes, written through clocked transmission gates from the cell's own inverters, so that D drives gates only | D GATE Q | 6.72 um by 7.56 um | 1.65 | no flip up to 200 fC on any of its four storage nodes, at both corners. A strike on its internal clock node clkb does flip it. |
| aster_muller2_cascst_1 | 2-input Muller C-element: series stacks set x, a Schmitt trigger drives Q, a stacked keeper holds x while A and B disagree | A B Q | 3.84 um by 7.56 um | 0.94 | 23.58 / 19.08 fC |
| aster_muller2_asym_1 | asymmetric C-element: Q rises when A and BP are both high, falls when A is low, holds while A is high and BP low | A BP Q | 2.40 um by 7.56 um | 0.59 | not measured: the study measures the central cells only |

sg13g2_dlhq_1, measured the same way, gives 8.82 / 7.07 fC. The critical charges of the
library's cells are from the benches qcrit_ref, qcrit_st, qcrit_cascst, qcrit_dice and qcrit_celement of
`signoff run signoff/aster.toml` on 2026-12-21, those of sg13g2_dlhq_1 from `make study` the
same day; the sizes are from `make study`. study/ holds the tables, with each cell's critical
charge and area over aster_latch_ref_1's, the DICE copy with one cross-coupling cut (a fault
that signoff's `faults` check catches), the two-node strikes on the sensitive pairs of
aster_latch_dice_1 and sg13g2_dlhq_1, and each latch's critical charge with its state written by
its own inputs beside the operating point's (`make written`; doc/qcrit.rst). These figures hold
the state from an operating point, as the specification's rows do; written, the cascode ST
latch gives 15.96 / 12.97 fC and sg13g2_dlhq_1 8.70 / 6.89 fC. The Schmitt triggers' hysteresis,
extracted, typ / slow, is 342.2 / 295.7 mV in aster_latch_st_1, 342.1 / 295.8 mV in
aster_latch_cascst_1 and 209.1 / 188.1 mV in aster_muller2_cascst_1 (`aster-keeper hysteresis` on
2026-12-20); signoff's benches hysteresis_st, hysteresis_cascst and hysteresis_celement measure it
again, and rows of the same names hold it (doc/sizing.rst).

| cell | GATE to Q, rise / fall | setup, D rise / fall |
| --- | --- | --- |
| aster_latch_ref_1 | 130.5 / 149.7 ps | 19.0 / -3.4 ps |
| aster_latch_st_1 | 214.2 / 251.5 ps | 73.2 / 91.1 ps |
| aster_latch_cascst_1 | 222.8 / 256.5 ps | 61.3 / 37.0 ps |
| aster_latch_dice_1 | 296.4 / 307.4 ps | 225.5 / 257.8 ps |

| cell | A to Q, rise / fall | B (BP) to Q, rise / fall |
| --- | --- | --- |
| aster_muller2_cascst_1 | 231.6 / 298.1 ps | 238.7 / 292.0 ps |
| aster_muller2_asym_1 | 91.1 / 66.4 ps | 101.6 ps / none: BP never lowers Q |

These are typ_1p20V_25C figures of lib/aster_typ_1p20V_25C.lib (`make lib` on 2026-12-21) at
18.6 ps input transition and 1 fF load; doc/characterisation.rst has both corners.

The rest of the plan (SEM latches, the plain C-element, the mutex, the flip-flop and the _2
drives) is listed in signoff/pending until it is built.

## The block

block/muller_pipeline.v is a four-stage Muller pipeline of aster_muller2_cascst_1 and
aster_latch_cascst_1 with sg13g2 glue, plus one instance of every other row cell.
`make block` places and routes it with OpenROAD (ORFS) into build/block, and signoff's
`routed` check passes its DRC and LVS. doc/block.rst gives its ports, the handshake rules
for its users, the ORFS variables you set to use the library in your own block, and its
results.

## Setting up and running

On a fresh machine you need two commands:

    make study      # builds and extracts the cells, reports size and area, runs the critical-charge study
    make test       # the tests

Both create `.venv` (Python 3.11, pinned packages from pyproject.toml) on first use. The
kit must be in `$PDK_ROOT/ihp-sg13g2`. The Makefile exports `PDK=ihp-sg13g2`, which the kit's
ngspice start-up file reads; set it in your shell when you run ngspice outside make.

| target | does |
| --- | --- |
| `make study` | the main job: GDS, LEF, extraction, the size report, the critical-charge tables with the DICE fault copy, and the two-node strikes, in study/ |
| `make test` | pytest |
| `make cells` | GDS into build/gds and LEF into build/lef |
| `make lef` | rewrites the committed lef/ from the GDS |
| `make lib` | characterises the cells at both corners and rewrites lib/ |
| `make verilog` | rewrites verilog/, with specify delays from the typical Liberty |
| `make report` | characterises sg13g2_dlhq_1 the same way at the report's points and writes study/characterisation_typ_1p20V_25C.md |
| `make extract` | `signoff extract`, into build/extracted |
| `make block` | the Muller-pipeline block through ORFS into build/block, its checks and doc/block.png |
| `make gate-level` | the block's gate-level bench in Icarus Verilog, on the source and the routed netlist |
| `make handshake` | the output request after the slowest data, and each latch's setup, on the routed block at both corners |
| `make handshake-paths` | rewrites tests/cases/handshake_paths_typ_1p20V_25C.txt, the two handshake paths stage by stage, which tests/test_path_sum.py sums from the Liberty tables |
| `make written` | after `make study`: every latch's critical charge with its state written by D and GATE, in study/qcrit_written.md |
| `make signoff` | `signoff run signoff/aster.toml`, whole (after `make views block`) |

## Views

| view | file |
| --- | --- |
| schematic and CDL | cells/NAME.spice, written apart from the layout generator |
| layout | build/gds/NAME.gds, from aster_keeper/layout/NAME.py (`make gds`; never committed) |
| LEF | lef/NAME.lef, lef/aster_site.lef |
| Liberty | lib/aster_typ_1p20V_25C.lib, lib/aster_slow_1p08V_125C.lib (the C-elements by a statetable) |
| Verilog | verilog/NAME.v |

## Tools you need

| tool | for |
| --- | --- |
| `signoff` | sign-off: DRC, LVS, extraction, LEF, originality, abutment, logic, Liberty and the routed block |
| KLayout, Magic, Netgen, ngspice 45 | used by signoff and by the benches |
| Python 3.11 | the generators; `make setup` installs the pinned packages |
| OpenROAD-flow-scripts ($FLOW_HOME, /opt/orfs/flow here), OpenROAD, Yosys | the block |
| OpenSTA (`sta`), Icarus Verilog 13 | the block's handshake check and gate-level bench |

Only a run of `signoff run signoff/aster.toml` whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, the one list
of open items, which CI prints. CI also rebuilds the study tables and fails where a figure differs from the committed
one (`aster-keeper study-compare`, every line but those naming the runs).

All packages named by the plan are served at the pinned versions (PDKMaster 0.12.1,
c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3); none had to be replaced.

## Documents

| document | holds |
| --- | --- |
| doc/template.rst | the double-height template: site, rails, ties, wells, pin tracks |
| doc/layout.rst | the layout engine and the DRC results that chose it |
| doc/sizing.rst | device sizes of each cell, and the Schmitt triggers' hysteresis with its bench and rows |
| doc/qcrit.rst | the critical-charge bench, its search, its guards and results |
| doc/characterisation.rst | the characteriser, its constraint rules and results |
| doc/spacing.rst | the least spacing between storage-node diffusions |
| doc/design_review.rst | the findings of the plan's reviews and what covers each |
| doc/budget.rst | CI stages with measured wall time |
| doc/block.rst | the Muller-pipeline block: design, handshake rules, ORFS variables, checks and results |
