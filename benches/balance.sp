paua-mixer injection balance, needed against delivered
* ---------------------------------------------------------------------------
* balance.sp  needed and delivered injection at the IMD3 products
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/gain_code.inc
.include benches/lib/rf_source.inc
.include benches/lib/lo_source.inc
.include benches/lib/pins.inc
.include benches/lib/supplies.inc

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
* The blocks are joined as in paua_mixer, except that a bench source sits
* between the amplifier's output and the core's VGRF pin. It is 0 V except
* in the known-injection window, and the amplifier senses its own side, so
* its loop does not remove the injection.
Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Xcore vdda 0 rfp rfn lop lon vgrf vglo vbp vbl outa outb cmg cmg mix_core
Xdet  vdda 0 rfp rfn vbd det det_sq
Xamp  vdda 0 det vref injoff g0 g1 g2 g3 vbn vamp vamp inj_amp
Xbuf  vdda 0 outa outb vbn ifp ifn if_buf

* known injection, 2 mV peak at 10 MHz between 800 and 1450 ns, zero
* phase at t = 0, gated by a 5 ns envelope so that it starts and stops cleanly.
* Each 400 ns window starts 250 to 300 ns after a change, because the core's
* common-mode loop and the VGRF settle move the products for about 200 ns.
.param binj=2m
Venv env 0 pwl(0 0 800n 0 805n 1 1445n 1 1450n 0)
Bknown vamp vgrf V = {binj} * v(env) * sin(2 * 3.14159265358979 * 10e6 * time)

* injection-off pin, a static VDDA-level input through 1 kohm:
* off until 1450 ns, normal after
Vinjoff injoff_s 0 pwl(0 {vdd} 1450n {vdd} 1451n 0)
Rinjoff injoff_s injoff 1k

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
.nodeset v(vref)=0.9 v(vgrf)=0.9 v(vamp)=0.9 v(xamp.vin_n)=0.9
+ v(xamp.sig_in)=0.9 v(xamp.lead)=0.9 v(xamp.leg_com)=0.9

.control
set noaskquit
option method=trap reltol=1e-5 vntol=1n abstol=1p
save v(ifp) v(ifn) v(vgrf) v(xcore.d_pa) v(xcore.glo_p) @n.xcore.xrf_pa.nsg13_hv_nmos[ids] @n.xcore.xrf_pa.nsg13_hv_nmos[vdss]
tran 25p 2150n 0 25p
write balance.raw v(ifp) v(ifn) v(vgrf) v(xcore.d_pa) v(xcore.glo_p) @n.xcore.xrf_pa.nsg13_hv_nmos[ids] @n.xcore.xrf_pa.nsg13_hv_nmos[vdss]
.endc
.end
