* ixstmaj3_1: Schmitt majority, two copies of the mirror network a side with feedback on x and z, and output inverter
.SUBCKT ixstmaj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* nMOS rail copy, VSS to x
MN0A1 nab0 A VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MN0B1 x B nab0 VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MN0C nc0 C VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MN0A2 x A nc0 VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MN0B2 x B nc0 VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
* nMOS output copy, x to yn
MN1A1 nab1 A x VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MN1B1 yn B nab1 VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MN1C nc1 C x VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MN1A2 yn A nc1 VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
MN1B2 yn B nc1 VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1
* pMOS rail copy, VDD to z
MP0A1 pab0 A VDD VDD sg13_lv_pmos m=1 w=0.46u l=0.13u ng=1
MP0B1 z B pab0 VDD sg13_lv_pmos m=1 w=0.46u l=0.13u ng=1
MP0C pc0 C VDD VDD sg13_lv_pmos m=1 w=0.46u l=0.13u ng=1
MP0A2 z A pc0 VDD sg13_lv_pmos m=1 w=0.46u l=0.13u ng=1
MP0B2 z B pc0 VDD sg13_lv_pmos m=1 w=0.46u l=0.13u ng=1
* pMOS output copy, z to yn
MP1A1 pab1 A z VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP1B1 yn B pab1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP1C pc1 C z VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP1A2 yn A pc1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP1B2 yn B pc1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* Schmitt feedback on x and z, gated by the mirror output
MNF VDD yn x VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MPF VSS yn z VDD sg13_lv_pmos m=1 w=0.22u l=0.13u ng=1
* output inverter
MNO Y yn VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MPO Y yn VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
.ENDS
