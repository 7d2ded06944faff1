* the nets of C2R that the strike plan reads, with one inner node of each diffusion type
.subckt C2R A B RESET_B Y VDD VSS
X0 S0 A gn VSS sg13_lv_nmos w=0.74u l=0.13u
X1 gn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 S0 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X3 S1 S0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X4 S1 S2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 S2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X6 S2 B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X7 S3 S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X8 S3 S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X9 Y S0 gp VDD sg13_lv_pmos w=1.12u l=0.13u
X10 gp S2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X11 Y S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X12 YK Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X13 YK Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends C2R
