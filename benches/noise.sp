paua-mixer double-sideband noise figure, estimated from .noise at two LO states
* ---------------------------------------------------------------------------
* noise.sp  DSB noise figure estimate at the IF
* ---------------------------------------------------------------------------
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.include benches/lib/gain_code.inc
.include benches/lib/rf_source.inc
.include benches/lib/lo_source.inc
.include benches/lib/pins.inc
.include benches/lib/supplies.inc
.param arf2=0

* KLU returns no noise vectors, so the sparse solver is forced here.
.option sparse

Xdut vdda 0 vddd rfp rfn lop lon ifp ifn g0 g1 g2 g3 inj_l det_l bias_l test
+ paua_mixer

* The register model's co-simulation cannot run a second analysis, so the
* mode pins are held low (normal mode) from a bench source instead.
Vmode   mode_s  0       0
Rinj    mode_s  inj_l   1k
Rdet    mode_s  det_l   1k
Rbias   mode_s  bias_l  1k

* ---------------------------------------------------------------------------
* LO state hold
* ---------------------------------------------------------------------------
* The LO gates are AC-coupled on chip, so no pin holds a static LO state.
* DC currents into the gate nets lift one side and pull the other through
* its bias resistor. They sum to zero at VGLO and leave every small-signal
* path of the mixer as it is.
Ihold_p 0                 xdut.xcore.glo_p  dc 0
Ihold_n xdut.xcore.glo_n  0                 dc 0

* buffer gain probe, differential at OUTA and OUTB
Iac_a   0                 xdut.outa         dc 0 ac 0
Iac_b   xdut.outb         0                 dc 0 ac 0

.include benches/lib/nodeset_mixer.inc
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
let up = v(xdut.xcore.glo_p) - v(xdut.vglo)
let down = v(xdut.vglo) - v(xdut.xcore.glo_n)
let hold_p = hold_start * lo_peak / up
let hold_n = hold_start * lo_peak / down
alter ihold_p dc = $&hold_p
alter ihold_n dc = $&hold_n
op
let lo_up_a_mv = 1000 * (v(xdut.xcore.glo_p) - v(xdut.vglo))
let lo_down_a_mv = 1000 * (v(xdut.vglo) - v(xdut.xcore.glo_n))
echo "lo_up_a_mv = $&lo_up_a_mv"
echo "lo_down_a_mv = $&lo_down_a_mv"

alter vrf1 acmag = 1
noise v(ifp,ifn) vrf1 lin 1 15meg 15meg 1
print all > noise_a.txt

* The buffer is AC-coupled and linear at the IF level, so its gain is taken
* here at its settled bias instead of from a long transient.
alter vrf1 acmag = 0
alter iac_a acmag = 1
alter iac_b acmag = 1
ac lin 1 15meg 15meg
let buffer_gain_db = db(mag(v(ifp) - v(ifn)) / mag(v(xdut.outa) - v(xdut.outb)))
echo "buffer_gain_db = $&buffer_gain_db"
alter iac_a acmag = 0
alter iac_b acmag = 0
destroy all

* ---------------------------------------------------------------------------
* State B, LO- gates high
* ---------------------------------------------------------------------------
let hold_back = -hold_start
alter ihold_p dc = $&hold_back
alter ihold_n dc = $&hold_back
op
let up = v(xdut.xcore.glo_n) - v(xdut.vglo)
let down = v(xdut.vglo) - v(xdut.xcore.glo_p)
let hold_p = -hold_start * lo_peak / down
let hold_n = -hold_start * lo_peak / up
alter ihold_p dc = $&hold_p
alter ihold_n dc = $&hold_n
op
let lo_up_b_mv = 1000 * (v(xdut.xcore.glo_n) - v(xdut.vglo))
let lo_down_b_mv = 1000 * (v(xdut.vglo) - v(xdut.xcore.glo_p))
echo "lo_up_b_mv = $&lo_up_b_mv"
echo "lo_down_b_mv = $&lo_down_b_mv"

alter vrf1 acmag = 1
noise v(ifp,ifn) vrf1 lin 1 15meg 15meg 1
print all > noise_b.txt
alter vrf1 acmag = 0
destroy all

* ---------------------------------------------------------------------------
* Core conversion, single tone, LO running
* ---------------------------------------------------------------------------
* The common-mode loop crosses unity near 2 to 4 MHz, so OUTA and OUTB take
* about 0.4 us to settle after the LO starts. The post script takes the last
* of nine IF periods and checks it against the one before.
alter ihold_p dc = 0
alter ihold_n dc = 0
save v(xdut.outa) v(xdut.outb)
tran 25p 600n 0 25p
write noise_tran.raw v(xdut.outa) v(xdut.outb)
.endc
.end
