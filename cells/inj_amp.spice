* ---------------------------------------------------------------------------
* inj_amp.spice  difference-frequency injection amplifier
* ---------------------------------------------------------------------------

* VGRF is the op-amp output and VFB its feedback sense. The top level joins
* them at the RF gate network, and keeping them apart lets the stability bench
* break the loop at that point.
*
* GAIN[3:0] and INJ_OFF are static VDDA-level inputs. A pin is read high at
* 0.7 VDDA or above and low at 0.3 VDDA or below.
*
* MOS junction areas and perimeters (as, ad, ps, pd) are left unset so the
* model computes them from w and ng.
*
* The PMOS switch wells sit on VFB, which is at the switch DC level. With the
* wells on VDDA the body effect left the switches nearly off at ss, 1.6 V,
* -20 C, and the path lost 17 degrees there.
.subckt inj_amp VDDA VSSA DET VREF INJ_OFF G0 G1 G2 G3 VBN VGRF VFB

* ---------------------------------------------------------------------------
* Control inputs
* ---------------------------------------------------------------------------
* Every pin passes three inverters. The first has long devices to limit its
* crowbar current at a threshold level, and the other two restore the rails
* for the switch gates (_t true, _c complement).
XIN0      inj_n   INJ_OFF VSSA   VSSA   sg13_hv_nmos w=1u   l=1u   ng=1  $ input stage, long for low crowbar
XIP0      inj_n   INJ_OFF VDDA   VDDA   sg13_hv_pmos w=2u   l=1u   ng=1  $ 2x n width centres the threshold
XIN1      inj_t   inj_n   VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XIP1      inj_t   inj_n   VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage
XIN2      inj_c   inj_t   VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XIP2      inj_c   inj_t   VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage

XGN00     g0_n    G0      VSSA   VSSA   sg13_hv_nmos w=1u   l=1u   ng=1  $ input stage, long for low crowbar
XGP00     g0_n    G0      VDDA   VDDA   sg13_hv_pmos w=2u   l=1u   ng=1  $ 2x n width centres the threshold
XGN01     g0_t    g0_n    VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XGP01     g0_t    g0_n    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage
XGN02     g0_c    g0_t    VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XGP02     g0_c    g0_t    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage

XGN10     g1_n    G1      VSSA   VSSA   sg13_hv_nmos w=1u   l=1u   ng=1  $ input stage, long for low crowbar
XGP10     g1_n    G1      VDDA   VDDA   sg13_hv_pmos w=2u   l=1u   ng=1  $ 2x n width centres the threshold
XGN11     g1_t    g1_n    VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XGP11     g1_t    g1_n    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage
XGN12     g1_c    g1_t    VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XGP12     g1_c    g1_t    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage

XGN20     g2_n    G2      VSSA   VSSA   sg13_hv_nmos w=1u   l=1u   ng=1  $ input stage, long for low crowbar
XGP20     g2_n    G2      VDDA   VDDA   sg13_hv_pmos w=2u   l=1u   ng=1  $ 2x n width centres the threshold
XGN21     g2_t    g2_n    VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XGP21     g2_t    g2_n    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage
XGN22     g2_c    g2_t    VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XGP22     g2_c    g2_t    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage

XGN30     g3_n    G3      VSSA   VSSA   sg13_hv_nmos w=1u   l=1u   ng=1  $ input stage, long for low crowbar
XGP30     g3_n    G3      VDDA   VDDA   sg13_hv_pmos w=2u   l=1u   ng=1  $ 2x n width centres the threshold
XGN31     g3_t    g3_n    VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XGP31     g3_t    g3_n    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage
XGN32     g3_c    g3_t    VSSA   VSSA   sg13_hv_nmos w=1u   l=0.45u ng=1 $ minimum restoring stage
XGP32     g3_c    g3_t    VDDA   VDDA   sg13_hv_pmos w=2u   l=0.45u ng=1 $ minimum restoring stage

* ---------------------------------------------------------------------------
* Input coupling and injection-off switch
* ---------------------------------------------------------------------------
XCac      sig_ac  DET     cap_cmim w=63.2u l=63.2u                    $ 6 pF, corner under 1 MHz on the input network

