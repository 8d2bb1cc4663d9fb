paua-mixer detector-monitor step at the TEST pin
* ---------------------------------------------------------------------------
* detmon.sp  TEST shift for a -30 and a -20 dBm tone
* ---------------------------------------------------------------------------
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.include benches/lib/register.inc
.include benches/lib/gain_code.inc
.include benches/lib/lo_source.inc
.include benches/lib/pins.inc
.include benches/lib/supplies.inc

* The register is held in detector-monitor mode, so the operating point
* already holds the no-RF level and no event instance doubles the time points.
* The tone is stepped within one run. The LO is off, since the detector does
* not see it. The post script takes each level's final value from the
* settling of TEST.
.param vlo=0
.param a30={2*sqrt(2*50*1e-3*10**(-30/10))}
.param a20={2*sqrt(2*50*1e-3*10**(-20/10))}
Vamp amp 0 pwl(0 0 100n 0 102n {a30} 600n {a30} 602n {a20})
Bstep rfstep 0 V = v(amp) * cos(2 * 3.14159265358979 * 900e6 * time)
Rstep rfstep rfs 50
Xrfbal rfs 0 rfp rfn balun_lattice rdiff=200 f0=905meg cpin=0.45p

Xdut vdda 0 vddd rfp rfn lop lon ifp ifn g0 g1 g2 g3 inj_l det_l bias_l test
+ paua_mixer

Xreg vddd 0 sdo inj_l det_l bias_l tcr_monitor

.include benches/lib/nodeset_mixer.inc
.control
set noaskquit
option method=gear reltol=1e-4 vntol=1n abstol=1p
save v(test) @n.xdut.xdet.xmp.nsg13_hv_nmos[ids] @n.xdut.xdet.xmn.nsg13_hv_nmos[ids]
tran 50p 1100n 0 100p
write detmon.raw v(test)
meas tran idp avg @n.xdut.xdet.xmp.nsg13_hv_nmos[ids] from=20n to=100n
meas tran idn avg @n.xdut.xdet.xmn.nsg13_hv_nmos[ids] from=20n to=100n
let det_idle_ua = (idp + idn) * 1e6
echo "det_idle_ua = $&det_idle_ua"
.endc
.end
