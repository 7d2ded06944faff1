* a random cell of the generator's review: a rib position that does not route (G13)
.SUBCKT R308 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN00 Y n0 VSS VSS sg13_lv_nmos w=300n l=130n
MN01 VSS n1 Y VSS sg13_lv_nmos w=500n l=130n
MP00 VDD A Y VDD sg13_lv_pmos w=500n l=130n
MP01 n0 A VDD VDD sg13_lv_pmos w=300n l=130n
MP02 VDD n1 n1 VDD sg13_lv_pmos w=1.12u l=130n
MN10 VSS n0 n1 VSS sg13_lv_nmos w=740n l=130n
MP10 Y n0 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN20 Y A n1 VSS sg13_lv_nmos w=500n l=130n
MN21 n1 n1 Y VSS sg13_lv_nmos w=740n l=130n
MN22 n1 n0 n0 VSS sg13_lv_nmos w=740n l=130n
MP20 Y n1 n0 VDD sg13_lv_pmos w=300n l=130n
MP21 VDD n0 n1 VDD sg13_lv_pmos w=500n l=130n
MN30 n1 n1 VSS VSS sg13_lv_nmos w=500n l=130n
MN31 n0 n1 Y VSS sg13_lv_nmos w=500n l=130n
MN32 VSS n1 n0 VSS sg13_lv_nmos w=500n l=130n
MP30 VDD A Y VDD sg13_lv_pmos w=740n l=130n
MP31 Y n1 VDD VDD sg13_lv_pmos w=300n l=130n
MP32 VDD n0 n0 VDD sg13_lv_pmos w=500n l=130n
.ENDS
