mix_core alone, two-tone conversion and IMD3

* ---------------------------------------------------------------------------
* core_twotone.sp  two-tone IMD3 of the core alone
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------------

.param binj    = 0
.param phinj   = 90
.param arf     = 35.6m
.param alo     = 0.632
.param cpin_rf = 0.33p
.param cpin_lo = 0.16p

.include benches/lib/baluns.inc

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

Vsup    vsup    0       {vdd}
Rsup    vsup    vdda    1

Xbias   vdda 0 vbn vbp vref vbd vglo vbl  bias_cgm

* VGRF from VREF through the amplifier's output resistance
Vinj    vinj    vref    dc 0 sin(0 {binj} 10meg 0 0 {phinj})
Rgrf    vinj    vgrf    100

* ---------------------------------------------------------------------------
* RF two-tone source and balun
* ---------------------------------------------------------------------------

Vrf1    rf1     0       dc 0 sin(0 {arf} 900meg)
Vrf2    rf2     rf1     dc 0 sin(0 {arf} 910meg)
Rsrf    rf2     rfs     50
Xbrf    rfs 0 rfp rfn   balun_lattice rdiff=200 f0=900meg cpin={cpin_rf}

* detector input stand-in
Xdet_rp rfp     det_vg  0     rppd      w=1u   l=38.4u
Xdet_rn rfn     det_vg  0     rppd      w=1u   l=38.4u
Xdet_cg det_vg  0             cap_cmim  w=36.5u l=36.5u
Xdet_cp rfp     0             cap_cmim  w=8.2u  l=8.2u
Xdet_cn rfn     0             cap_cmim  w=8.2u  l=8.2u

* ---------------------------------------------------------------------------
* LO source and balun
* ---------------------------------------------------------------------------

Vlo     los     0       dc 0 sin(0 {alo} 885meg)
Rslo    los     lob     50
Xblo    lob 0 lop lon   balun_lattice rdiff=400 f0=885meg cpin={cpin_lo}

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

Xdut    vdda 0 rfp rfn lop lon vgrf vglo vbp vbl outa outb cmg cmg  mix_core

* The common-mode loop starts open from all-zero, so the operating point
* starts near its balance.
.nodeset v(cmg)=0.6 v(xdut.cm)=1.2 v(xdut.c1)=0.6 v(outa)=1.1 v(outb)=1.1

* ---------------------------------------------------------------------------
* IF buffer and its load
* ---------------------------------------------------------------------------

Xbuf    vdda 0 outa outb vbn ifp ifn  if_buf
Xlifp   ifp  if_load
Xlifn   ifn  if_load

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.options method=gear reltol=1e-5 vntol=1n

.control
save v(outa) v(outb)
tran 25p 600n 398n 25p
write core_twotone.raw v(outa) v(outb)
.endc

.end
