* ---------------------------------------------------------------------------
* if_buf.spice  PMOS source-follower IF buffers
* ---------------------------------------------------------------------------
* MOS junction areas come from w and ng in the kit model (as, ad left unset).
* Each follower sits in its own n-well tied to its source, so there is no body
* effect and the gain stays near 0.92 into 10 kohm and 1 pF. Degenerated
* common-source stages gave -49 dBc at 50 mV per side per tone at
* ss, 1.6 V, -20 C, where their drain resistor left the device in triode.

.subckt if_buf VDDA VSSA OUTA OUTB VBN IFP IFN

* source reference, two VBN units
XMbn1 gs VBN VSSA VSSA sg13_hv_nmos w=5u l=2u           $ VBN unit, 20 uA
XMbn2 gs VBN VSSA VSSA sg13_hv_nmos w=5u l=2u           $ VBN unit, 20 uA
XMd   gs gs VDDA VDDA sg13_hv_pmos w=10u l=1u ng=1      $ 40 uA diode

* P side
XCip OUTA gp cap_cmim w=40u l=40u                       $ 2.4 pF against a bootstrapped gate
XRgp VSSA gp VSSA rppd w=0.5u l=46u                     $ 24 kohm, 2.7 MHz corner, gate DC at 0 V
XMsp IFP gs VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8      $ 8x the diode, 0.32 mA
XMfp VSSA gp IFP IFP sg13_hv_pmos w=360u l=0.45u ng=36  $ wide, low Vov follower

* N side
XCin OUTB gn cap_cmim w=40u l=40u
XRgn VSSA gn VSSA rppd w=0.5u l=46u
XMsn IFN gs VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8
XMfn VSSA gn IFN IFN sg13_hv_pmos w=360u l=0.45u ng=36

* wire estimates
Cw_ifp IFP VSSA 30f
Cw_ifn IFN VSSA 30f
Cw_gp  gp  VSSA 15f
Cw_gn  gn  VSSA 15f

.ends if_buf
