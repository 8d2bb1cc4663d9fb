* ---------------------------------------------------------------------------
* mix_core.spice  dual-gate doubly balanced mixer core
* ---------------------------------------------------------------------------

* MOS as, ad, ps and pd are left unset, so the model derives the junction
* areas from w and ng.

.subckt mix_core VDDA VSSA RFP RFN LOP LON VGRF VGLO VBP OUTA OUTB

* ---------------------------------------------------------------------------
* Dual-gate cells
* ---------------------------------------------------------------------------

* RF devices sit at about 11.7 uA/um on-current, where a3 stays negative at
* every corner. The LO devices are three times wider, so the RF drain stays
* above saturation at a low LO gate bias and OUTA keeps its headroom.

* cell pa: RF+ under LO+
Xrf_pa  d_pa  grf_pa  VSSA  VSSA  sg13_hv_nmos  w=64u   l=0.45u  ng=8   $ 0.75 mA on, 11.7 uA/um
Xlo_pa  OUTA  glo_p   d_pa  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell na: RF- under LO-
Xrf_na  d_na  grf_na  VSSA  VSSA  sg13_hv_nmos  w=64u   l=0.45u  ng=8   $ 0.75 mA on, 11.7 uA/um
Xlo_na  OUTA  glo_n   d_na  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell pb: RF+ under LO-
Xrf_pb  d_pb  grf_pb  VSSA  VSSA  sg13_hv_nmos  w=64u   l=0.45u  ng=8   $ 0.75 mA on, 11.7 uA/um
Xlo_pb  OUTB  glo_n   d_pb  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell nb: RF- under LO+
Xrf_nb  d_nb  grf_nb  VSSA  VSSA  sg13_hv_nmos  w=64u   l=0.45u  ng=8   $ 0.75 mA on, 11.7 uA/um
Xlo_nb  OUTB  glo_p   d_nb  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* ---------------------------------------------------------------------------
* Load array
* ---------------------------------------------------------------------------

* One rsil row of 14 segments, interleaved a b a b. The end dummies have both
* terminals on VDDA and carry no current.
Xrl_dl   VDDA   VDDA   VSSA  rsil  w=2u  l=53.6u  $ end dummy
Xrl_a1   VDDA   la1    VSSA  rsil  w=2u  l=53.6u  $ 6 x 192 ohm = 1.15 kohm
Xrl_b1   VDDA   lb1    VSSA  rsil  w=2u  l=53.6u  $ 6 x 192 ohm = 1.15 kohm
Xrl_a2   la1    la2    VSSA  rsil  w=2u  l=53.6u
Xrl_b2   lb1    lb2    VSSA  rsil  w=2u  l=53.6u
Xrl_a3   la2    la3    VSSA  rsil  w=2u  l=53.6u
Xrl_b3   lb2    lb3    VSSA  rsil  w=2u  l=53.6u
Xrl_a4   la3    la4    VSSA  rsil  w=2u  l=53.6u
Xrl_b4   lb3    lb4    VSSA  rsil  w=2u  l=53.6u
Xrl_a5   la4    la5    VSSA  rsil  w=2u  l=53.6u
Xrl_b5   lb4    lb5    VSSA  rsil  w=2u  l=53.6u
Xrl_a6   la5    OUTA   VSSA  rsil  w=2u  l=53.6u
Xrl_b6   lb5    OUTB   VSSA  rsil  w=2u  l=53.6u
Xrl_dr   VDDA   VDDA   VSSA  rsil  w=2u  l=53.6u  $ end dummy

* PMOS bleeds carry 60 % of each output's DC, so the rsil loads keep their
* gain with half the drop. A constant-gm current rises up to 1.6 times at the
* slow corners and the full drop left no headroom at 1.6 V.
Xbl_a   OUTA  VBP  VDDA  VDDA  sg13_hv_pmos  w=270u  l=2u  ng=27  $ 27 VBP units, 0.54 mA
Xbl_b   OUTB  VBP  VDDA  VDDA  sg13_hv_pmos  w=270u  l=2u  ng=27  $ 27 VBP units, 0.54 mA

* LO and RF sum products are filtered here, because their common-mode swing
* on OUTA pushes the LO devices into triode.
Xcf_a   OUTA  VSSA  cap_cmim  w=16.3u  l=16.3u  $ 0.4 pF
Xcf_b   OUTB  VSSA  cap_cmim  w=16.3u  l=16.3u  $ 0.4 pF
Xcf_d   OUTA  OUTB  cap_cmim  w=14.1u  l=14.1u  $ 0.3 pF, IF pole near 150 MHz

* ---------------------------------------------------------------------------
* RF gate network
* ---------------------------------------------------------------------------

Xcc_pa  RFP   grf_pa  cap_cmim  w=41.6u  l=41.6u  $ 2.6 pF, 22x gate
Xcc_pb  RFP   grf_pb  cap_cmim  w=41.6u  l=41.6u  $ 2.6 pF, 22x gate
Xcc_na  RFN   grf_na  cap_cmim  w=41.6u  l=41.6u  $ 2.6 pF, 22x gate
Xcc_nb  RFN   grf_nb  cap_cmim  w=41.6u  l=41.6u  $ 2.6 pF, 22x gate

Xrb_pa  VGRF  grf_pa  VSSA  rppd  w=4u  l=4u  $ 277 ohm, pole near 200 MHz
Xrb_pb  VGRF  grf_pb  VSSA  rppd  w=4u  l=4u  $ 277 ohm, pole near 200 MHz
Xrb_na  VGRF  grf_na  VSSA  rppd  w=4u  l=4u  $ 277 ohm, pole near 200 MHz
Xrb_nb  VGRF  grf_nb  VSSA  rppd  w=4u  l=4u  $ 277 ohm, pole near 200 MHz

Xrt_rf  RFP   RFN     VSSA  rppd  w=2u  l=3.94u  $ 200 ohm input with Rb and detector

* ---------------------------------------------------------------------------
* LO gate network
* ---------------------------------------------------------------------------

Xcl_p   LOP   glo_p   cap_cmim  w=57.7u  l=57.7u  $ 5 pF, 8x two gates
Xcl_n   LON   glo_n   cap_cmim  w=57.7u  l=57.7u  $ 5 pF, 8x two gates

Xrl_p   VGLO  glo_p   VSSA  rppd  w=1u  l=4u  $ 1.1 kohm
Xrl_n   VGLO  glo_n   VSSA  rppd  w=1u  l=4u  $ 1.1 kohm

Xrt_lo  LOP   LON     VSSA  rppd  w=2u  l=3.54u  $ 400 ohm input with bias resistors

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_outa  OUTA  VSSA  30f  $ wire estimate
Cw_outb  OUTB  VSSA  30f  $ wire estimate
Cw_vgrf  VGRF  VSSA  30f  $ wire estimate
Cw_vglo  VGLO  VSSA  20f  $ wire estimate
Cw_rfp   RFP   VSSA  20f  $ wire estimate
Cw_rfn   RFN   VSSA  20f  $ wire estimate
Cw_lop   LOP   VSSA  20f  $ wire estimate
Cw_lon   LON   VSSA  20f  $ wire estimate

.ends mix_core
