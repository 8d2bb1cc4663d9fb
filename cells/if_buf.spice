* ---------------------------------------------------------------------------
* if_buf.spice  degenerated common-source IF buffers
* ---------------------------------------------------------------------------
* MOS junction areas come from w and ng in the kit model (as, ad left unset).
* The stages are PMOS in their own n-wells tied to their sources, so body
* effect does not weaken the degeneration.

.subckt if_buf VDDA VSSA OUTA OUTB VBN IFP IFN

* replica current
XMbn gb VBN VSSA VSSA sg13_hv_nmos w=5u l=2u           $ one VBN unit, 20 uA

* replica of one stage at a twelfth of its width and current
XRr  VDDA sr VSSA rppd w=0.5u l=46u                     $ 24 kohm, 12x RS
XMr  gb gb sr sr sg13_hv_pmos w=15u l=0.45u ng=2        $ 1/12 of the stage

* gate bias filter
XRfb gb gbf VSSA rppd w=0.5u l=20u                      $ 10 kohm
XCfb gbf VDDA cap_cmim w=20u l=20u                      $ 0.6 pF, corner near 25 MHz is enough behind Rg

* P side
XCip OUTA gp cap_cmim w=40u l=40u                       $ 2.4 pF, ten times the stage's gate
XRgp gbf gp VSSA rppd w=0.5u l=46u                      $ 24 kohm, 2.7 MHz corner, settles in 70 ns
XRsp VDDA sp VSSA rppd w=3u l=22u                       $ 1.9 kohm, gm RS near 4.5
XMp  IFP gp sp sp sg13_hv_pmos w=180u l=0.45u ng=18     $ 0.24 mA, moderate inversion
XRdp IFP VSSA VSSA rppd w=2u l=31u                      $ 4.0 kohm, gain near 0 dB with 10 kohm

* N side
XCin OUTB gn cap_cmim w=40u l=40u                       $ as P side
XRgn gbf gn VSSA rppd w=0.5u l=46u
XRsn VDDA sn VSSA rppd w=3u l=22u
XMn  IFN gn sn sn sg13_hv_pmos w=180u l=0.45u ng=18
XRdn IFN VSSA VSSA rppd w=2u l=31u

* wire estimates
Cw_ifp IFP VSSA 30f
Cw_ifn IFN VSSA 30f
Cw_gp  gp  VSSA 15f
Cw_gn  gn  VSSA 15f

.ends if_buf
