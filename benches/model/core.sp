mix_core two-tone at driven RF pins, with a known VGRF injection
* ---------------------------------------------------------------------------
* core.sp  core and IF buffer IMD3 and injection effect
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/lo_source.inc
.include benches/lib/supplies.inc

* RF tones across the pins (peak, differential) with their SIN phases, VGRF
* DC and the known injection
.param arf1 = 30m   phrf1 = 0
.param arf2 = 30m   phrf2 = 0
.param vgrf = 1.0   binj  = 2m

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Xcore vdda 0 rfp rfn lop lon vgrf vglo vbp vbl outa outb cmg cmg mix_core
Xbuf  vdda 0 outa outb vbn ifp ifn if_buf
Xlifp ifp if_load
Xlifn ifn if_load

* ---------------------------------------------------------------------------
* Bench drive
* ---------------------------------------------------------------------------
* RF bench sources, half of each tone on either pin, through 1 ohm bench
* resistors
Vp1   p1   0    dc 0 sin(0 {arf1/2}  900meg 0 0 {phrf1})
Vp2   p2   p1   dc 0 sin(0 {arf2/2}  910meg 0 0 {phrf2})
Rp    p2   rfp  1
Vn1   n1   0    dc 0 sin(0 {-arf1/2} 900meg 0 0 {phrf1})
Vn2   n2   n1   dc 0 sin(0 {-arf2/2} 910meg 0 0 {phrf2})
Rn    n2   rfn  1

* VGRF bench source through a 10 ohm bench resistor. The injection starts at
* 800 ns, eight whole periods, so its phase is zero at t = 0.
Vgrf  vgrf_s 0  dc {vgrf} sin({vgrf} {binj} 10meg 800n 0 0)
Rgrf  vgrf_s vgrf 10

* The core's common-mode loop starts open from all-zero, so the operating
* point starts near its balance.
.nodeset v(cmg)=0.6 v(xcore.cm)=1.2 v(xcore.c1)=0.6
.nodeset v(xcore.ctail)=0.35 v(outa)=1.2 v(outb)=1.2

.control
set noaskquit
option method=trap reltol=1e-5 vntol=1n abstol=1p
save v(ifp) v(ifn) v(vgrf) v(outa) v(outb) v(rfp) v(rfn) v(vref) v(vglo) v(xcore.grf_pa) v(xcore.grf_pb) v(xcore.grf_na) v(xcore.grf_nb) @n.xcore.xrf_pa.nsg13_hv_nmos[ids] v(xcore.d_pa) v(xcore.glo_p) @n.xcore.xrf_pa.nsg13_hv_nmos[vdss]
tran 25p 1450n 0 25p
write core.raw v(ifp) v(ifn) v(vgrf) v(outa) v(outb) v(rfp) v(rfn) v(vref) v(vglo) v(xcore.grf_pa) v(xcore.grf_pb) v(xcore.grf_na) v(xcore.grf_nb) @n.xcore.xrf_pa.nsg13_hv_nmos[ids] v(xcore.d_pa) v(xcore.glo_p) @n.xcore.xrf_pa.nsg13_hv_nmos[vdss]
rusage time
.endc
.end
