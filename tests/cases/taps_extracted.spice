* taps, extracted by Magic
.subckt taps VDD VSS REF D
X0 net_1 VDD VSS rppd l=10u w=0.5u
X1 net_1 net_2 VSS rppd l=10u w=0.5u
X2 net_3 net_2 VSS rppd l=10u w=0.5u
X3 net_3 REF VSS rppd l=10u w=0.5u
X4 REF net_4 VSS rppd l=10u w=0.5u
X5 net_5 net_4 VSS rppd l=10u w=0.5u
X6 net_5 net_6 VSS rppd l=10u w=0.5u
X7 VSS net_6 VSS rppd l=10u w=0.5u
X8 D VSS cap_cmim l=7u w=7u
X9 REF VSS cap_cmim l=10u w=10u
X10 D VSS cap_cmim l=7u w=7u
X11 VSS REF D VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
C0 net_2 VSS 0.3e-15
.ends taps
