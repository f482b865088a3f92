Device sizes
============

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um at 1.2 V. One
policy sizes every latch, so the comparison is fair:

* the input transmission gate, the storage inverters and the output inverter
  have the same base sizes in every latch;
* the ST and cascode ST latches widen the input transmission gate by half, as
  "Design and Performance Evaluation of Radiation Hardened Latches for Nanoscale
  CMOS", Section III, does;
* the output inverter of a _1 cell has the drive of sg13g2_dlhq_1's output
  (NMOS 0.74 um, PMOS 1.12 um);
* GATE is buffered into its two phases by two inverters, as sg13g2_dlhq_1 does.

Base sizes
----------

=====================================  ============  ============
device group                           NMOS W (um)   PMOS W (um)
=====================================  ============  ============
GATE buffer, both inverters            0.50          0.74
input transmission gate T1             0.50          0.74
feedback transmission gate T2          0.50          0.74
storage inverters I1, I2               0.50          0.74
output inverter I3 (_1 drive)          0.74          1.12
=====================================  ============  ============

aster_latch_ref_1
-----------------

======  ======  ====================  ========  =============
device  kind    drain, gate, source   W (um)    role
======  ======  ====================  ========  =============
MN0     nmos    clkb, GATE, VSS       0.50      GATE buffer
MP0     pmos    clkb, GATE, VDD       0.74      GATE buffer
MN1     nmos    clk, clkb, VSS        0.50      GATE buffer
MP1     pmos    clk, clkb, VDD        0.74      GATE buffer
MN2     nmos    in1, clk, D           0.50      T1
MP2     pmos    in1, clkb, D          0.74      T1
MN3     nmos    nq, in1, VSS          0.50      I1
MP3     pmos    nq, in1, VDD          0.74      I1
MN4     nmos    lo1, nq, VSS          0.50      I2
MP4     pmos    lo1, nq, VDD          0.74      I2
MN5     nmos    in1, clkb, lo1        0.50      T2
MP5     pmos    in1, clk, lo1         0.74      T2
MN6     nmos    Q, nq, VSS            0.74      I3
MP6     pmos    Q, nq, VDD            1.12      I3
======  ======  ====================  ========  =============

The schematic is cells/aster_latch_ref_1.spice; the layout generator reads the
same sizes from its SIZES table, and LVS holds the two together.
