* a random cell of the generator's review: a short lane snapped under the least area (G11)
.SUBCKT R127 B Y VDD VSS
*.PININFO B:I Y:O VDD:B VSS:B
MN00 n0 B VSS VSS sg13_lv_nmos w=500n l=130n
MP00 Y n0 VDD VDD sg13_lv_pmos w=300n l=130n
.ENDS
