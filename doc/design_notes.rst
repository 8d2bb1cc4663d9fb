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

1.11 Gain-code ladder resized
-----------------------------

The redesigned detector gives about 3 mV of 10 MHz and the core needs about
0.45 mV at VGRF, so the path must run from about 0.075 at code 0 to 0.30 at
code 15 in steps of at most 1 dB. With the legs scaled up from the old unit,
a 512 kohm unit gave the right range (0.098 to 0.39 at tt_1v80_27C), but the
10 MHz steps alternated between 0.4 and 1.2 dB. The cause was the end
capacitance of each rppd leg (about 47 fF on the bit 0 leg), which moves
between vin_n and VFB with its bit. The same sizes with ideal resistors
gave smooth steps of 0.70 to 0.92 dB. The unit is now 256 kohm, with 8
fixed units, Rf 20.6 kohm and an input of Ra 50 kohm plus Rb 8.5 kohm. The
input pair shrank from 200 um to 40 um because its gate capacitance put a
pole near 30 MHz into the loop at the higher summing-node impedance, and
the tail rose to 150 uA and the output stage to 1.2 mA. Ca is 90 fF and the
Miller network 2.6 kohm with 2.2 pF.

The path then gave the figures below (signoff sim tests/blocks.toml
injpath, four corners).

=============  ==========  ==========  ============  ==============  ===============
Corner         Code 0      Code 15     Steps (dB)    Phase 4 to 11   Phase 0 to 15
=============  ==========  ==========  ============  ==============  ===============
tt_1v80_27C    0.0747      0.292       0.63 to 0.96  -4.3 to -1.6    -7.5 to -1.1
ss_1v60_m20C   0.0739      0.285       0.65 to 0.95  -3.1 to -0.9    -5.8 to -0.4
ss_1v60_85C    0.0737      0.285       0.65 to 0.96  -6.8 to -4.2    -9.9 to -3.7
ff_2v00_85C    0.0754      0.303       0.65 to 1.00  -7.5 to -4.0    -11.9 to -3.3
=============  ==========  ==========  ============  ==============  ===============

The block draws 1.37 mA at tt_1v80_27C. Injection-off moved VGRF by 0.4 uV
and left 0.18 uV of 10 MHz. The worst phase margin over the 16 codes was
64.0 degrees at tt_1v80_27C and 66.2 to 67.0 degrees at the other corners
(signoff sim signoff/paua.toml stab), and the tail headroom at
ff_2v00_85C fell from 171 to 64 mV with the larger tail current. The phase still misses its window at
ff_2v00_85C (code 11 at -7.5 degrees, codes 13 to 15 below -9 degrees).
Phase falls with code at every corner because the legs that return to VFB
carry less of the feedback at high codes, and the loop is slowest at the hot
corners. The input impedance at 10 MHz fell from about 60 to 52 kohm, which
loads the detector a little more.

1.12 Common-source IF buffer
----------------------------

The specification names a common-source IF buffer, and the first four
designs used PMOS source followers. The degenerated common-source trial of
the fourth design (section 3.6) gave -48.6 dBc at ss_1v60_m20C, because its
drain resistor drop followed the bias block's constant-gm current, which
runs on rsil and is largest where rsil is lowest, and left the PMOS in
triode at 1.6 V. The present buffer is a PMOS pair with split tails and its
degeneration resistor between the sources, so that resistor carries no DC
and the drain resistor drops only the gain times (I RS/2 + I/gm). Its tails
and gate bias come from a constant-gm reference of its own on an rppd
resistor, the same kind as the drain and degeneration resistors, so
gm RS/2 stays within about 6 % over the corners and the gain is a ratio of
like resistors. Its first cut (RL 3.22 kohm, RS 1.54 kohm) gave 6.6 to
6.9 dB over the CI corners, and at ss_1v60_m20C the pair kept 0.51 V out of
triode at the swing's peak. Its tightest point was
ss_1v60_85C, with 0.15 V. VBN could not set the tails, because a VBN unit
carries 13.8 to 27.8 uA over the corners and the drain DC followed it.

The table gives the first cut's block run in the model bench (bias_cgm with
the buffer, 27.3 mV per side per tone from 1.35 kohm, a 10 MHz common mode
in a second run, 400 ns Hann window from 2 us, schematic, 25 Dec).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Current (mA)
     - Own IMD3 (dBc)
     - Common-mode conversion, fraction of the need
     - Margin out of triode (V)
   * - tt_1v80_27C
     - 6.73
     - 0.672
     - -71.67
     - 0.125
     - 0.518
   * - ss_1v60_m20C
     - 6.80
     - 0.625
     - -69.47
     - 0.166
     - 0.505
   * - ss_1v60_85C
     - 6.89
     - 0.901
     - -65.70
     - 0.183
     - 0.152
   * - ff_2v00_85C
     - 6.61
     - 0.734
     - -74.25
     - 0.107
     - 0.511

Gain, current and the margin out of triode met the budget. The own IMD3
missed the budget of 15 dB below the core (tests/test_blocks.py, listed as
a miss in signoff/pending): the core alone gives -66.5 dBc at its outputs in
its block bench at typical, so the buffer would need -81.5 dBc. A
degenerated pair's IMD3 goes as I/gm times the gain times the output swing
squared over the cube of the drain DC, and at 1.6 V and 85 C the drain DC is
capped near 0.9 V, so about -75 dBc is the floor of this stage at this gain.
The common-mode conversion misses 0.07 as well. It comes from the tails'
output conductance near saturation and their drain capacitance: with ideal
tails the conversion fell by about 12 dB at typical (scratch copy), and
1.6 V leaves no room for cascoded tails. The input capacitance is 1.42 pF
per side, mostly the Miller capacitance of the 1800 um pair, which needs
that width for its low density at 1.6 V.

In the core block run, whose IF is read at the buffer's outputs, the first
cut (RL 3.22 kohm, RS 1.54 kohm, 6.8 dB) made the need 2.5 times that of the
core with the followers at typical (0.488 and 0.605 mV) and 2.6 and 3.4
times typical at ss_1v60_85C, because the core drives the buffer with
36.5 mV per side per tone rather than the 27 mV that its block run assumed,
and at ss, 1.6 V, 85 C its drain came within about 0.11 V of triode at the
swing's peak. The table gives the need (5 and 35 MHz, mV) for the
variants tried (core block run, schematic, 25 Dec).

.. list-table::
   :header-rows: 1

   * - Buffer
     - tt_1v80_27C
     - ss_1v60_85C
   * - RL 3.22 kohm, RS 1.54 kohm (6.8 dB)
     - 0.488, 0.605
     - 1.261, 2.027
   * - RL 3.22 kohm, RS 2.52 kohm
     - 0.270, 0.351
     - 0.774, 2.733
   * - as above, tail headroom resistor 34 kohm
     - 0.296, 0.371
     - 1.056, 1.849
   * - as above, tail headroom resistor 40 kohm
     - not run
     - 2.172, 4.271
   * - RL 2.40 kohm, RS 1.88 kohm
     - 0.377, 0.470
     - 0.427, 0.588
   * - RL 2.00 kohm, RS 1.57 kohm
     - 0.478, 0.582
     - 0.486, 0.585

More degeneration lowered the need at typical but not at ss_1v60_85C, and
more tail headroom made it worse there, so the pair's drain margin, not its
gm or its tails, sets the buffer's IMD3 at that corner. The buffer keeps RS
and RL in their ratio and runs its drains at about 0.72 V on 2.4 kohm, for
about 3.5 dB of gain. The architecture allows less buffer gain where the
stack does not close at 1.6 V, and the conversion gain keeps its margin
(README section 1). The model bench's buffer run in the CI run of commit
720b107 gives the final buffer's figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Current (mA)
     - Own IMD3 (dBc)
     - Common-mode conversion, fraction of the need
     - Margin out of triode (V)
     - Tail margin (V)
   * - tt_1v80_27C
     - 3.74
     - 0.672
     - -75.34
     - 0.138
     - 0.688
     - 0.117
   * - ss_1v60_m20C
     - 3.80
     - 0.625
     - -73.72
     - 0.196
     - 0.657
     - 0.069
   * - ss_1v60_85C
     - 3.97
     - 0.901
     - -74.84
     - 0.215
     - 0.360
     - 0.049
   * - ff_2v00_85C
     - 3.66
     - 0.734
     - -78.12
     - 0.120
     - 0.703
     - 0.151

The margin out of triode now holds 0.36 V at the hot slow corner. The own
IMD3 and the common-mode conversion still miss their budgets and stand in
signoff/pending (buffer_imd3_margin, buffer_cm_conversion).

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
stab converged only through ngspice's transient fallback. Node sets on the
bias loop, the amplifier's summing network, the outputs and the mode
shifters made every bench converge directly only when each value lay within
a few millivolts of that corner's own solution, and no single set served all
four corners once the core and buffer changed. Block by block at
ss_1v60_m20C, the bias with the core, the detector, the buffer or the
amplifier each converged by gmin stepping, but all of them together failed
gmin and source stepping. A shunt of 1 Tohm from every node to ground
(option rshunt) with 500 first iterations (itl1) lets gmin stepping converge
at all four corners (op-only copy of the gain bench, signoff sim). The
shunt conducts 1 pA per volt, so no figure moves. It is set in [spice]
options of every configuration.

