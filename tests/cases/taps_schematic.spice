* taps, schematic
.subckt taps VDD VSS REF D

Xr1  VDD  t1   VSS  rppd  w=0.5u  l=20u
Xr2  t1   REF  VSS  rppd  w=0.5u  l=20u
Xr3  REF  t2   VSS  rppd  w=0.5u  l=20u
Xr4  t2   VSS  VSS  rppd  w=0.5u  l=20u  $ each drawn as two segments

Xcd  D    VSS  cap_cmim  w=9.9u  l=9.9u  $ drawn as two halves
Xcr  REF  VSS  cap_cmim  w=10u   l=10u
Xm   D    REF  VSS  VSS  sg13_hv_nmos  w=4u  l=1u  ng=1

.ends taps
