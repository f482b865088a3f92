Muller-pipeline block (not built yet)
=====================================

The block proves that the cells abut and route: a four-stage Muller pipeline,
block/muller_pipeline.v, whose C-elements open each stage's hardened latches,
placed and routed with OpenROAD (ORFS) from block/config.mk. It is not built
yet; signoff/pending lists it (plan:block:muller_pipeline), and signoff's
``routed`` check stays open until it is.

These rules come with it from the reviews of the plan (doc/design_review.rst):

* The Liberty files enter through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS,
  since the ihp-sg13g2 platform ignores ADDITIONAL_LIBS; the first run shows
  every aster cell in 1_synth.v (finding 3).
* Rows for ``DoubleCoreSite`` come from ADDITIONAL_SITES, and every placed
  double-height cell has VSS at its bottom edge (doc/template.rst, row parity).
* Placement blockages keep double-height cells out of the via columns of the
  power straps, since a via stack on the VDD rail puts Metal2 where a cell's
  crossing may run; a check of the routed block finds no cell Metal2 on a power
  via (case R1).
* The output request is delayed past the slowest data arrival at every corner,
  and a check on the routed block shows it; the sender holds its data until the
  acknowledge falls (case R3).
* Glue from sg13g2_stdcell holds both inputs of every C-element low during
  reset (finding 9), and the asymmetric C-element's pins are block ports, so the
  gate-level bench can drive A = BP = 1, then BP = 0, then A = 0 (finding 4).