The shunt was not enough. The CI run of f646d11 (24 Dec) still noted the
fallback at ss_1v60_m20C for twotone, loleak (samples 3 to 5), detmon, stab
and noise: the op-only check above had used the gain bench's reltol of
1e-4, and the two-tone deck's 1e-5 made the direct Newton run fail from the
all-zero start (op-only copies of the CI decks, scratch runs outside the
project). Given the converged point on chosen node groups, the run
converged directly only when the injection amplifier's summing nodes and
the core's common-mode loop started near it. benches/lib/nodeset_mixer.inc
now sets 13 nodes near the slow corners' operating point (VREF, VGRF and
the amplifier's summing nodes at 1.1 V, the outputs, VGLO and the
common-mode node at 1.2 V, the bleed gate at 0.6 V), and benches/stab.sp
sets the same core nodes. Op-only copies of every twotone, loleak, detmon,
gain and idd deck of that CI run (55 decks, the 40 loleak samples
included) then converged with no fallback: 34 directly and 21 by gmin
stepping. stab and noise at ss_1v60_m20C (signoff sim) ran with none.

3.4 Slow settling of the buffer's gate bias
--------------------------------------------

The first balance runs read the core's IMD3 phasor in successive 200 ns
windows of one transient, and it kept moving (0.36, 0.22, 0.18 and 0.16 mV at
5 MHz from 100 to 400 ns, tt_1v80_27C). When the LO starts, the core's
average current falls and OUTA stepped up by 0.25 V. The step coupled through
the buffer's 2.4 pF input capacitors onto both gates, and the charge returned
through 24 kohm and the 20 uA replica with its 24 kohm degeneration, a time
constant near 350 ns. The buffer's bias, and with it the buffer's share of
the IMD3, were still settling in the two-tone case's injection-off window.
The common-mode loop of 3.5 now holds OUTA at the same level with and without
the LO, and the buffer's gates are biased straight from VSSA (3.6).

3.5 Load drop against fixed bleeds
----------------------------------

With the RF devices at 21 uA/um the gain needs a larger load, and bleeds from
VBP carrying 75 % of the DC left the load drop to the difference of two
currents that scale differently. At ff, -20 C the drop fell to 0.25 V and the
bleeds entered triode (gain 2.7 dB, IMD3 -37 dBc), and at ss_1v60_85C it grew
to 0.76 V (runs of the core with the bias, detector and buffer at six
corners). The bleeds' gates are now driven by a common-mode loop (sense
resistors of 80 kohm, a five-transistor amplifier with a 4 uA tail) that
holds the output common mode at VGLO. OUTA then sits between 0.91 and 1.15 V
at every corner, and the load (2.4 kohm) sets the gain alone. The loop, broken
at the amplifier's input with the LO static, has 8 MHz of unity gain and
about 80 degrees of phase margin at tt_1v80_27C, ss_1v60_85C and ff_2v00_85C.

3.6 Buffer linearity at the slow corners
----------------------------------------

The degenerated common-source buffer gave -70.9 dBc at typical but -48.6 dBc
at ss_1v60_m20C and -56.1 dBc at ss_1v60_85C with 50 mV per side per tone at
its input (buffer alone with the bias block, 800 ns transient), which was
larger than the core's own IMD3 there. Its drain resistor left the PMOS in
triode at 1.6 V once the constant-gm current rose. A PMOS follower in its own
well, with a 0.32 mA source, gave -95.7 dBc at typical and -82.0 dBc at
ss_1v60_m20C in the same run, for 0.7 dB of loss. The buffer is now that
follower, and the core's load grew to pay for the loss.

3.7 Injection amplifier input floating in injection-off
-------------------------------------------------------

In the balance bench at tt_1v80_27C the switch from injection-off to normal
stepped VGRF by 40 mV, which then decayed over a microsecond. With the series
switch open, the amplifier side of the 6 pF input capacitor (sig_ac) had no
DC path. The operating point left it at 0.375 V instead of VREF, and closing
the switch pulled the summing network 0.49 V low. The normal-mode window of
the two-tone case was read during that decay. The tie switch now holds sig_ac
as well as sig_in at VFB in injection-off, so the capacitor is charged to
the detector's level before the switch closes.

3.8 Tracking over corners, three attempts
-----------------------------------------

The need is the 10 MHz phasor at VGRF that cancels an IMD3 product, taken
from the core's response to a known injection with the LO switching. The
attempts below were judged on that balance before any two-tone run. In the
first two, the need came from a reduced balance deck (core, bias, detector
and buffer, with VGRF held at VREF through 20 ohm and the known injection
added there), the delivered injection was the detector's 10 MHz output
scaled by one path gain, and the magnitude and angle were trimmed at
tt_1v80_27C. Those tables assume that the amplifier path holds its gain and
phase over the corners, which injpath showed within 6 % and 8 degrees. The
need is in mV and degrees, r is delivered over needed for each product, and
the predicted suppression is that of the worse product.

Attempt 1 put the RF devices at 32 um (34 uA/um at the LO peak), raised
VGLO by 0.1 V for drain margin, and kept the near-threshold detector, a
1.6 kohm load and bleeds from VBP.

.. list-table::
   :header-rows: 1

   * - Corner
     - Need, 5 MHz
     - Need, 35 MHz
     - r, 5 MHz
     - r, 35 MHz
     - Predicted (dB)
     - Drain margin (V)
     - Triode share
   * - tt_1v80_27C
     - 0.68, -1
     - 0.77, -25
     - 0.99, -13
     - 0.88, 11
     - 13.1
     - 0.16
     - 0.58
   * - tt, 1.8 V, -20 C
     - 0.70, 5
     - 0.75, -17
     - 1.16, -19
     - 1.08, 3
     - 8.2
     - 0.19
     - 0.54
   * - ss_1v60_m20C
     - 2.31, 149
     - 2.54, 179
     - 0.27, -163
     - 0.25, 167
     - -2.0
     - 0.10
     - 0.65
   * - ss_1v60_85C
     - 0.26, 173
     - 0.25, 171
     - 1.61, 173
     - 1.67, 175
     - -8.5
     - -0.05
     - 0.91
   * - ff_2v00_85C
     - 0.70, -3
     - 0.93, -27
     - 0.91, -10
     - 0.70, 13
     - 8.9
     - 0.17
     - 0.56
   * - ff, 2.0 V, -20 C
     - 0.45, -3
     - 0.54, -25
     - 2.22, -10
     - 1.87, 11
     - -1.9
     - 0.24
     - 0.47

At ss_1v60_85C the core ran out of headroom (OUTA 0.51 V, gain 1.6 dB) and
its need turned over, and the near-threshold detector gave 1.5 times its
typical output at ff, -20 C where the core needed 0.7 times. The load drop
against fixed bleeds (3.5) and the buffer (3.6) were fixed before the next
attempt.

Attempt 2 kept the near-threshold detector and changed the core to 48 um RF
devices, a 2.4 kohm load with bleeds under common-mode feedback, a VGLO drop
of 0.22 V and the follower buffer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Need, 5 MHz
     - Need, 35 MHz
     - r, 5 MHz
     - r, 35 MHz
     - Predicted (dB)
     - Drain margin (V)
     - Triode share
   * - tt_1v80_27C
     - 0.45, 1
     - 0.46, -20
     - 0.98, -10
     - 0.96, 10
     - 14.9
     - 0.21
     - 0.51
   * - tt, 1.8 V, -20 C
     - 0.34, 0
     - 0.35, -19
     - 1.56, -9
     - 1.52, 9
     - 4.4
     - 0.23
     - 0.48
   * - ss_1v60_m20C
     - 1.37, -40
     - 1.17, -53
     - 0.31, 31
     - 0.36, 43
     - 2.2
     - 0.20
     - 0.58
   * - ss_1v60_85C
     - 1.10, -43
     - 1.00, -50
     - 0.25, 33
     - 0.28, 40
     - 1.9
     - 0.15
     - 0.63
   * - ff_2v00_85C
     - 0.56, 9
     - 0.65, -20
     - 0.76, -19
     - 0.66, 10
     - 8.6
     - 0.21
     - 0.51
   * - ff, 2.0 V, -20 C
     - 0.25, 2
     - 0.28, -16
     - 2.63, -12
     - 2.37, 6
     - -4.4
     - 0.26
     - 0.42

Every corner now had headroom and gain (7.3 dB or more), and the typical,
hot and cold needs kept their angle within 10 degrees. The need still
followed the RF devices' overdrive: it fell to 0.56 times typical at ff,
-20 C and rose to 2.6 times, turned by 45 degrees, at both slow corners. The
static a3/a2 of one RF device at VREF and 0.55 V of drain voltage spread the
same way (-0.54 /V at typical, -0.26 /V at ff, -20 C, -0.87 /V at
ss_1v60_m20C), because the constant-gm current sets 0.8 to 1.4 times the
typical density. A VGLO replica stacked on a copy of the RF replica, so
that the drain margin follows the RF devices' saturation voltage, made the
margin uniform within 0.09 V but cost 3.5 dB of gain at ss_1v60_85C and
left the ff, -20 C need at 0.5 times, so it was not kept.

