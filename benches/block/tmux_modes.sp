tmux modes, level shifters and VDDD absent
* ---------------------------------------------------------------------------
* tmux_modes.sp  the four modes and VDDD absent at the TEST pin
* ---------------------------------------------------------------------------
* Codes 0 to 3 are the four modes; code 4 drops VDDD to 0 V. DET and VREF
* come from their own source resistances.
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.param vdl={vddd} linj=0 ldet=0 lbias=0
Vdd vdda 0 {vdd}
Vdl vddd 0 {vdl}
Vi inj_l 0 {linj*vdl}
Vm mdet_l 0 {ldet*vdl}
Vb mbias_l 0 {lbias*vdl}
Vdet det0 0 1.3
Rdet det0 det 14k
Vref ref0 0 0.95
Rref ref0 vref 20k
XT vdda 0 vddd inj_l mdet_l mbias_l det vref injoff test tmux
XL test test_load
.control
option method=gear reltol=1e-4
foreach code 0 1 2 3 4
  if $code = 1
    alterparam linj=1
  end
  if $code = 2
    alterparam linj=1
    alterparam ldet=1
  end
  if $code = 3
    alterparam linj=0
    alterparam ldet=0
    alterparam lbias=1
  end
  if $code = 4
    alterparam lbias=0
    alterparam vdl=0
  end
  reset
  tran 1n 200n
  let idd = -i(Vdd)
  meas tran vinj find v(injoff) at=190n
  meas tran vtest find v(test) at=190n
  meas tran ia avg idd from=150n to=200n
  echo "code $code inj $&vinj test $&vtest idd $&ia"
end
.endc
.end
