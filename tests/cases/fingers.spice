* fingers, extracted by Magic
.subckt pair A B G H VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=0.45u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=3p pd=10u as=5p ps=12u w=8u l=0.45u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.45u pre_layout=0
X3 A H B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=0.45u pre_layout=0
X4 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=1u pre_layout=0
X5 A B VSS rppd w=0.5u l=4u
Cw0 A VSS 1.5e-15
.ends pair
