* ---------------------------------------------------------------------------
* supplies.inc  VDDA and VDDD from the bench
* ---------------------------------------------------------------------------

* supplies, each through 0.5 ohm of package and wiring
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.5
