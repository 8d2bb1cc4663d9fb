bias_cgm start-up settling for a 1 us and a 100 us VDDA ramp
* ---------------------------------------------------------------------------
* startup.sp  start-up settling of the constant-gm bias
* ---------------------------------------------------------------------------

.include benches/lib/bias_loads.inc
.include cells/paua_mixer.spice
.include cells/bias_cgm.spice

.option method=gear reltol=1e-4
.param tramp = 1u

* ---------------------------------------------------------------------------
* Supply, block and loads
* ---------------------------------------------------------------------------
* The loads draw from their own sense source, so i(VBLK) is the block alone.
VSUP  SUP  0    PWL(0 0 {tramp} {vdd})
RSUP  SUP  VDDA 1
VBLK  VDDA VDDB 0
VLOAD VDDA VDDL 0

XDUT  VDDB 0 VBN VBP VREF VBD VGLO VBL bias_cgm
XLOAD VDDL 0 VBN VBP VREF VBD VGLO bias_loads

.control
let settle = vector(2)
let iref = vector(2)
let tstop = vector(2)
let tstop[0] = 40e-6
let tstop[1] = 200e-6
let k = 0

* ---------------------------------------------------------------------------
* Two ramps
* ---------------------------------------------------------------------------
while k < 2
  if k = 1
    alterparam tramp = 100u
    reset
  end
  save v(vdda) i(vblk) @n.xdut.xmn1.nsg13_hv_nmos[ids] @n.xdut.xmq1.nsg13_hv_nmos[ids]
  let tend = tstop[k]
  tran 20n $&tend 0 50n

  let n = length(time) - 1
  let ib = i(vblk)
  let ifin = ib[n]
  let vfin = v(vdda)[n]
  let below = v(vdda) lt (0.9 * vfin)
  let t90 = vecmax(time * below)
  let outside = abs(ib - ifin) gt (0.02 * abs(ifin))
  let tlast = vecmax(time * outside)
  let ts = tlast - t90
  if ts < 0
    let ts = 0
  end

  * A core that never started draws only start-up leakage, so the band
  * around the final value means nothing. Report the run length instead.
  * The specific-current reference is checked the same way, because it
  * carries a tenth of the block current and could stay off inside the band.
  let icore = abs(@n.xdut.xmn1.nsg13_hv_nmos[ids][n])
  let ispec = abs(@n.xdut.xmq1.nsg13_hv_nmos[ids][n])
  if icore < 5e-6
    let ts = tend
  end
  if ispec < 1e-6
    let ts = tend
  end

  let settle[k] = ts * 1e6
  let iref[k] = icore * 1e6
  destroy all
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let fast_us = settle[0]
let slow_us = settle[1]
let settle_us = vecmax(settle)
let iref_ua = iref[1]
echo "settle_fast_us = $&fast_us"
echo "settle_slow_us = $&slow_us"
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
.endc

.end
