* a random cell of the generator's review: Via1 and Metal2 of one net in neighbouring columns (G9)
.SUBCKT R23 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN00 n2 n2 Y VSS sg13_lv_nmos w=740n l=130n
MN01 n2 n0 n1 VSS sg13_lv_nmos w=500n l=130n
MN02 Y n0 n0 VSS sg13_lv_nmos w=740n l=130n
MP00 n0 A VDD VDD sg13_lv_pmos w=1.12u l=130n
MP01 Y n2 n0 VDD sg13_lv_pmos w=740n l=130n
.ENDS
