==================================
paua-mixer design notes
==================================

Each note records a design failure met while building the circuit, its
cause and its fix. Figures name the run that gave them.

1. Blocks
=========

1.1 IF buffer gain and linearity
--------------------------------

The first buffer used NMOS common-source stages (w=30u, 0.2 mA, 2.5 kohm
rppd degeneration). Its block bench gave -5.3 dB of gain and -76 dBc of
IMD3 at 40 mV per side per tone (block bench at tt_1v80_27C). The source sat
0.45 V above the substrate, so body effect cut the loop gain of the
degeneration to about 1.3. The stages are now PMOS with their n-wells tied to
their sources, 180 um wide so they run in moderate inversion. The same bench
then gave +0.6 dB and -73.5 dBc at typical.

1.2 Unsettled coupling read as IMD3
-----------------------------------

The same bench first read -62 dBc at 5 MHz and -78 dBc at 35 MHz. The lower
product was a decaying step of the buffer's input coupling (95 ns time
constant) that leaked into the 5 MHz bin, not distortion. Windows now open
after the couplings have settled, and the two-tone bench turns injection off
first so that the detector's DC shift is absorbed before the first window.

1.3 Detector conversion below the plan
--------------------------------------

The detector pair (w=10u each, 19 uA, Rd 14 kohm) gave a 1.1 mV shift for a
-30 dBm tone against the planned 2 mV (block bench at tt_1v80_27C, 10.4 mV
peak per gate). Near threshold Kd/Id of the hv device is about 80 /V^2,
below the square-law value that the plan assumed. kdet is therefore near
20 /V instead of 40 /V, and the injection amplifier's feedback resistor is
scaled to make up the path gain.

1.4 Bias, start-up and replicas
-------------------------------

A unit VBN sink under the unit VBP diode left triode at 1.6 V, ss, -20 C
(VBP 0.26 V). The sink is now a wide device mirrored from its own wide diode
(88 mV margin there). The VGLO drop was first an rppd resistor, whose
temperature coefficient against a current that rises 1.45 times put the VGLO
source close to triode at ss, 85 C. The drop is now rsil, which scales as
1/(K R) like the core drop. Without its kick device the beta multiplier
stays at zero current for both ramps.

1.5 Injection amplifier
-----------------------

Gain switches in series with the 1.5 kohm feedback resistor were impossible,
because a transmission gate near VREF is 7.5 to 16 kohm. The code moved to
the input legs, each switching between the summing node and VFB so that the
impedance seen by the lead network does not change with code. Injection-off
first tied the amplifier side to VREF, and the op-amp offset through the
140 kohm network moved VREF through its filter (VGRF shift 0.36 mV). It now
ties to VFB (0.2 uV). The first Miller zero resistor (300 ohm) left 31
degrees of margin in the gate load; 3.4 kohm with 2.8 pF gives 75 degrees.
Body effect left the PMOS leg switches nearly off at ss, 1.6 V, -20 C, which
cost 17 degrees of path phase. Their wells now sit on VFB. Some codes found
a dead operating point where the kit resistors saturated in the first Newton
steps, so the benches give node sets near VREF.

1.6 Mixer core
--------------

At the planned LO gate bias of 1.25 V both cells of each pair conducted for
most of the cycle (3.0 mA, OUTA at 0.39 V, 2.2 dB of gain). VGLO is now
about 0.93 V with LO devices three times wider than the RF devices. The kit's
RF device gives about 6.4 /V of gm per mA at 11.7 uA/um against the 10.5 /V
that the plan assumed, so the load drop grew to 0.96 V for the gain. At a
1x LO device the RF devices spent much of their on-time in triode, where the
second-order term that the injection works through is near zero, and
injection gave 0.3 dB. When OUTA fell below about 0.75 V the LO devices
entered triode and added IMD3 that injection cannot cancel. Output
capacitors of 0.4 pF and 0.3 pF now filter the LO and RF sum products there
(core bench at tt_1v80_27C, helper runs).

1.7 Injection phase and the lead network
----------------------------------------

With the first lead capacitor (78 fF) the two-tone case at tt_1v80_27C
peaked at 9 dB of suppression (code 11) and 10.6 dB (code 13 with 63 fF).
The residual phasors showed why. A path phase error enters the lower
product with one sign and the upper with the other, and the lower product
needed about 19 degrees more lead than the upper. Half of that difference is
path lag, which a larger lead capacitor removes. With 110 fF the same case
gave 15.9 dB at code 13, and with 150 fF it gave 13.6 dB at code 12. The
110 fF value was kept. The path gain also had to rise from the planned
-0.015 to about -0.08 at code 8, because the detector gives 5.9 mV of 10 MHz
beat against the planned 13 mV and the core needs 0.45 mV of injection
against the planned 0.2 mV.

1.8 Headroom at 1.6 V
---------------------

