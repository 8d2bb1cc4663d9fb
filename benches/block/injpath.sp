inj_amp injection path, DET to VGRF at 10 MHz, injection on and off
* ---------------------------------------------------------------------------
* injpath.sp  inj_amp path gain, phase and injection-off
* ---------------------------------------------------------------------------

.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdda      vdda    0       {vdd}
Vamp      vamp    0       {vdd}
Vbsup     vbsup   0       {vdd}
Xbias     vbsup   0       vbn     vbp     vref    vbd     vglo    vbl    bias_cgm

* ---------------------------------------------------------------------------
* Detector stand-in, 13 mV peak at 10 MHz on 1.1 V behind 2 kohm
* ---------------------------------------------------------------------------
Vdet      det_src 0       dc 1.1 ac 1 sin(1.1 13m 10meg)
XRdet     det_src det     0      rppd w=1u l=7.8u

* ---------------------------------------------------------------------------
* Control pins, gain pins held at the 0.3 and 0.7 VDDA limits
* ---------------------------------------------------------------------------
Vinj      inj     0       0
Rinj      inj     inj_pin 1k
Vg0       g0      0       0
Vg1       g1      0       0
Vg2       g2      0       0
Vg3       g3      0       0
Rg0       g0      g0_pin  1k
Rg1       g1      g1_pin  1k
Rg2       g2      g2_pin  1k
Rg3       g3      g3_pin  1k

* ---------------------------------------------------------------------------
* Block and gate network
* ---------------------------------------------------------------------------
* own supply so that the block current reads apart from the core's
Xdut      vamp    0       det     vref    inj_pin g0_pin  g1_pin  g2_pin  g3_pin  vbn  vgrf  vgrf  inj_amp
* the core's gate network, RF and LO pins through their baluns
Rrf       rfs     0       50
Xrfbal    rfs     0       rfp     rfn     balun_lattice rdiff=200 f0=905meg cpin=0.45p
Rlo       los     0       50
Xlobal    los     0       lop     lon     balun_lattice rdiff=400 f0=885meg cpin=0.35p
Xcore     vdda    0       rfp     rfn     lop     lon     vgrf    vglo    vbp     vbl     outa    outb    cmg     cmg     mix_core

* Start the operating point near VREF. Without it the r3_cmc resistors can
* saturate during the first iterations and the solver settles on a dead state.
.nodeset v(vref)=0.9 v(vgrf)=0.9 v(xdut.vin_n)=0.9 v(xdut.sig_in)=0.9 v(xdut.lead)=0.9 v(xdut.leg_com)=0.9

.control
set filetype=binary
let vsup = @vdda[dc]
let vlow = 0.3 * vsup
let vhigh = 0.7 * vsup
let gain_c0 = 0
let gain_c8 = 0
let gain_c15 = 0
let phase_c0 = 0
let phase_c8 = 0
let phase_c15 = 0
let vgrf_on = 0
let vgrf_off = 0
let amp_on = 0
let amp_off = 1
let idd_on = 0
let idd_off = 0
let iamp_on = 0
let step_max = 0
let step_min = 100
let gdb_last = 0

* ---------------------------------------------------------------------------
* Small-signal path at every code
* ---------------------------------------------------------------------------
let code = 0
while code < 16
  let v0 = vlow + (vhigh - vlow) * (code % 2)
  let v1 = vlow + (vhigh - vlow) * (floor(code / 2) % 2)
  let v2 = vlow + (vhigh - vlow) * (floor(code / 4) % 2)
  let v3 = vlow + (vhigh - vlow) * (floor(code / 8) % 2)
  alter vg0 dc = $&v0
  alter vg1 dc = $&v1
  alter vg2 dc = $&v2
  alter vg3 dc = $&v3
  ac lin 1 10meg 10meg
  let hpath = -v(vgrf) / v(det)
  let gmag = mag(hpath)
  let gph = cph(hpath) * 180 / pi
  let gdb = db(hpath)
  echo "code_gain_c$&code = $&gmag"
  echo "code_gain_db_c$&code = $&gdb"
  echo "code_phase_deg_c$&code = $&gph"
  if code > 0
    let step = gdb - gdb_last
    echo "code_step_db_c$&code = $&step"
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  let gdb_last = gdb
  if code = 0
    let gain_c0 = gmag
    let phase_c0 = gph
  end
  if code = 8
    let gain_c8 = gmag
    let phase_c8 = gph
  end
  if code = 15
    let gain_c15 = gmag
    let phase_c15 = gph
  end
  destroy $curplot
  let code = code + 1
end
echo "path_gain_c0 = $&gain_c0"
echo "path_gain_c8 = $&gain_c8"
echo "path_gain_c15 = $&gain_c15"
echo "path_phase_c0_deg = $&phase_c0"
echo "path_phase_c8_deg = $&phase_c8"
echo "path_phase_c15_deg = $&phase_c15"
echo "path_step_max_db = $&step_max"
echo "path_step_min_db = $&step_min"

* ---------------------------------------------------------------------------
* Transient at code 8, injection on then off
* ---------------------------------------------------------------------------
alter vg0 dc = $&vlow
alter vg1 dc = $&vlow
alter vg2 dc = $&vlow
alter vg3 dc = $&vhigh

let state = 0
while state < 2
  let vinj_set = state * vsup
  alter vinj dc = $&vinj_set
  tran 0.5n 3u 0 0.5n
  meas tran vgrf_avg avg v(vgrf) from = 2u to = 3u
  meas tran idd_avg avg i(vdda) from = 2u to = 3u
  meas tran iamp_avg avg i(vamp) from = 2u to = 3u
  let vcos = v(vgrf) * cos(2 * pi * 10meg * time)
  let vsin = v(vgrf) * sin(2 * pi * 10meg * time)
  meas tran icos integ vcos from = 2u to = 3u
  meas tran isin integ vsin from = 2u to = 3u
  let amp10 = 2 * sqrt(icos * icos + isin * isin) / 1u
  if state = 0
    let vgrf_on = vgrf_avg
    let amp_on = amp10
    let idd_on = -idd_avg - iamp_avg
    let iamp_on = -iamp_avg
  else
    let vgrf_off = vgrf_avg
    let amp_off = amp10
    let idd_off = -idd_avg - iamp_avg
  end
  let vgrf_avg = 0
  let idd_avg = 0
  let iamp_avg = 0
  let icos = 0
  let isin = 0
  let state = state + 1
end

let shift_mv = (vgrf_off - vgrf_on) * 1000
let amp_on_mv = amp_on * 1000
let amp_off_uv = amp_off * 1e6
let supp_db = db(amp_on / amp_off)
let idd_ma = idd_on * 1000
let idd_off_ma = idd_off * 1000
let amp_idd_ma = iamp_on * 1000
echo "vgrf_dc_on_v = $&vgrf_on"
echo "vgrf_shift_mv = $&shift_mv"
echo "vgrf_10m_on_mv = $&amp_on_mv"
echo "vgrf_10m_off_uv = $&amp_off_uv"
echo "off_suppression_db = $&supp_db"
echo "idd_ma = $&idd_ma"
echo "idd_off_ma = $&idd_off_ma"
echo "amp_idd_ma = $&amp_idd_ma"
.endc
.end
