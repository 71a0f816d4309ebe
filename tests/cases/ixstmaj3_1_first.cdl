* ixstmaj3_1: mirror majority with a Schmitt feedback pair on the C branches, and output inverter
.SUBCKT ixstmaj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* pull-down: A and B in series, or C in series with A or B
MNA1 nab A VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MNB1 yn B nab VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MNC nc C VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MNA2 yn A nc VSS sg13_lv_nmos m=1 w=0.16u l=0.13u ng=1
MNB2 yn B nc VSS sg13_lv_nmos m=1 w=0.16u l=0.13u ng=1
* pull-up, the mirror of the pull-down
MPA1 pab A VDD VDD sg13_lv_pmos m=1 w=0.46u l=0.13u ng=1
MPB1 yn B pab VDD sg13_lv_pmos m=1 w=0.46u l=0.13u ng=1
MPC pc C VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MPA2 yn A pc VDD sg13_lv_pmos m=1 w=0.24u l=0.13u ng=1
MPB2 yn B pc VDD sg13_lv_pmos m=1 w=0.24u l=0.13u ng=1
* Schmitt feedback on the C-branch nodes, gated by the mirror output
MNF VDD yn nc VSS sg13_lv_nmos m=1 w=0.36u l=0.13u ng=1
MPF VSS yn pc VDD sg13_lv_pmos m=1 w=0.54u l=0.13u ng=1
* output inverter
MNO Y yn VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPO Y yn VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
.ENDS
