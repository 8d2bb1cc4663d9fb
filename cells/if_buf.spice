* ---------------------------------------------------------------------------
* if_buf.spice  degenerated PMOS pair IF buffer with its own bias
* ---------------------------------------------------------------------------
* MOS junction areas come from w and ng in the kit model (as, ad left unset).
* Every PMOS of the pair and of the gate replica sits in its own n-well tied
* to its source, so there is no body effect.
*
* The gain is RL || 10 kohm over RS/2 + 1/gm. RL and RS are rppd of one
* width, and 1/gm is held near a fixed share of RS by a constant-gm reference
* on an rppd resistor. VBN cannot set the tails here, because a VBN unit
* carries 13.8 to 27.8 uA over the corners and the drain DC would follow it.
* RS sits between the two tails and carries no DC, so the drain resistor
* drops only the gain times (I RS/2 + I/gm). With RL at 3.22 kohm and 6.8 dB
* the pair came within 0.11 V of triode at the core's full swing at 1.6 V,
* 85 C, and its own IMD3 made most of the need there. The buffer now takes
* about 3.5 dB on a 2.4 kohm load, so its drain sits near 0.72 V.

.subckt if_buf VDDA VSSA OUTA OUTB VBN IFP IFN

* ---------------------------------------------------------------------------
* Constant-gm reference
* ---------------------------------------------------------------------------
* The unit device runs at the pair's inversion level (2.2 times the pair's L
* at half its current density), so the pair's gm follows 1/Rk. Long devices
* keep the loop's 72 mV from moving with the K device's drain voltage.
XMu    gu    gu    VDDA  VDDA  sg13_hv_pmos  w=130u   l=1u     ng=13    $ unit, 11 uA
XMk    nd    gu    rk    rk    sg13_hv_pmos  w=520u   l=1u     ng=52    $ K = 4, same fingers as XMu
XRk    VDDA  rk    VSSA  rppd  w=1u   l=26u                             $ 6.75 kohm, sets gm
XMnd   nd    nd    VSSA  VSSA  sg13_hv_nmos  w=20u    l=2u     ng=2     $ mirror diode, long for matching
XMnu   gu    nd    VSSA  VSSA  sg13_hv_nmos  w=20u    l=2u     ng=2     $ copy into the unit, as XMnd

* start-up: XMs1 holds su high while nd is low, so XMs3 pulls gu down through
* a VBN unit. Once nd is up, XMs2 pulls su to VSSA and XMs3 is off.
XMs1   su    VSSA  VDDA  VDDA  sg13_hv_pmos  w=0.5u   l=20u    ng=1     $ weak pull-up, 0.5 uA
XMs2   su    nd    VSSA  VSSA  sg13_hv_nmos  w=2u     l=1u     ng=1     $ sinks far more than XMs1
XMs3   gu    su    ks    VSSA  sg13_hv_nmos  w=2u     l=1u     ng=1     $ kick switch
XMs4   ks    VBN   VSSA  VSSA  sg13_hv_nmos  w=5u     l=2u     ng=1     $ VBN unit, limits the kick

* ---------------------------------------------------------------------------
* Gate bias and tail reference
* ---------------------------------------------------------------------------
* The replica runs at the pair's density, so the pair's sources sit one Rh
* drop below VDDA. Rh is rhigh, whose negative TC flattens that drop against
* the PTAT reference current, and the headroom left at 85 C goes to the pair.
XMnr   gbias nd    VSSA  VSSA  sg13_hv_nmos  w=20u    l=2u     ng=2     $ 11 uA into the replica
XRh    VDDA  hr    VSSA  rhigh w=1u   l=19u                             $ 28 kohm, 0.3 V tail headroom
XMr    gbias gbias hr    hr    sg13_hv_pmos  w=70u    l=0.45u  ng=7     $ pair density, 0.16 uA/um
XMnt   pt    nd    VSSA  VSSA  sg13_hv_nmos  w=80u    l=2u     ng=8     $ 4 x the unit current
XMtd   pt    pt    VDDA  VDDA  sg13_hv_pmos  w=160u   l=1u     ng=16    $ tail diode, tail density

* ---------------------------------------------------------------------------
* Input coupling
* ---------------------------------------------------------------------------
* The Miller capacitance of the pair is about 1.3 pF, so the coupling
* capacitors are ten times that to keep the divider near 0.9. The bottom
* plate faces the core's output.
XCp    gp    OUTA  cap_cmim  w=95u  l=95u                               $ 13.5 pF
XCn    gn    OUTB  cap_cmim  w=95u  l=95u                               $ 13.5 pF
XRgp   gbias gp    VSSA  rhigh w=0.5u l=40u                             $ 130 kohm, 0.1 dB on the core
XRgn   gbias gn    VSSA  rhigh w=0.5u l=40u                             $ 130 kohm, 0.1 dB on the core

* ---------------------------------------------------------------------------
* Degenerated pair
* ---------------------------------------------------------------------------
XMp    IFP   gp    sp    sp    sg13_hv_pmos  w=1800u  l=0.45u  ng=180   $ low density, I/gm 57 mV at 27 C
XMn    IFN   gn    sn    sn    sg13_hv_pmos  w=1800u  l=0.45u  ng=180   $ low density, I/gm 57 mV at 27 C
XMtp   sp    pt    VDDA  VDDA  sg13_hv_pmos  w=1110u  l=1u     ng=111   $ 0.3 mA, Vdsat 0.14 V
XMtn   sn    pt    VDDA  VDDA  sg13_hv_pmos  w=1110u  l=1u     ng=111   $ 0.3 mA, Vdsat 0.14 V
XRs    sp    sn    VSSA  rppd  w=2u   l=14.22u                          $ 1.88 kohm, gm RS/2 = 4.9
XRlp   IFP   VSSA  VSSA  rppd  w=2u   l=18.37u                          $ 2.40 kohm, drain DC 0.72 V, RS width
XRln   IFN   VSSA  VSSA  rppd  w=2u   l=18.37u                          $ 2.40 kohm, drain DC 0.72 V, RS width

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
Cw_ifp  IFP   VSSA  30f
Cw_ifn  IFN   VSSA  30f
Cw_gp   gp    VSSA  30f
Cw_gn   gn    VSSA  30f
Cw_sp   sp    VSSA  300f                                                $ pair n-well and wire
Cw_sn   sn    VSSA  300f                                                $ pair n-well and wire
Cw_outa OUTA  VSSA  100f                                                $ bottom plate and wire
Cw_outb OUTB  VSSA  100f                                                $ bottom plate and wire

.ends if_buf
