inj_amp loop gain over the 16 gain codes, in the mixer core's gate network
* ---------------------------------------------------------------------------
* stab.sp  inj_amp loop stability in its real load
* ---------------------------------------------------------------------------
.include cells/paua_mixer.spice
.include benches/lib/baluns.inc
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdda      vdda_s  0       {vdd}
Rdda      vdda_s  vdda    0.5
Xbias     vdda    0       vbn     vbp     vref    vbd     vglo    vbl    bias_cgm

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* RF and LO pins through their bench baluns, no signal
Rrf       rfs     0       50
Xrfbal    rfs     0       rfp     rfn     balun_lattice rdiff=200 f0=905meg cpin=0.45p
Rlo       los     0       50
Xlobal    los     0       lop     lon     balun_lattice rdiff=400 f0=885meg cpin=0.35p
Xdet      vdda    0       rfp     rfn     vbd     det     det_sq
Xcore     vdda    0       rfp     rfn     lop     lon     vgrf    vglo    vbp     vbl     outa    outb    mix_core
Xbuf      vdda    0       outa    outb    vbn     ifp     ifn     if_buf
Rifp      ifp     0       10k
Rifn      ifn     0       10k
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
* Block, load and loop probe
* ---------------------------------------------------------------------------
Xdut      vdda    0       det     vref    inj_pin g0_pin  g1_pin  g2_pin  g3_pin  vbn  vgrf  vfb  inj_amp
Vprobe    vgrf    vfb     dc 0 ac 0
Iprobe    0       vgrf    dc 0 ac 0

* Start the operating point near VREF. Without it the r3_cmc resistors can
* saturate during the first iterations and the solver settles on a dead state.
.nodeset v(vref)=0.9 v(vgrf)=0.9 v(xdut.vin_n)=0.9 v(xdut.sig_in)=0.9 v(xdut.lead)=0.9 v(xdut.leg_com)=0.9
* The core's common-mode loop gets the same start as in the whole-mixer
* benches (benches/lib/nodeset_mixer.inc): from all-zero it failed every
* stepping method at ss, 1.6 V, -20 C.
.nodeset v(xcore.bg)=0.6 v(xcore.cm)=1.2 v(xcore.c1)=0.6 v(xcore.ctail)=0.35
.nodeset v(outa)=1.2 v(outb)=1.2 v(vglo)=1.2

.control
set filetype=binary

* ---------------------------------------------------------------------------
* Loop gain at every code
* ---------------------------------------------------------------------------
let vsup = @vdda[dc]
let pm_min = 1000
let fu_at_min = 0
let fu_max = 0
let fu_min = 1e12
let fails = 0
let code = 0
while code < 16
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let v0 = b0 * vsup
  let v1 = b1 * vsup
  let v2 = b2 * vsup
  let v3 = b3 * vsup
  alter vg0 dc = $&v0
  alter vg1 dc = $&v1
  alter vg2 dc = $&v2
  alter vg3 dc = $&v3

  * dead operating point check
  op
  let dc_error = abs(v(vgrf) - v(vref))
  if dc_error > 0.02
    let fails = fails + 1
  end
  destroy $curplot

  * Tian probe, voltage then current injection
  alter iprobe acmag = 0
  alter vprobe acmag = 1
  ac dec 40 10k 10g
  set first = $curplot
  alter iprobe acmag = 1
  alter vprobe acmag = 0
  ac dec 40 10k 10g
  let i1 = {$first}.i(vprobe)
  let v1x = {$first}.v(vgrf)
  let i2 = i(vprobe)
  let v2x = v(vgrf)
  destroy $first
  let tloop = -1/(1 - 1/(2*(i1*v2x - v1x*i2) + v1x + i2))
  let tmag = mag(tloop)
  let tdb = db(tloop)
  let tph = cph(tloop) * 180 / pi

  * unity gain and phase margin
  meas ac fu when tdb = 0 fall = 1
  if fu > 0
    meas ac phu find tph at = fu
    let pm = 180 + phu
    if pm > 180
      let pm = pm - 360
    end
  else
    let pm = -999
    let fails = fails + 1
  end
  echo "code $&code fu $&fu pm $&pm"
  if pm < pm_min
    let pm_min = pm
    let fu_at_min = fu
  end
  if fu < fu_min
    let fu_min = fu
  end
  if fu > fu_max
    let fu_max = fu
  end
  let fu = 0
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Tail headroom at code 8
* ---------------------------------------------------------------------------
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = $&vsup
op
let vds_tail = v(xdut.tail)
let vdsat_tail = @n.xdut.xmt.nsg13_hv_nmos[vdss]
let margin = vds_tail - vdsat_tail

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
if fails = 0
  echo "pm_deg = $&pm_min"
  let fu_mhz = fu_at_min / 1e6
  echo "ugf_mhz = $&fu_mhz"
end
let fu_min_mhz = fu_min / 1e6
let fu_max_mhz = fu_max / 1e6
echo "ugf_min_mhz = $&fu_min_mhz"
echo "ugf_max_mhz = $&fu_max_mhz"
echo "tail_vds_v = $&vds_tail"
echo "tail_vdsat_v = $&vdsat_tail"
echo "tail_vds_margin_v = $&margin"
echo "vgrf_dc_v = $&v(vgrf)"
echo "vref_dc_v = $&v(vref)"
.endc
.end
