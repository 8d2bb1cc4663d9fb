* order, schematic
.subckt order VDD VSS IN INB OUTA OUTB BIAS

Xrd_a   VDD   ra1   VSS   rsil  w=2u  l=10u
Xrd_b   VDD   rb1   VSS   rsil  w=2u  l=10u
Xre_a   ra1   OUTA  VSS   rsil  w=2u  l=10u
Xre_b   rb1   OUTB  VSS   rsil  w=2u  l=10u  $ two segments per side

Xin_a   OUTA  IN    tail  VSS   sg13_hv_nmos  w=8u  l=0.45u  ng=2
Xin_b   OUTB  INB   tail  VSS   sg13_hv_nmos  w=8u  l=0.45u  ng=2
Xtail   tail  BIAS  VSS   VSS   sg13_hv_nmos  w=4u  l=1u     ng=1

Xsense  OUTA  OUTB  VSS   rppd  w=0.5u  l=40u  $ drawn as two halves
Xcout   OUTA  VSS   cap_cmim  w=10u  l=10u
Xdummy  VDD   VDD   VSS   rsil  w=2u  l=10u

.ends order
