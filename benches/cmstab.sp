mix_core output common-mode loop gain at rest and in both static LO states
* ---------------------------------------------------------------------------
* cmstab.sp  mix_core common-mode loop stability in its real load
* ---------------------------------------------------------------------------
.include benches/lib/baluns.inc
.include benches/lib/rf_source.inc
.include benches/lib/lo_source.inc
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies and blocks
* ---------------------------------------------------------------------------
Vdda      vdda_s  0       {vdd}
Rdda      vdda_s  vdda    0.5

Xbias     vdda    0       vbn     vbp     vref    vbd     vglo    vbl     bias_cgm
Xcore     vdda    0       rfp     rfn     lop     lon     vgrf    vglo    vbp     vbl     outa    outb    cmo     cmg     mix_core
Xbuf      vdda    0       outa    outb    vbn     ifp     ifn     if_buf
Xlifp     ifp     if_load
Xlifn     ifn     if_load

* VGRF at the amplifier's DC, which follows VREF within 2 mV
Egrf      vgrf_s  0       vref    0       1
Rgrf      vgrf_s  vgrf    10

* ---------------------------------------------------------------------------
* Loop probe
* ---------------------------------------------------------------------------
Vprobe    cmo     cmg     dc 0 ac 0
Iprobe    0       cmo     dc 0 ac 0

* ---------------------------------------------------------------------------
* Static LO states
* ---------------------------------------------------------------------------
* The LO gates are reached only through 5 pF, so each is pinned from inside
* the core at VGLO plus or minus the step. Both pins carry equal and opposite
* currents through the matched 1.1 kohm gate resistors, so VGLO is not pulled.
* The 1 Tohm links leave the gates on their own bias network at rest.
Vstep     lo_step 0       0
Bglo_p    gp_pin  0       v = v(vglo) + v(lo_step)
Bglo_n    gn_pin  0       v = v(vglo) - v(lo_step)
Rglo_p    gp_pin  xcore.glo_p  1e12
Rglo_n    gn_pin  xcore.glo_n  1e12

* A frozen LO starves the off cells, so the core draws less than at rest.
* Left alone, the loop cuts the trim bleeds back and can run out of range,
* although in operation it sees only the average over the LO period. A
* DC-only servo therefore sinks the missing current from both outputs until
* CMG sits at its value at rest, so the loop keeps its bias and only the LO
* devices change. The 1 GH choke leaves the sinks open from 100 Hz up, and
* the 1 Tohm link leaves the servo out at rest.
Vhold     hold_ref 0      0
Ehold     hold_x  0       cmg     hold_ref  1
Rhold_sw  hold_x  hold_l  1e12
Lhold     hold_l  hold_y  1g
Rhold     hold_y  0       1
Ghold_a   outa    0       hold_y  0       1
Ghold_b   outb    0       hold_y  0       1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
* Every op here starts from these node sets. They are 0 V at first, which
* fits the first point of the supply ramp in the control section, and then
* take the ramp's end point.
.param top_vref=0 top_vgrf=0 top_vglo=0 top_vbd=0 top_vbn=0 top_vbp=0 top_vbl=0
+ top_cmg=0 top_outa=0 top_outb=0 top_ifp=0 top_ifn=0
.param core_cm=0 core_c1=0 core_ctail=0
.param bias_nbd=0 bias_nbs=0 bias_nglo=0 bias_nlo=0 bias_nr=0 bias_nr1=0 bias_nr2=0
+ bias_nr3=0 bias_nrd=0 bias_nref=0 bias_nw=0 bias_pc=0 bias_pl=0 bias_qc=0
+ bias_qd=0 bias_qg=0 bias_qs=0 bias_st=0 bias_su=0

.nodeset v(vref)={top_vref} v(vgrf)={top_vgrf} v(vglo)={top_vglo} v(vbd)={top_vbd}
.nodeset v(vbn)={top_vbn} v(vbp)={top_vbp} v(vbl)={top_vbl} v(cmg)={top_cmg}
.nodeset v(cmo)={top_cmg} v(outa)={top_outa} v(outb)={top_outb} v(ifp)={top_ifp}
.nodeset v(ifn)={top_ifn}
.nodeset v(xcore.cm)={core_cm} v(xcore.c1)={core_c1} v(xcore.ctail)={core_ctail}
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
* the loop closes from a known state. Its end point becomes the node sets,
* and reset brings them in.
let vsup = @vdda[dc]
dc vdda 0 $&vsup 5m
let last = length(v(vref)) - 1
foreach node vref vgrf vglo vbd vbn vbp vbl cmg outa outb ifp ifn
  let x = v($node)[last]
  alterparam top_$node = $&x
