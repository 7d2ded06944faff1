* INV_X1 whose ports are in another order than its cell source
.SUBCKT INV_X1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
