* ---------------------------------------------------------------------------
* mix_core.spice  dual-gate doubly balanced mixer core
* ---------------------------------------------------------------------------

* MOS as, ad, ps and pd are left unset, so the model derives the junction
* areas from w and ng.

.subckt mix_core VDDA VSSA RFP RFN LOP LON VGRF VGLO VBP VBL OUTA OUTB

* ---------------------------------------------------------------------------
* Dual-gate cells
* ---------------------------------------------------------------------------

* RF devices run near 21 uA/um at the LO peak, well above their gm3 null,
* so their a3 keeps its sign at every corner. The LO devices are four times
* wider and switch with a low overdrive, so the RF drain keeps about 0.2 V
* above saturation at the LO peak.

* cell pa: RF+ under LO+
Xrf_pa  d_pa  grf_pa  VSSA  VSSA  sg13_hv_nmos  w=48u   l=0.45u  ng=6   $ 1.0 mA at the LO peak
Xlo_pa  OUTA  glo_p   d_pa  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell na: RF- under LO-
Xrf_na  d_na  grf_na  VSSA  VSSA  sg13_hv_nmos  w=48u   l=0.45u  ng=6   $ 1.0 mA at the LO peak
Xlo_na  OUTA  glo_n   d_na  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell pb: RF+ under LO-
Xrf_pb  d_pb  grf_pb  VSSA  VSSA  sg13_hv_nmos  w=48u   l=0.45u  ng=6   $ 1.0 mA at the LO peak
Xlo_pb  OUTB  glo_n   d_pb  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell nb: RF- under LO+
Xrf_nb  d_nb  grf_nb  VSSA  VSSA  sg13_hv_nmos  w=48u   l=0.45u  ng=6   $ 1.0 mA at the LO peak
Xlo_nb  OUTB  glo_p   d_nb  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* ---------------------------------------------------------------------------
* Load array
* ---------------------------------------------------------------------------

* One rsil row of 14 segments, interleaved a b a b. The end dummies have both
* terminals on VDDA and carry no current. The loads are 2.7 kohm, because the
* RF current no longer rises at ss and gm falls there with the mobility.
Xrl_dl   VDDA   VDDA   VSSA  rsil  w=2u  l=128.6u  $ end dummy
Xrl_a1   VDDA   la1    VSSA  rsil  w=2u  l=128.6u  $ 6 x 450 ohm = 2.7 kohm
Xrl_b1   VDDA   lb1    VSSA  rsil  w=2u  l=128.6u  $ 6 x 450 ohm = 2.7 kohm
Xrl_a2   la1    la2    VSSA  rsil  w=2u  l=128.6u
Xrl_b2   lb1    lb2    VSSA  rsil  w=2u  l=128.6u
Xrl_a3   la2    la3    VSSA  rsil  w=2u  l=128.6u
Xrl_b3   lb2    lb3    VSSA  rsil  w=2u  l=128.6u
Xrl_a4   la3    la4    VSSA  rsil  w=2u  l=128.6u
Xrl_b4   lb3    lb4    VSSA  rsil  w=2u  l=128.6u
Xrl_a5   la4    la5    VSSA  rsil  w=2u  l=128.6u
Xrl_b5   lb4    lb5    VSSA  rsil  w=2u  l=128.6u
Xrl_a6   la5    OUTA   VSSA  rsil  w=2u  l=128.6u
Xrl_b6   lb5    OUTB   VSSA  rsil  w=2u  l=128.6u
Xrl_dr   VDDA   VDDA   VSSA  rsil  w=2u  l=128.6u  $ end dummy

* PMOS bleeds carry most of the core's DC, so the loads only set the gain.
* The fixed bleeds mirror VBL, which the bias takes from the same reference
* as the RF devices, so they follow the RF current. A common-mode loop sets
* the trim bleeds' gates so that the output common mode sits at VGLO, which
* keeps the LO devices saturated at the LO peak. The trim bleeds then carry
* only what the loads and the fixed bleeds leave of the RF current.
Xbf_a   OUTA  VBL   VDDA   VDDA  sg13_hv_pmos  w=340u  l=1u  ng=34  $ 34 x VBL finger, 0.6 mA
Xbf_b   OUTB  VBL   VDDA   VDDA  sg13_hv_pmos  w=340u  l=1u  ng=34  $ 34 x VBL finger, 0.6 mA
Xbl_a   OUTA  bg    VDDA   VDDA  sg13_hv_pmos  w=320u  l=1u  ng=32  $ trim, 0.3 to 0.45 mA
Xbl_b   OUTB  bg    VDDA   VDDA  sg13_hv_pmos  w=320u  l=1u  ng=32  $ trim, 0.3 to 0.45 mA

Xrs_a   OUTA  cm    VSSA   rppd  w=0.5u  l=154u  $ 80 kohm, 0.3 dB load
Xrs_b   OUTB  cm    VSSA   rppd  w=0.5u  l=154u  $ 80 kohm, 0.3 dB load

* loop bias, two 2 uA tails
Xcb_p   cbn      VBP   VDDA   VDDA  sg13_hv_pmos  w=10u  l=2u  ng=1  $ VBP unit, 20 uA
Xcb_n   cbn      cbn   VSSA   VSSA  sg13_hv_nmos  w=20u  l=2u  ng=2
Xct_a   ctail    cbn   VSSA   VSSA  sg13_hv_nmos  w=2u   l=2u  ng=1  $ a tenth of the diode
Xct_b   ctail_b  cbn   VSSA   VSSA  sg13_hv_nmos  w=2u   l=2u  ng=1  $ a tenth of the diode

* loop amplifier, bg rises with the common mode
Xc1     c1       cm    ctail    VSSA  sg13_hv_nmos  w=10u  l=1u  ng=1
Xc2     bg       VGLO  ctail_b  VSSA  sg13_hv_nmos  w=10u  l=1u  ng=1
Xc3     c1       c1    VDDA     VDDA  sg13_hv_pmos  w=2u   l=1u  ng=1  $ bleed density at balance
Xc4     bg       c1    VDDA     VDDA  sg13_hv_pmos  w=2u   l=1u  ng=1

* The pair is degenerated between its split tails, so the loop crosses unity
* near 3 MHz instead of 12 to 16 MHz. At the 10 MHz tone spacing the loads
* and capacitors then set most of the outputs' common mode, whose phase had
* moved with the loop's gain over the corners and turned the RF devices'
* need for injection. The loop must still settle within 0.4 us after the LO
* starts, so it is not made slower.
Xrd     ctail    ctail_b  VSSA  rhigh  w=0.5u  l=60u  $ 160 kohm, gm down 5 times, no DC drop at balance

* LO and RF sum products are filtered here, because their common-mode swing
* on OUTA pushes the LO devices into triode.
Xcf_a   OUTA  VSSA  cap_cmim  w=13.3u  l=13.3u  $ 0.27 pF
Xcf_b   OUTB  VSSA  cap_cmim  w=13.3u  l=13.3u  $ 0.27 pF
Xcf_d   OUTA  OUTB  cap_cmim  w=11.5u  l=11.5u  $ 0.2 pF, IF pole near 150 MHz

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

.ends mix_core
