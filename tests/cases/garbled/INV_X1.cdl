* INV_X1 with a device line cut short
.SUBCKT INV_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP0 Y A VDD
.ENDS
