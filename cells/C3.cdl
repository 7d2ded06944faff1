* PLAID C3, 3-input Muller C-element with reset, four interlocked storage nodes
* S0 and S2 hold !Y, S1 and S3 hold Y. Y is driven from S0 and S2 by a guard stage
* and feeds nothing but its own weak keeper.
.SUBCKT C3 A B C RESET_B Y VDD VSS
*.PININFO A:I B:I C:I RESET_B:I Y:O VDD:B VSS:B

* S0 pull-up
MP0R S0 RESET_B VDD VDD sg13_lv_pmos w=600n l=130n
MP0C s0p C VDD VDD sg13_lv_pmos w=600n l=130n
MP0B s0o B s0p VDD sg13_lv_pmos w=600n l=130n
MP0A S0 A s0o VDD sg13_lv_pmos w=600n l=130n
MP0F S0 S3 s0q VDD sg13_lv_pmos w=600n l=130n
MP0FA s0q A VDD VDD sg13_lv_pmos w=600n l=130n
MP0FB s0q B VDD VDD sg13_lv_pmos w=600n l=130n
MP0FC s0q C VDD VDD sg13_lv_pmos w=600n l=130n
* S0 pull-down
MN0R s0r RESET_B VSS VSS sg13_lv_nmos w=740n l=130n
MN0C s0u C s0r VSS sg13_lv_nmos w=740n l=130n
MN0B s0n B s0u VSS sg13_lv_nmos w=740n l=130n
MN0A S0 A s0n VSS sg13_lv_nmos w=740n l=130n
MN0F S0 S1 s0m VSS sg13_lv_nmos w=740n l=130n
MN0FA s0m A s0r VSS sg13_lv_nmos w=740n l=130n
MN0FB s0m B s0r VSS sg13_lv_nmos w=740n l=130n
MN0FC s0m C s0r VSS sg13_lv_nmos w=740n l=130n

* S2, as S0 with S1 on the pull-up and S3 on the pull-down
MP2R S2 RESET_B VDD VDD sg13_lv_pmos w=600n l=130n
MP2C s2p C VDD VDD sg13_lv_pmos w=600n l=130n
MP2B s2o B s2p VDD sg13_lv_pmos w=600n l=130n
MP2A S2 A s2o VDD sg13_lv_pmos w=600n l=130n
MP2F S2 S1 s2q VDD sg13_lv_pmos w=600n l=130n
MP2FA s2q A VDD VDD sg13_lv_pmos w=600n l=130n
MP2FB s2q B VDD VDD sg13_lv_pmos w=600n l=130n
MP2FC s2q C VDD VDD sg13_lv_pmos w=600n l=130n
MN2R s2r RESET_B VSS VSS sg13_lv_nmos w=740n l=130n
MN2C s2u C s2r VSS sg13_lv_nmos w=740n l=130n
MN2B s2n B s2u VSS sg13_lv_nmos w=740n l=130n
MN2A S2 A s2n VSS sg13_lv_nmos w=740n l=130n
MN2F S2 S3 s2m VSS sg13_lv_nmos w=740n l=130n
MN2FA s2m A s2r VSS sg13_lv_nmos w=740n l=130n
MN2FB s2m B s2r VSS sg13_lv_nmos w=740n l=130n
MN2FC s2m C s2r VSS sg13_lv_nmos w=740n l=130n

* S1 and S3
MP1 S1 S0 VDD VDD sg13_lv_pmos w=300n l=130n
MN1 S1 S2 VSS VSS sg13_lv_nmos w=740n l=130n
MP3 S3 S2 VDD VDD sg13_lv_pmos w=300n l=130n
MN3 S3 S0 VSS VSS sg13_lv_nmos w=740n l=130n

* guard stage, three parallel stacks each side
MPGA0 Y S0 gpa VDD sg13_lv_pmos w=1.12u l=130n
MPGA2 gpa S2 VDD VDD sg13_lv_pmos w=1.12u l=130n
MPGB0 Y S0 gpb VDD sg13_lv_pmos w=1.12u l=130n
MPGB2 gpb S2 VDD VDD sg13_lv_pmos w=1.12u l=130n
MPGC0 Y S0 gpc VDD sg13_lv_pmos w=1.12u l=130n
MPGC2 gpc S2 VDD VDD sg13_lv_pmos w=1.12u l=130n
MNGA0 Y S0 gna VSS sg13_lv_nmos w=740n l=130n
MNGA2 gna S2 VSS VSS sg13_lv_nmos w=740n l=130n
MNGB0 Y S0 gnb VSS sg13_lv_nmos w=740n l=130n
MNGB2 gnb S2 VSS VSS sg13_lv_nmos w=740n l=130n
MNGC0 Y S0 gnc VSS sg13_lv_nmos w=740n l=130n
MNGC2 gnc S2 VSS VSS sg13_lv_nmos w=740n l=130n

* weak keeper on Y
MPK YK Y VDD VDD sg13_lv_pmos w=300n l=130n
MNK YK Y VSS VSS sg13_lv_nmos w=300n l=130n
MPKF Y YK VDD VDD sg13_lv_pmos w=300n l=500n
MNKF Y YK VSS VSS sg13_lv_nmos w=300n l=500n
.ENDS
