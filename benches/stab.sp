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
Xcore     vdda    0       rfp     rfn     lop     lon     vgrf    vglo    vbp     vbl     outa    outb    cmg     cmg     mix_core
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

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
* Every op here starts from these node sets. They are 0 V at first, which
* fits the first point of the supply ramp in the control section, and then
* take the ramp's end point. Fixed guesses (VREF group at 0.9 V, outputs at
* 1.2 V) needed gmin stepping in most ops, and moving them by a few tens of
* millivolts sent ss_1v60_m20C to the transient fallback.
.param top_vref=0 top_vgrf=0 top_vfb=0 top_det=0 top_vbd=0 top_vbn=0 top_vbp=0
+ top_vbl=0 top_vglo=0 top_cmg=0 top_outa=0 top_outb=0 top_ifp=0 top_ifn=0
.param amp_vin_n=0 amp_sig_in=0 amp_sig_ac=0 amp_lead=0 amp_leg_com=0 amp_leg_f=0
+ amp_leg_0=0 amp_leg_1=0 amp_leg_2=0 amp_leg_3=0 amp_d1=0 amp_d2=0 amp_comp=0
+ amp_tail=0 amp_pbias=0 amp_nbias=0
.param bias_nbd=0 bias_nbs=0 bias_nglo=0 bias_nlo=0 bias_nr=0 bias_nr1=0 bias_nr2=0
+ bias_nr3=0 bias_nrd=0 bias_nref=0 bias_nw=0 bias_pc=0 bias_pl=0 bias_qc=0
+ bias_qd=0 bias_qg=0 bias_qs=0 bias_st=0 bias_su=0

.nodeset v(vref)={top_vref} v(vgrf)={top_vgrf} v(vfb)={top_vfb} v(det)={top_det}
.nodeset v(vbd)={top_vbd} v(vbn)={top_vbn} v(vbp)={top_vbp} v(vbl)={top_vbl}
.nodeset v(vglo)={top_vglo} v(cmg)={top_cmg} v(outa)={top_outa} v(outb)={top_outb}
.nodeset v(ifp)={top_ifp} v(ifn)={top_ifn} v(xcore.cm)={top_outa}
.nodeset v(xdut.vin_n)={amp_vin_n} v(xdut.sig_in)={amp_sig_in} v(xdut.sig_ac)={amp_sig_ac}
.nodeset v(xdut.lead)={amp_lead} v(xdut.leg_com)={amp_leg_com} v(xdut.leg_f)={amp_leg_f}
.nodeset v(xdut.leg_0)={amp_leg_0} v(xdut.leg_1)={amp_leg_1} v(xdut.leg_2)={amp_leg_2}
.nodeset v(xdut.leg_3)={amp_leg_3} v(xdut.d1)={amp_d1} v(xdut.d2)={amp_d2}
.nodeset v(xdut.comp)={amp_comp} v(xdut.tail)={amp_tail} v(xdut.pbias)={amp_pbias}
.nodeset v(xdut.nbias)={amp_nbias}
.nodeset v(xbias.nbd)={bias_nbd} v(xbias.nbs)={bias_nbs} v(xbias.nglo)={bias_nglo}
.nodeset v(xbias.nlo)={bias_nlo} v(xbias.nr)={bias_nr} v(xbias.nr1)={bias_nr1}
.nodeset v(xbias.nr2)={bias_nr2} v(xbias.nr3)={bias_nr3} v(xbias.nrd)={bias_nrd}
.nodeset v(xbias.nref)={bias_nref} v(xbias.nw)={bias_nw} v(xbias.pc)={bias_pc}
.nodeset v(xbias.pl)={bias_pl} v(xbias.qc)={bias_qc} v(xbias.qd)={bias_qd}
.nodeset v(xbias.qg)={bias_qg} v(xbias.qs)={bias_qs} v(xbias.st)={bias_st}
.nodeset v(xbias.su)={bias_su}

.control
set filetype=binary

* ---------------------------------------------------------------------------
* Operating point from a supply ramp
* ---------------------------------------------------------------------------
* A DC sweep of VDDA carries each point from the last, so the bias starts and
* every loop closes from a known state. Its end point becomes the node sets,
* and reset brings them in.
let vsup = @vdda[dc]
dc vdda 0 $&vsup 5m
let last = length(v(vref)) - 1
foreach node vref vgrf vfb det vbd vbn vbp vbl vglo cmg outa outb ifp ifn
  let x = v($node)[last]
  alterparam top_$node = $&x
end
foreach node vin_n sig_in sig_ac lead leg_com leg_f leg_0 leg_1 leg_2 leg_3 d1 d2 comp tail pbias nbias
  let x = v(xdut.$node)[last]
  alterparam amp_$node = $&x
end
foreach node nbd nbs nglo nlo nr nr1 nr2 nr3 nrd nref nw pc pl qc qd qg qs st su
  let x = v(xbias.$node)[last]
  alterparam bias_$node = $&x
end
destroy $curplot
reset

* ---------------------------------------------------------------------------
* Loop gain at every code
* ---------------------------------------------------------------------------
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
  if v(vref) < 0.5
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
