* aster_muller2_cascst_1: 2-input Muller C-element with a Schmitt-trigger output and a stacked keeper
* Series stacks set the state node x: x falls when A and B are both high
* and rises when both are low. A six-transistor Schmitt trigger drives Q
* from x, so Q = C(A, B). A stacked keeper holds x while A and B disagree:
* its pull-up is a Q-gated PMOS in series with A and B PMOS in parallel,
* its pull-down the mirror, so the keeper half that would oppose a stack
* whose inputs agree is off. The cascode ST latch's trigger, in "Design
* and Performance Evaluation of Radiation Hardened Latches for Nanoscale
* CMOS", Section III.B and III.C, is the model for the trigger.
* Storage nodes: x, st1, st2, k1, k2, p1, n1. Sizes: doc/sizing.rst.
.subckt aster_muller2_cascst_1 A B Q VDD VSS
* pull-up stack: VDD - A - p1 - B - x
XMP0 p1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP1 x B p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* pull-down stack: x - A - n1 - B - VSS
XMN0 x A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN1 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* keeper pull-up: VDD - Q - k1 - (A | B) - x
XMP2 k1 Q VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP3 x A k1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP4 x B k1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* keeper pull-down: x - (A | B) - k2 - Q - VSS
XMN2 x A k2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN3 x B k2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN4 k2 Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* Schmitt trigger x to Q, stack devices twice the output inverter of sg13g2_dlhq_1,
* so that the stack drives Q as that inverter does
XMP5 st1 x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
XMP6 Q x st1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
XMN5 Q x st2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
XMN6 st2 x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
* trigger feedback: st1 discharged to VSS, st2 charged from VDD
XMP7 st1 Q VSS VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN7 st2 Q VDD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends aster_muller2_cascst_1
