* aster_latch_ref_1: transmission-gate reference latch
* "Design and Performance Evaluation of Radiation Hardened Latches for
* Nanoscale CMOS", Section II.A, Fig. 1. Transparent while GATE is high.
* GATE is buffered into clkb and clk as in sg13g2_dlhq_1.
* Storage nodes: in1, nq, lo1. Sizes: doc/sizing.rst.
.subckt aster_latch_ref_1 D GATE Q VDD VSS
* GATE buffer
XMN0 clkb GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP0 clkb GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN1 clk clkb VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 clk clkb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* T1: input transmission gate, on while clk is high
XMN2 in1 clk D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP2 in1 clkb D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* I1: in1 to nq
XMN3 nq in1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP3 nq in1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* I2: nq to lo1
XMN4 lo1 nq VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP4 lo1 nq VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* T2: feedback transmission gate, on while clk is low
XMN5 in1 clkb lo1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP5 in1 clk lo1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* I3: output inverter, the drive of sg13g2_dlhq_1
XMN6 Q nq VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 Q nq VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends aster_latch_ref_1
