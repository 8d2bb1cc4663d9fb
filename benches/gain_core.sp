paua-mixer conversion gain, single tone, drawn core
* ---------------------------------------------------------------------------
* gain_core.sp  conversion gain at 15 MHz with the core as drawn
* ---------------------------------------------------------------------------

* The sign-off of the drawn core supplies mix_core alone, so the other
* blocks come from their schematics here.
.include cells/paua_mixer.spice
.include cells/bias_cgm.spice
.include cells/det_sq.spice
.include cells/inj_amp.spice
.include cells/if_buf.spice
.include cells/tmux.spice
.include benches/lib/baluns.inc
.include benches/lib/register.inc
.include benches/lib/gain_code.inc
.include benches/lib/rf_source.inc
.include benches/lib/lo_source.inc
.include benches/lib/pins.inc
.include benches/lib/supplies.inc
.include benches/lib/reset_normal.inc
.param arf2=0

Xdut vdda 0 vddd rfp rfn lop lon ifp ifn g0 g1 g2 g3 inj_l det_l bias_l test
+ paua_mixer

.control
set noaskquit
option method=gear reltol=1e-4 vntol=1n
save v(ifp) v(ifn)
tran 25p 600n 0 25p
write gain.raw v(ifp) v(ifn)
.endc
.end
