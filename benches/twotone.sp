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

* register outputs as loading 01 (injection off) with SLD rising at 50 ns
* and 00 (normal) with SLD rising at 840 ns gives them
* The post script reads a 400 ns Hann window in each mode, off from 400 ns
* and normal from 1100 ns. Each opens 250 ns or more after a change, because
* the core's common-mode loop and VGRF move the products for about 200 ns.
Xreg vddd 0 sdo inj_l det_l bias_l tcr_off_window t_off=51.5n t_normal=841.5n

.include benches/lib/nodeset_mixer.inc
.control
set noaskquit
* Trapezoidal integration reaches the floor of make floor at 25 ps, where
* gear needed the doubled density that an event instance forces. The local
* error, not the 25 ps step, sets the time points, so reltol 3e-5 halves the
* run against 1e-5 (design notes 4.8).
option method=trap reltol=3e-5 vntol=1n abstol=1p
save v(ifp) v(ifn) i(Vdda) i(Vddd)
tran 25p 1500n 0 25p
write twotone.raw v(ifp) v(ifn)
let idd = -i(Vdda) - i(Vddd)
meas tran idd_ma avg idd from=1100n to=1500n
let idd_ma = idd_ma * 1000
echo "twotone_idd_ma = $&idd_ma"
.endc
.end
