* ---------------------------------------------------------------------------
* det_sq.spice  square-law envelope detector
* ---------------------------------------------------------------------------
* MOS junction areas come from w and ng in the kit model (as, ad left unset).

.subckt det_sq VDDA VSSA RFP RFN VBD DET

* RF coupling
XCp  RFP gp cap_cmim w=20u l=20u                        $ 0.6 pF, eight times the gate
XCn  RFN gn cap_cmim w=20u l=20u

* gate bias from VBD
XRbp VBD gp VSSA rppd w=0.5u l=18u                      $ 10 kohm, counts in the 200 ohm input
XRbn VBD gn VSSA rppd w=0.5u l=18u

* square-law pair in strong inversion (Vov near 0.18 V), so the step from
* -30 to -20 dBm stays 20 dB. Near threshold the cold slow pair gave 23.3 dB.
XMp  DET gp VSSA VSSA sg13_hv_nmos w=24u l=1u ng=2      $ twice the VBD replica, 40 uA
XMn  DET gn VSSA VSSA sg13_hv_nmos w=24u l=1u ng=2

* load and RF roll-off
* The load is rsil, whose +3100 ppm/K offsets part of the pair's mobility
* loss when hot. With rppd the conversion rose 1.22 times at -20 C while the
* core's need fell to 0.76 times. It is kept at 10 kohm or below because the
* amplifier's lead network loads DET, and 21 kohm cost 6 degrees of lead.
XRd  VDDA DET VSSA rsil w=0.5u l=386u                   $ 5.4 kohm, puts the trimmed code mid-range
XCd  DET VSSA cap_cmim w=3.3u l=3.3u                    $ 16 fF, pole near 160 MHz with the drains

* wire estimates
Cw_det DET VSSA 15f
Cw_gp  gp  VSSA 10f
Cw_gn  gn  VSSA 10f

.ends det_sq