With the loads carrying all of the core's DC, gain at ss_1v60_85C was
1.22 dB (gain bench, signoff sim), because the constant-gm current and the
hot rsil together raise the drop about 1.43 times and OUTA fell to about
0.5 V. PMOS bleeds from VBP now carry 60 % of each output's DC (0.54 mA at
typical), and the loads grew from 1.05 to 1.15 kohm. The gain bench then
gave 6.53 dB at ss_1v60_85C, 6.66 dB at ss_1v60_m20C and the two-tone case
7.52 dB at tt_1v80_27C. The bleed needs the VBP port on mix_core, which the
plan did not have. The core alone then gave -54.2 dBc of IMD3 at typical
(tests/test_blocks.py) against -64 dBc before the change. Its cause is not
run down yet; suppression at typical held at 14.8 dB.

1.9 Crossings run outside CI
----------------------------

The tmux mode bench (benches/block/tmux_modes.sp) was run once at
ss_1v60_m20C with VDDA at 2.0 V and VDDD at 1.08 V. Every mode reached its
level (INJ_OFF at 2.0 V in modes 01 and 10, TEST at DET 1.27 V in mode 10 and
at VREF 0.93 V in mode 11) and every output stayed low with VDDD at 0 V. The
other crossings of the plan (ss at 85 C with high-R resistors, ff at -20 C
with low-R resistors, ff at 85 C and 1.6 V) have not been run yet.

1.10 Gain-code steps after the feedback change
----------------------------------------------

Raising the feedback resistor from 4.1 to 22 kohm gave the path gain it
needed, but the legs that return to VFB then add much more feedback at the
high codes. With the GAIN pins driven at exactly 0.3 and 0.7 VDDA
(benches/block/injpath.sp at tt_1v80_27C) the path gain runs 0.019 at code
0, 0.042 at code 8, 0.080, 0.103, 0.140 and 0.214 at codes 12 to 15, and
the phase falls from +13 to -12 degrees at code 15. The planned steps of
0.8 dB have become 2.2 to 3.7 dB near the trimmed code, so the trim can land
up to about 1.3 dB from the best amplitude. Injection-off moved VGRF by
0.5 uV and left 0.2 uV of 10 MHz at VGRF. The legs still need resizing for
the new ratio.

2. Benches and tools
====================

2.1 Register model
------------------

ngspice's d_cosim lists a vector MSB first, so the first bench loaded the
register with its pins reversed. The wrapper rtl/tcr_cosim.sv now maps
[sck sdi sld rst_n vddd_ok] onto the vector in that order. A d_cosim
instance cannot restart after reset, so every bench runs one transient, and
detmon steps its tone within that run.

2.2 Sources starting at their peak
----------------------------------

Cosine sources put their peak into the operating point, so the baluns'
inductors started with a DC current of several mA that rang for tens of
nanoseconds. The sources are now sines that start at 0 V.

2.3 Register clocked twice
--------------------------

The first two-tone run loaded mode 11 (bias monitor) instead of 01, so the
TEST gate pulled VREF down through its 100 kohm filter and the core lost its
bias. The input bridges had an undefined band between 0.3 and 0.7 VDDD, and
each SCK edge went 0 to X to 1, which Verilog takes as two rising edges.
The bridges now switch at VDDD/2 with no band.

2.4 Numerical floor
-------------------

make floor (tools/floor.py) repeated the two-tone case at tt_1v80_27C with
code 13 at a 12.5 ps maximum step, reltol 1e-6, vntol 0.1 nV and abstol
0.1 pA. The four IMD3 figures agreed with the normal run within 0.17 dB
(-54.62 against -54.63 dBc off and -69.44 against -69.50 dBc on at 5 MHz,
-72.49 against -72.66 dBc on at 35 MHz), inside the 0.5 dB asked.

3. Corners
==========

3.1 Suppression at the slow corners
-----------------------------------

With the code trimmed at typical (13), the first whole sign-off run gave
14.8 dB of suppression at tt_1v80_27C and at ff_2v00_85C, but -1.6 dB at
ss_1v60_m20C and -2.4 dB at ss_1v60_85C, and -12.6 dB at ff, -20 C with
high-R resistors (signoff run signoff/paua.toml, 24 Dec 2026). At those
corners the injection makes IMD3 worse, so the path delivers more than the
core needs there, or at the wrong phase. The likely cause, not yet shown by
a run, is that the constant-gm bias raises the detector's current at the
slow corners while the core's a3/a2 does not follow. This is the first
attempt at the corners. The fix to try is a detector bias that tracks the RF devices'
need (a replica of the RF device's Vov rather than a fixed current), checked
against the model once it exists.

3.2 Detector step at ss_1v60_m20C
---------------------------------

The same run gave a 23.28 dB step at ss_1v60_m20C against at most 23 dB
(17.4 to 20.3 dB at the other corners). The cause has not been run down
yet; the cold slow pair sits nearest weak inversion, where the detector's
law departs most from square.

3.3 Operating points by transient fallback
------------------------------------------

signoff noted that the operating points of twotone, gain, loleak, detmon and
stab converged only through ngspice's transient fallback. The benches take
their figures after long settling, so the figures stand, but node sets for
the bias loop and the amplifier's summing node are still to be added.
