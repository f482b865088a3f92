* aster_latch_dice_1: DICE latch
* "A Nanoscale CMOS Technology for Hardened Latch with Efficient Design",
* Hardening Techniques, Fig. 1 and Fig. 2; the dual interlocked storage cell
* of "Design and Performance Evaluation of Radiation Hardened Latches for
* Nanoscale CMOS", reference [3]. Transparent while GATE is high.
* Node xi is pulled up by a PMOS gated by x(i-1) and pulled down by an NMOS
* gated by x(i+1); x1 and x3 hold D, x2 and x4 its complement.
* D drives gates only: the write gates are fed by inverters inside the cell,
* db from D and d_buffered from d_inverted, so no driver of D fights the ring.
* Storage nodes: x1, x2, x3, x4. Sizes: doc/sizing.rst.
.subckt aster_latch_dice_1 D GATE Q VDD VSS
* GATE buffer
XMN0 clkb GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP0 clkb GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN1 clk clkb VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 clk clkb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* input inverters: D to db and D to d_inverted
XMN2 db D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP2 db D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN3 d_inverted D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP3 d_inverted D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* buffer inverter: d_inverted to d_buffered
XMN4 d_buffered d_inverted VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP4 d_buffered d_inverted VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* write gates, on while clk is high: d_buffered to x1 and x3, db to x2 and x4
XMN_w1 x1 clk d_buffered VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_w1 x1 clkb d_buffered VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_w2 x2 clk db VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_w2 x2 clkb db VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_w3 x3 clk d_buffered VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_w3 x3 clkb d_buffered VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_w4 x4 clk db VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_w4 x4 clkb db VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* node x1: pull-up gated by x4, pull-down gated by x2
XMP_x1 x1 x4 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_x1 x1 x2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* node x2: pull-up gated by x1, pull-down gated by x3
XMP_x2 x2 x1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_x2 x2 x3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* node x3: pull-up gated by x2, pull-down gated by x4
XMP_x3 x3 x2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_x3 x3 x4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* node x4: pull-up gated by x3, pull-down gated by x1
XMP_x4 x4 x3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_x4 x4 x1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* I3: output inverter on x4, the drive of sg13g2_dlhq_1
XMN8 Q x4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP8 Q x4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends aster_latch_dice_1
