* fingers, schematic
.subckt pair A B G H VSS
Xmain  B G A VSS sg13_hv_nmos w=20u l=0.45u ng=3
Xother A H B VSS sg13_hv_nmos w=8u  l=0.45u ng=1
.ends pair
