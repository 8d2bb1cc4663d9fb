* ---------------------------------------------------------------------------
* det_sq.spice  square-law envelope detector
* ---------------------------------------------------------------------------
* MOS junction areas come from w and ng in the kit model (as, ad left unset).

.subckt det_sq VDDA VSSA RFP RFN VBD DET

* RF coupling
XCp  RFP gp cap_cmim w=10u l=10u                        $ 0.15 pF, ten times the gate
XCn  RFN gn cap_cmim w=10u l=10u

* gate bias from VBD
XRbp VBD gp VSSA rppd w=0.5u l=18u                      $ 10 kohm, counts in the 200 ohm input
XRbn VBD gn VSSA rppd w=0.5u l=18u

* square-law pair near threshold, where Kd/Id of the hv device peaks
XMp  DET gp VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2   $ VBD replica size, 19 uA
XMn  DET gn VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2

* load and RF roll-off
XRd  VDDA DET VSSA rppd w=0.5u l=27u                    $ 14 kohm, 0.55 V drop, kdet near 20 /V
XCd  DET VSSA cap_cmim w=4u l=4u                        $ 24 fF, pole near 160 MHz with the drains

* wire estimates
Cw_det DET VSSA 15f
Cw_gp  gp  VSSA 10f
Cw_gn  gn  VSSA 10f

.ends det_sq
