* C2R with a device line cut short
.subckt C2R A B RESET_B Y VDD VSS
X0 S0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 S1 S0 VDD sg13_lv_pmos w=0.3u l=0.13u
.ends C2R
