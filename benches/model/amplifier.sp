Injection amplifier path from DET to VGRF in the core's gate network
* ---------------------------------------------------------------------------
* amplifier.sp  inj_amp path gain at 10 MHz for the model
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/gain_code.inc
.include benches/lib/pins.inc
.include benches/lib/supplies.inc

* ---------------------------------------------------------------------------
* Bias and drive
* ---------------------------------------------------------------------------
.param det_dc={vdd-0.85}
Xbias    vdda     0        vbn      vbp      vref     vbd      vglo     vbl     bias_cgm

* DET at its own DC behind the detector's rsil load resistor
Vdet     det_s    0        dc {det_dc} ac 1
XRdet    det_s    det      0        rsil w=0.5u l=750u

* normal mode, INJ_OFF low through 1 kohm
Vinjoff  injoff_s 0        0
Rinjoff  injoff_s injoff   1k

* ---------------------------------------------------------------------------
* Block and load
* ---------------------------------------------------------------------------
* VGRF and VFB join at the gate network as in paua_mixer
Xamp     vdda 0 det vref injoff g0 g1 g2 g3 vbn vgrf vgrf inj_amp

* the core's gate network, RF and LO pins through their baluns, no signal
Rrf      rfs      0        50
Xrfbal   rfs      0        rfp      rfn      balun_lattice rdiff=200 f0=905meg cpin=0.45p
Rlo      los      0        50
Xlobal   los      0        lop      lon      balun_lattice rdiff=400 f0=885meg cpin=0.35p
Xcore    vdda 0 rfp rfn lop lon vgrf vglo vbp vbl outa outb cmg cmg mix_core

* Start near VREF, where the amplifier's resistors stay out of saturation,
* and give the core's common-mode loop its usual start.
.nodeset v(vref)=0.9 v(vgrf)=0.9 v(xamp.vin_n)=0.9 v(xamp.sig_in)=0.9
+ v(xamp.lead)=0.9 v(xamp.leg_com)=0.9
.nodeset v(cmg)=0.6 v(xcore.cm)=1.2 v(xcore.c1)=0.6 v(xcore.ctail)=0.35
+ v(outa)=1.2 v(outb)=1.2 v(vglo)=1.2

.control
set noaskquit

* operating point
op
let vgrf_dc = v(vgrf)
let vref_dc = v(vref)
let vglo_dc = v(vglo)
let vbd_dc  = v(vbd)
let det_dc  = v(det)
echo "vgrf = $&vgrf_dc"
echo "vref = $&vref_dc"
echo "vglo = $&vglo_dc"
echo "vbd = $&vbd_dc"
echo "det_dc = $&det_dc"

* path at the beat
ac lin 1 10meg 10meg
let path = v(vgrf) / v(det)
let path_re = real(path)
let path_im = imag(path)
let path_mag = mag(path)
let path_deg = cph(path) * 180 / pi
echo "path_gain_re = $&path_re"
echo "path_gain_im = $&path_im"
echo "path_gain_mag = $&path_mag"
echo "path_gain_deg = $&path_deg"
.endc
.end
