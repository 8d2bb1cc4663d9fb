IF buffer alone, two tones at 40 mV per side
* ---------------------------------------------------------------------------
* buf_twotone.sp  IF buffer IMD3 at its own input level
* ---------------------------------------------------------------------------
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.include benches/lib/supplies.inc

* The core's outputs are stood in for by 15 and 25 MHz tones of 40 mV per
* side each, from 1 kohm (the core's load) at the core's output DC.
.param atone=0.04 vout=0.72
Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Va1 a1 0 dc {vout} sin({vout} {atone} 15meg)
Va2 a2 a1 dc 0 sin(0 {atone} 25meg)
Ra a2 outa 1k
Vb1 b1 0 dc {vout} sin({vout} {-atone} 15meg)
Vb2 b2 b1 dc 0 sin(0 {-atone} 25meg)
Rb b2 outb 1k
Xbuf vdda 0 outa outb vbn ifp ifn if_buf
Xlifp ifp if_load
Xlifn ifn if_load

.control
set noaskquit
option method=gear reltol=1e-5 vntol=1n
save v(ifp) v(ifn) v(outa) v(outb)
tran 0.1n 1400n 0 0.1n
write buf_twotone.raw v(ifp) v(ifn) v(outa) v(outb)
.endc
.end
