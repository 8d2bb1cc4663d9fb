* ---------------------------------------------------------------------------
* pins.inc  pin loads, gain code and supplies
* ---------------------------------------------------------------------------

* IF and TEST pin loads
Xlifp ifp if_load
Xlifn ifn if_load
Xltest test test_load

* static gain code on VDDA-level pins, through 1 kohm
.param g3={floor(gain_code/8)}
.param g2={floor(gain_code/4)-2*floor(gain_code/8)}
.param g1={floor(gain_code/2)-2*floor(gain_code/4)}
.param g0={gain_code-2*floor(gain_code/2)}
Vg0 g0s 0 {g0*vdd}
Vg1 g1s 0 {g1*vdd}
Vg2 g2s 0 {g2*vdd}
Vg3 g3s 0 {g3*vdd}
Rg0 g0s g0 1k
Rg1 g1s g1 1k
Rg2 g2s g2 1k
Rg3 g3s g3 1k
