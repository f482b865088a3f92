* inverted_gate_latch: test circuit for the held-state guard
* aster_latch_ref_1 with the two clock phases of T1 and T2 exchanged, so
* it is transparent while GATE is low. Under the critical-charge bench it
* follows D's new value once GATE falls, so Q is driven and never flips;
* the bench must fail on it instead of reading "no flip".
* Written for tests/test_qcrit.py; it is no library cell.
.subckt inverted_gate_latch D GATE Q VDD VSS
* GATE buffer
XMN0 clkb GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP0 clkb GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN1 clk clkb VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 clk clkb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* T1: input transmission gate, on while clk is low
XMN2 in1 clkb D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP2 in1 clk D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* I1: in1 to nq
XMN3 nq in1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP3 nq in1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* I2: nq to lo1
XMN4 lo1 nq VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP4 lo1 nq VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* T2: feedback transmission gate, on while clk is high
XMN5 in1 clk lo1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP5 in1 clkb lo1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* I3: output inverter
XMN6 Q nq VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 Q nq VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends inverted_gate_latch
