* dlyhf4_1 schematic
* Four-stage hold-fix delay, X = A. Stage 2 is a narrow inverter with a 1.0 um channel and
* stage 3 one with a 0.4 um channel. The first and last stages have the kit's minimum length.
.subckt dlyhf4_1 A X VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.16u l=1.00u
MP2 n2 n1 VDD VDD sg13_lv_pmos w=0.50u l=1.00u
MN3 n3 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.40u
MP3 n3 n2 VDD VDD sg13_lv_pmos w=0.70u l=0.40u
MN4 X n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 X n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends dlyhf4_1
