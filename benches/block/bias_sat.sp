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
save v(vdda)
save @n.xdut.xmn1.nsg13_hv_nmos[vds] @n.xdut.xmn1.nsg13_hv_nmos[vdss] @n.xdut.xmn1.nsg13_hv_nmos[ids]
save @n.xdut.xmn2.nsg13_hv_nmos[vds] @n.xdut.xmn2.nsg13_hv_nmos[vdss] @n.xdut.xmn2.nsg13_hv_nmos[ids]
save @n.xdut.xmn3.nsg13_hv_nmos[vds] @n.xdut.xmn3.nsg13_hv_nmos[vdss] @n.xdut.xmn3.nsg13_hv_nmos[ids]
save @n.xdut.xmn7.nsg13_hv_nmos[vds] @n.xdut.xmn7.nsg13_hv_nmos[vdss] @n.xdut.xmn7.nsg13_hv_nmos[ids]
save @n.xdut.xmp1.nsg13_hv_pmos[vds] @n.xdut.xmp1.nsg13_hv_pmos[vdss] @n.xdut.xmp1.nsg13_hv_pmos[ids]
save @n.xdut.xmp2.nsg13_hv_pmos[vds] @n.xdut.xmp2.nsg13_hv_pmos[vdss] @n.xdut.xmp2.nsg13_hv_pmos[ids]
save @n.xdut.xmp3.nsg13_hv_pmos[vds] @n.xdut.xmp3.nsg13_hv_pmos[vdss] @n.xdut.xmp3.nsg13_hv_pmos[ids]
save @n.xdut.xmp4.nsg13_hv_pmos[vds] @n.xdut.xmp4.nsg13_hv_pmos[vdss] @n.xdut.xmp4.nsg13_hv_pmos[ids]
save @n.xdut.xmp5.nsg13_hv_pmos[vds] @n.xdut.xmp5.nsg13_hv_pmos[vdss] @n.xdut.xmp5.nsg13_hv_pmos[ids]
save @n.xdut.xmp6.nsg13_hv_pmos[vds] @n.xdut.xmp6.nsg13_hv_pmos[vdss] @n.xdut.xmp6.nsg13_hv_pmos[ids]
save @n.xdut.xmp7.nsg13_hv_pmos[vds] @n.xdut.xmp7.nsg13_hv_pmos[vdss] @n.xdut.xmp7.nsg13_hv_pmos[ids]
save @n.xdut.xmn8.nsg13_hv_nmos[vds] @n.xdut.xmn8.nsg13_hv_nmos[vdss] @n.xdut.xmn8.nsg13_hv_nmos[ids]
tran 20n 20u

* ---------------------------------------------------------------------------
* Margins at the end of the run
* ---------------------------------------------------------------------------
* Margin is |vds| minus the model's vdss, in mV. Branch currents are in uA.
let n = length(time) - 1
let worst = 1e3
let m = (abs(@n.xdut.xmn1.nsg13_hv_nmos[vds][n]) - abs(@n.xdut.xmn1.nsg13_hv_nmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmn1.nsg13_hv_nmos[ids][n]) * 1e6
echo "sat_mn1_mv = $&m"
echo "i_mn1_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmn2.nsg13_hv_nmos[vds][n]) - abs(@n.xdut.xmn2.nsg13_hv_nmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmn2.nsg13_hv_nmos[ids][n]) * 1e6
echo "sat_mn2_mv = $&m"
echo "i_mn2_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmn3.nsg13_hv_nmos[vds][n]) - abs(@n.xdut.xmn3.nsg13_hv_nmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmn3.nsg13_hv_nmos[ids][n]) * 1e6
echo "sat_mn3_mv = $&m"
echo "i_mn3_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmn7.nsg13_hv_nmos[vds][n]) - abs(@n.xdut.xmn7.nsg13_hv_nmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmn7.nsg13_hv_nmos[ids][n]) * 1e6
echo "sat_mn7_mv = $&m"
echo "i_mn7_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmp1.nsg13_hv_pmos[vds][n]) - abs(@n.xdut.xmp1.nsg13_hv_pmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmp1.nsg13_hv_pmos[ids][n]) * 1e6
echo "sat_mp1_mv = $&m"
echo "i_mp1_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmp2.nsg13_hv_pmos[vds][n]) - abs(@n.xdut.xmp2.nsg13_hv_pmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmp2.nsg13_hv_pmos[ids][n]) * 1e6
echo "sat_mp2_mv = $&m"
echo "i_mp2_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmp3.nsg13_hv_pmos[vds][n]) - abs(@n.xdut.xmp3.nsg13_hv_pmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmp3.nsg13_hv_pmos[ids][n]) * 1e6
echo "sat_mp3_mv = $&m"
echo "i_mp3_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmp4.nsg13_hv_pmos[vds][n]) - abs(@n.xdut.xmp4.nsg13_hv_pmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmp4.nsg13_hv_pmos[ids][n]) * 1e6
echo "sat_mp4_mv = $&m"
echo "i_mp4_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmp5.nsg13_hv_pmos[vds][n]) - abs(@n.xdut.xmp5.nsg13_hv_pmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmp5.nsg13_hv_pmos[ids][n]) * 1e6
echo "sat_mp5_mv = $&m"
echo "i_mp5_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmp6.nsg13_hv_pmos[vds][n]) - abs(@n.xdut.xmp6.nsg13_hv_pmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmp6.nsg13_hv_pmos[ids][n]) * 1e6
echo "sat_mp6_mv = $&m"
echo "i_mp6_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmp7.nsg13_hv_pmos[vds][n]) - abs(@n.xdut.xmp7.nsg13_hv_pmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmp7.nsg13_hv_pmos[ids][n]) * 1e6
echo "sat_mp7_mv = $&m"
echo "i_mp7_ua = $&i"
if m < worst
  let worst = m
end
let m = (abs(@n.xdut.xmn8.nsg13_hv_nmos[vds][n]) - abs(@n.xdut.xmn8.nsg13_hv_nmos[vdss][n])) * 1e3
let i = abs(@n.xdut.xmn8.nsg13_hv_nmos[ids][n]) * 1e6
echo "sat_mn8_mv = $&m"
echo "i_mn8_ua = $&i"
if m < worst
  let worst = m
end
echo "sat_worst_mv = $&worst"
.endc

.end
