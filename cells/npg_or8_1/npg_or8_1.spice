* npg_or8_1 schematic
* Footed domino OR8 with the narrow pulse generator of 'High-Speed, Robust CMOS Dynamic
* Circuit Design' (section 2, Fig. 4). G has no keeper. P is CLK delayed by tau, n1 is the
* inverted clock that holds U low through precharge, and F is kept by PK and by NK, whose
* foot is clocked by CLK.
.subckt npg_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS

* precharge, footer and input stack
MPG G CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MF FOOT CLK VSS VSS sg13_lv_nmos w=1.60u l=0.13u
MA0 G A0 FOOT VSS sg13_lv_nmos w=0.80u l=0.13u
MA1 G A1 FOOT VSS sg13_lv_nmos w=0.80u l=0.13u
MA2 G A2 FOOT VSS sg13_lv_nmos w=0.80u l=0.13u
MA3 G A3 FOOT VSS sg13_lv_nmos w=0.80u l=0.13u
MA4 G A4 FOOT VSS sg13_lv_nmos w=0.80u l=0.13u
MA5 G A5 FOOT VSS sg13_lv_nmos w=0.80u l=0.13u
MA6 G A6 FOOT VSS sg13_lv_nmos w=0.80u l=0.13u
MA7 G A7 FOOT VSS sg13_lv_nmos w=0.80u l=0.13u

* delay element, the circuit of npg_dly_1
MDN1 n1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MDP1 n1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MDN2 n2 n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MDP2 n2 n1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MDN3 n3 n2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MDP3 n3 n2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MDN4 P n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MDP4 P n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* narrow pulse generator
MPC C P VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MC U G C VDD sg13_lv_pmos w=1.20u l=0.13u
MN U P VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MR U n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* output node and its keepers
MN2 F U VSS VSS sg13_lv_nmos w=1.20u l=0.13u
MP2 F CLK VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MPK F K VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MNC F CLK NKC VSS sg13_lv_nmos w=0.15u l=0.13u
MNK NKC K VSS VSS sg13_lv_nmos w=0.15u l=0.40u
MKN K F VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MKP K F VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output inverter
MZN Z F VSS VSS sg13_lv_nmos w=0.90u l=0.13u
MZP Z F VDD VDD sg13_lv_pmos w=1.36u l=0.13u
.ends npg_or8_1
