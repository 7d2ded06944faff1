* PAIRS, three drain nets at drawn distances for tests/test_pairs.py
* x has an N and a P drain, y an N drain only, z an N and a P drain.
.subckt PAIRS A B C VDD VSS
X0 x A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 x A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 z C VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X4 z C VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Cw0 x y 1.2e-16
Cw1 y z 0.8e-16
.ends PAIRS
