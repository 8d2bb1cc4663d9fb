* ---------------------------------------------------------------------------
* tmux.spice  mode level shifters and test-pin gates
* ---------------------------------------------------------------------------
* MOS junction areas come from w and ng in the kit model (as, ad left unset).

.subckt tmux VDDA VSSA VDDD INJ_OFF_L MON_DET_L MON_BIAS_L DET VREF INJ_OFF TEST

* VDDD-absent detector
* The long PMOS is a weak pull-up of about 1 uA, so nvd sits high until VDDD
* turns the NMOS on, and every shifter below is then held low.
XMdp nvd VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=20u      $ weak, about 1 uA
XMdn nvd VDDD VSSA VSSA sg13_hv_nmos w=2u l=0.45u       $ wins from VDDD 0.8 V

* level shifters, VDDD to VDDA, outputs active high
Xls_inj  VDDA VSSA VDDD INJ_OFF_L  nvd INJ_OFF  inj_b  tmux_shift
Xls_det  VDDA VSSA VDDD MON_DET_L  nvd mon_det  det_b  tmux_shift
Xls_bias VDDA VSSA VDDD MON_BIAS_L nvd mon_bias bias_b tmux_shift

* DET to TEST
XMtdn DET mon_det TEST VSSA sg13_hv_nmos w=2u l=0.45u   $ DET near 1.2 V, PMOS carries it
XMtdp DET det_b   TEST VDDA sg13_hv_pmos w=6u l=0.45u   $ few kohm against 1 Mohm

* VREF to TEST
XMtbn VREF mon_bias TEST VSSA sg13_hv_nmos w=2u l=0.45u
XMtbp VREF bias_b   TEST VDDA sg13_hv_pmos w=6u l=0.45u

* wire estimates
Cw_test TEST VSSA 50f
Cw_inj  INJ_OFF VSSA 30f

.ends tmux

* ---------------------------------------------------------------------------
* one cross-coupled shifter with its VDDD-side inverter
* ---------------------------------------------------------------------------
* Sized at ss, -20 C with VDDA 2.0 V and VDDD 1.08 V, where the input NMOS
* has about 0.23 V of overdrive against a PMOS with 0.9 V or more.
.subckt tmux_shift VDDA VSSA VDDD IN NVD OUT OUTB

* input inverter on VDDD
XMin inb IN VSSA VSSA sg13_lv_nmos w=1u l=0.13u        $ register-side inverter
XMip inb IN VDDD VDDD sg13_lv_pmos w=2u l=0.13u

* pull-downs, wide against long cross-coupled loads
XMn1 OUTB IN  VSSA VSSA sg13_hv_nmos w=4u l=0.45u      $ 0.23 V overdrive must win
XMn2 OUT  inb VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XMp1 OUTB OUT  VDDA VDDA sg13_hv_pmos w=0.5u l=1u      $ long and narrow, ratio above 27
XMp2 OUT  OUTB VDDA VDDA sg13_hv_pmos w=0.5u l=1u

* holds OUT low while VDDD is absent
XMhold OUT NVD VSSA VSSA sg13_hv_nmos w=1u l=0.45u     $ beats XMp2 with full VDDA drive

.ends tmux_shift
