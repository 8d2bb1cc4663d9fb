* ---------------------------------------------------------------------------
* bias_cgm.spice  constant-gm and specific-current bias with replicas
* ---------------------------------------------------------------------------

.subckt bias_cgm VDDA VSSA VBN VBP VREF VBD VGLO VBL

* ---------------------------------------------------------------------------
* Replica settings
* ---------------------------------------------------------------------------
* Retune the replicas here. Every PMOS source finger on PC carries 2 uA at
* typical and every finger on QC about 0.8 uA. The RF replica takes both, so
* its current holds over process (see the RF gate bias section below).
.param ng_rf_cgm      = 3
.param ng_rf_spec     = 6
.param w_rf_replica   = 1.5u
.param l_rf_drop      = 30u
.param w_det_replica  = 12u
.param ng_det_source  = 10
.param w_lo_replica   = 6u
.param ng_lo_source   = 17

* ---------------------------------------------------------------------------
* Beta-multiplier core
* ---------------------------------------------------------------------------
* Junction areas and perimeters are left unset on every MOS, so the model
* computes them from w and ng.

* NMOS pair, K = 4
XMN1 VBN  VBN  VSSA VSSA sg13_hv_nmos w=5u  l=2u ng=1    $ unit VBN diode, 20 uA
XMN2 PC   VBN  NR   VSSA sg13_hv_nmos w=20u l=2u ng=4    $ four units for K = 4, same finger as XMN1

* PMOS pair
XMP1 VBN  PC   VDDA VDDA sg13_hv_pmos w=80u l=2u ng=10   $ 8 um fingers for low Vdsat at 1.6 V
XMP2 PC   PC   VDDA VDDA sg13_hv_pmos w=80u l=2u ng=10   $ matches XMP1

* Core resistor, sets IU = 20 uA at typical
XRC1 NR   NR1  VSSA rsil w=1u l=298u                     $ 8.3 kohm in four, 1 um wide for tolerance
XRC2 NR1  NR2  VSSA rsil w=1u l=298u
XRC3 NR2  NR3  VSSA rsil w=1u l=298u
XRC4 NR3  VSSA VSSA rsil w=1u l=298u

Cw_pc  PC  VSSA 30f                                      $ wire estimate
Cw_vbn VBN VSSA 50f                                      $ wire estimate

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* XMS1 holds SU high while the core is off, so XMS3 pulls PC down and the
* PMOS pair turns on. Once VBN is up, XMS2 pulls SU to VSSA and XMS3 is off.
XMS1 SU   VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=20u ng=1  $ weak pull-up, 0.5 uA always on
XMS2 SU   VBN  VSSA VSSA sg13_hv_nmos w=2u  l=1u ng=1    $ sinks far more than XMS1 once VBN is up
XMS3 PC   SU   VSSA VSSA sg13_hv_nmos w=2u  l=1u ng=1    $ kick device, off once SU is low
XCS  VDDA SU   cap_cmim w=7u l=7u                        $ lifts SU with a fast VDDA edge

* ---------------------------------------------------------------------------
* VBP output
* ---------------------------------------------------------------------------
* A unit VBN sink would leave triode at 1.6 V, ss, -20 C because the unit
* PMOS diode above it takes 1.3 V. The sink is therefore a wide device
* mirrored from its own wide diode.
XMP7 NW   PC   VDDA VDDA sg13_hv_pmos w=80u l=2u ng=10   $ 20 uA, copy of XMP2
XMN7 NW   NW   VSSA VSSA sg13_hv_nmos w=40u l=2u ng=8    $ wide diode, low Vov
XMN3 VBP  NW   VSSA VSSA sg13_hv_nmos w=40u l=2u ng=8    $ matches XMN7, saturated down to 0.2 V
XMP3 VBP  VBP  VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1    $ unit VBP diode, 20 uA

Cw_vbp VBP VSSA 50f                                      $ wire estimate

* ---------------------------------------------------------------------------
* Specific-current reference
* ---------------------------------------------------------------------------
* A beta multiplier whose resistor is XMQ3 in triode, with its gate set by
* the diode XMQ4 on a copy of the same current. The current then goes as
* mu Cox UT^2 and no resistor corner enters. Over the corners it moves
* opposite to the constant-gm current (low at ss, high at ff).
XMQ1 QD   QD   VSSA VSSA sg13_hv_nmos w=40u  l=1u ng=4   $ unit, near weak inversion
XMQ2 QC   QD   QS   VSSA sg13_hv_nmos w=160u l=1u ng=16  $ K = 4
XMQ3 QS   QG   VSSA VSSA sg13_hv_nmos w=4u   l=3u ng=1   $ triode resistor, about 14 kohm
XMQ4 QG   QG   VSSA VSSA sg13_hv_nmos w=2u   l=6u ng=1   $ strong inversion, sets the gate of XMQ3
XMQP1 QD  QC   VDDA VDDA sg13_hv_pmos w=40u  l=2u ng=4   $ 10 um fingers, 0.8 uA each
XMQP2 QC  QC   VDDA VDDA sg13_hv_pmos w=40u  l=2u ng=4   $ matches XMQP1
XMQP3 QG  QC   VDDA VDDA sg13_hv_pmos w=40u  l=2u ng=4   $ matches XMQP1

Cw_qc QC  VSSA 30f                                      $ wire estimate
Cw_qd QD  VSSA 30f                                      $ wire estimate

