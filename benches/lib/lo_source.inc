* ---------------------------------------------------------------------------
* lo_source.inc  LO source and balun
* ---------------------------------------------------------------------------

* LO: 0 dBm available from 50 ohm at 885 MHz
.param plo=0 flo=885meg
.param vlo={2*sqrt(2*50*1e-3*10**(plo/10))}
Vlo los0 0 dc 0 sin(0 {vlo} {flo})
Rlo los0 los 50
Xlobal los 0 lop lon balun_lattice rdiff=400 f0=885meg cpin=0.35p
