Square-law detector conversion over the input level
* ---------------------------------------------------------------------------
* detector.sp  det_sq beat against tone level for the model
* ---------------------------------------------------------------------------
.include benches/lib/supplies.inc

* differential two-tone drive on RFP and RFN, arf per tone across the pins
.param arf=0.03
Xbias vdda 0 vbn vbp vref vbd vglo bias_cgm
Vp1   p1   0    dc 0 sin(0 {arf/2} 900meg)
Vp2   rfp  p1   dc 0 sin(0 {arf/2} 910meg)
Vn1   n1   0    dc 0 sin(0 {-arf/2} 900meg)
Vn2   rfn  n1   dc 0 sin(0 {-arf/2} 910meg)
Xdet  vdda 0 rfp rfn vbd det det_sq

.control
set noaskquit
option method=gear reltol=1e-5 vntol=1n
save v(det)
tran 25p 300n 0 25p
write detector.raw v(det)
.endc
.end