Attempt 3 kept the core of attempt 2 and replaced the near-threshold
detector by a strong-inversion pair (24 um, 1 um long, 40 uA each) with an
rsil load of 10.5 kohm, whose conversion follows the pair's overdrive
rather than its subthreshold slope, and the amplifier by the dB-linear
ladder (1.11) with a 110 fF lead capacitor. Code 5 was trimmed once at
tt_1v80_27C on the extracted core. This is the committed design. The table
is the balance bench in the CI run of commit f646d11 on 24 Dec, on the
extracted core, at the four CI corners; the two-tone column is that run's
two-tone case, and the two crossing rows are its imd3_supp_ff_cold_high_r
and imd3_supp_tt_cold cases (the balance bench runs at those two only
through make balance, which was not rerun for this design). The delivered
injection at VGRF was 0.47 mV at -10 degrees at typical, 0.37 mV at
ss_1v60_m20C, 0.32 mV at ss_1v60_85C and 0.54 mV at ff_2v00_85C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Need, 5 MHz
     - Need, 35 MHz
     - r, 5 MHz
     - r, 35 MHz
     - Predicted (dB)
     - Two-tone (dB)
     - Drain margin (V)
     - Triode share
   * - tt_1v80_27C
     - 0.49, -1
     - 0.48, -17
     - 0.96, 9
     - 0.98, 7
     - 15.8
     - 13.6
     - 0.20
     - 0.52
   * - tt, 1.8 V, -20 C
     - not run
     - not run
     - not run
     - not run
     - not run
     - 7.0
     - not run
     - not run
   * - ss_1v60_m20C
     - 1.32, -47
     - 1.10, -58
     - 0.28, -40
     - 0.33, 51
     - 1.6
     - 1.6
     - 0.19
     - 0.58
   * - ss_1v60_85C
     - 0.97, -52
     - 0.89, -56
     - 0.33, -39
     - 0.36, 43
     - 2.2
     - 2.0
     - 0.14
     - 0.63
   * - ff_2v00_85C
     - 0.59, 8
     - 0.68, -17
     - 0.92, 24
     - 0.80, 1
     - 7.8
     - 6.4
     - 0.20
     - 0.51
   * - ff, 2.0 V, -20 C, high-R
     - not run
     - not run
     - not run
     - not run
     - not run
     - -3.4
     - not run
     - not run

The delivered injection (detector and path) now spreads 0.68 to 1.16 times
its typical value over the CI corners, inside the budget's 0.72 to 1.28 at
all but ss_1v60_85C, but the core's need still rises 1.9 to 2.7 times and
turns by 39 to 51 degrees at the slow corners, so the ratio there is 0.28 to 0.36 and the prediction
1.6 to 2.2 dB, which the two-tone case confirms within 0.2 dB. The three
attempts leave imd3_supp, imd3_supp_ff_cold_high_r and imd3_supp_tt_cold
missed; they stand in signoff/pending with these figures. The need's spread
is the RF devices' density under constant-gm bias (attempt 2); closing it
needs a bias that holds the RF devices' density, not their gm, and is left
for a later change of the bias cell.

3.9 Run time on the extracted core
----------------------------------

With mix_core extracted by Magic for capacitance, the two-tone case at
tt_1v80_27C did not finish within signoff's 20 minutes, where the schematic
took about 10. Magic writes every finger as a transistor of its own, so the
core grew from 50 to 323 instances (80 fingers for each bleed, 24 for each
LO device). tools/merge_fingers.py now merges fingers that share model,
length, gate, bulk and both diffusion nets into one instance, adding widths,
finger counts and the extracted junction areas and perimeters, and takes
each instance's name from the schematic. Every extracted capacitor is kept.
signoff matches the merged netlist against the schematic and against
Magic's capacitance before it simulates it. The two-tone case then took
about 10.6 minutes a code (tools/trim.py over codes 3 to 6).

3.10 Detector-monitor run length
--------------------------------

The detector-monitor deck first ran 3.2 us and, once the detector moved to
strong inversion, timed out at 15 minutes at three corners. After the tone
starts, the RF node forces steps near 14 ps. The tone steps are now 300 ns
apart (windows of 200 ns after 100 ns of settling), for 2.6 us in all and
about 3.4 minutes a corner. A trial that also shortened the no-RF part to
1 us read a negative shift at -30 dBm, because TEST still carried 17 mV of
its charging from 0 V through the test gate into 10 pF, so the no-RF window
stays at 1.4 to 2.0 us.

3.11 Crossings run outside CI
-----------------------------

Each block's shortest bench was run once with the trimmed code 5 (signoff
sim of a scratch configuration with these corners, 24 Dec). The two-tone case
gave 7.18 dB at ss, 1.6 V, 85 C with high-R resistors, 11.03 dB at ff, 2.0 V,
-20 C with low-R resistors and 7.39 dB at ff, 1.6 V, 85 C, so the first and
third miss 8 dB and stay with imd3_supp in signoff/pending. Conversion gain
was 9.6 to 11.0 dB, the buffer's own IMD3 -90 dBc or lower, start-up 0.13 us
or less and the amplifier's phase margin 55.3 degrees at ff, -20 C, low-R
(68 to 71 elsewhere), which misses 60 degrees there. The detector step was
19.8 and 20.8 dB, and at ss, 85 C, high-R its settle extrapolation failed
(ratio 0.966). The level shifters at ss, -20 C with VDDA 2.0 V and VDDD
1.08 V reached every mode. The balance at typical process gave 9.8 dB
predicted at -20 C and 8.2 dB at 85 C, and -3.1 dB at ff, -20 C.

3.12 Tracking over corners, fourth attempt
------------------------------------------

The fourth attempt holds the RF devices' density by their bias, moves the
common-mode loop's unity gain below the 10 MHz tone spacing, gives the
injection path a temperature law, and redraws the core in the mirrored
order. Every step was judged on the core block run (benches/model/core.py
through signoff sim, schematic core, 25 Dec), which prints each product's
need at VGRF, the RF devices' mean density over whole LO periods, the drain
margin at the LO peak and the IF tone, before the model bench was run at
every point. Needs are in mV at degrees, the lower product first.

The third design gave the following needs.

.. list-table::
   :header-rows: 1

   * - Point
     - Need, 5 MHz
     - Need, 35 MHz
     - Density (uA/um)
     - Margin (V)
     - Tone (mV)
   * - tt_1v80_27C
     - 0.413 at 3
     - 0.422 at -20
     - 11.5
     - 0.21
     - 118
   * - tt, 1.8 V, -20 C
     - 0.313 at 2
     - 0.321 at -19
     - 11.8
     - 0.24
     - 119
   * - ss_1v60_m20C
     - 1.331 at -39
     - 1.145 at -53
     - 16.5
     - 0.20
     - 94
   * - ss_1v60_85C
     - 1.046 at -43
     - 0.978 at -51
     - 15.6
     - 0.15
     - 83
   * - ff_2v00_85C
     - 0.525 at 14
     - 0.617 at -23
     - 8.75
     - 0.20
     - 129
   * - ff, 2.0 V, -20 C, high-R
     - 0.228 at 9
     - 0.260 at -19
     - 8.95
     - 0.26
     - 136

The diagnosis of review R23 was repeated on that design in scratch copies
of the core block run, never committed. The held VGRF was moved per point so
that the density sat near typical (80 mV lower at both ss corners, 40 mV
higher at ff, -20 C, 65 mV higher at ff_2v00_85C), once as drawn and once
with an ideal common-mode clamp of 100 ohm above 1.6 MHz at OUTA and OUTB.
The table gives each need relative to typical, magnitude and angle.

.. list-table::
   :header-rows: 1

   * - Point
     - Density held
     - Density held, clamp
   * - ss_1v60_m20C
     - 0.79 at -20, 0.73 at -20
     - 0.89 at -3, 0.89 at -5
   * - ss_1v60_85C
     - 1.35 at -30, 1.20 at -24
     - 2.23 at 1, 2.28 at -6
   * - ff_2v00_85C
     - 4.1 at 25, 5.0 at -27
     - 3.5 at 10, 3.2 at -13
   * - tt, 1.8 V, -20 C
     - 0.88 at -1, 0.88 at 1
     - 0.77 at -1, 0.76 at 1
   * - ff, 2.0 V, -20 C, high-R
     - 1.19 at 5, 1.24 at 4
     - 1.10 at -1, 1.10 at 4

The slow corners' 20 to 30 degrees of rotation and the clamp's return to
within 6 degrees were reproduced, and the clamp doubled the hot slow
corner's need. A new point is ff_2v00_85C, where moving the gate to hold
the density cost drain margin (0.14 V) and raised the need 3.5 to 5 times,
so the LO bias must follow the RF bias.

Bias. A specific-current reference was added to bias_cgm: a beta multiplier
whose resistor is an NMOS in triode with its gate on a diode of the same
current, so its current goes as mu Cox UT^2 and no resistor corner enters.
It moves opposite to the constant-gm current over the corners, and the VREF
replica takes the sum of both (scratch runs of the references with ideal
loads, relative to tt_1v80_27C).

.. list-table::
   :header-rows: 1

   * - Reference
     - tt, -20 C
     - ss_1v60_m20C
     - ss_1v60_85C
     - ff_2v00_85C
     - ff, -20 C
   * - Constant gm
     - 1.136
     - 1.466
     - 1.175
     - 0.717
     - 0.906
   * - Specific current
     - 0.866
     - 0.700
     - 0.964
     - 1.274
     - 1.075
   * - Sum, as built
     - 1.015
     - 1.123
     - 1.080
     - 0.967
     - 0.982

