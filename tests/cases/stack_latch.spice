* stack_latch: test circuit for a struck stack node that recovers
* A latch whose keeper pulls x low through a stack of two NMOS devices:
* the one next to x is gated by Q, the one next to ground is always on.
* With x = 0 and Q = 1 the stack node k sits at 0 V. A positive strike
* on k flows through the Q-gated device into x, which flips the latch;
* k then returns to 0 V through the always-on device.
* Written for tests/test_qcrit.py; it is no library cell.
.subckt stack_latch D GATE Q VDD VSS
* GATE inverter
XN0 gb GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP0 gb GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* input transmission gate, on while GATE is high
XN1 x GATE D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 x gb D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* forward inverter: x to Q
XN2 Q x VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XP2 Q x VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* keeper: PMOS pull-up, NMOS stack x - k - ground
XP3 x Q VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN3 x Q k VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XN4 k VDD VSS VSS sg13_lv_nmos w=0.30u l=1.00u ng=1 m=1
* a node on no transistor, for the node check; the resistor gives it a DC
* path, so the operating point is not singular
C0 x stray 1f
R0 stray VSS 1g
.ends stack_latch