end
foreach node cm c1 ctail
  let x = v(xcore.$node)[last]
  alterparam core_$node = $&x
end
foreach node nbd nbs nglo nlo nr nr1 nr2 nr3 nrd nref nw pc pl qc qd qg qs st su
  let x = v(xbias.$node)[last]
  alterparam bias_$node = $&x
end
destroy $curplot
reset

* ---------------------------------------------------------------------------
* Loop gain in each state
* ---------------------------------------------------------------------------
* rest, LO+ high, LO- high; each gate moves by half the 0.89 V peak drive
let step = vector(3)
let step[1] = 0.445
let step[2] = -0.445
let pm_state = vector(3)
let fu_state = vector(3)
let dc_state = vector(3)
let level_state = vector(3)
let hold_state = vector(3)
let cmg_rest = 0
let fails = 0
let state = 0
while state < 3
  let dlo = step[state]
  alter vstep dc = $&dlo
  if state > 0
    alter rglo_p = 1
    alter rglo_n = 1
    alter vhold dc = $&cmg_rest
    alter rhold_sw = 1m
  end

  * LO gates where they were put, CMG held at its value at rest
  op
  let gate_error = abs(v(xcore.glo_p) - v(xcore.glo_n) - 2 * dlo)
  if gate_error > 0.005
    let fails = fails + 1
  end
  if state = 0
    let cmg_rest = v(cmg)
  end
  if abs(v(cmg) - cmg_rest) > 0.005
    let fails = fails + 1
  end
  let level_state[state] = (v(outa) + v(outb)) / 2
  let hold_state[state] = v(hold_y)
  destroy $curplot

  * Tian probe, voltage then current injection
  alter iprobe acmag = 0
  alter vprobe acmag = 1
  ac dec 40 100 10g
  set first = $curplot
  alter iprobe acmag = 1
  alter vprobe acmag = 0
  ac dec 40 100 10g
  let i1 = {$first}.i(vprobe)
  let v1x = {$first}.v(cmo)
  let i2 = i(vprobe)
  let v2x = v(cmo)
  destroy $first
  let tloop = -1/(1 - 1/(2*(i1*v2x - v1x*i2) + v1x + i2))
  let tdb = db(tloop)
  let tph = cph(tloop) * 180 / pi

  * A loop in regulation starts with gain and near 0 degrees.
  let dc_state[state] = tdb[0]
  if tdb[0] < 20
    let fails = fails + 1
  end
  if abs(tph[0]) > 20
    let fails = fails + 1
  end

  * unity gain and phase margin
  let fu = 0
  meas ac fu when tdb = 0 fall = 1
  if fu > 0
    meas ac phu find tph at = fu
    let pm = 180 + phu
  else
    let pm = -999
    let fails = fails + 1
  end
  let pm_state[state] = pm
  let fu_state[state] = fu
  echo "state $&state step $&dlo fu $&fu pm $&pm"
  destroy $curplot
  let state = state + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let worst = 0
if pm_state[1] < pm_state[worst]
  let worst = 1
end
if pm_state[2] < pm_state[worst]
  let worst = 2
end
let pm_min = pm_state[worst]
let fu_mhz = fu_state / 1e6
let fu_worst = fu_mhz[worst]
let hold_ua = hold_state * 1e6

let pm_rest = pm_state[0]
let pm_lop = pm_state[1]
let pm_lon = pm_state[2]
let fu_rest = fu_mhz[0]
let fu_lop = fu_mhz[1]
let fu_lon = fu_mhz[2]
let dc_rest = dc_state[0]
let dc_lop = dc_state[1]
let dc_lon = dc_state[2]
let level_rest = level_state[0]
let hold_lop = hold_ua[1]
let hold_lon = hold_ua[2]

if fails = 0
  echo "pm_deg = $&pm_min"
  echo "ugf_mhz = $&fu_worst"
end
if fu_rest > 0
  echo "pm_rest_deg = $&pm_rest"
  echo "ugf_rest_mhz = $&fu_rest"
end
if fu_lop > 0
  echo "pm_lop_deg = $&pm_lop"
  echo "ugf_lop_mhz = $&fu_lop"
end
if fu_lon > 0
  echo "pm_lon_deg = $&pm_lon"
  echo "ugf_lon_mhz = $&fu_lon"
end
echo "loop_dc_rest_db = $&dc_rest"
echo "loop_dc_lop_db = $&dc_lop"
echo "loop_dc_lon_db = $&dc_lon"
echo "out_cm_v = $&level_rest"
echo "cmg_v = $&cmg_rest"
echo "hold_lop_ua = $&hold_lop"
echo "hold_lon_ua = $&hold_lon"
.endc
.end
