* ---------------------------------------------------------------------------
* nodeset_mixer.inc  starting guesses for the whole mixer's operating point
* ---------------------------------------------------------------------------
* At ss, 1.6 V, -20 C the solver's direct Newton run, dynamic and true gmin
* stepping and source stepping all failed from the all-zero start, and only
* ngspice's transient fallback found the point (CI run of 24 Dec: twotone,
* loleak, detmon, noise, stab). From all-zero the core's common-mode loop
* starts open (bg at 0 turns the 800 um bleeds fully on) and the injection
* amplifier's resistors saturate (as in benches/stab.sp). The guesses lie
* near the operating point of the slow corners, where the start is hardest;
* the solver releases them after its first iterations.
.nodeset v(xdut.cmg)=0.6 v(xdut.xcore.cm)=1.2 v(xdut.xcore.c1)=0.6
.nodeset v(xdut.xcore.ctail)=0.35 v(xdut.outa)=1.2 v(xdut.outb)=1.2
.nodeset v(xdut.vglo)=1.2 v(xdut.vgrf)=1.1 v(xdut.vref)=1.1
.nodeset v(xdut.xamp.vin_n)=1.1 v(xdut.xamp.sig_in)=1.1 v(xdut.xamp.lead)=1.1
.nodeset v(xdut.xamp.leg_com)=1.1
