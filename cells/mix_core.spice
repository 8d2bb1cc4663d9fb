* ---------------------------------------------------------------------------
* mix_core.spice  dual-gate doubly balanced mixer core
* ---------------------------------------------------------------------------

* MOS as, ad, ps and pd are left unset, so the model derives the junction
* areas from w and ng.

.subckt mix_core VDDA VSSA RFP RFN LOP LON VGRF VGLO VBP VBL OUTA OUTB CMO CMG

* ---------------------------------------------------------------------------
* Dual-gate cells
* ---------------------------------------------------------------------------

* RF devices run at a mean of 12.3 uA/um over whole LO periods (12.1 to 13.1
* over the CI corners in the core block run), well above their gm3 null, so
* their a3 keeps its sign at every corner. The LO devices are four times
* wider and switch with a low overdrive, so the RF drain keeps 0.20 to 0.26 V
* above saturation at the LO peak.

* cell pa: RF+ under LO+
Xrf_pa  d_pa  grf_pa  VSSA  VSSA  sg13_hv_nmos  w=48u   l=0.45u  ng=6   $ 0.6 mA mean
Xlo_pa  OUTA  glo_p   d_pa  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell na: RF- under LO-
Xrf_na  d_na  grf_na  VSSA  VSSA  sg13_hv_nmos  w=48u   l=0.45u  ng=6   $ 0.6 mA mean
Xlo_na  OUTA  glo_n   d_na  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell pb: RF+ under LO-
Xrf_pb  d_pb  grf_pb  VSSA  VSSA  sg13_hv_nmos  w=48u   l=0.45u  ng=6   $ 0.6 mA mean
Xlo_pb  OUTB  glo_n   d_pb  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* cell nb: RF- under LO+
Xrf_nb  d_nb  grf_nb  VSSA  VSSA  sg13_hv_nmos  w=48u   l=0.45u  ng=6   $ 0.6 mA mean
Xlo_nb  OUTB  glo_p   d_nb  VSSA  sg13_hv_nmos  w=192u  l=0.45u  ng=24  $ low Vov switch

* RF drain capacitors. The RF devices' second-order products at the sum
* frequency (1.81 GHz) return through the drain impedance and turn both IMD3
* products the same way, which the path's phase cannot undo. 150 fF on each
* drain brings that shared angle from +7 to near 0 degrees at typical, while
* 300 fF turned it to -22 degrees (core block runs, design notes 3.15).
* Each is drawn in two halves, one over each half of its cell.
Xcd_pa1 d_pa  VSSA  cap_cmim  w=7u    l=7u    $ 75 fF, half of 150 fF
Xcd_pa2 d_pa  VSSA  cap_cmim  w=7u    l=7u
Xcd_pb1 d_pb  VSSA  cap_cmim  w=7u    l=7u    $ 75 fF, half of 150 fF
Xcd_pb2 d_pb  VSSA  cap_cmim  w=7u    l=7u
Xcd_na1 d_na  VSSA  cap_cmim  w=7u    l=7u    $ 75 fF, half of 150 fF
Xcd_na2 d_na  VSSA  cap_cmim  w=7u    l=7u
Xcd_nb1 d_nb  VSSA  cap_cmim  w=7u    l=7u    $ 75 fF, half of 150 fF
Xcd_nb2 d_nb  VSSA  cap_cmim  w=7u    l=7u

* ---------------------------------------------------------------------------
* Load array
* ---------------------------------------------------------------------------

* One rsil row of 14 segments, interleaved a b a b. The end dummies have both
* terminals on VDDA and carry no current. The loads are 1.35 kohm, half of
* the fourth design's, so the core's IF swing halves and the common-source
* IF buffer takes up the gain.
Xrl_dl   VDDA   VDDA   VSSA  rsil  w=2u  l=64.3u  $ end dummy
Xrl_a1   VDDA   la1    VSSA  rsil  w=2u  l=64.3u  $ 6 x 225 ohm = 1.35 kohm
Xrl_b1   VDDA   lb1    VSSA  rsil  w=2u  l=64.3u  $ 6 x 225 ohm = 1.35 kohm
Xrl_a2   la1    la2    VSSA  rsil  w=2u  l=64.3u
Xrl_b2   lb1    lb2    VSSA  rsil  w=2u  l=64.3u
Xrl_a3   la2    la3    VSSA  rsil  w=2u  l=64.3u
Xrl_b3   lb2    lb3    VSSA  rsil  w=2u  l=64.3u
Xrl_a4   la3    la4    VSSA  rsil  w=2u  l=64.3u
Xrl_b4   lb3    lb4    VSSA  rsil  w=2u  l=64.3u
Xrl_a5   la4    la5    VSSA  rsil  w=2u  l=64.3u
Xrl_b5   lb4    lb5    VSSA  rsil  w=2u  l=64.3u
Xrl_a6   la5    OUTA   VSSA  rsil  w=2u  l=64.3u
Xrl_b6   lb5    OUTB   VSSA  rsil  w=2u  l=64.3u
Xrl_dr   VDDA   VDDA   VSSA  rsil  w=2u  l=64.3u  $ end dummy

