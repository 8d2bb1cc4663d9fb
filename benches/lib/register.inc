* ---------------------------------------------------------------------------
* register.inc  tcr model and its VDDD output cells
* ---------------------------------------------------------------------------

* The Icarus model of rtl/tcr.sv runs inside d_cosim. Its outputs leave
* through inverter pairs on VDDD, as the register's own output cells do, so
* they fall to 0 V when VDDD is absent. The input bridges switch at VDDD/2
* with no undefined band, because an X on SCK would clock the model twice.
.subckt tcr_model VDDD VSSD SCK SDI SLD RSTN SDO INJ_OFF_L MON_DET_L MON_BIAS_L

.model tcr_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=50p fall_delay=50p)
.model tcr_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=200p t_fall=200p)
.model tcr_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/tcr_cosim.vvp"]
Ain  [SCK SDI SLD RSTN VDDD] [dsck dsdi dsld drst dvok] tcr_in
Areg [dsck dsdi dsld drst dvok] [dsdo dinj ddet dbias] tcr_cosim
Aout [dsdo dinj ddet dbias] [asdo ainj adet abias] tcr_out
Xo1 VDDD VSSD asdo  SDO       tcr_cell
Xo2 VDDD VSSD ainj  INJ_OFF_L tcr_cell
Xo3 VDDD VSSD adet  MON_DET_L tcr_cell
Xo4 VDDD VSSD abias MON_BIAS_L tcr_cell
.ends tcr_model

* output cell, two lv inverters on VDDD
.subckt tcr_cell VDDD VSSD A Y
XMn1 m A VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u
XMp1 m A VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMn2 Y m VSSD VSSD sg13_lv_nmos w=1u l=0.13u
XMp2 Y m VDDD VDDD sg13_lv_pmos w=2u l=0.13u
.ends tcr_cell

* ---------------------------------------------------------------------------
* Stand-ins without event instances
* ---------------------------------------------------------------------------
* Any XSPICE event instance, even a lone pull-down, doubles ngspice's time
* points (design notes 4.3). Benches that only hold the register in reset or
* in one mode, and the two-tone case, use these stand-ins. The serial load
* itself is run by the power-up runs and the register bench.

* held in reset: RSTN low clears both flop pairs, so every cell input is low
.subckt tcr_held VDDD VSSD SCK SDI SLD RSTN SDO INJ_OFF_L MON_DET_L MON_BIAS_L
Xo1 VDDD VSSD VSSD SDO        tcr_cell
Xo2 VDDD VSSD VSSD INJ_OFF_L  tcr_cell
Xo3 VDDD VSSD VSSD MON_DET_L  tcr_cell
Xo4 VDDD VSSD VSSD MON_BIAS_L tcr_cell
.ends tcr_held

* detector-monitor mode (10) held from the start, as tcr_model gives it once
* 10 is loaded
.subckt tcr_monitor VDDD VSSD SDO INJ_OFF_L MON_DET_L MON_BIAS_L
Xo1 VDDD VSSD VSSD SDO        tcr_cell
Xo2 VDDD VSSD VSSD INJ_OFF_L  tcr_cell
Xo3 VDDD VSSD VDDD MON_DET_L  tcr_cell
Xo4 VDDD VSSD VSSD MON_BIAS_L tcr_cell
.ends tcr_monitor

* injection-off from t_off to t_normal, as tcr_model gives it when 01 and
* then 00 are loaded with SLD rising 1.5 ns earlier (1 ns logic delay, 0.2 ns
* output edge); every other output stays low
.subckt tcr_off_window VDDD VSSD SDO INJ_OFF_L MON_DET_L MON_BIAS_L
+ t_off=51.5n t_normal=641.5n
Vinj ainj VSSD pwl(0 0 {t_off} 0 {t_off+0.2n} {vddd} {t_normal} {vddd}
+ {t_normal+0.2n} 0)
Xo1 VDDD VSSD VSSD SDO        tcr_cell
Xo2 VDDD VSSD ainj INJ_OFF_L  tcr_cell
Xo3 VDDD VSSD VSSD MON_DET_L  tcr_cell
Xo4 VDDD VSSD VSSD MON_BIAS_L tcr_cell
.ends tcr_off_window
