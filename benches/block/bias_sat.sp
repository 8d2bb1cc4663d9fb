bias_cgm mirror saturation margins
* ---------------------------------------------------------------------------
* bias_sat.sp  drain headroom over vdsat of every mirror
* ---------------------------------------------------------------------------

.include benches/lib/bias_loads.inc
.include cells/bias_cgm.spice

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply, block and loads
* ---------------------------------------------------------------------------
VSUP  SUP  0    PWL(0 0 1u {vdd})
RSUP  SUP  VDDA 1
VLOAD VDDA VDDL 0

XDUT  VDDA 0 VBN VBP VREF VBD VGLO VBL bias_cgm
XLOAD VDDL 0 VBN VBP VREF VBD VGLO bias_loads

.control
* saturated devices: beta multiplier, specific-current reference, replicas
set nmos = ( xmn1 xmn2 xmn3 xmn7 xmn8 xmn9 xmn10 xmq1 xmq2 xmq4 )
set pmos = ( xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9 xmp10 xmq5 xmq6 xmqp1 xmqp2 xmqp3 )

save v(vdda)
foreach d $nmos
  save @n.xdut.{$d}.nsg13_hv_nmos[vds] @n.xdut.{$d}.nsg13_hv_nmos[vdss] @n.xdut.{$d}.nsg13_hv_nmos[ids]
end
foreach d $pmos
  save @n.xdut.{$d}.nsg13_hv_pmos[vds] @n.xdut.{$d}.nsg13_hv_pmos[vdss] @n.xdut.{$d}.nsg13_hv_pmos[ids]
end
tran 20n 20u

* ---------------------------------------------------------------------------
* Margins at the end of the run
* ---------------------------------------------------------------------------
* Margin is |vds| minus the model's vdss, in mV. Branch currents are in uA.
let n = length(time) - 1
let worst = 1e3
foreach d $nmos
  let m = (abs(@n.xdut.{$d}.nsg13_hv_nmos[vds][n]) - abs(@n.xdut.{$d}.nsg13_hv_nmos[vdss][n])) * 1e3
  let i = abs(@n.xdut.{$d}.nsg13_hv_nmos[ids][n]) * 1e6
  echo "sat_{$d}_mv = $&m"
  echo "i_{$d}_ua = $&i"
  if m < worst
    let worst = m
  end
end
foreach d $pmos
  let m = (abs(@n.xdut.{$d}.nsg13_hv_pmos[vds][n]) - abs(@n.xdut.{$d}.nsg13_hv_pmos[vdss][n])) * 1e3
  let i = abs(@n.xdut.{$d}.nsg13_hv_pmos[ids][n]) * 1e6
  echo "sat_{$d}_mv = $&m"
  echo "i_{$d}_ua = $&i"
  if m < worst
    let worst = m
  end
end
echo "sat_worst_mv = $&worst"
.endc

.end
