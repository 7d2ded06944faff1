* an inverter of 16 fingers in one diffusion each side, too long for the ring contact reach
.SUBCKT LONG A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=11.84u l=130n ng=16
MP0 Y A VDD VDD sg13_lv_pmos w=17.92u l=130n ng=16
.ENDS