* PMOS bleeds carry most of the core's DC, so the loads only set the gain.
* The fixed bleeds mirror VBL, which the bias takes from the same reference
* as the RF devices, so they follow the RF current. A common-mode loop sets
* the trim bleeds' gates so that the output common mode sits at 0.6 VDDA.
* The trim bleeds then carry what the loads and the fixed bleeds leave of the
* RF current. The halved loads take twice the DC, so the fixed share is
* halved to keep the trim bleeds on at ss, 1.6 V, -20 C.
Xbf_a   OUTA  VBL   VDDA   VDDA  sg13_hv_pmos  w=170u  l=1u  ng=17  $ 17 x VBL finger, 0.3 mA
Xbf_b   OUTB  VBL   VDDA   VDDA  sg13_hv_pmos  w=170u  l=1u  ng=17  $ 17 x VBL finger, 0.3 mA
Xbl_a   OUTA  CMG   VDDA   VDDA  sg13_hv_pmos  w=320u  l=1u  ng=32  $ trim, 0.2 to 1.0 mA
Xbl_b   OUTB  CMG   VDDA   VDDA  sg13_hv_pmos  w=320u  l=1u  ng=32  $ trim, 0.2 to 1.0 mA

Xrs_a   OUTA  cm    VSSA   rppd  w=0.5u  l=154u  $ 80 kohm, 0.3 dB load
Xrs_b   OUTB  cm    VSSA   rppd  w=0.5u  l=154u  $ 80 kohm, 0.3 dB load

* loop bias, two 2 uA tails
Xcb_p   cbn      VBP   VDDA   VDDA  sg13_hv_pmos  w=10u  l=2u  ng=1  $ VBP unit, 20 uA
Xcb_n   cbn      cbn   VSSA   VSSA  sg13_hv_nmos  w=20u  l=2u  ng=2
Xct_a   ctail    cbn   VSSA   VSSA  sg13_hv_nmos  w=2u   l=2u  ng=1  $ a tenth of the diode
Xct_b   ctail_b  cbn   VSSA   VSSA  sg13_hv_nmos  w=2u   l=2u  ng=1  $ a tenth of the diode

* loop amplifier, CMO rises with the common mode
Xc1     c1       cm    ctail    VSSA  sg13_hv_nmos  w=10u  l=1u  ng=1
Xc2     CMO      cmref ctail_b  VSSA  sg13_hv_nmos  w=10u  l=1u  ng=1
Xc3     c1       c1    VDDA     VDDA  sg13_hv_pmos  w=2u   l=1u  ng=1  $ bleed density at balance
Xc4     CMO      c1    VDDA     VDDA  sg13_hv_pmos  w=2u   l=1u  ng=1

* The outputs are held at 0.6 VDDA, a ratio of like resistors. The LO devices
* need a fixed drain voltage (VGLO less their threshold, about 0.85 V with the
* IF swing), and the bleeds need headroom from VDDA. Held at VGLO, the outputs
* sat highest at 1.6 V, ss, where the bleeds then came near saturation and made
* most of the supply term of the need, and lowest at ff, 2.0 V, 85 C.
Xrv_1   VDDA     cmr1     VSSA  rppd  w=0.5u  l=154u  $ 2 x 80 kohm above
Xrv_2   cmr1     cmref    VSSA  rppd  w=0.5u  l=154u
Xrv_3   cmref    cmr2     VSSA  rppd  w=0.5u  l=154u  $ 3 x 80 kohm below, 4.5 uA at 1.8 V
Xrv_4   cmr2     cmr3     VSSA  rppd  w=0.5u  l=154u
Xrv_5   cmr3     VSSA     VSSA  rppd  w=0.5u  l=154u
Xcv     cmref    VSSA     cap_cmim  w=20u  l=20u      $ 0.6 pF, corner near 2 MHz on 96 kohm

* The pair is degenerated between its split tails, so the loop crosses unity
* near 2 MHz (cmstab bench) instead of 12 to 16 MHz. At the 10 MHz tone
* spacing the loads and capacitors then set most of the outputs' common mode,
* whose phase had moved with the loop's gain over the corners and turned the
* RF devices' need for injection. The loop must still settle within 0.4 us
* after the LO starts, so it is not made slower.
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