* The reference also has a zero-current state. XMT3 pulls QC down until QD
* is up, as XMS3 does for the beta multiplier.
XMT1 ST   VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=20u ng=1  $ weak pull-up, 0.5 uA always on
XMT2 ST   QG   VSSA VSSA sg13_hv_nmos w=2u  l=1u ng=1    $ QG sits well above threshold once on
XMT3 QC   ST   VSSA VSSA sg13_hv_nmos w=2u  l=1u ng=1    $ kick device, off once ST is low
XCT  VDDA ST   cap_cmim w=7u l=7u                        $ lifts ST with a fast VDDA edge

* ---------------------------------------------------------------------------
* RF gate bias (VREF)
* ---------------------------------------------------------------------------
* The RF devices' density must hold over corners, so the replica takes the
* sum of a constant-gm share (high at ss) and a specific-current share (low
* at ss). The replica runs near its zero-TC density with an rppd drop above
* it, because the RF devices' mean density over an LO period rises with
* temperature at a fixed gate bias.
XMP4 NREF PC   VDDA VDDA sg13_hv_pmos w={8u*ng_rf_cgm} l=2u ng={ng_rf_cgm}     $ constant-gm share, 6 uA
XMQ5 NREF QC   VDDA VDDA sg13_hv_pmos w={10u*ng_rf_spec} l=2u ng={ng_rf_spec}  $ specific-current share, 4.9 uA
XRD4 NREF NRD  VSSA rppd w=0.5u l={l_rf_drop}            $ level shift, flat with temperature
XMN4 NRD  NRD  VSSA VSSA sg13_hv_nmos w={w_rf_replica} l=0.45u ng=1                $ RF device length
XRF4 NREF VREF VSSA rppd w=0.5u l=192u                   $ 100 kohm, 0.5 MHz with XCF4
XCF4 VREF VSSA cap_cmim w=44.7u l=44.7u                  $ 3 pF

Cw_vref VREF VSSA 30f                                    $ wire estimate

* ---------------------------------------------------------------------------
* Bleed bias (VBL)
* ---------------------------------------------------------------------------
* The same two shares set the fixed bleeds in mix_core, so they follow the RF
* current and the common-mode loop trims only the rest.
XMP9  NBS  PC   VDDA VDDA sg13_hv_pmos w={8u*ng_rf_cgm} l=2u ng={ng_rf_cgm}    $ copy of the replica's share
XMQ6  NBS  QC   VDDA VDDA sg13_hv_pmos w={10u*ng_rf_spec} l=2u ng={ng_rf_spec} $ copy of the replica's share
XMN9  NBS  NBS  VSSA VSSA sg13_hv_nmos w=4.9u l=2u ng=1  $ sum diode, 11 uA
XMN10 VBL  NBS  VSSA VSSA sg13_hv_nmos w=8u  l=2u ng=2   $ 17.7 uA
XMP10 VBL  VBL  VDDA VDDA sg13_hv_pmos w=10u l=1u ng=1   $ bleed finger, mix_core mirrors it
XCBL  VDDA VBL  cap_cmim w=20u l=20u                     $ 0.6 pF, keeps LO common mode off VBL

Cw_vbl VBL VSSA 50f                                      $ wire estimate

* ---------------------------------------------------------------------------
* VBD replica
* ---------------------------------------------------------------------------
XMP5 NBD  PC   VDDA VDDA sg13_hv_pmos w={8u*ng_det_source} l=2u ng={ng_det_source} $ 20 uA source
XMN5 NBD  NBD  VSSA VSSA sg13_hv_nmos w={w_det_replica} l=1u ng=1                 $ detector device, strong inversion
XRF5 NBD  VBD  VSSA rppd w=0.5u l=192u                   $ 100 kohm, 0.5 MHz with XCF5
XCF5 VBD  VSSA cap_cmim w=44.7u l=44.7u                  $ 3 pF

Cw_vbd VBD VSSA 30f                                      $ wire estimate

* ---------------------------------------------------------------------------
* VGLO replica
* ---------------------------------------------------------------------------
* VGLO sits highest, so its source runs from its own PMOS diode with twice
* the finger width to keep it saturated at 1.6 V, ss, 85 C. The LO devices
* carry the RF current, so the replica takes the same held sum as VREF. From
* the constant-gm current alone, VGLO fell 0.12 V short of the LO devices'
* gate drive at ff_2v00_85C and the RF drain margin dropped to 0.13 V.
XMN8 PL   NBS  VSSA VSSA sg13_hv_nmos w=9u  l=2u ng=2    $ 20 uA from the sum diode
XMP8 PL   PL   VDDA VDDA sg13_hv_pmos w=160u l=1u ng=10  $ 16 um by 1 um fingers, 2 uA each
XMP6 NGLO PL   VDDA VDDA sg13_hv_pmos w={16u*ng_lo_source} l=1u ng={ng_lo_source}  $ 34 uA source
* The drop, about 0.27 V, sets the RF drain margin at the LO peak and the
* LO conduction angle, so it must hold over corners. It is rppd on the held
* current. An rsil drop here (+3100 ppm/K, 14 % corners) moved the RF
* devices' mean density 0.87 to 1.23 times typical through the conduction angle.
XRL1 NGLO NLO  VSSA rppd w=0.5u l=15.2u                  $ 7.9 kohm
XMN6 NLO  NLO  VSSA VSSA sg13_hv_nmos w={w_lo_replica} l=0.45u ng=1                $ LO device replica
XRF6 NGLO VGLO VSSA rppd w=0.5u l=192u                   $ 100 kohm, 0.5 MHz with XCF6
XCF6 VGLO VSSA cap_cmim w=44.7u l=44.7u                  $ 3 pF

Cw_vglo VGLO VSSA 30f                                    $ wire estimate

.ends bias_cgm
