* muller_keeper: test circuit of a 2-input C-element with a weak keeper
* Series stacks set x low when A and B are both high and high when both
* are low; an inverter drives Q from x, and a weak inverter from Q holds x
* while the inputs disagree. Storage nodes: x, Q.
* Written for tests/test_qcrit.py; it is no library cell.
.subckt muller_keeper A B Q VDD VSS
* pull-down stack
XN0 x A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* pull-up stack
XP0 x A p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XP1 p1 B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* output inverter
XN2 Q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 Q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* weak keeper
XN3 x Q VSS VSS sg13_lv_nmos w=0.30u l=0.50u ng=1 m=1
XP3 x Q VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
.ends muller_keeper
