paua-mixer two-tone case, injection off then normal
* ---------------------------------------------------------------------------
* twotone.sp  IMD3 suppression and conversion gain
* ---------------------------------------------------------------------------
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.include benches/lib/register.inc
.include benches/lib/gain_code.inc
.include benches/lib/rf_source.inc
.include benches/lib/lo_source.inc
.include benches/lib/pins.inc
.include benches/lib/supplies.inc

* device under test
Xdut vdda 0 vddd rfp rfn lop lon ifp ifn g0 g1 g2 g3 inj_l det_l bias_l test
+ paua_mixer

* register: reset, load 01 (injection off), later load 00 (normal)
* MSB first, SDI taken on rising SCK, mode loaded on rising SLD
.param tr=1n
Vsck sck_s 0 pwl(0 0 20n 0 {20n+tr} {vddd} 25n {vddd} {25n+tr} 0
+ 40n 0 {40n+tr} {vddd} 45n {vddd} {45n+tr} 0
+ 610n 0 {610n+tr} {vddd} 615n {vddd} {615n+tr} 0
+ 630n 0 {630n+tr} {vddd} 635n {vddd} {635n+tr} 0)
Vsdi sdi_s 0 pwl(0 0 30n 0 {30n+tr} {vddd} 600n {vddd} {600n+tr} 0)
Vsld sld_s 0 pwl(0 0 50n 0 {50n+tr} {vddd} 55n {vddd} {55n+tr} 0
+ 640n 0 {640n+tr} {vddd} 645n {vddd} {645n+tr} 0)
Vrst rst_s 0 pwl(0 0 10n 0 {10n+tr} {vddd})
Rsck sck_s sck 50
Rsdi sdi_s sdi 50
Rsld sld_s sld 50
Rrst rst_s rst 50
Xreg vddd 0 sck sdi sld rst sdo inj_l det_l bias_l tcr_model

.include benches/lib/nodeset_mixer.inc
.control
set noaskquit
option method=gear reltol=1e-5 vntol=1n abstol=1p
save v(ifp) v(ifn) i(Vdda) i(Vddd)
tran 25p 1000n 0 25p
write twotone.raw v(ifp) v(ifn)
let idd = -i(Vdda) - i(Vddd)
meas tran idd_ma avg idd from=800n to=1000n
let idd_ma = idd_ma * 1000
echo "twotone_idd_ma = $&idd_ma"
.endc
.end
