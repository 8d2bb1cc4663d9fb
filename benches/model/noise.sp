mix_core output noise at two static LO states, core and IF buffer in their load
* ---------------------------------------------------------------------------
* noise.sp  IF noise densities of the core for the model
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/rf_source.inc
.include benches/lib/lo_source.inc
.include benches/lib/supplies.inc

* VGRF DC
.param vgrf = 1.0

* KLU returns no noise vectors, so the sparse solver is forced here.
.option sparse

* ---------------------------------------------------------------------------
* Blocks and loads
* ---------------------------------------------------------------------------
* The RF source's 50 ohm is the noise reference. The LO balun is terminated
* by the LO source's 50 ohm, and its sine never runs because this deck has
* no transient.
Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Xcore vdda 0 rfp rfn lop lon vgrf vglo vbp vbl outa outb cmg cmg mix_core
Xbuf  vdda 0 outa outb vbn ifp ifn if_buf
Xlifp ifp  if_load
Xlifn ifn  if_load

* VGRF bench source through a 10 ohm bench resistor
Vgrf  vgrf_s 0    dc {vgrf}
Rgrf  vgrf_s vgrf 10

* ---------------------------------------------------------------------------
* LO state hold
* ---------------------------------------------------------------------------
* As in benches/noise.sp, DC currents into the AC-coupled LO gate nets lift
* one side and pull the other through its bias resistor, and leave every
* small-signal path as it is.
Ihold_p 0          xcore.glo_p  dc 0
Ihold_n xcore.glo_n  0          dc 0

* The core's common-mode loop starts open from all-zero, so the operating
* point starts near its balance.
.nodeset v(cmg)=0.6 v(xcore.cm)=1.2 v(xcore.c1)=0.6
.nodeset v(xcore.ctail)=0.35 v(outa)=1.2 v(outb)=1.2

.control
set noaskquit
set sqrnoise
option method=gear reltol=1e-4 vntol=1n

* half the differential LO peak of a 0 dBm drive, and a first current
* through the 1.1 kohm gate resistors
let lo_peak = 0.445
let hold_start = 0.4m

* ---------------------------------------------------------------------------
* State A, LO+ gates high
* ---------------------------------------------------------------------------
alter ihold_p dc = $&hold_start
alter ihold_n dc = $&hold_start
op
let up = v(xcore.glo_p) - v(vglo)
let down = v(vglo) - v(xcore.glo_n)
let hold_p = hold_start * lo_peak / up
let hold_n = hold_start * lo_peak / down
alter ihold_p dc = $&hold_p
alter ihold_n dc = $&hold_n
op
let lo_up_a_mv = 1000 * (v(xcore.glo_p) - v(vglo))
let lo_down_a_mv = 1000 * (v(vglo) - v(xcore.glo_n))
let vref_v = v(vref)
let vgrf_v = v(vgrf)
let vglo_v = v(vglo)
let vout_v = v(outa)
echo "lo_up_a_mv = $&lo_up_a_mv"
echo "lo_down_a_mv = $&lo_down_a_mv"
echo "noise_vref_v = $&vref_v"
echo "noise_vgrf_v = $&vgrf_v"
echo "noise_vglo_v = $&vglo_v"
echo "noise_vout_v = $&vout_v"

alter vrf1 acmag = 1
noise v(ifp,ifn) vrf1 lin 1 15meg 15meg 1
print all > noise_a.txt
alter vrf1 acmag = 0
destroy all

* ---------------------------------------------------------------------------
* State B, LO- gates high
* ---------------------------------------------------------------------------
let hold_back = -hold_start
alter ihold_p dc = $&hold_back
alter ihold_n dc = $&hold_back
op
let up = v(xcore.glo_n) - v(vglo)
let down = v(vglo) - v(xcore.glo_p)
let hold_p = -hold_start * lo_peak / down
let hold_n = -hold_start * lo_peak / up
alter ihold_p dc = $&hold_p
alter ihold_n dc = $&hold_n
op
let lo_up_b_mv = 1000 * (v(xcore.glo_n) - v(vglo))
let lo_down_b_mv = 1000 * (v(vglo) - v(xcore.glo_p))
echo "lo_up_b_mv = $&lo_up_b_mv"
echo "lo_down_b_mv = $&lo_down_b_mv"

alter vrf1 acmag = 1
noise v(ifp,ifn) vrf1 lin 1 15meg 15meg 1
print all > noise_b.txt
alter vrf1 acmag = 0
destroy all
.endc
.end
