* Stand-in for dlyhf4_1 whose X falls slower than it rises
.subckt dlyhf4_1 A X VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 X n1 VSS VSS sg13_lv_nmos w=0.15u l=0.50u
MP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends dlyhf4_1
