* lef_inv: plain inverter that the LEF writer tests draw
.SUBCKT lef_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=2 w=0.75u l=0.13u ng=1
.ENDS
