* aster_latch_cascst_1: cascode Schmitt trigger latch
* "Design and Performance Evaluation of Radiation Hardened Latches for
* Nanoscale CMOS", Section III.C, Fig. 5. Transparent while GATE is high.
* The ST latch of Fig. 4 with I2 and T2 replaced by a clocked, stacked
* inverter from nq to in1 (the paper's digital cascode).
* Storage nodes: in1, nq, st1, st2, fb1, fb2. Sizes: doc/sizing.rst.
.subckt aster_latch_cascst_1 D GATE Q VDD VSS
* GATE buffer
XMN0 clkb GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP0 clkb GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN1 clk clkb VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 clk clkb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* T1: input transmission gate, on while clk is high, widened by half
XMN2 in1 clk D VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMP2 in1 clkb D VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
* Schmitt trigger: in1 to nq, stacks through st1 and st2
XMP3 st1 in1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP4 nq in1 st1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN3 nq in1 st2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN4 st2 in1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* Schmitt trigger feedback: st1 to VSS, st2 to VDD, gated by nq
XMP5 VSS nq st1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN5 VDD nq st2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* clocked feedback inverter: nq to in1, on while clk is low
XMP6 fb1 nq VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP7 in1 clk fb1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN6 fb2 nq VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN7 in1 clkb fb2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* I3: output inverter, the drive of sg13g2_dlhq_1
XMN8 Q nq VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP8 Q nq VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends aster_latch_cascst_1
