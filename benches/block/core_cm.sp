mix_core output common mode, impedance and loop gain with the LO switching

* ---------------------------------------------------------------------------
* core_cm.sp  output common-mode impedance and loop gain
* ---------------------------------------------------------------------------

.include benches/lib/baluns.inc
.include benches/lib/lo_source.inc

* ---------------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------------

* Test currents, peak per tone: iout into each output, ibg into the loop's
* output node bg. One of the two is on in each run.
.param iout = 1u
.param ibg  = 5n
.param kout = 1
.param kbg  = 0

.param tone = {2*3.14159265*1e6}

* VDDA starts at vstart, so the start-up run ramps it from zero in 1 us
.param vstart = {vdd}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vdda  vdda_s 0 pwl(0 {vstart} 1u {vdd})
Rdda  vdda_s vdda 0.5

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Xcore vdda 0 rfp rfn lop lon vgrf vglo vbp vbl outa outb mix_core
Xbuf  vdda 0 outa outb vbn ifp ifn if_buf
Xlifp ifp if_load
Xlifn ifn if_load

* VGRF held at VREF, RF pins terminated without a signal
Egrf  vgrf 0 vref 0 1
Rrfp  rfp  0 100
Rrfn  rfn  0 100

* ---------------------------------------------------------------------------
* Test currents
* ---------------------------------------------------------------------------

* Ten tones on a 1 MHz grid, so a 1 us window holds whole periods of each and
* of the LO. The phases are spread to keep the crest factor low.
.func tones(t) { sin(1*tone*t) + sin(2*tone*t+1.1) + sin(3*tone*t+2.3)
+ + sin(5*tone*t+0.4) + sin(7*tone*t+2.9) + sin(10*tone*t+1.7)
+ + sin(14*tone*t+0.8) + sin(20*tone*t+2.0) + sin(30*tone*t+0.2)
+ + sin(50*tone*t+1.4) }

Bouta 0 outa     i = {kout*iout} * tones(time)
Boutb 0 outb     i = {kout*iout} * tones(time)
Bbg   0 xcore.bg i = {kbg*ibg} * tones(time)

.nodeset v(xcore.bg)=0.6 v(xcore.cm)=1.2 v(xcore.c1)=0.6
.nodeset v(xcore.ctail)=0.35 v(outa)=1.2 v(outb)=1.2

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set noaskquit
option method=gear reltol=1e-5 vntol=1n abstol=1p

* currents into the outputs
save v(outa) v(outb) v(xcore.bg)
tran 30p 1.6u 0.5u 30p
write core_cm_out.raw v(outa) v(outb) v(xcore.bg)
destroy all

* current into bg
alterparam kout = 0
alterparam kbg = 1
reset
save v(outa) v(outb) v(xcore.bg)
tran 30p 1.6u 0.5u 30p
write core_cm_bg.raw v(outa) v(outb) v(xcore.bg)
destroy all

* start-up of the loop from a supply ramp, LO and test currents off
alterparam kbg = 0
alterparam vlo = 0
alterparam vstart = 0
reset
save v(outa) v(outb) v(xcore.bg) v(vdda) v(vglo)
tran 1n 20u 0 5n
write core_cm_start.raw v(outa) v(outb) v(xcore.bg) v(vdda) v(vglo)
rusage time
.endc

.end
