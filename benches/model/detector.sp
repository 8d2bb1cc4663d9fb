Square-law detector beat into the injection amplifier's input
* ---------------------------------------------------------------------------
* detector.sp  det_sq two-tone beat for the model
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/gain_code.inc
.include benches/lib/pins.inc
.include benches/lib/supplies.inc

* ---------------------------------------------------------------------------
* Bias and RF drive
* ---------------------------------------------------------------------------
* Each tone is the whole circuit's pin phasor (a peak volts across the pins,
* ph the SIN phase in degrees), split half on each pin. The 1 ohm bench
* resistors move the pins slightly, so the pins are measured in the run.
.param a900=0.03 ph900=-28 a910=0.03 ph910=-28
Xbias    vdda     0        vbn      vbp      vref     vbd      vglo     vbl     bias_cgm

Vp900    p900     0        dc 0 sin(0 {a900/2}  900meg 0 0 {ph900})
Vp910    p910     p900     dc 0 sin(0 {a910/2}  910meg 0 0 {ph910})
Rp       p910     rfp      1
Vn900    n900     0        dc 0 sin(0 {-a900/2} 900meg 0 0 {ph900})
Vn910    n910     n900     dc 0 sin(0 {-a910/2} 910meg 0 0 {ph910})
Rn       n910     rfn      1

* normal mode, INJ_OFF low through 1 kohm
Vinjoff  injoff_s 0        0
Rinjoff  injoff_s injoff   1k

* ---------------------------------------------------------------------------
* Block and load
* ---------------------------------------------------------------------------
Xdet     vdda 0 rfp rfn vbd det det_sq
Xamp     vdda 0 det vref injoff g0 g1 g2 g3 vbn vgrf vgrf inj_amp

* Bench load for the core's gate network: four 2.6 pF couplings and the RF
* gates behind 277 ohm each, with the RF pins at AC ground. An AC run of
* mix_core in its baluns gives 73.5 ohm and 11.0 pF in series at 10 MHz.
Rgate    vgrf     gate     73.5
Cgate    gate     0        11.0p

.nodeset v(vref)=0.9 v(vgrf)=0.9 v(xamp.vin_n)=0.9 v(xamp.sig_in)=0.9
+ v(xamp.lead)=0.9 v(xamp.leg_com)=0.9

.control
set noaskquit
option method=trap reltol=1e-5 vntol=1n abstol=1p
save v(det) v(rfp) v(rfn) v(vbd) v(vref)
tran 25p 700n 0 25p
write detector.raw v(det) v(rfp) v(rfn) v(vbd) v(vref)
.endc
.end