A weak-inversion beta multiplier on rsil was rejected, because its resistor
corners push the same way as the constant-gm current (1.21 at
ss_1v60_m20C). The replica runs near its zero-TC density under an rppd
drop, because the RF devices' mean density at a fixed gate voltage rises
with temperature. VGLO first stayed on the constant-gm current, and
ff_2v00_85C then needed 2.6 and 3.4 mV with 0.13 V of drain margin. An rsil
drop on the held current moved the LO conduction angle with the resistor and
the density 0.87 to 1.23 times, so VGLO now takes the same sum with an rppd
drop, about 50 mV higher than before. Fixed PMOS bleeds mirror VBL, taken
from the same sum, and carry 44 to 53 % of each output's current; the loop
trims the rest with bleeds of 320 um, and the loads grew to 2.7 kohm to
keep the gain at the slow corners (gain bench: 10.80, 8.16, 7.59 and
12.21 dB at the four corners on the schematic against 10.53, 8.50, 7.48 and
11.25 dB). Start-up at ss_1v60_m20C grew from 3.35 to 4.55 us with the
second reference.

Common mode at 10 MHz. A bench of the outputs' common-mode impedance
(benches/block/core_cm.sp, LO switching, small test currents read by a
window fit) gave, for the loop of the third design, 650 to 1630 ohm at 23
to 46 degrees at 10 MHz, with the loop crossing unity at 8 to 16 MHz. The
loop pair is now degenerated by 160 kohm of rhigh between split tails, so it
crosses unity at 2.1 to 3.6 MHz with 110 to 122 degrees of margin, and the
impedance at 10 MHz holds its phase within 0 to 6 degrees at every corner. A
loop near 0.5 MHz (400 kohm and 8 pF on the bleeds' gates) had not settled
within the core run's first window after the LO started (OUTA 47 to
102 mV high), and a common-mode-only capacitance cannot be made of passive
parts, because any capacitor on the outputs loads the differential IF as
much. Differential gain did not move (within 0.01 dB). Those figures are
with the third design's 800 um bleeds. The bench was first committed with
that design's port lists and did not run once the new bias added VBL; with
the ports mended it gives, for the fixed and trim bleeds together, 1428 ohm
at 0.0 degrees at 10 MHz, a loop gain of 0.26 there and unity at 2.4 MHz
with 93 degrees of margin at tt_1v80_27C (signoff sim of the bench alone,
25 Dec). The other corners were not run on the final design.

With the new bias and the new loop together, the core block run gave the
following needs.

.. list-table::
   :header-rows: 1

   * - Point
     - Need, 5 MHz
     - Need, 35 MHz
     - Density (uA/um)
     - Margin (V)
     - Tone (mV)
   * - tt_1v80_27C
     - 0.287 at 8
     - 0.297 at -20
     - 12.3
     - 0.25
     - 122
   * - tt, 1.8 V, -20 C
     - 0.202 at 9
     - 0.207 at -18
     - 12.6
     - 0.28
     - 123
   * - ss_1v60_m20C
     - 0.510 at -5
     - 0.507 at -19
     - 13.1
     - 0.26
     - 90
   * - ss_1v60_85C
     - 0.560 at -9
     - 0.567 at -19
     - 12.2
     - 0.21
     - 84
   * - ff_2v00_85C
     - 0.521 at 15
     - 0.573 at -29
     - 12.8
     - 0.24
     - 144
   * - ff, 2.0 V, -20 C, high-R
     - 0.238 at 16
     - 0.251 at -21
     - 13.7
     - 0.29
     - 155

The density now holds within 0.99 to 1.12 times typical and the 35 MHz
product's angle within 2 degrees of typical except at ff_2v00_85C
(-9 degrees), but the 5 MHz product still turns by -13 to -17 degrees at
the slow corners and +7 degrees at the ff corners, and the magnitude spreads
0.70 to 1.95 times typical. The higher VGLO lowered the typical need from
0.41 to 0.29 mV, so every other point reads larger against it.

The spread follows the supply and the temperature rather than the density.
Runs of the same core at one point each, with one thing moved (scratch
copies where a bench element was changed):

.. list-table::
   :header-rows: 1

   * - Point and change
     - Need, 5 MHz
     - Density (uA/um)
   * - tt, 1.8 V, 27 C
     - 0.287
     - 12.3
   * - tt, 1.6 V, 27 C
     - 0.503
     - 11.3
   * - tt, 1.6 V, VGRF 15 mV higher
     - 0.646
     - 12.1
   * - tt, 1.8 V, 85 C
     - 0.381
     - 11.9
   * - ss, 1.8 V, -20 C
     - 0.224
     - 14.4
   * - ss, 1.8 V, -20 C, VGRF 15 mV lower
     - 0.171
     - 13.4
   * - tt, 1.6 V, fixed bleeds ideal 0.6 mA sources
     - 0.315
     - 11.3
   * - tt, 1.8 V, fixed bleeds ideal 0.6 mA sources
     - 0.244
     - 12.3
   * - tt, 1.6 V, fixed bleeds twice as wide
     - 0.417
     - 11.3
   * - tt, 1.6 V, fixed bleeds twice as long
     - 0.422
     - 11.3

Between 1.8 and 1.6 V the need grows 1.75 times at typical process and
2.3 times at ss, -20 C, and moving the density back does not undo it. With
ideal current sources in place of the fixed bleeds the growth falls to 1.29
times, so most of the supply term is the bleeds' own nonlinearity at
0.5 V of source-drain voltage, which the IF swing modulates; the remainder
is likely the trim bleeds, which were not replaced. This is the mechanism
that section 1.8 left open (-54 dBc of core IMD3 after the bleeds were
added). Wider or longer fixed bleeds removed about a third of it at
typical but made ss_1v60_85C worse (0.60 against 0.56 mV), so they were not
kept. The temperature term is separate: at typical the need is 0.20, 0.29
and 0.38 mV at -20, 27 and 85 C.

Path and detector. The detector alone is flat within 0.75 to 1.23 times
over the points, so the injection amplifier's feedback resistor became
rsil and its series input resistor rhigh, which makes the path gain rise
with temperature (injpath, code 2, relative to typical).

.. list-table::
   :header-rows: 1

   * - Point
     - All rppd
     - Rf rsil, Rb rhigh
   * - tt, 1.8 V, -20 C
     - 1.00
     - 0.87
   * - ss_1v60_m20C
     - 0.98
     - 0.85
   * - ss_1v60_85C
     - 0.98
     - 1.12
   * - ff_2v00_85C
     - 1.01
     - 1.18
   * - ff, 2.0 V, -20 C, high-R
     - 1.02
     - 0.90

The largest code step at ff_2v00_85C grew from 1.01 to 1.12 dB, because
the ladder's ratio to Rf now moves with temperature. The detector's load
fell from 10.5 to 5.4 kohm, which takes 4.6 dB off its conversion so that
the trimmed code stays near the middle of the range with the smaller
typical need, and takes 4 to 6 degrees of lag off the detector.

The lead capacitor then grew from 110 to 140 fF, so that both products see
the same angle at typical, and code 6 was trimmed at tt_1v80_27C (two-tone
case on the extracted core: 12.55, 13.57 and 12.56 dB at codes 5, 6 and 7;
with 110 fF the best was 11.82 dB at code 6, because the 5 MHz product was
turned 8 degrees more than the 35 MHz one). The balance table below is the
model bench's, from its block runs on the extracted core at the trimmed
code (make signoff of commit 1bda9c8 for the CI corners, signoff sim of the
model bench for the crossings, 25 Dec); the two-tone column is the
transistors' suppression in the same run.

.. list-table::
   :header-rows: 1

   * - Point
     - Need, 5 MHz
     - Need, 35 MHz
     - r, 5 MHz
     - r, 35 MHz
     - Predicted (dB)
     - Two-tone (dB)
     - Margin (V)
   * - tt_1v80_27C
     - 0.267 at 6
     - 0.279 at -21
     - 1.06 at 12
     - 1.02 at 14
     - 11.9
     - 13.6
     - 0.24
   * - tt, 1.8 V, -20 C
     - 0.188 at 8
     - 0.196 at -20
     - 1.35 at 11
     - 1.30 at 16
     - 7.2
     - 10.1
     - 0.27
   * - ss_1v60_m20C
     - 0.436 at -9
     - 0.434 at -22
     - 0.43 at -5
     - 0.44 at 19
     - 4.4
     - 4.6
     - 0.26
   * - ss_1v60_85C
     - 0.478 at -13
     - 0.482 at -22
     - 0.47 at -5
     - 0.46 at 13
     - 5.1
     - 5.2
     - 0.20
   * - ff_2v00_85C
     - 0.498 at 14
     - 0.565 at -31
     - 0.80 at 26
     - 0.70 at 19
     - 7.1
     - 7.0
     - 0.23
   * - ff, 2.0 V, -20 C, high-R
     - 0.221 at 14
     - 0.241 at -22
     - 1.51 at 18
     - 1.38 at 18
     - 3.9
     - 5.9
     - 0.28

Every point gained over the third design (1.6, 2.0, 6.4, 7.4 and -3.4 dB at
the slow corners, ff_2v00_85C and both crossings), and the typical process
at -20 C now meets 8 dB. The 35 MHz product's angle holds within 4 degrees
of typical at every point, and the 5 MHz product's turns by -18 degrees at
both slow corners and by +13 degrees at ff_2v00_85C. The magnitude does not
hold:
the need at both ss corners is 1.6 to 1.8 times typical, which the bleeds'
supply term explains, while the delivered injection there is 0.67 to 0.79
times typical, and at both cold points the need falls to 0.70 to 0.83 times
while the delivered injection holds 0.90 to 1.17 times. imd3_supp and
imd3_supp_ff_cold_high_r therefore stand in signoff/pending after the fourth
attempt. A fifth attempt would give the bleeds headroom at 1.6 V (a cascode,
or an output common mode below VGLO) before the detector is matched again.