* series switch
XSON      sig_ac  inj_c   sig_in VSSA   sg13_hv_nmos w=20u  l=0.45u ng=2  $ small against the 70 kohm network
XSOP      sig_ac  inj_t   sig_in VFB    sg13_hv_pmos w=20u  l=0.45u ng=2  $ small against the 70 kohm network
* The tie switch holds the amplifier side at VFB, which is the VREF level
* plus the op-amp offset. A tie to VREF itself would drive the offset through
* the input network and the VREF filter resistor and move VGRF.
XSTN      sig_in  inj_t   VFB    VSSA   sg13_hv_nmos w=10u  l=0.45u ng=1  $ no signal current, 10u is enough
XSTP      sig_in  inj_c   VFB    VFB    sg13_hv_pmos w=10u  l=0.45u ng=1  $ no signal current, 10u is enough
* The capacitor side is tied too. Left open, it floated to 0.375 V in
* injection-off and pulled the summing network 0.49 V low when the series
* switch closed.
XSTAN     sig_ac  inj_t   VFB    VSSA   sg13_hv_nmos w=10u  l=0.45u ng=1  $ as XSTN
XSTAP     sig_ac  inj_c   VFB    VFB    sg13_hv_pmos w=10u  l=0.45u ng=1  $ as XSTP

* ---------------------------------------------------------------------------
* Lead network
* ---------------------------------------------------------------------------
* Ra with Ca puts a zero near 23 MHz. Its lead at 10 MHz offsets the loop's
* and the detector's lag, and is set so that both IMD3 products at typical
* see the same angle of delivered against needed injection.
* Ra is rhigh like Rb, so the whole input resistance falls 2300 ppm/K
* against the rsil feedback resistor and is low at ss and high at ff. The
* common-source buffer's own IMD3 adds to the need, so the input resistance
* was cut to 36.6 kohm for 1.6 times the path gain. A feedback resistor raised
* to 32.5 kohm gave the same gain but put a pole at the summing node and left
* 55 degrees of margin. The path
* gain then rises 1.5 times from -20 to 85 C, and the detector's own rise at
* ff, where its K and its rsil load are both high, is partly taken back. With
* Ra rppd the delivered injection spread 2.8 times over the corners against
* the need, and 2.1 times with rhigh (model bench block runs, design notes 3.15).
XRa       sig_in  lead    VSSA   rhigh w=0.5u l=10.26u                $ 28.1 kohm
XCa       sig_in  lead    cap_cmim w=12.9u l=12.9u                    $ 249 fF, zero near 23 MHz
XRb       lead    leg_com VSSA   rhigh w=0.5u l=3.1u                  $ 8.5 kohm

* ---------------------------------------------------------------------------
* Gain code legs
* ---------------------------------------------------------------------------
* A leg whose bit is low returns to VFB instead of the summing node. Its
* current then depends on the output, and this feedback term bends the
* linear leg sum into near-equal dB steps (0.7 to 0.9 dB). The ratios
* Rin/Runit = 0.14 and Rf/Runit = 0.08 with 8 fixed units set that shape.
* Every leg switch is sized in proportion to the leg conductance (1 um a
* unit), so the ratios hold over corners.
*
* Keep the unit at 256 kohm or below. The end capacitance of each rppd leg
* moves between vin_n and VFB with its bit, and with a 512 kohm unit the
* bit 0 leg alone gave 10 MHz steps of 0.4 to 1.2 dB.
XRL       leg_com leg_f   VSSA   rppd w=0.5u l=62.00u                 $ 8 units, 32 kohm, always on
XRL0      leg_com leg_0   VSSA   rppd w=0.5u l=497.94u                $ 1 unit, 256 kohm
XRL1      leg_com leg_1   VSSA   rppd w=0.5u l=248.84u                $ 2 units, 128 kohm
XRL2      leg_com leg_2   VSSA   rppd w=0.5u l=124.28u                $ 4 units, 64 kohm
XRL3      leg_com leg_3   VSSA   rppd w=0.5u l=62.00u                 $ 8 units, 32 kohm

* always-on dummy of the fixed leg
XLFN      leg_f   VDDA    vin_n  VSSA   sg13_hv_nmos w=8u  l=0.45u ng=1 $ 8 units
XLFP      leg_f   VSSA    vin_n  VFB    sg13_hv_pmos w=8u  l=0.45u ng=1 $ 8 units

XL0XN     leg_0   g0_t    vin_n  VSSA   sg13_hv_nmos w=1u  l=0.45u ng=1 $ 1 unit
XL0XP     leg_0   g0_c    vin_n  VFB    sg13_hv_pmos w=1u  l=0.45u ng=1 $ 1 unit
XL0FN     leg_0   g0_c    VFB    VSSA   sg13_hv_nmos w=1u  l=0.45u ng=1 $ 1 unit
XL0FP     leg_0   g0_t    VFB    VFB    sg13_hv_pmos w=1u  l=0.45u ng=1 $ 1 unit

XL1XN     leg_1   g1_t    vin_n  VSSA   sg13_hv_nmos w=2u  l=0.45u ng=1 $ 2 units
XL1XP     leg_1   g1_c    vin_n  VFB    sg13_hv_pmos w=2u  l=0.45u ng=1 $ 2 units
XL1FN     leg_1   g1_c    VFB    VSSA   sg13_hv_nmos w=2u  l=0.45u ng=1 $ 2 units
XL1FP     leg_1   g1_t    VFB    VFB    sg13_hv_pmos w=2u  l=0.45u ng=1 $ 2 units

