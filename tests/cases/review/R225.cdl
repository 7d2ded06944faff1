* a random cell of the generator's review: Via1 and Metal2 of one net in neighbouring columns (G9)
.SUBCKT R225 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN00 Y A n1 VSS sg13_lv_nmos w=740n l=130n
MP00 n0 n1 VDD VDD sg13_lv_pmos w=740n l=130n
MN10 n1 n1 VSS VSS sg13_lv_nmos w=500n l=130n
MN11 Y n0 n0 VSS sg13_lv_nmos w=500n l=130n
MN12 n1 A VSS VSS sg13_lv_nmos w=500n l=130n
MP10 Y n0 n1 VDD sg13_lv_pmos w=740n l=130n
MP11 Y n1 n1 VDD sg13_lv_pmos w=300n l=130n
.ENDS
