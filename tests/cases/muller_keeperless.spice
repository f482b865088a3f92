* muller_keeperless: test circuit for the keeper-less C-element (third review round, finding 14)
* aster_muller2_cascst_1 with its stacked keeper left out: x is a dynamic node while A and
* B disagree, so the held-state guard still passes, and a strike on x flips the cell at a
* few femtocoulombs. Written for tests/test_celement.py; it is no library cell.
.subckt muller_keeperless A B Q VDD VSS
* pull-up stack: VDD - A - p1 - B - x
XMP0 p1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP1 x B p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* pull-down stack: x - A - n1 - B - VSS
XMN0 x A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN1 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* Schmitt trigger x to Q, stack devices twice the output inverter of sg13g2_dlhq_1,
* so that the stack drives Q as that inverter does
XMP5 st1 x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
XMP6 Q x st1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
XMN5 Q x st2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
XMN6 st2 x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
* trigger feedback: st1 discharged to VSS, st2 charged from VDD
XMP7 st1 Q VSS VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN7 st2 Q VDD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends muller_keeperless
