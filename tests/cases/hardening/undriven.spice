* a node with nothing to hold it: 5 fF here and the bench's 5 fF load make 10 fF
.subckt UNDRIVEN Y VDD VSS
C0 Y VSS 5f
.ends UNDRIVEN
