* C2R with no .ends
.subckt C2R A B RESET_B Y VDD VSS
X0 S0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
