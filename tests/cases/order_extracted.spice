* order, extracted by Magic
.subckt order VDD VSS IN INB OUTA OUTB BIAS
X0 tail INB OUTB VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.45u pre_layout=0
X1 net_3_5_20 OUTB VSS rsil l=10u w=2u
X2 VDD VDD VSS rsil l=10u w=2u
X3 OUTA IN tail VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.45u pre_layout=0
X4 net_n2_1_40 OUTA VSS rppd l=20u w=0.5u
X5 VDD net_n3_5_20 VSS rsil l=10u w=2u
X6 OUTA VSS cap_cmim l=10u w=10u
X7 tail IN OUTA VSS sg13_hv_nmos ad=3p pd=10u as=5p ps=12u w=4u l=0.45u pre_layout=0
X8 OUTA VSS rppd l=2u w=1u
X9 net_n2_1_40 OUTB VSS rppd l=20u w=0.5u
X10 net_n3_5_20 OUTA VSS rsil l=10u w=2u
X11 VSS BIAS tail VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=1u pre_layout=0
X12 VDD net_3_5_20 VSS rsil l=10u w=2u
X13 OUTB INB tail VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.45u pre_layout=0
C0 OUTA VSS 1.2e-15
C1 net_3_5_20 VSS 0.4e-15
.ends order
