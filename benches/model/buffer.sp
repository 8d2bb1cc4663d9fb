IF buffer third-order term at the core's output level
* ---------------------------------------------------------------------------
* buffer.sp  if_buf two-tone IM3 for the model
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/supplies.inc

* 15 and 25 MHz tones of atone per side from 1 kohm at the core's output DC
.param atone=0.04 vout=0.72
Xbias vdda 0 vbn vbp vref vbd vglo bias_cgm
Va1   a1   0    dc {vout} sin({vout} {atone} 15meg)
Va2   a2   a1   dc 0      sin(0 {atone} 25meg)
Ra    a2   outa 1k
Vb1   b1   0    dc {vout} sin({vout} {-atone} 15meg)
Vb2   b2   b1   dc 0      sin(0 {-atone} 25meg)
Rb    b2   outb 1k
Xbuf  vdda 0 outa outb vbn ifp ifn if_buf
Xlifp ifp  if_load
Xlifn ifn  if_load

.control
set noaskquit
option method=gear reltol=1e-5 vntol=1n
save v(ifp) v(ifn) v(outa) v(outb)
tran 0.1n 1400n 0 0.1n
write buffer.raw v(ifp) v(ifn) v(outa) v(outb)
.endc
.end
