* ---------------------------------------------------------------------------
* rf_source.inc  two-tone RF source and balun
* ---------------------------------------------------------------------------

* RF: two tones of prf dBm each, available from 50 ohm (frf2 off with arf2=0)
.param prf=-25 frf1=900meg frf2=910meg arf2=1
.param vrf={2*sqrt(2*50*1e-3*10**(prf/10))}
Vrf1 rfs1 0 dc 0 sin(0 {vrf} {frf1})
Vrf2 rfs2 rfs1 dc 0 sin(0 {arf2*vrf} {frf2})
Rrf rfs2 rfs 50
Xrfbal rfs 0 rfp rfn balun_lattice rdiff=200 f0=905meg cpin=0.45p
