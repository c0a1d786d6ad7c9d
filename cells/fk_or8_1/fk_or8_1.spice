* fk_or8_1 schematic
* Footed domino OR8 with a PMOS feedback keeper on G, the conventional reference for npg_or8_1.
* The precharge, footer, input stack and output inverter have the sizes of npg_or8_1. MK is
* driven by K, an inverter of G that drives nothing else.
.subckt fk_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS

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

* feedback keeper and its inverter
MK G K VDD VDD sg13_lv_pmos w=1.20u l=0.45u
MKN K G VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MKP K G VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output inverter
MZN Z G VSS VSS sg13_lv_nmos w=0.90u l=0.13u
MZP Z G VDD VDD sg13_lv_pmos w=1.36u l=0.13u
.ends fk_or8_1