XL2XN     leg_2   g2_t    vin_n  VSSA   sg13_hv_nmos w=4u  l=0.45u ng=1 $ 4 units
XL2XP     leg_2   g2_c    vin_n  VFB    sg13_hv_pmos w=4u  l=0.45u ng=1 $ 4 units
XL2FN     leg_2   g2_c    VFB    VSSA   sg13_hv_nmos w=4u  l=0.45u ng=1 $ 4 units
XL2FP     leg_2   g2_t    VFB    VFB    sg13_hv_pmos w=4u  l=0.45u ng=1 $ 4 units

XL3XN     leg_3   g3_t    vin_n  VSSA   sg13_hv_nmos w=8u  l=0.45u ng=1 $ 8 units
XL3XP     leg_3   g3_c    vin_n  VFB    sg13_hv_pmos w=8u  l=0.45u ng=1 $ 8 units
XL3FN     leg_3   g3_c    VFB    VSSA   sg13_hv_nmos w=8u  l=0.45u ng=1 $ 8 units
XL3FP     leg_3   g3_t    VFB    VFB    sg13_hv_pmos w=8u  l=0.45u ng=1 $ 8 units

* feedback resistor, sets the path gain with Ra and Rb
* Rf is rsil (+3100 ppm/K) and Rb rhigh (-2300 ppm/K), so the path gain
* rises about 1.5 times from -20 to 85 C with Ra and Rb both rhigh. The
* core's need for injection rises about 1.7 times over that range.
XRf       VFB     vin_n   VSSA   rsil w=0.5u l=1470u                  $ 20.3 kohm

* ---------------------------------------------------------------------------
* Op-amp bias
* ---------------------------------------------------------------------------
* The tail needs a Vdsat under 80 mV, so it mirrors a wide local diode
* instead of the VBN unit.
XMB1      pbias   VBN     VSSA   VSSA   sg13_hv_nmos w=5u   l=2u   ng=1  $ VBN unit, 20 uA
XMB2      pbias   pbias   VDDA   VDDA   sg13_hv_pmos w=10u  l=2u   ng=1  $ diode for 20 uA
XMB3      nbias   pbias   VDDA   VDDA   sg13_hv_pmos w=10u  l=2u   ng=1  $ 20 uA into the tail diode
XMB4      nbias   nbias   VSSA   VSSA   sg13_hv_nmos w=40u  l=0.5u ng=4  $ wide diode, low Vdsat
XMT       tail    nbias   VSSA   VSSA   sg13_hv_nmos w=300u l=0.5u ng=30  $ 7.5x diode, 150 uA tail

* ---------------------------------------------------------------------------
* Op-amp first stage
* ---------------------------------------------------------------------------
* vin_n drives the diode side so the stage inverts from the summing node.
* The pair is kept small because vin_n sits at 20 to 30 kohm, and the gate
* capacitance of a 200 um pair put a pole near 30 MHz into the loop.
XM1       d1      vin_n   tail   VSSA   sg13_hv_nmos w=40u  l=0.5u ng=4   $ 75 uA
XM2       d2      VREF    tail   VSSA   sg13_hv_nmos w=40u  l=0.5u ng=4   $ 75 uA
XM3       d1      d1      VDDA   VDDA   sg13_hv_pmos w=15u  l=0.5u ng=1   $ mirror load, XM5 density
XM4       d2      d1      VDDA   VDDA   sg13_hv_pmos w=15u  l=0.5u ng=1   $ mirror load, XM5 density

* ---------------------------------------------------------------------------
* Op-amp output stage
* ---------------------------------------------------------------------------
XM5       VGRF    d2      VDDA   VDDA   sg13_hv_pmos w=240u l=0.5u ng=24  $ 1.2 mA, density of XM3
XM6       VGRF    VBN     VSSA   VSSA   sg13_hv_nmos w=300u l=2u   ng=12  $ 60 VBN units, 1.2 mA
XRz       d2      comp    VSSA   rppd w=2u l=15.22u                   $ 2.0 kohm, zero below the output pole
XCc       comp    VGRF    cap_cmim w=41.64u l=41.64u                  $ 2.6 pF Miller, 63 deg at ff, -20 C, low-R

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_vgrf   VGRF    VSSA    50f   $ wire estimate
Cw_vfb    VFB     VSSA    30f   $ wire estimate
Cw_vin_n  vin_n   VSSA    20f   $ wire estimate
Cw_sig_in sig_in  VSSA    20f   $ wire estimate
Cw_legcom leg_com VSSA    20f   $ wire estimate

.ends inj_amp
