* A small stage core in the form signoff's extraction writes (two column pairs, capacitance only), written for
* tests/test_add_straps.py: two tail units, both decoupling caps (left: net_n..., right: net_...), RCD, 4 Q1, 4 Q2.
.subckt lna_stage1 BP BN CP CN VCAS VSS
X0 e VSS VSS rppd l=2.05u w=4u
X1 net_31_n7_17 VSS VSS rppd l=2.8u w=20u
X2 vc net_31_n7_17 cap_cmim l=15u w=15u
X3 VCAS vc VSS rppd l=0.5u w=2u
X4 e VSS VSS rppd l=2.05u w=4u
X5 vc net_n51_n7_17 cap_cmim l=15u w=15u
X6 net_n51_n7_17 VSS VSS rppd l=2.8u w=20u
X7 CN vc xn VSS npn13g2 nx=1
X8 CN vc xn VSS npn13g2 nx=1
X9 xp BP e VSS npn13g2 nx=1
X10 xp BP e VSS npn13g2 nx=1
X11 xn BN e VSS npn13g2 nx=1
X12 xn BN e VSS npn13g2 nx=1
X13 CP vc xp VSS npn13g2 nx=1
X14 CP vc xp VSS npn13g2 nx=1
Cw0 VSS vc 1.0e-14
.ends
