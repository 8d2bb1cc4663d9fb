paua-mixer supply current in normal mode
* ---------------------------------------------------------------------------
* idd.sp  VDDA plus VDDD current, LO applied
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

.control
set noaskquit
option method=gear reltol=1e-4
save i(Vdda) i(Vddd)
tran 25p 300n 0 25p
let idd = -i(Vdda) - i(Vddd)
meas tran iavg avg idd from=100n to=300n
let idd_ma = iavg * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
