RF cell on-state transfer, static sweep of the RF gate
* ---------------------------------------------------------------------------
* cell.sp  gm1 to gm3 of one dual-gate cell at the LO peak
* ---------------------------------------------------------------------------

* RF gate at the core's VGRF, LO gate 0.445 V above VGLO (half the
* differential LO peak), LO drain at the core's output DC
.param vgrf=1.0 vglo=1.2 vout=1.2
Vg    grf  0    dc {vgrf}
Vlo   glo  0    dc {vglo + 0.445}
Vout  out  0    dc {vout}
Xrf   d    grf  0    0  sg13_hv_nmos w=48u  l=0.45u ng=6
Xlo   out  glo  d    0  sg13_hv_nmos w=192u l=0.45u ng=24

.control
set noaskquit
option method=gear reltol=1e-6 abstol=1p
let center = @vg[dc]
let low = center - 0.15
let high = center + 0.15
dc vg $&low $&high 2m
wrdata cell_sweep.txt -i(vout)
.endc
.end
