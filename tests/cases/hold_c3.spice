* C3 cut down to one device on each storage node and on the keeper's inner node
.subckt C3 A B C RESET_B Y VDD VSS
X0 S0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 S1 S0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 S2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 S3 S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X4 YK Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends C3
