* ---------------------------------------------------------------------------
* bias_cgm.spice  constant-gm bias with start-up and replicas
* ---------------------------------------------------------------------------

.subckt bias_cgm VDDA VSSA VBN VBP VREF VBD VGLO

* ---------------------------------------------------------------------------
* Replica settings
* ---------------------------------------------------------------------------
* Retune the replicas here. Every PMOS source finger carries 2 uA at typical,
* so a replica current is 2 uA times its finger count. The RF replica runs
* at 23 uA/um, which puts VREF near 0.98 V where the core's RF devices
* (w=48u) carry about 1 mA at the LO peak. The LO replica is a third of that
* density.
.param w_rf_replica   = 1.5u
.param ng_rf_source   = 17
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
* VREF replica
* ---------------------------------------------------------------------------
XMP4 NREF PC   VDDA VDDA sg13_hv_pmos w={8u*ng_rf_source} l=2u ng={ng_rf_source}  $ 34 uA source
XMN4 NREF NREF VSSA VSSA sg13_hv_nmos w={w_rf_replica} l=0.45u ng=1                $ RF device at 1/32 width
XRF4 NREF VREF VSSA rppd w=0.5u l=192u                   $ 100 kohm, 0.5 MHz with XCF4
XCF4 VREF VSSA cap_cmim w=44.7u l=44.7u                  $ 3 pF

Cw_vref VREF VSSA 30f                                    $ wire estimate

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
* the finger width to keep it saturated at 1.6 V, ss, 85 C.
XMN8 PL   NW   VSSA VSSA sg13_hv_nmos w=40u l=2u ng=8    $ 20 uA, copy of XMN7
XMP8 PL   PL   VDDA VDDA sg13_hv_pmos w=160u l=1u ng=10  $ 16 um by 1 um fingers, 2 uA each
XMP6 NGLO PL   VDDA VDDA sg13_hv_pmos w={16u*ng_lo_source} l=1u ng={ng_lo_source}  $ 34 uA source
* The drop is rsil like the core resistor. It then scales as 1/(K R) like
* the core drop, about 0.22 V, which sets the RF drain margin at the LO peak.
XRL1 NGLO NLO  VSSA rsil w=0.5u l=463u                   $ 6.4 kohm
XMN6 NLO  NLO  VSSA VSSA sg13_hv_nmos w={w_lo_replica} l=0.45u ng=1                $ LO device replica
XRF6 NGLO VGLO VSSA rppd w=0.5u l=192u                   $ 100 kohm, 0.5 MHz with XCF6
XCF6 VGLO VSSA cap_cmim w=44.7u l=44.7u                  $ 3 pF

Cw_vglo VGLO VSSA 30f                                    $ wire estimate

.ends bias_cgm
