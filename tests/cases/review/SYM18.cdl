* a row of inverters from the generator's review: the rib search and pins placed after it (G14)
* 18 inverters, the right half mirrored
.SUBCKT SYM18 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15 Y16 Y17 VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I A8:I A9:I A10:I A11:I A12:I A13:I A14:I A15:I A16:I A17:I Y0:O Y1:O Y2:O Y3:O Y4:O Y5:O Y6:O Y7:O Y8:O Y9:O Y10:O Y11:O Y12:O Y13:O Y14:O Y15:O Y16:O Y17:O VDD:B VSS:B
MN0 Y0 A0 VSS VSS sg13_lv_nmos w=740n l=130n
MP0 Y0 A0 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN1 Y1 A1 VSS VSS sg13_lv_nmos w=740n l=130n
MP1 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN2 Y2 A2 VSS VSS sg13_lv_nmos w=740n l=130n
MP2 Y2 A2 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN3 Y3 A3 VSS VSS sg13_lv_nmos w=740n l=130n
MP3 Y3 A3 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN4 Y4 A4 VSS VSS sg13_lv_nmos w=740n l=130n
MP4 Y4 A4 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN5 Y5 A5 VSS VSS sg13_lv_nmos w=740n l=130n
MP5 Y5 A5 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN6 Y6 A6 VSS VSS sg13_lv_nmos w=740n l=130n
MP6 Y6 A6 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN7 Y7 A7 VSS VSS sg13_lv_nmos w=740n l=130n
MP7 Y7 A7 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN8 Y8 A8 VSS VSS sg13_lv_nmos w=740n l=130n
MP8 Y8 A8 VDD VDD sg13_lv_pmos w=1.12u l=130n
MN9 VSS A9 Y9 VSS sg13_lv_nmos w=740n l=130n
MP9 VDD A9 Y9 VDD sg13_lv_pmos w=1.12u l=130n
MN10 VSS A10 Y10 VSS sg13_lv_nmos w=740n l=130n
MP10 VDD A10 Y10 VDD sg13_lv_pmos w=1.12u l=130n
MN11 VSS A11 Y11 VSS sg13_lv_nmos w=740n l=130n
MP11 VDD A11 Y11 VDD sg13_lv_pmos w=1.12u l=130n
MN12 VSS A12 Y12 VSS sg13_lv_nmos w=740n l=130n
MP12 VDD A12 Y12 VDD sg13_lv_pmos w=1.12u l=130n
MN13 VSS A13 Y13 VSS sg13_lv_nmos w=740n l=130n
MP13 VDD A13 Y13 VDD sg13_lv_pmos w=1.12u l=130n
MN14 VSS A14 Y14 VSS sg13_lv_nmos w=740n l=130n
MP14 VDD A14 Y14 VDD sg13_lv_pmos w=1.12u l=130n
MN15 VSS A15 Y15 VSS sg13_lv_nmos w=740n l=130n
MP15 VDD A15 Y15 VDD sg13_lv_pmos w=1.12u l=130n
MN16 VSS A16 Y16 VSS sg13_lv_nmos w=740n l=130n
MP16 VDD A16 Y16 VDD sg13_lv_pmos w=1.12u l=130n
MN17 VSS A17 Y17 VSS sg13_lv_nmos w=740n l=130n
MP17 VDD A17 Y17 VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
