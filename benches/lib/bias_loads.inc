* ---------------------------------------------------------------------------
* bias_loads.inc  bias bus loads standing in for the mixer
* ---------------------------------------------------------------------------

.subckt bias_loads VDDL VSSA VBN VBP VREF VBD VGLO

* VBN mirror gates, about 2 pF
XLN1 VDDL VBN  VSSA VSSA sg13_hv_nmos w=50u l=2u ng=10
XLN2 VDDL VBN  VSSA VSSA sg13_hv_nmos w=50u l=2u ng=10
XLN3 VDDL VBN  VSSA VSSA sg13_hv_nmos w=50u l=2u ng=10
XLN4 VDDL VBN  VSSA VSSA sg13_hv_nmos w=50u l=2u ng=10

* VBP mirror gates, about 1 pF
XLP1 VSSA VBP  VDDL VDDL sg13_hv_pmos w=50u l=2u ng=5
XLP2 VSSA VBP  VDDL VDDL sg13_hv_pmos w=50u l=2u ng=5

* VREF into one op-amp input gate
XLA1 VDDL VREF VSSA VSSA sg13_hv_nmos w=20u l=1u ng=2

* VBD into the detector pair through its bias resistors
XRD1 VBD  GD1  VSSA rppd w=0.5u l=19u
XRD2 VBD  GD2  VSSA rppd w=0.5u l=19u
XLD1 VDDL GD1  VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2
XLD2 VDDL GD2  VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2

* VGLO into the four LO gates through their bias resistors
XRG1 VGLO GL1  VSSA rppd w=2u l=15u
XRG2 VGLO GL2  VSSA rppd w=2u l=15u
XRG3 VGLO GL3  VSSA rppd w=2u l=15u
XRG4 VGLO GL4  VSSA rppd w=2u l=15u
XLG1 VSSA GL1  VSSA VSSA sg13_hv_nmos w=40u l=0.45u ng=4
XLG2 VSSA GL2  VSSA VSSA sg13_hv_nmos w=40u l=0.45u ng=4
XLG3 VSSA GL3  VSSA VSSA sg13_hv_nmos w=40u l=0.45u ng=4
XLG4 VSSA GL4  VSSA VSSA sg13_hv_nmos w=40u l=0.45u ng=4

.ends bias_loads