3.13 Amplifier phase margin at the fast cold crossing
-----------------------------------------------------

The injection amplifier had 55.3 degrees of phase margin at ff, 2.0 V,
-20 C with low-R resistors (section 3.11), where the constant-gm current is
highest and its loop crosses unity near 88 MHz. A sweep of the Miller
capacitor and the zero resistor in scratch copies (stab over the four CI
corners and the three crossings of section 3.11, schematic, 25 Dec) gave the
following worst margins.

.. list-table::
   :header-rows: 1

   * - Miller capacitor, zero resistor
     - ff, -20 C, low-R (degrees)
     - Other points, worst (degrees)
   * - 2.2 pF, 2.6 kohm (third design)
     - 55.4
     - 64.3
   * - 2.2 pF, 2.0 kohm
     - 57.6
     - 62.1
   * - 2.6 pF, 2.6 kohm
     - 58.9
     - 68.9
   * - 2.6 pF, 1.5 kohm
     - 60.0
     - 61.2
   * - 2.6 pF, 2.0 kohm
     - 63.4
     - 67.9
   * - 3.0 pF, 2.0 kohm
     - 67.8
     - 72.8
   * - 2.2 pF, 3.5 kohm
     - 44.4
     - 55.1

A larger zero resistor lowers the margin here, because it moves the zero
above the crossing. 2.6 pF with 2.0 kohm was kept, since 3.0 pF added
another 2 degrees of lag at 10 MHz. It costs about 2 degrees of path phase
at every corner (injpath, code 0).
With the rsil feedback resistor of section 3.12 the margins are 61.0 degrees
at ff, -20 C, low-R and 62.7 to 67.2 degrees at the other points (stab,
25 Dec).

3.14 Crossings on the fourth design
-----------------------------------

The crossings of section 3.11 were run again on the fourth design with the
trimmed code 6 and the extracted core (signoff sim of a scratch
configuration with these corners, 25 Dec). The table gives each bench's
figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.6 V, 85 C, high-R
     - ff, 2.0 V, -20 C, low-R
     - ff, 1.6 V, 85 C
   * - Two-tone suppression (dB)
     - 6.00
     - 12.33
     - 6.14
   * - Two-tone gain (dB)
     - 9.91
     - 9.55
     - 11.02
   * - Single-tone gain (dB)
     - 10.64
     - 9.66
     - 11.72
   * - Detector step (dB)
     - 20.78
     - 19.77
     - 20.10
   * - Amplifier phase margin (degrees)
     - 66.5
     - 61.7
     - 64.4
   * - Start-up (us)
     - 2.90
     - 3.95
     - 2.85
   * - Supply current (mA)
     - 3.59
     - 6.92
     - 3.87

The amplifier now has 61.7 degrees at ff, -20 C, low-R (section 3.13), and
the detector-monitor settle extrapolates at every point. Both 1.6 V hot
points miss 8 dB of suppression, as the ss corners do, because the bleeds'
supply term raises the need there (section 3.12), so they stay with
imd3_supp in signoff/pending. The supply current at ff, 2.0 V, -20 C, low-R
is above 6 mA, where the constant-gm share of every block's bias is
largest; the specification sets the current at typical only (4.80 mA). The
level shifters were not run again, because tmux did not change.

3.15 Tracking over corners, fifth attempt
-----------------------------------------

The fifth design makes the core's output side linear before the detector
and path are matched. Every figure of this section comes from the core block
run (tools/core.toml, the model bench's input and core runs alone, on the
schematic, 25 Dec) unless it names another run. These runs were made with
the fourth design's source followers as the core's load, so that they show
the core alone. The same table with the common-source buffer follows at the
end of the section. Needs are given at -25 dBm
per tone on the 5 MHz and 35 MHz products, as magnitude in mV and angle in
degrees, and the shared angle is half the difference of the two angles.

Loads and bleeds
~~~~~~~~~~~~~~~~

The loads were halved to 1.35 kohm (six rsil segments of 64.3 um per
side), so the core's swing halves and the common-source buffer takes up the
gain. With the fourth design's bleeds the common-mode loop then ran out of
range at ss, 1.6 V, -20 C: the loads took twice the DC, the fixed bleeds
(0.6 mA) alone carried more than the RF devices left, and the trim bleeds
were cut off with the outputs at 1.31 V (operating point of a scratch deck).
The fixed bleeds were halved to 0.3 mA.

The need then still rose with falling supply. A scratch copy held every
bleed's drain at VGLO with an ideal source and copied its current into the
output (never committed), and the table compares it with the real core.

.. list-table::
   :header-rows: 1

   * - Core
     - tt_1v80_27C, real
     - tt_1v80_27C, held
     - ss_1v60_m20C, real
     - ss_1v60_m20C, held
   * - Outputs at VGLO, fixed bleeds halved
     - 0.185, 0.198
     - 0.175, 0.191
     - 0.211, 0.213
     - 0.142, 0.148
   * - Outputs 85 mV below VGLO
     - 0.193, 0.207
     - 0.190, 0.204
     - 0.165, 0.164
     - not run
   * - Outputs at 0.6 VDDA
     - 0.186, 0.197
     - 0.175, 0.190
     - 0.161, 0.166
     - 0.155, 0.162

At 1.6 V the bleeds sat 0.44 V below VDDA with a saturation voltage of
0.24 V, so the IF swing drove them along the knee of their output
characteristic, and the real need at ss, 1.6 V, -20 C was 1.49 times the
held one. An output common mode below VGLO gives them that headroom. An
offset in the loop pair (sense device eight times wider, about 85 mV)
brought ss, 1.6 V, 85 C from 1.59 to 1.27 times typical, but raised
ff, 2.0 V, 85 C from 1.50 to 2.0 times, with the bleeds held as well (0.386
and 0.469 mV held against 0.378 and 0.431 mV real), so there the LO devices
had lost their margin. The LO devices' gate is VGLO, their threshold plus
a fixed drop, so the drain voltage that keeps them saturated at the LO peak
is nearly fixed (about 0.85 V with the IF swing), while VGLO itself is
highest at ss and cold. A lower VGLO (7.9 kohm drop cut to 5.6 kohm) was
tried as well and raised the need at typical to 0.345 mV, because the RF
devices' density and drain margin fell with it.

The loop now holds the outputs at 0.6 VDDA from a divider of five like rppd
segments (0.96 V at 1.6 V, 1.08 V at 1.8 V, 1.20 V at 2.0 V). The bleeds then
keep 0.64 V at 1.6 V and the LO devices gain margin at 2.0 V. The need with
real bleeds is within 0.07 of the held one at every point run, as a complex
ratio on both products (magnitude 1.04 and 1.02 at 0.8 and 0.7 degrees at
ss_1v60_m20C, 1.01 and 0.97 at 1.2 and 1.4 degrees at ss_1v60_85C, 1.06 and
1.04 at 1.3 and 1.7 degrees at tt_1v80_27C, the largest difference 0.067).

Sum-frequency termination
~~~~~~~~~~~~~~~~~~~~~~~~~

The angle that both products share was 7.2 degrees at typical with the
outputs at 0.6 VDDA. A capacitor from each RF drain to VSSA lowers the
drain impedance at 1.81 GHz, where the RF devices' second-order products
return. The table gives the shared angle at tt_1v80_27C.

.. list-table::
   :header-rows: 1

   * - RF drain capacitor
     - none
     - 60 fF
     - 100 fF
     - 150 fF
     - 300 fF
   * - Shared angle (degrees)
     - 8.2
     - 8.1
     - 4.6
     - -0.1
     - -22.0
   * - Need, 5 and 35 MHz (mV)
     - 0.193, 0.207
     - 0.193, 0.207
     - 0.187, 0.199
     - 0.201, 0.216
     - 0.282, 0.285

The runs without capacitor and with 60, 100 and 150 fF had the outputs
85 mV below VGLO, the 300 fF run had them at VGLO. 150 fF is kept.

Need over the corners
~~~~~~~~~~~~~~~~~~~~~

With the outputs at 0.6 VDDA and 150 fF on each RF drain, the need at the
four CI corners and both crossing rows is as follows. Magnitudes are
relative to typical (0.192 and 0.203 mV), and angles are those of the need
itself, so that their spread is its rotation.

.. list-table::
   :header-rows: 1

   * - Point
     - 5 MHz
     - 35 MHz
     - Shared angle (deg)
   * - tt_1v80_27C
     - 1.000 at -4.2
     - 1.000 at -0.7
     - -1.8
   * - tt, 1.8 V, -20 C
     - 0.766 at -5.5
     - 0.739 at 0.8
     - -3.1
   * - ss_1v60_m20C
     - 0.844 at -0.7
     - 0.823 at -3.9
     - 1.6
   * - ff, 2.0 V, -20 C, high-R
     - 0.745 at -7.2
     - 0.734 at 1.6
     - -4.4
   * - ss_1v60_85C
     - 1.354 at -1.0
     - 1.320 at -5.8
     - 2.4
   * - ff_2v00_85C
     - 1.234 at -3.4
     - 1.271 at -5.1
     - 0.9

At 85 C the need holds within 5 % and 2.4 degrees across process and
supply. At -20 C it holds within 7 % of the mean of the three points, but
its angles spread 6.5 degrees on the 5 MHz product and 5.5 degrees on the
35 MHz product, against 3. The need now follows one temperature law, about
0.79 at -20 C, 1.0 at 27 C and 1.3 at 85 C, steeper than the 1.2 that the
held copies of the fourth design gave at 85 C.

