paua-mixer power-up with VDDD late or absent
* ---------------------------------------------------------------------------
* powerup.sp  mode while VDDD is absent and as it rises
* ---------------------------------------------------------------------------
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.include benches/lib/register.inc
.include benches/lib/gain_code.inc
.include benches/lib/lo_source.inc
.include benches/lib/pins.inc

* VDDA ramps over 1 us; VDDD follows from 2 us to 3 us, or stays at 0 V
* with vddd_on=0. The register model wakes in the mode given by its preset
* plusarg, RSTN is held low and SCK is idle.
.param vddd_on=1 vlo=0
Vdda vdda_s 0 pwl(0 0 1u {vdd})
Vddd vddd_s 0 pwl(0 0 2u 0 3u {vddd_on*vddd})
Rdda vdda_s vdda 0.5
Rddd vddd_s vddd 0.5
Vrf rfs 0 0
Xrfbal rfs 0 rfp rfn balun_lattice rdiff=200 f0=905meg cpin=0.45p

Xdut vdda 0 vddd rfp rfn lop lon ifp ifn g0 g1 g2 g3 inj_l det_l bias_l test
+ paua_mixer

* register model woken in injection-off (01), outputs through VDDD cells
.model woken_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=50p fall_delay=50p)
.model woken_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=200p t_fall=200p)
.model woken d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/tcr_cosim.vvp" "+preset=01"]
Vsck sck 0 0
Vsdi sdi 0 0
Vsld sld 0 0
Vrst rst_s 0 0
Rrst rst_s rst 50
Ain  [sck sdi sld rst vddd] [dsck dsdi dsld drst dvok] woken_in
Areg [dsck dsdi dsld drst dvok] [dsdo dinj ddet dbias] woken
Aout [dsdo dinj ddet dbias] [asdo ainj adet abias] woken_out
Xo1 vddd 0 asdo  sdo    tcr_cell
Xo2 vddd 0 ainj  inj_l  tcr_cell
Xo3 vddd 0 adet  det_l  tcr_cell
Xo4 vddd 0 abias bias_l tcr_cell

.control
set noaskquit
option method=gear reltol=1e-4
save v(vdda) v(vddd) v(xdut.inj_off) v(test) v(xdut.vgrf) v(xdut.vref)
tran 2n 5u 0 5n
meas tran inj_off_max max v(xdut.inj_off) from=1.2u to=5u
meas tran test_max max v(test) from=1.2u to=5u
meas tran vgrf_end find v(xdut.vgrf) at=5u
meas tran vref_end find v(xdut.vref) at=5u
let vgrf_err_mv = (vgrf_end - vref_end) * 1000
echo "powerup_inj_off_max_v = $&inj_off_max"
echo "powerup_test_max_v = $&test_max"
echo "powerup_vgrf_err_mv = $&vgrf_err_mv"
.endc
.end
