* a random cell of the generator's review: a poly landing's Metal1 island under the least area (G10)
.SUBCKT R3 Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN00 VSS n1 n0 VSS sg13_lv_nmos w=300n l=130n
MN01 VSS n1 Y VSS sg13_lv_nmos w=300n l=130n
MP00 VDD n0 n1 VDD sg13_lv_pmos w=500n l=130n
MN10 n1 n0 VSS VSS sg13_lv_nmos w=740n l=130n
MP10 n0 n1 n1 VDD sg13_lv_pmos w=300n l=130n
.ENDS
