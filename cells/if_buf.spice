* ---------------------------------------------------------------------------
* if_buf.spice  degenerated common-source IF buffers
* ---------------------------------------------------------------------------
* MOS junction areas come from w and ng in the kit model (as, ad left unset).
* PMOS stages sit in their own n-wells tied to their sources, so the
* degeneration is not weakened by body effect.

.subckt if_buf VDDA VSSA OUTA OUTB VBN IFP IFN

* replica current, 20 uA from VBN
XMbn gb VBN VSSA VSSA sg13_hv_nmos w=5u l=2u

* replica of one stage at a twelfth of its width and current
XRr VDDA sr VSSA rppd w=0.5u l=46u
XMr gb gb sr sr sg13_hv_pmos w=15u l=0.45u ng=2

* gate bias filter
XRfb gb gbf VSSA rppd w=0.5u l=20u
XCfb gbf VDDA cap_cmim w=20u l=20u

* P side
XCip OUTA gp cap_cmim w=40u l=40u
XRgp gbf gp VSSA rppd w=0.5u l=95u
XRsp VDDA sp VSSA rppd w=3u l=22u
XMp IFP gp sp sp sg13_hv_pmos w=180u l=0.45u ng=18
XRdp IFP VSSA VSSA rppd w=2u l=31u

* N side
XCin OUTB gn cap_cmim w=40u l=40u
XRgn gbf gn VSSA rppd w=0.5u l=95u
XRsn VDDA sn VSSA rppd w=3u l=22u
XMn IFN gn sn sn sg13_hv_pmos w=180u l=0.45u ng=18
XRdn IFN VSSA VSSA rppd w=2u l=31u

* wire estimates
Cw_ifp IFP VSSA 30f
Cw_ifn IFN VSSA 30f
Cw_gp  gp  VSSA 15f
Cw_gn  gn  VSSA 15f

.ends if_buf
