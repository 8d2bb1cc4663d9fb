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

* The tone is stepped within one run because the register model cannot
* restart. The LO is off, since the detector does not see it, so the run
* may take long steps while TEST settles after its gate closes. The post
* script takes each level's final value from the settling of TEST.
.param vlo=0
.param a30={2*sqrt(2*50*1e-3*10**(-30/10))}
.param a20={2*sqrt(2*50*1e-3*10**(-20/10))}
Vamp amp 0 pwl(0 0 2000n 0 2002n {a30} 2300n {a30} 2302n {a20})
Bstep rfstep 0 V = v(amp) * cos(2 * 3.14159265358979 * 900e6 * time)
Rstep rfstep rfs 50
Xrfbal rfs 0 rfp rfn balun_lattice rdiff=200 f0=905meg cpin=0.45p

Xdut vdda 0 vddd rfp rfn lop lon ifp ifn g0 g1 g2 g3 inj_l det_l bias_l test
+ paua_mixer

* register: load 10 (detector monitor), MSB first on rising SCK
.param tr=1n
Vsck sck_s 0 pwl(0 0 20n 0 {20n+tr} {vddd} 25n {vddd} {25n+tr} 0
+ 40n 0 {40n+tr} {vddd} 45n {vddd} {45n+tr} 0)
Vsdi sdi_s 0 pwl(0 0 15n 0 {15n+tr} {vddd} 30n {vddd} {30n+tr} 0)
Vsld sld_s 0 pwl(0 0 50n 0 {50n+tr} {vddd} 55n {vddd} {55n+tr} 0)
Vrst rst_s 0 pwl(0 0 10n 0 {10n+tr} {vddd})
Rsck sck_s sck 50
Rsdi sdi_s sdi 50
Rsld sld_s sld 50
Rrst rst_s rst 50
Xreg vddd 0 sck sdi sld rst sdo inj_l det_l bias_l tcr_model

.include benches/lib/nodeset_mixer.inc
.control
set noaskquit
option method=gear reltol=1e-4 vntol=1n abstol=1p
save v(test) @n.xdut.xdet.xmp.nsg13_hv_nmos[ids] @n.xdut.xdet.xmn.nsg13_hv_nmos[ids]
tran 50p 2600n 0 100p
write detmon.raw v(test)
meas tran idp avg @n.xdut.xdet.xmp.nsg13_hv_nmos[ids] from=1800n to=2000n
meas tran idn avg @n.xdut.xdet.xmn.nsg13_hv_nmos[ids] from=1800n to=2000n
let det_idle_ua = (idp + idn) * 1e6
echo "det_idle_ua = $&det_idle_ua"
.endc
.end
