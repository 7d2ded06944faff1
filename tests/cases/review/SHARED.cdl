* one column carries the NMOS gate of A and a PMOS gate of B, so both ports may want it
.SUBCKT SHARED A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP0 Y B VDD VDD sg13_lv_pmos w=1.12u l=130n
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
