* npg_dly_1 with its last stage left out, so X is the inverse of A and the expected output edge never comes
.subckt npg_dly_1 A X VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X1 n1 A VDD VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X2 n2 n1 VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X3 n2 n1 VDD VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X4 X n2 VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X5 X n2 VDD VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
Cw0 A VDD 1.1e-16
Cw1 A VSS 1.4e-16
Cw2 n1 VSS 2.3e-16
Cw3 n1 VDD 1.2e-16
Cw4 n2 VSS 2.1e-16
Cw5 n2 VDD 1.3e-16
Cw6 X VSS 2.6e-16
Cw7 X VDD 1.5e-16
Cw10 n1 A 4.0e-17
.ends npg_dly_1
