bias_cgm DC outputs from the end of a transient
* ---------------------------------------------------------------------------
* bias_dc.sp  settled bias outputs and block current
* ---------------------------------------------------------------------------

.include benches/lib/bias_loads.inc
.include cells/bias_cgm.spice

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply and block
* ---------------------------------------------------------------------------
VSUP  SUP  0    PWL(0 0 1u {vdd})
RSUP  SUP  VDDA 1
VBLK  VDDA VDDB 0
VLOAD VDDA VDDL 0

XDUT  VDDB 0 VBN VBP VREF VBD VGLO VBL bias_cgm
XLOAD VDDL 0 VBN VBP VREF VBD VGLO bias_loads

.control
save v(vdda) v(vbn) v(vbp) v(vref) v(vbd) v(vglo) i(vblk)
+ v(xdut.pc) v(xdut.nr) v(xdut.su) v(xdut.nglo) v(xdut.nlo) v(xdut.nref) v(xdut.nbd)
tran 20n 30u

* ---------------------------------------------------------------------------
* Settled values
* ---------------------------------------------------------------------------
let n = length(time) - 1
let vbn_v   = v(vbn)[n]
let vbp_v   = v(vbp)[n]
let vref_v  = v(vref)[n]
let vbd_v   = v(vbd)[n]
let vglo_v  = v(vglo)[n]
let idd_ua  = i(vblk)[n] * 1e6
let pc_v    = v(xdut.pc)[n]
let nr_v    = v(xdut.nr)[n]
let su_v    = v(xdut.su)[n]
let nglo_v  = v(xdut.nglo)[n]
let nlo_v   = v(xdut.nlo)[n]
let vdda_v  = v(vdda)[n]
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vref_v = $&vref_v"
echo "vbd_v = $&vbd_v"
echo "vglo_v = $&vglo_v"
echo "idd_ua = $&idd_ua"
echo "pc_v = $&pc_v"
echo "nr_v = $&nr_v"
echo "su_v = $&su_v"
echo "nglo_v = $&nglo_v"
echo "nlo_v = $&nlo_v"
echo "vdda_v = $&vdda_v"
.endc

.end
