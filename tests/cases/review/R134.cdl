* a random cell of the generator's review: two Via1 pads of one net leave a notch in their lane (G12)
.SUBCKT R134 B Y VDD VSS
*.PININFO B:I Y:O VDD:B VSS:B
MN00 Y n2 VSS VSS sg13_lv_nmos w=740n l=130n
MN01 n1 n2 n0 VSS sg13_lv_nmos w=500n l=130n
MN02 n0 B n3 VSS sg13_lv_nmos w=500n l=130n
MP00 Y n0 VDD VDD sg13_lv_pmos w=300n l=130n
MN10 n2 n1 VSS VSS sg13_lv_nmos w=740n l=130n
MP10 n2 n2 n0 VDD sg13_lv_pmos w=740n l=130n
MP11 VDD n2 n3 VDD sg13_lv_pmos w=740n l=130n
.ENDS
