IF buffer third-order term at the core's output level
* ---------------------------------------------------------------------------
* buffer.sp  if_buf two-tone IM3 for the model
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/supplies.inc

* tone per side (peak) and DC of the core's outputs
.param atone = 0.064
.param vout  = 1.03

* ---------------------------------------------------------------------------
* Block and loads
* ---------------------------------------------------------------------------
Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Xbuf  vdda 0 outa outb vbn ifp ifn if_buf
Xlifp ifp  if_load
Xlifn ifn  if_load

* ---------------------------------------------------------------------------
* Bench drive
* ---------------------------------------------------------------------------
* 15 and 25 MHz tones in antiphase on OUTA and OUTB, through 1 kohm bench
* resistors that stand in for the core's output resistance
Va1   a1   0    dc {vout} sin({vout} {atone}  15meg)
Va2   a2   a1   dc 0      sin(0      {atone}  25meg)
Ra    a2   outa 1k
Vb1   b1   0    dc {vout} sin({vout} {-atone} 15meg)
Vb2   b2   b1   dc 0      sin(0      {-atone} 25meg)
Rb    b2   outb 1k

.control
set noaskquit
option method=trap reltol=1e-5 vntol=1n abstol=1p
op
let vref = v(vref)
echo "buffer_vref = $&vref"
* The input coupling (2.4 pF into 24 kohm) settles from the tones' start
* with a 58 ns time constant, so the window opens at 1000 ns.
save v(ifp) v(ifn)
tran 25p 1400n 0 25p
write buffer.raw v(ifp) v(ifn)
.endc
.end
