* npg_or8_1 test netlist, written in the form that signoff extract gives
.subckt npg_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS
X0 G CLK VDD VDD sg13_lv_pmos ad=0.12p pd=1.6u as=0.12p ps=1.6u w=0.6u l=0.13u pre_layout=0
X1 FOOT CLK VSS VSS sg13_lv_nmos ad=0.32p pd=3.6u as=0.32p ps=3.6u w=1.6u l=0.13u pre_layout=0
X2 G A0 FOOT VSS sg13_lv_nmos ad=0.16p pd=2u as=0.16p ps=2u w=0.8u l=0.13u pre_layout=0
X3 G A1 FOOT VSS sg13_lv_nmos ad=0.16p pd=2u as=0.16p ps=2u w=0.8u l=0.13u pre_layout=0
X4 G A2 FOOT VSS sg13_lv_nmos ad=0.16p pd=2u as=0.16p ps=2u w=0.8u l=0.13u pre_layout=0
X5 G A3 FOOT VSS sg13_lv_nmos ad=0.16p pd=2u as=0.16p ps=2u w=0.8u l=0.13u pre_layout=0
X6 G A4 FOOT VSS sg13_lv_nmos ad=0.16p pd=2u as=0.16p ps=2u w=0.8u l=0.13u pre_layout=0
X7 G A5 FOOT VSS sg13_lv_nmos ad=0.16p pd=2u as=0.16p ps=2u w=0.8u l=0.13u pre_layout=0
X8 G6 A6 FOOT VSS sg13_lv_nmos ad=0.16p pd=2u as=0.16p ps=2u w=0.8u l=0.13u pre_layout=0
X9 G7 A7 FOOT VSS sg13_lv_nmos ad=0.16p pd=2u as=0.16p ps=2u w=0.8u l=0.13u pre_layout=0
X10 n1 CLK VSS VSS sg13_lv_nmos ad=0.084p pd=1.24u as=0.084p ps=1.24u w=0.42u l=0.13u pre_layout=0
X11 n1 CLK VDD VDD sg13_lv_pmos ad=0.128p pd=1.68u as=0.128p ps=1.68u w=0.64u l=0.13u pre_layout=0
X12 n2 n1 VSS VSS sg13_lv_nmos ad=0.084p pd=1.24u as=0.084p ps=1.24u w=0.42u l=0.13u pre_layout=0
X13 n2 n1 VDD VDD sg13_lv_pmos ad=0.128p pd=1.68u as=0.128p ps=1.68u w=0.64u l=0.13u pre_layout=0
X14 n3 n2 VSS VSS sg13_lv_nmos ad=0.084p pd=1.24u as=0.084p ps=1.24u w=0.42u l=0.13u pre_layout=0
X15 n3 n2 VDD VDD sg13_lv_pmos ad=0.128p pd=1.68u as=0.128p ps=1.68u w=0.64u l=0.13u pre_layout=0
X16 P n3 VSS VSS sg13_lv_nmos ad=0.148p pd=1.88u as=0.148p ps=1.88u w=0.74u l=0.13u pre_layout=0
X17 P n3 VDD VDD sg13_lv_pmos ad=0.224p pd=2.64u as=0.224p ps=2.64u w=1.12u l=0.13u pre_layout=0
X18 C P VDD VDD sg13_lv_pmos ad=0.24p pd=2.8u as=0.24p ps=2.8u w=1.2u l=0.13u pre_layout=0
X19 U G C VDD sg13_lv_pmos ad=0.24p pd=2.8u as=0.24p ps=2.8u w=1.2u l=0.13u pre_layout=0
X20 U P VSS VSS sg13_lv_nmos ad=0.06p pd=1u as=0.06p ps=1u w=0.3u l=0.13u pre_layout=0
X21 U n1 VSS VSS sg13_lv_nmos ad=0.06p pd=1u as=0.06p ps=1u w=0.3u l=0.13u pre_layout=0
X22 F U VSS VSS sg13_lv_nmos ad=0.24p pd=2.8u as=0.24p ps=2.8u w=1.2u l=0.13u pre_layout=0
X23 F CLK VDD VDD sg13_lv_pmos ad=0.06p pd=1u as=0.06p ps=1u w=0.3u l=0.13u pre_layout=0
X24 F K VDD VDD sg13_lv_pmos ad=0.03p pd=0.7u as=0.03p ps=0.7u w=0.15u l=0.13u pre_layout=0
X25 F K VSS VSS sg13_lv_nmos ad=0.03p pd=0.7u as=0.03p ps=0.7u w=0.15u l=0.50u pre_layout=0
X26 K F VSS VSS sg13_lv_nmos ad=0.03p pd=0.7u as=0.03p ps=0.7u w=0.15u l=0.13u pre_layout=0
X27 K F VDD VDD sg13_lv_pmos ad=0.06p pd=1u as=0.06p ps=1u w=0.3u l=0.13u pre_layout=0
X28 Z F VSS VSS sg13_lv_nmos ad=0.18p pd=2.2u as=0.18p ps=2.2u w=0.9u l=0.13u pre_layout=0
X29 Z F VDD VDD sg13_lv_pmos ad=0.272p pd=3.12u as=0.272p ps=3.12u w=1.36u l=0.13u pre_layout=0
Cw0 G VSS 3.5e-16
Cw1 G VDD 1.5e-16
Cw2 FOOT VSS 3e-16
Cw3 n1 VSS 2e-16
Cw4 n2 VSS 1.5e-16
Cw5 n3 VSS 1.5e-16
Cw6 P VSS 3e-16
Cw7 C VDD 1e-16
Cw8 U VSS 1.5e-16
Cw9 F VSS 2e-16
Cw10 K VSS 1e-16
Cw11 Z VSS 3e-16
Cw12 CLK VSS 4e-16
Cw13 G6 VSS 5e-17
Cw14 G7 VSS 5e-17
Cw15 A0 VSS 1.2e-16
Cw16 A1 VSS 1.3e-16
Cw17 A2 VSS 1.4e-16
Cw18 A3 VSS 1.5e-16
Cw19 A4 VSS 1.6e-16
Cw20 A5 VSS 1.7e-16
Cw21 A6 VSS 1.8e-16
Cw22 A7 VSS 1.9e-16
Rw0 G G6 60
Rw1 G6 G7 60
.ends npg_or8_1
