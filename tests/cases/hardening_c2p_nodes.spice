* the nets of C2P that the deck and the watch read
.subckt C2P A P RESET_B Y VDD VSS
X0 S0 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 S0 P VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X2 S1 S0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X3 S1 S2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 S2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 S3 S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X6 S3 S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X7 Y S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X8 Y S2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends C2P
