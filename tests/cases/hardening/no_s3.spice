* C2R without S3, so that a state node is missing
.subckt C2R A B RESET_B Y VDD VSS
X0 S0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 S1 S0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 S2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 Y VSS 1f
.ends C2R
