IF buffer alone, two tones at full swing
* ---------------------------------------------------------------------------
* buf_twotone.sp  IF buffer IMD3 at its own input level
* ---------------------------------------------------------------------------
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.include benches/lib/supplies.inc

* The core's outputs are stood in for by 15 and 25 MHz tones of 27.3 mV per
* side each, from 1.35 kohm (the core's loads) at the core's output DC. The
* buffer's gain of 2.2 makes 60 mV per side per tone at IFP and IFN.
.param atone=0.0273 vout=1.05
Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Va1 a1 0 dc {vout} sin({vout} {atone} 15meg)
Va2 a2 a1 dc 0 sin(0 {atone} 25meg)
Ra a2 outa 1.35k
Vb1 b1 0 dc {vout} sin({vout} {-atone} 15meg)
Vb2 b2 b1 dc 0 sin(0 {-atone} 25meg)
Rb b2 outb 1.35k
Xbuf vdda 0 outa outb vbn ifp ifn if_buf
Xlifp ifp if_load
Xlifn ifn if_load

* The input coupling settles with a 1.9 us time constant, so the post's
* window opens at 2000 ns.
.control
set noaskquit
option method=gear reltol=1e-5 vntol=1n
save v(ifp) v(ifn) v(outa) v(outb)
tran 0.1n 2400n 0 0.1n
write buf_twotone.raw v(ifp) v(ifn) v(outa) v(outb)
.endc
.end
