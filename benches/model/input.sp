RF input network, source to pins and RF gates
* ---------------------------------------------------------------------------
* input.sp  RF pin and gate phasors per volt of source
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/rf_source.inc
.include benches/lib/lo_source.inc
.include benches/lib/supplies.inc

.param vgrf = 1.0

* ---------------------------------------------------------------------------
* Blocks on the RF pins
* ---------------------------------------------------------------------------
Xbias vdda 0 vbn vbp vref vbd vglo vbl bias_cgm
Xcore vdda 0 rfp rfn lop lon vgrf vglo vbp vbl outa outb cmg cmg mix_core
Xdet  vdda 0 rfp rfn vbd det det_sq

* bench source and 10 ohm bench resistor holding VGRF
Vgrf  vgrf_s 0 dc {vgrf}
Rgrf  vgrf_s vgrf 10

* The core's common-mode loop starts open from all-zero, so the operating
* point starts near its balance.
.nodeset v(cmg)=0.6 v(xcore.cm)=1.2 v(xcore.c1)=0.6
.nodeset v(xcore.ctail)=0.35 v(outa)=1.2 v(outb)=1.2

.control
set noaskquit
op
echo "vref = $&v(vref)"
echo "vglo = $&v(vglo)"
echo "vgrf = $&v(vgrf)"
echo "vbd = $&v(vbd)"

* RF source alone, the LO source has no AC part
alter vrf1 acmag = 1
alter vrf2 acmag = 0
* one point each, because ac lin 2 900meg 910meg gives a single point
ac lin 1 900meg 900meg
let pin = v(rfp) - v(rfn)
let gate = (v(xcore.grf_pa) + v(xcore.grf_pb) - v(xcore.grf_na) - v(xcore.grf_nb)) / 4
let pin_re = real(pin)
let pin_im = imag(pin)
let gate_re = real(gate)
let gate_im = imag(gate)
echo "pin_900_re = $&pin_re"
echo "pin_900_im = $&pin_im"
echo "gate_900_re = $&gate_re"
echo "gate_900_im = $&gate_im"

ac lin 1 910meg 910meg
let pin = v(rfp) - v(rfn)
let gate = (v(xcore.grf_pa) + v(xcore.grf_pb) - v(xcore.grf_na) - v(xcore.grf_nb)) / 4
let pin_re = real(pin)
let pin_im = imag(pin)
let gate_re = real(gate)
let gate_im = imag(gate)
echo "pin_910_re = $&pin_re"
echo "pin_910_im = $&pin_im"
echo "gate_910_re = $&gate_re"
echo "gate_910_im = $&gate_im"
.endc
.end
