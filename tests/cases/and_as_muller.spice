* and_as_muller: test circuit for the held-state guard of C-elements
* An AND gate with the ports of a C-element (A B Q). It follows its
* inputs and stores nothing: with both inputs high and then one moved
* low, Q falls before the strike, and the bench must fail on it.
* Written for tests/test_qcrit.py; it is no library cell.
.subckt and_as_muller A B Q VDD VSS
* NAND
XN0 x A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP0 x A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XP1 x B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* output inverter
XN2 Q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 Q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends and_as_muller
