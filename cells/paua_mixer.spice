* ---------------------------------------------------------------------------
* paua_mixer.spice  top level, blocks joined
* ---------------------------------------------------------------------------

.subckt paua_mixer VDDA VSSA VDDD RFP RFN LOP LON IFP IFN G0 G1 G2 G3
+ INJ_OFF_L MON_DET_L MON_BIAS_L TEST

Xbias VDDA VSSA VBN VBP VREF VBD VGLO VBL bias_cgm
Xcore VDDA VSSA RFP RFN LOP LON VGRF VGLO VBP VBL OUTA OUTB cmg cmg mix_core
Xdet  VDDA VSSA RFP RFN VBD DET det_sq

* VGRF and the feedback sense join here, at the gate network
Xamp  VDDA VSSA DET VREF INJ_OFF G0 G1 G2 G3 VBN VGRF VGRF inj_amp

Xbuf  VDDA VSSA OUTA OUTB VBN IFP IFN if_buf
Xmux  VDDA VSSA VDDD INJ_OFF_L MON_DET_L MON_BIAS_L DET VREF INJ_OFF TEST tmux

.ends paua_mixer
