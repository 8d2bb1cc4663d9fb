paua-mixer LO leakage at the IF pins
* ---------------------------------------------------------------------------
* loleak.sp  differential LO at IFP-IFN against the LO drive
* ---------------------------------------------------------------------------
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.include benches/lib/register.inc
.include benches/lib/gain_code.inc
.include benches/lib/rf_source.inc
.include benches/lib/lo_source.inc
.include benches/lib/pins.inc
.include benches/lib/supplies.inc
.include benches/lib/reset_normal.inc
.param prf=-200

Xdut vdda 0 vddd rfp rfn lop lon ifp ifn g0 g1 g2 g3 inj_l det_l bias_l test
+ paua_mixer

.include benches/lib/nodeset_mixer.inc
.control
set noaskquit
option method=gear reltol=1e-3 vntol=1n
save v(ifp) v(ifn) v(lop) v(lon)
tran 25p 110n 0 25p
write loleak.raw v(ifp) v(ifn) v(lop) v(lon)
.endc
.end
