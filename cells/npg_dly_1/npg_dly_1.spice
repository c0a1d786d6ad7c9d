* npg_dly_1 schematic
* NPG delay element: four inverters, X = A delayed by tau. Node n1 is the inverted
* input, which drives Mr inside npg_or8_1.
.subckt npg_dly_1 A X VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 n2 n1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 n3 n2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 n3 n2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN4 X n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 X n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends npg_dly_1
