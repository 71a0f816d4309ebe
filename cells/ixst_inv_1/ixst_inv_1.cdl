* ixst_inv_1: six-transistor Schmitt inverter
.SUBCKT ixst_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* series pull-down and its feedback nMOS
MN0 xn A VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MN1 Y A xn VSS sg13_lv_nmos m=1 w=0.16u l=0.13u ng=1
MN2 VDD Y xn VSS sg13_lv_nmos m=1 w=0.16u l=0.13u ng=1
* series pull-up and its feedback pMOS
MP0 xp A VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MP1 Y A xp VDD sg13_lv_pmos m=1 w=0.24u l=0.13u ng=1
MP2 VSS Y xp VDD sg13_lv_pmos m=1 w=0.24u l=0.13u ng=1
.ENDS