Need with the common-source buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core block run reads the IF at the buffer's outputs, so with the
common-source buffer of section 1.12 (3.5 dB, RL 2.4 kohm) its need holds
the buffer's third-order term as well. The table gives it for the final
design, relative to typical (0.377 and 0.470 mV), with the angles of the
need itself (core block run, schematic, 25 Dec; the crossing points by make
need).

.. list-table::
   :header-rows: 1

   * - Point
     - 5 MHz
     - 35 MHz
   * - tt_1v80_27C
     - 1.000 at -5.4
     - 1.000 at -1.4
   * - tt, 1.8 V, -20 C
     - 0.980 at -6.8
     - 0.998 at -0.9
   * - ss_1v60_m20C
     - 0.849 at -4.2
     - 0.827 at -0.8
   * - ff, 2.0 V, -20 C, high-R
     - 1.279 at -8.1
     - 1.361 at -1.3
   * - ss_1v60_85C
     - 1.134 at 8.8
     - 1.251 at 4.4
   * - ff_2v00_85C
     - 1.079 at -4.2
     - 1.121 at -2.3

The buffer doubles the need at typical (0.377 against 0.192 mV on the
5 MHz product), and its term follows a corner law of its own: the need no
longer falls at -20 C (0.98 at typical process, 1.28 to 1.36 at ff with
high-R resistors), and at ss_1v60_85C, where the buffer's drain is closest
to triode, it turns the need by 13 degrees against ff_2v00_85C, past the
rotation budget of 3 degrees.

Detector and path
~~~~~~~~~~~~~~~~~

