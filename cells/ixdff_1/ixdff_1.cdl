* ixdff_1: transmission-gate master-slave flip-flop, rising edge, no reset
.SUBCKT ixdff_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock inverters
MNC1 clkn CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPC1 clkn CLK VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNC2 clkp clkn VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPC2 clkp clkn VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
* input inverter
MND db D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPD db D VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
* master: open while CLK is low, held by a clocked inverter while CLK is high
MNT1 m clkn db VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPT1 m clkp db VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNM mb m VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPM mb m VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNF1 nf mb VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNF2 m clkp nf VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPF1 pf mb VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MPF2 m clkn pf VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
* slave: open while CLK is high, held by a clocked inverter while CLK is low
MNT2 s clkp mb VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPT2 s clkn mb VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNS sb s VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPS sb s VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNG1 ng sb VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNG2 s clkn ng VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPG1 pg sb VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MPG2 s clkp pg VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
* output inverter
MNQ Q sb VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPQ Q sb VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
.ENDS
