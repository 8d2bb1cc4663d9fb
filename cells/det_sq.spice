* ---------------------------------------------------------------------------
* det_sq.spice  square-law envelope detector
* ---------------------------------------------------------------------------
* MOS junction areas come from w and ng in the kit model (as, ad left unset).

.subckt det_sq VDDA VSSA RFP RFN VBD DET

* RF coupling, about ten times the detector gate capacitance
XCp RFP gp cap_cmim w=10u l=10u
XCn RFN gn cap_cmim w=10u l=10u

* gate bias from VBD, 10 kohm each side (counts in the 200 ohm input)
XRbp VBD gp VSSA rppd w=0.5u l=18u
XRbn VBD gn VSSA rppd w=0.5u l=18u

* square-law pair near threshold, where Kd/Id is high
XMp DET gp VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2
XMn DET gn VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2

* load and RF roll-off, pole near 190 MHz with the drain capacitance
XRd VDDA DET VSSA rppd w=0.5u l=27u
XCd DET VSSA cap_cmim w=4u l=4u

* wire estimates
Cw_det DET VSSA 15f
Cw_gp  gp  VSSA 10f
Cw_gn  gn  VSSA 10f

.ends det_sq
