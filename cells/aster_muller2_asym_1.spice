* aster_muller2_asym_1: asymmetric 2-input C-element, A gates both edges of Q, BP only its rise
* The state node x is a static complex gate, x = not(A and (BP or Q)), and
* an inverter drives Q from x, so Q rises when A and BP are both high,
* falls when A is low, and holds while A is high and BP low. Q feeds back
* into the gate in parallel with BP in the pull-down and in series with it
* in the pull-up, so the state is held statically, with no keeper to
* overpower. This is the asymmetric C-element of the plan's cell table,
* with BP as its plus-only input.
* Storage nodes: x, Q, n1, p1. Sizes: doc/sizing.rst.
.subckt aster_muller2_asym_1 A BP Q VDD VSS
* pull-down: x - A - n1 - (BP | Q) - VSS
XMN0 x A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN1 n1 BP VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN2 n1 Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* pull-up: VDD - A - x, and VDD - BP - p1 - Q - x
XMP0 x A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP1 p1 BP VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP2 x Q p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* output inverter, the drive of sg13g2_dlhq_1's output
XMN3 Q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 Q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends aster_muller2_asym_1