The detector's conversion goes as K Rd on an rsil load, so it is high at ff
with high-R resistors and low at ss with low-R resistors: in the model
bench's block runs (25 Dec, code 6) the beat at DET was 1.36 at
ss_1v60_m20C, 1.20 at ss_1v60_85C, 1.98 at ff_2v00_85C and 2.23 at ff,
-20 C, high-R (arbitrary units of the bench), 1.64 times from ss to ff at
each temperature, while the need is nearly flat against process. The path
took rppd for Ra and rhigh for Rb. With both rhigh, the input resistance
falls 2300 ppm/K against the rsil feedback resistor and is low at ss, so
the ratio of delivered to needed injection spread 2.1 times over
ss_1v60_m20C, ss_1v60_85C, ff_2v00_85C and ff, -20 C, high-R instead of 2.8
times (0.90 to 1.92 with rhigh, 0.83 to 2.29 with rppd, at code 6, model
bench block runs with the followers as the core's load, 25 Dec). The lead zero
then moves with rhigh's temperature coefficient, and the path phase at
code 10 spreads -7.8 to -0.8 degrees over tt_1v80_27C, ss_1v60_85C and
ff_2v00_85C (injpath block bench), which is past the 2 degrees of the
budget. A conversion that does not go as K, for example a load referred to
a MOS device on the specific-current reference, was not tried.

The buffer's own term raised the need so far that the best code was 15,
the top of the range, so the input resistance was cut from 58.5 to
36.6 kohm (Ra 28.1 kohm with 249 fF, the same lead zero). A feedback
resistor raised to 32.5 kohm instead gave the same gain but left the
amplifier 55.4 to 58.9 degrees of margin. make trim then chose code 9
(14.92 dB at tt_1v80_27C on the extracted core).

Two-tone case
~~~~~~~~~~~~~

The CI run of commit 720b107 (extracted core, code 9) gave the suppression
below, against 8 dB at every corner and crossing row and 12 dB at typical.

.. list-table::
   :header-rows: 1

   * - Point
     - Fourth design, code 6 (dB)
     - Fifth design, code 9 (dB)
   * - tt_1v80_27C
     - 13.57
     - 14.92
   * - tt, 1.8 V, -20 C
     - 10.12
     - 13.07
   * - ss_1v60_m20C
     - 4.55
     - 12.15
   * - ss_1v60_85C
     - 5.24
     - 7.08
   * - ff_2v00_85C
     - 7.00
     - 4.94
   * - ff, 2.0 V, -20 C, high-R
     - 5.85
     - 13.15

Both crossing rows and ss_1v60_m20C now meet 8 dB, and typical has risen to
14.92 dB. ss_1v60_85C and ff_2v00_85C miss, so imd3_supp stays in
signoff/pending with this fifth attempt recorded. At ff_2v00_85C the
delivered injection is high (the model bench's ratio 1.60, 1.64 times from
ss to ff in the detector's conversion alone), and at ss_1v60_85C the
buffer's term turns the need. The next attempt has two named parts: a
buffer whose own IMD3 is small against the core's at every corner, which
needs a drain DC that 1.6 V does not give at this gain, or a lower gain
with the core's loads raised again, and a detector whose conversion does
not go as K, so that the delivered injection holds against process.

Common-mode loop stability
~~~~~~~~~~~~~~~~~~~~~~~~~~

The output common-mode loop is now a row (cm_pm). mix_core brings the loop
amplifier's output (CMO) and the trim bleeds' gates (CMG) out as two ports,
which paua_mixer joins, as inj_amp does with VGRF and VFB. benches/cmstab.sp
runs mix_core, if_buf and bias_cgm with the RF and LO sources and breaks
the loop between CMO and CMG with the same Tian probe as the stab bench, at
the operating point and in both static LO states. In a static LO state the
off cells draw 0.46 to 0.59 mA less per output than at rest, which at
ss_1v60_m20C drove the loop out of range, so a DC servo through a 1 GH
choke in the bench holds CMG at its rest value and the loop keeps its bias.
The margin is 86.1 to 87.3 degrees at the CI corners (CI run of commit
720b107), with the crossing near 2 MHz and the dominant pole at CMG.
benches/block/core_cm.sp, whose transient figures section 3.12
quotes, ran in no configuration and left the tree. The stab bench now takes
its node sets from a VDDA ramp at the start of the run instead of fixed
guesses, and signoff printed no note of a transient start in either CI run
of the fifth design.

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

model_error rose from 1.67 to 5.53 dB (model bench at tt_1v80_27C, CI run
of commit 720b107). The model's ratio of delivered to needed injection is
1.164 at -15.8 degrees on the 5 MHz product against the transistors' 1.125
at 0.3 degrees, while the 35 MHz product agrees within 4 % and 1.4 degrees
(0.979 at -8.6 against 0.940 at -10.0). The model takes the core's own
products as the core run's products at the buffer's outputs less the
buffer's IMD3 from a buffer-alone run, and adds the buffer back. The
model's 5 MHz need is at -23.0 degrees, where the core block run, which
reads the same outputs without the subtraction, gives -5.4 degrees, so the
buffer-alone run's term on that product is the suspect: the buffer's term
is now about a third of the products, and that run's drive (a 1.35 kohm
source at a fixed common mode) is not the core's output. This was not
located further, and model_error stands in signoff/pending with the planted
fault aimed at it.

3.16 Crossings on the fifth design
----------------------------------

The crossings of section 3.11 were run again on the fifth design with the
trimmed code 9 and the extracted core (signoff sim of a scratch
configuration with these corners, 25 Dec). The table gives each bench's
figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.6 V, 85 C, high-R
     - ff, 2.0 V, -20 C, low-R
     - ff, 1.6 V, 85 C
   * - Two-tone suppression (dB)
     - 10.05
     - 14.11
     - 9.24
   * - Two-tone gain (dB)
     - 9.28
     - 9.09
     - 10.24
   * - Detector step (dB)
     - 20.00
     - 19.98
     - 20.01
   * - Amplifier phase margin (degrees)
     - 63.4
     - 68.5
     - 66.7
   * - Common-mode loop phase margin (degrees)
     - 86.7
     - 87.4
     - 86.3
   * - Start-up (us)
     - 2.90
     - 3.95
     - 2.85
   * - Supply current (mA)
     - 3.86
     - 6.63
     - 4.16

Each of the three crossings run now meets 8 dB of suppression, where the
fourth design gave 6.00 and 6.14 dB at the two 1.6 V hot points. The supply
current at ff, 2.0 V, -20 C, low-R is above 6 mA, where the constant-gm
share of every block's bias is largest; the specification sets the current
at typical only (4.83 mA). The level shifters were not run again, because
tmux did not change.

4. Model and logic
==================

4.1 Model against the chain run
-------------------------------

The first model (paua/model.py, parameters from the model bench's block
runs) predicted 15.82 dB of suppression at -25 dBm at tt_1v80_27C, while the
chain run from which it takes the need and the delivered injection achieved
12.78 dB (signoff sim of the model bench, 24 Dec), 3.05 dB apart against the
2 dB allowed. That was the first attempt.

Reruns of the chain deck at tt_1v80_27C, with the windows moved and the
known injection changed, found two faults in the measurement, not in the
model.

* The normal window opened 150 ns after the known injection stopped, and
  the products still carried its after-effect. With 0.5 mV of known
  injection the same window gave 13.58 dB, with none 13.67 dB and with 2 mV
  12.78 dB. The core's common-mode loop and the VGRF settle move the
  products for about 200 ns after every change.
* A plain FFT over one 200 ns period lets the tones' slow amplitude drift
  leak into the product bins. Over a 2.5 us run the 110 mV tones drifted by
  about 6 uV per 100 ns, and windows 50 ns apart gave products that moved
  by 1 to 3 uV, about 1 dB on a 13 uV residue. A Hann window over 400 ns
  (two periods, every line on an even bin) held the off-state products
  within 0.5 % and the normal-state products within 0.5 uV over the same
  windows.

The known-injection test showed the model's other assumptions sound. The
effect per volt of injection agreed within 1 % and 3 degrees between 0.5 and
2 mV, and within 1.8 % and 0.4 degrees between injection-off and normal
mode. The amplifier's other lines at VGRF (5 to 40 MHz, 2 to 15 uV) moved
the residue by about 0.25 dB.

The second attempt starts every 400 ns Hann window 250 to 300 ns after a
change (off at 400 ns, known at 1050 ns, normal at 1750 ns), which makes the
chain run 2150 ns long. With gear integration the model predicted 12.72 dB
at tt_1v80_27C and the chain achieved 13.84 dB, 1.11 dB apart. With the
trapezoidal integration of 4.3 the model predicts 11.81 dB and the chain
achieves 13.13 dB, 1.32 dB apart (signoff sim of the model bench, 24 Dec),
so model_error is met. The model bench then takes 470 s at tt_1v80_27C.

The two-tone case kept its 200 ns windows at first, so its figures carried
the same leakage, about 1 dB on the injection-on products. It moved to the
same settled windows later (4.6).

4.2 Reset test sees only SDO unknown
------------------------------------

Before reset only SDO reads X in Icarus (benches/regreset.py prints
unknown_before_reset = 1). The case statement that decodes the mode gives
all-zero outputs for an unknown mode in simulation, so inj_off, mon_det and
mon_bias can never read X there, whatever the flops hold. The runner fails
when nothing is unknown before reset, so the test still shows the release
clearing a real unknown.

4.3 Event instances double the time points
------------------------------------------

The two-tone case took about 12.6 minutes a corner in the CI run of commit
81eca97, against about 6 for the balance deck, which is 30 % longer. Its raw
file held 194 471 points against 125 668. Runs of the first 100 ns at
tt_1v80_27C found the cause in the register model, not in the circuit. With
the Icarus register in d_cosim the run took 19 570 points and 74 s of CPU.
Replacing the register's logic by fixed levels at its output cells gave
9 738 points and 44 s, and a single XSPICE pull-down driving nothing put the
count back at 19 570. ngspice takes about twice the time points whenever an
event instance is present, whatever it does.

A two-tone deck whose register outputs followed the same load timing
without the Icarus model (tcr_off_window) ran in half the time, but its IMD3
moved. make floor on that deck (half the step, a tenth of the tolerances)
missed: the injection-on products moved by 1.01 and 0.50 dB, against 0.5 dB
allowed, and the tight run agreed with the CI run of commit 81eca97 within
0.15 dB on all four products. With gear integration, the doubled density
that the event instance forced was what gave the floor recorded in 2.4.
Trapezoidal integration at the same 25 ps step and tolerances took 65 329
points and 274 s of CPU, and its four products lay within 0.29 dB of the
tight gear run. The two-tone case and the balance deck now use it, and the
two-tone case uses tcr_off_window.

Benches that never load the register (gain, gain_core, loleak, idd) now
use tcr_held, the register's output cells with their inputs low. That is
the state RSTN low gives, which the reset test and the register bench
check. detmon and the power-up runs keep the Icarus register, so the serial
load is still run on the whole mixer. The gain at tt_1v80_27C moved from
10.44 to 10.45 dB.

4.4 No circuit slip moves model_error
-------------------------------------

The second circuit fault must move a figure of the model from pass to fail.
Five slips were planted in copies of the project and the model bench run at
tt_1v80_27C with signoff sim (24 Dec, chain of the second attempt in 4.1,
gear integration).

=====================================================  =========================================
Slip                                                   Result
=====================================================  =========================================
XSTAN, XSTAP tied on sig_in, Cac's side left floating  no operating point, the bench fails
Miller capacitor XCc 22 fF instead of 2.2 pF           amplifier unstable, noise run not settled
Nulling resistor XRz 26 kohm instead of 2.6 kohm       amplifier unstable, noise run not settled
XSTN, XSTP tied to VREF instead of VFB                 model_error 0.82 dB, met
VBD replica 120 um instead of 12 um                    model_error 0.07 dB, met
=====================================================  =========================================

A bench that stops is no catch. The last slip cut the delivered injection
to 0.32 mV and the suppression to 8.5 dB, and the model followed it, so the
least suppression that the model gives at tt_1v80_27C (model_sweep) fell
from 12.72 to 8.27 dB. That row is a stretch row, which signoff does not
judge as an item, so it cannot carry the fault.

The reason is in the model bench. At -25 dBm the model takes the need and
the delivered injection from the chain run that it is compared with, so
model_error measures how well the injection adds to the core's own IMD3,
and a static slip moves both sides together. Only a slip that breaks that
superposition, through settling or lines other than 10 MHz at VGRF, can
move it. The fault stood in signoff/pending until the model was rebuilt on
runs of single blocks (4.5). A slip in the top level's joins then moves the
transistors and not the model.

4.5 Model from block runs
-------------------------

The model of 4.1 took the core's need and the delivered injection from the
balance deck, a run of the whole signal chain, and was compared with the
same run. It now takes every parameter from a run of one block in its real
load, each with bias_cgm, and is compared with the two-tone case of
paua_mixer run inside the same bench at typical. No block run joins the
detector, the amplifier and the core. The table below lists the runs
(benches/model).

=============  =====================================================  =====================================
Block run      Content                                                Gives
=============  =====================================================  =====================================
amplifier      inj_amp at the trimmed code, DET behind the            path gain at 10 MHz, VGRF DC
               detector's rsil, mix_core's gate network as load
input          RF source and balun, mix_core and det_sq on the        pin and RF gate phasors per volt of
               pins, VGRF held at the amplifier's DC, AC               source at 900 and 910 MHz
core           mix_core with the LO source, if_buf and the IF         tone gain, effective a3 and the
               loads, pins driven at the input run's phasors,         injection's effect a2 for each
               VGRF held, 2 mV of known injection in a second         product, effective gm1 and gm3, drain
               window                                                 margin and triode share
detector       det_sq with the pins driven at the input run's         conversion of the 10 MHz beat per
               phasors, DET loaded by inj_amp                         source tone squared
buffer         if_buf at the core run's output level                  b3 of each product
noise          core, buffer and IF loads, LO gates held in their      IF noise density in both states
               two states, .noise at 15 MHz
=============  =====================================================  =====================================

The core and detector run at -25 dBm at every corner and also at -35 and
-15 dBm at typical, and the model takes each effective coefficient on a
line in the tone power through those levels. At the other corners the law
is flat. The pins of the core and detector runs sit 0.9 % below the input
run's phasors, behind their 1 ohm bench resistors, so the tones are
referred to the pins each run measured and a3 to the gates it measured.

At tt_1v80_27C (signoff sim of the model bench, 24 Dec) the model predicts
11.71 dB and the transistors give 13.05 dB, so model_error is 1.34 dB, met
on the first attempt. The bench printed these figures beside each other.

==========================  ===================  ===================
Figure, 5 MHz product        model (block runs)   transistors
==========================  ===================  ===================
IMD3 with injection off      -66.08 dBc           -64.99 dBc
delivered over needed        1.091 at 13.4 deg    0.997 at 12.8 deg
suppression                  11.71 dB             13.05 dB
==========================  ===================  ===================

The difference lies in the need. The core run's IMD3 with injection off is
1.1 dB below the whole mixer's, so the model's need is 9 % smaller and its
ratio 9 % larger. Two parts of it were measured. In injection-off the whole
mixer still carries 13.3 uV of 10 MHz at VGRF, against 0.01 uV in the core
run where a bench source holds VGRF, which is about 3 % of the product
(0.25 dB). The whole mixer's RF gates carry 0.42 uV at 890 MHz from the
nonlinear load on the pins, about -91 dBc, which is negligible. The rest,
about 0.8 dB, was not located. The path (0.1218 at -179.8 degrees) agrees
with the figure that the model of 4.1 read from the balance deck within
0.1 %, and the detector (2.93 /V per source tone squared at 169.4 degrees)
is 3 % below its 3.02 /V at 169.8 degrees.

In the CI run of commit 2b13f4c the model bench gave the same figures at
typical. At the other corners, where no transistor run is made inside the
bench, the model predicts 1.55 dB (ss_1v60_m20C), 1.95 dB (ss_1v60_85C) and
5.84 dB (ff_2v00_85C), and the two-tone rows of the same run read 1.64,
2.07 and 6.36 dB.

The block runs' bias nets lie within 0.02 mV (VREF), 0.82 mV (VGLO) and
0.00 mV (VGRF) of the whole mixer's. The bench took 16.6 CPU-minutes and
7.8 minutes of wall time at typical, with three runs at once.

With the gain pins G2 and G3 exchanged at paua_mixer (the planted fault
gain_pins_exchanged) the trimmed code 5 reads as code 9 in the whole mixer.
The transistors' ratio rose from 0.997 to 1.384 (39 %) and their
suppression fell to 6.28 dB, while the model, whose amplifier run drives
inj_amp's own pins, stayed at 11.71 dB, so model_error reads 5.43 dB and
fails (signoff sim of the model bench on a patched copy, 24 Dec).

The effective gm3 of the RF device is read from its current at 890 MHz,
beside a 0.40 mA line at the LO frequency. A plain Hann window let the LO
line's slow settle leak about 5 nA into 890 MHz, a 3 % error at -25 dBm and
ten times the figure at -35 dBm, so that line is taken by a least-squares
fit that gives the LO line a quadratic envelope.

The level law was compared with the transistors by make model-sweep (the
two-tone case of the whole mixer at five levels on settled windows, 24 Dec,
doc/model_sweep.txt, plotted in doc/model_level.png), against the model
whose parameters the model bench exported at tt_1v80_27C. The model follows
within 2 dB from -25 to -15 dBm and misses below.

=======  ===========  =======  ===========  =====================
dBm      transistors  model    difference   IMD3 off, whole mixer
=======  ===========  =======  ===========  =====================
-35      16.24 dB     11.32    -4.92 dB     -82.90 dBc
-30      13.87 dB     11.43    -2.44 dB     -74.76 dBc
-25      13.05 dB     11.71    -1.34 dB     -64.99 dBc
-20      12.30 dB     11.92    -0.38 dB     -54.86 dBc
-15       7.96 dB      9.95    +1.99 dB     -43.21 dBc
=======  ===========  =======  ===========  =====================

The misses at -35 and -30 dBm were not located. Two things change as the
level falls. The whole mixer's IMD3 with injection off lies above the core
run's by 2.9 dB at -35 dBm (-82.90 against -85.78 dBc), 1.1 dB at -25 dBm
and 0.8 dB at -15 dBm, so it does not grow as the cube of the tone. And the
transistors' ratio of delivered to needed injection turns toward zero
degrees (0.915 at 7.7 degrees at -35 dBm, 0.997 at 12.8 degrees at
-25 dBm, 5 MHz product), while the model's keeps 13 to 15 degrees. At
-35 dBm the products are 2.7 uV with injection off and 0.4 uV with it on.
At -15 dBm both fall, the transistors to a ratio of 0.693 and the model to
0.844.

make floor (doc/floor.txt, 24 Dec) reran four runs at half the step and a
tenth of the tolerances. The comparison at -25 dBm agrees within 0.36 dB on
every product, and the core and detector runs at -35 dBm within 0.04 dB, so
model_error and the model's level law stand on their floor. The two-tone
case of the whole mixer at -35 dBm does not: its products moved by up to
2.32 dB (IMD3 off -84.31 and -85.00 dBc, on -98.28 and -104.29 dBc in the
tight run), so the transistors' -35 dBm point of make model-sweep does not
count. The tight run gives 13.97 dB there, 2.65 dB above the model, and
brings the whole mixer's IMD3 off within 1.5 dB of the core run's. A
figure at -35 dBm on the whole mixer needs the tight settings, about four
times the CPU of the nominal run.

4.6 Two-tone case on settled windows
------------------------------------

The two-tone case now reads IMD3 over 400 ns Hann windows, off from 400 ns
and normal from 1100 ns, with the register's normal load at 841.5 ns, as
the balance deck does. At tt_1v80_27C (signoff sim, 24 Dec) it gives
13.05 dB of suppression, against 13.68 dB over the plain 200 ns windows of
the CI run of commit e392b6c. Moving either window by 50 ns changes the
figure by at most 0.13 dB, and plain 200 ns windows on the same raw file
give 13.3 to 13.4 dB. The run is 1500 ns long instead of 1000 ns and takes
about 510 s of CPU at typical instead of 274 s, for 97 954 time points
instead of 65 329.

4.7 CI time
-----------

The first two CI runs of the model from block runs took 1787 s and 1847 s
of wall time and 139 and 149 CPU-minutes (commits 2b13f4c and 7dce570, the
same benches), against 30 minutes and 150 CPU-minutes. The run folders'
times showed where the wall time went. signoff queues the rows in order,
the locked rows first, so the two two-tone runs of the project's crossing
rows started at 775 s, once most other runs had finished, and ran alone to
1234 s while six cores stood idle. The faults then took 428 s, nearly all of
it the model bench at typical, whose two-tone comparison is its longest run.

A first fix opened the two-tone windows 100 ns earlier (off from 300 ns,
normal from 1000 ns) to shorten every two-tone run. It moved the
suppression by 0.37 dB at tt_1v80_27C (12.68 dB), 0.51 dB at ff_2v00_85C
and 0.67 dB at ff, -20 C with high-R resistors (CI run of commit ddf0234),
more than the 0.13 dB that a 50 ns move gives around the settled windows,
so the off window at 300 ns is not settled. That change was reverted. The
whole mixer's sign-off now runs with ten slots on the eight cores (make
signoff), so the crossing runs start earlier and share the cores with the
rest. The CI run of commit 76441ca then took 1539 s and 125 CPU-minutes,
with the spec phase at 1008 s instead of 1236 s, and its values were
identical to those of 2b13f4c.


