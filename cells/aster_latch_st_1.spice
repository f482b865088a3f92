* aster_latch_st_1: Schmitt trigger (ST) latch
* "Design and Performance Evaluation of Radiation Hardened Latches for
* Nanoscale CMOS", Section III.B, Fig. 4. Transparent while GATE is high.
* The reference latch with I1 replaced by a six-transistor Schmitt trigger;
* st1 and st2 are the paper's int1 and int2. T1 is widened by half.
* Storage nodes: in1, nq, lo1, st1, st2. Sizes: doc/sizing.rst.
.subckt aster_latch_st_1 D GATE Q VDD VSS
* GATE buffer
XMN0 clkb GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP0 clkb GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN1 clk clkb VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 clk clkb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* T1: input transmission gate, on while clk is high
XMN2 in1 clk D VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMP2 in1 clkb D VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
* ST: Schmitt trigger, in1 to nq
XMN3 st2 in1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN4 nq in1 st2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP3 st1 in1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP4 nq in1 st1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* ST feedback: st2 charged from VDD, st1 discharged to VSS
XMN5 st2 nq VDD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP5 st1 nq VSS VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* I2: nq to lo1
XMN6 lo1 nq VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP6 lo1 nq VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* T2: feedback transmission gate, on while clk is low
XMN7 in1 clkb lo1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP7 in1 clk lo1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* I3: output inverter, the drive of sg13g2_dlhq_1
XMN8 Q nq VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP8 Q nq VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends aster_latch_st_1
