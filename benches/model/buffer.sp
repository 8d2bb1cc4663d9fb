IF buffer third-order term and common-mode conversion at the core's output level
* ---------------------------------------------------------------------------
* buffer.sp  if_buf two-tone IM3 for the model
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/supplies.inc

* tone per side (peak), DC of the core's outputs and a 10 MHz common mode
* (peak) on both inputs
.param atone = 0.0273
.param vout  = 1.05
.param acm   = 0

* ---------------------------------------------------------------------------
* Block and loads
* ---------------------------------------------------------------------------
* The buffer takes VDDA through its own ammeter, so its current is read alone.
Vibuf vdda vdda_buf 0
Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Xbuf  vdda_buf 0 outa outb vbn ifp ifn if_buf
Xlifp ifp  if_load
Xlifn ifn  if_load

* ---------------------------------------------------------------------------
* Bench drive
* ---------------------------------------------------------------------------
* 15 and 25 MHz tones in antiphase on OUTA and OUTB, on a common 10 MHz
* line, through 1.35 kohm bench resistors that stand in for the core's loads
Vcm   cm   0    dc {vout} sin({vout} {acm}     10meg)
Va1   a1   cm   dc 0      sin(0      {atone}   15meg)
Va2   a2   a1   dc 0      sin(0      {atone}   25meg)
Ra    a2   outa 1.35k
Vb1   b1   cm   dc 0      sin(0      {-atone}  15meg)
Vb2   b2   b1   dc 0      sin(0      {-atone}  25meg)
Rb    b2   outb 1.35k

.control
set noaskquit
option method=trap reltol=1e-5 vntol=1n abstol=1p
op
let vref = v(vref)
let ibuf = i(vibuf)
echo "buffer_vref = $&vref"
echo "buffer_idd = $&ibuf"

* The input coupling (13.5 pF into 130 kohm) settles from the tones' start
* with a 1.9 us time constant, so the window opens at 2000 ns. The upper
* product has settled by then and the lower one is within 1 dB of its end.
save v(ifp) v(ifn) v(outa) v(outb)
+ @n.xbuf.xmp.nsg13_hv_pmos[vds]  @n.xbuf.xmp.nsg13_hv_pmos[vdss]
+ @n.xbuf.xmn.nsg13_hv_pmos[vds]  @n.xbuf.xmn.nsg13_hv_pmos[vdss]
+ @n.xbuf.xmtp.nsg13_hv_pmos[vds] @n.xbuf.xmtp.nsg13_hv_pmos[vdss]
+ @n.xbuf.xmtn.nsg13_hv_pmos[vds] @n.xbuf.xmtn.nsg13_hv_pmos[vdss]
tran 25p 2400n 0 25p
write buffer.raw v(ifp) v(ifn) v(outa) v(outb)
+ @n.xbuf.xmp.nsg13_hv_pmos[vds]  @n.xbuf.xmp.nsg13_hv_pmos[vdss]
+ @n.xbuf.xmn.nsg13_hv_pmos[vds]  @n.xbuf.xmn.nsg13_hv_pmos[vdss]
+ @n.xbuf.xmtp.nsg13_hv_pmos[vds] @n.xbuf.xmtp.nsg13_hv_pmos[vdss]
+ @n.xbuf.xmtn.nsg13_hv_pmos[vds] @n.xbuf.xmtn.nsg13_hv_pmos[vdss]
.endc
.end