The fourth design's CI run (commit 6eb15e0) took 1798 s and 150.7
CPU-minutes, with the spec phase at 1191 s and the faults at 437 s, which
is 0.7 CPU-minutes over the budget and at the edge of the wall-time limit.
Its benches are those of 76441ca except the noise bench's conversion run,
which grew from 200 to 600 ns for the slower common-mode loop (3.12). The
per-bench times were not taken apart, because only the model bench's runs
print their analysis time, so where the other 25 CPU-minutes went is not
located yet.

4.8 Shorter runs
----------------

The CI run of commit 37df4ad took 176 CPU-minutes, and three benches held
most of it. Each was made shorter where the figure allowed it, and each
shorter run was compared with the longer one on the same design.

The detector-monitor run no longer loads the register through the Icarus
model. A stand-in holds detector-monitor mode from the start (tcr_monitor
in benches/lib/register.inc), so the operating point already holds the
no-RF level, no event instance doubles the time points, and the run is
1100 ns instead of 2600 ns, each level read over 300 ns from 200 ns after
its step. The no-RF level is the mean of a window of the
operating point, because the settling fit read its numerical noise as a
second pole and failed (ratio 1.09 at ss_1v60_m20C). The serial load stays
covered by the power-up runs and the register bench. The table compares
the step of both decks on the same schematic design (signoff sim, 25 Dec).

.. list-table::
   :header-rows: 1

   * - Corner
     - 2600 ns with the register model (dB)
     - 1300 ns from the operating point (dB)
   * - tt_1v80_27C
     - 19.60
     - 19.99
   * - ss_1v60_m20C
     - 20.36
     - 19.99

The first deck's levels moved with what still settled after the register
load, and the step from the operating point stays within 0.03 dB of 20 dB,
the square law's, at every corner. The run was then cut from 1300 to
1100 ns, and the CI run of commit 33652e9 (1300 ns) and a signoff sim of the
1100 ns deck on the extracted core gave the same steps to 0.001 dB at all
four corners (19.99, 19.99, 19.98 and 20.01 dB).

The LO leakage is read over 59 LO periods (66.7 ns) instead of 177, in a
120 ns run instead of 250 ns. Over the ten mismatch samples at tt_1v80_27C
the worst sample gave -55.17 dB in the long run and -55.23 dB in the short
one, and the user time fell from 5.5 to 2.8 minutes (schematic, signoff
sim, 25 Dec). The window then opened at 43.3 ns in a 110 ns run, and the
worst of the ten samples on the extracted core moved from -58.40 dB (CI run
of commit 33652e9) to -58.38 dB (signoff sim, 174.7 s of user time).

The two-tone deck spends its time on the local truncation error, not on
its 25 ps step: at 40 ps it took 724 s of user time against 721 s at 25 ps
for tt_1v80_27C and its -20 C crossing. With reltol 3e-5 instead of 1e-5 it
took 369 s, and the suppression moved by 0.04 dB (3.28 against 3.24 dB at
code 3, schematic, 25 Dec). make floor on commit 720b107 (doc/floor.txt)
then ran the deck at half the step and a tenth of every tolerance at
tt_1v80_27C. The row's figure, the worse product's suppression, was 14.91 dB
nominal and 15.10 dB tight (0.19 dB). The 5 MHz product with injection on,
at -79.2 dBc and 18.0 dB of suppression, moved by 1.21 dB (16.7 dB tight),
where reltol 1e-5 had moved every figure at -25 dBm by at most 0.36 dB, so
make floor now reports a miss. At -35 dBm the 35 MHz product with injection
on, at -100 dBc, moved by 4.3 dB, as it had moved by 2.3 dB before.

4.9 CI time of the fifth design
-------------------------------

.ci/run now prints the user CPU time of every finished child beside its
wall time, from the shell's own times builtin. The CI run of commit 33652e9
on a clean clone with an empty HOME took 1653 s and 130.9 CPU-minutes
(27:33 and 7854 s of user time by /usr/bin/time), with the spec phase of
paua at 1053 s. It failed only because the planted fault gain_pins_exchanged
is aimed at model_error, which now fails without it, so signoff asked for
the fault to be listed as pending. The detector-monitor run was then cut
from 1300 to 1100 ns and the LO-leakage run from 120 to 110 ns (section
4.8). The CI run of commit 720b107 took 1752 s and 132.6 CPU-minutes
(29:12 and 7955 s of user time by /usr/bin/time), with the spec phase at
1140 s and the faults at 371 s, and ended SIGNOFF OPEN for paua and SIGNOFF
PASS for paua_core. Two runs of nearly the same benches thus differed by
about 2.5 CPU-minutes, more than the two cuts saved, and both sit at or over
the budget of 130 CPU-minutes and 28 minutes. The run folders' times of the
first run (ten slots on 8 cores, so up to a fifth over CPU time) put the
two-tone bench at 42.7 minutes, the model at 34.1, detector-monitor at 22.5,
LO leakage at 21.9, noise at 13.0 and gain at 9.6. The next cut named is the
noise bench's 600 ns conversion run, which the common-mode loop's 2 MHz
crossing may now allow at 400 ns, and the two-tone reltol, which make floor
must prove first.
