* ---------------------------------------------------------------------------
* bias_standin.inc  bench replicas for VREF and VGLO
* ---------------------------------------------------------------------------

* RF replica at the RF device density, LO replica at the LO device density
* the unit VBP diode and the bleed finger on VBL,
* each fed by a fixed ideal current. The large plain capacitors hold the nodes
* as the low-impedance bias outputs would, so VGRF sees only the bench 100 ohm.
.subckt bias_standin vdda vref vglo vbp vbl
Iref     0      vref    33.6u
Xrep_rf  vref   vref    0     0  sg13_hv_nmos  w=2u  l=0.45u  ng=1
Cref     vref   0       1u

Iglo     0      vglo    33.6u
Xrep_lo  vglo   vglo    slo   0  sg13_hv_nmos  w=6u  l=0.45u  ng=1
Xrep_rs  slo    0       0        rppd          w=1u  l=11.5u
Cglo     vglo   0       1u

Ibp      vbp    0       20u
Xrep_bp  vbp    vbp     vdda  vdda  sg13_hv_pmos  w=10u  l=2u  ng=1

Ibl      vbl    0       17.8u
Xrep_bl  vbl    vbl     vdda  vdda  sg13_hv_pmos  w=10u  l=1u  ng=1
.ends bias_standin
