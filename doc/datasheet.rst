=====================
paua-mixer datasheet
=====================

1. Design
=========

paua-mixer converts a 900 MHz input to a 15 MHz IF with an 885 MHz LO. Four
dual-gate cells, each an RF device under an LO device, form a doubly
balanced core with rsil loads of 1.35 kohm. The RF devices (w=48u, l=0.45u)
run near 12 uA/um averaged over an LO period. Their gate bias VREF comes
from a replica fed by the sum of a constant-gm current and a
specific-current reference (a beta multiplier with a MOS resistor), whose
corner trends oppose, so the RF devices' density holds within about 12 %
over the corners. The LO devices are four times wider, and their gate bias
VGLO comes from a replica on the same sum with an rppd drop, which keeps the
RF drains 0.20 to 0.25 V above saturation at the LO peak. A 150 fF capacitor
on each RF drain sets the drains' impedance at the sum frequency (1.81 GHz),
where the RF devices' second-order products return. PMOS bleeds carry most
of the core's DC: a fixed pair mirrors VBL, taken from the same reference as
the RF devices, and a trim pair is driven by a common-mode loop that holds
the outputs at 0.6 VDDA, set by a divider of like rppd resistors, so the
bleeds keep 0.64 V of headroom at 1.6 V. The loop is degenerated to cross
unity near 2 MHz with more than 86 degrees of phase margin.

A square-law detector (an NMOS pair in strong inversion, MIM-coupled to the
RF pins, with an rsil load) recovers the 10 MHz beat of the two tones. The
injection amplifier couples DET in through a 6 pF MIM capacitor, adds lead
through an rhigh and MIM network, and drives VGRF, the common gate bias of
the four RF devices, with a gain set by the GAIN[3:0] code in steps near
0.8 dB. Its feedback resistor is rsil and its whole input resistance rhigh,
so the path gain rises about 1.5 times from -20 to 85 C, as the core's need
for injection does, and is lowest at ff, where the detector's conversion is
highest. The gate bias then follows the envelope, and the cross product
cancels the third-order products at 5 and 35 MHz. A common-source PMOS pair
with split tails and its degeneration between them drives the IF pins, with
its gain set by like rppd resistors and its bias by a constant-gm reference
of its own.

The core is drawn by layout/mix_core.tcl with the kit's Magic generators.
Each RF and LO device is split in two halves, placed in one row in the
mirrored order pa pb nb na na nb pb pa, so that the devices grouped by
output, by LO phase and by RF phase share one centroid, which the script
prints. The 14 load segments form one rsil array with a dummy at each end,
the drain capacitors sit in halves over each cell, and the RF gate network
lies between the cells and the VGRF pin. Every row
of the whole mixer is simulated with the core extracted for capacitance.

.. image:: mix_core_layout.png

2. Ports
========

The block has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VDDA, VSSA
     - supply
     - 1.6 to 2.0 V analog rail and ground
   * - VDDD
     - supply
     - 1.2 V logic rail of the register (1.08 to 1.32 V)
   * - RFP, RFN
     - analog in
     - RF input, 200 ohm differential, 0 V DC through the balun
   * - LOP, LON
     - analog in
     - LO input, 400 ohm differential, 0 dBm available from 50 ohm
   * - IFP, IFN
     - analog out
     - IF output, each into 10 kohm and 1 pF
   * - G0 to G3
     - static in
     - injection gain code, VDDA level: high at 0.7 VDDA or above, low at
       0.3 VDDA or below
   * - SCK, SDI, SLD, RSTN
     - digital in
     - serial port of the register, VDDD level
   * - SDO
     - digital out
     - serial output, VDDD level
   * - TEST
     - analog out
     - open, DET or VREF by mode; DET into 1 Mohm and 10 pF, VREF into a
       high-impedance probe only (section 3)

3. Modes and serial format
==========================

The register holds one of the four modes below. Its outputs are active high,
so all-zero is normal, and each level shifter holds its output low while
VDDD is absent.

.. list-table::
   :header-rows: 1

   * - Code
     - Mode
     - Injection
     - TEST
   * - 00
     - normal
     - on
     - open
   * - 01
     - injection-off
     - off
     - open
   * - 10
     - detector-monitor
     - off
     - DET
   * - 11
     - bias-monitor
     - on
     - VREF

In bias-monitor mode VREF is read through the bias filter's 100 kohm
resistor and the mux switch, so only a high-impedance probe reads it
accurately. A 1 Mohm load reads it low and pulls VREF, and with it VGRF,
down.

The code is shifted in MSB first, with SDI sampled on the rising edge of SCK,
and loaded into the mode register on the rising edge of SLD. SLD is a strobe
of its own, so a load works with SCK stopped. RSTN clears both registers
asynchronously and must be held low whenever the tester is not in use. The
waveform below loads 01.

::

   RSTN  ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   SDI   __________/~~~~~~~~~~~~~~~~~~~~~~~   MSB 0, then LSB 1
   SCK   ______/~\______/~\________________   rising edges take SDI
   SLD   ________________________/~~\______   rising edge loads 01

The tester's serial timing is given below. The register bench (section 4)
drives exactly these values and holds SDI unknown outside its setup and
hold window.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - SCK period, at most 10 MHz
     - 100 ns
   * - SDI setup before rising SCK
     - 20 ns
   * - SDI hold after rising SCK
     - 20 ns
   * - SLD high time
     - 50 ns
   * - SLD rise after the last SCK fall
     - 50 ns

Injection-off opens a switch after the coupling capacitor and ties the
amplifier side to VFB, so VGRF keeps its DC and only the 10 MHz component
goes.

4. Results
==========

The figures below come from the CI run of commit 720b107 on 25 Dec 2026
(signoff run signoff/paua.toml on a clean clone). Every figure is a
simulation of mix_core drawn by layout/mix_core.tcl and extracted for
capacitance, with parallel fingers merged, and of the other blocks as
schematics. signoff labels such a figure "schematic", because not every
block is drawn. The two columns at -20 C are the project's crossing rows,
each with the code trimmed at typical (code 9). lo_leak gives the range of
its 10 fixed-seed mismatch samples at each corner. The rows model_error,
model_sweep and balance_* are the model's.

.. include:: results_paua.rst

The plot below shows the suppression and the two-tone gain of the same run
over the four corners and the two crossing rows at -20 C. It was generated
by tools/plot_corners.py from that run's values. The dashed line is the
specification's 8 dB of suppression.

.. image:: corners.png

The drawn core was also signed off alone (signoff run
signoff/paua_core.toml in the same run, 720b107): zero DRC errors, an LVS
match, and a single-tone gain from 8.34 dB (ss_1v60_85C) to 11.97 dB
(ff_2v00_85C). It covers 39,842 um2 (signoff's area figure in the same run).

The error-and-noise model (paua/model.py) takes every parameter from a run
of one block in its real load, each with bias_cgm: the input network, the
core with the LO switching and a known injection at VGRF, the detector
loaded by the amplifier's input, the amplifier in the core's gate network,
the buffer, and the core's noise in both LO states (doc/design_notes.rst
4.5). The parameter file names the block run of every value. At typical the
model bench also runs the two-tone case of the whole mixer, which the model
is compared with. The table below gives its figures in the CI run of commit
720b107.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Suppression at -25 dBm, tt_1v80_27C
     - 9.38 dB
     -
     - model
   * - Suppression at -25 dBm, tt_1v80_27C
     - 14.92 dB
     -
     - extracted core, other blocks schematic
   * - model_error
     - 5.53 dB
     - at most 2 dB
     - model against transistors
   * - Delivered over needed injection, 5 MHz product, tt_1v80_27C
     - 1.164 at -15.8 deg (model), 1.125 at 0.3 deg (transistors)
     -
     - both
   * - Predicted suppression at ss_1v60_m20C, ss_1v60_85C, ff_2v00_85C
     - 9.80, 7.79, 4.27 dB (two-tone case 12.15, 7.08, 4.94 dB)
     -
     - model
   * - model_sweep, least from -35 to -15 dBm
     - 0.34 to 9.80 dB over the corners
     - at least 10 dB (stretch)
     - model
   * - Double-sideband noise figure, tt_1v80_27C
     - 21.32 dB
     -
     - model, from .noise of the core block

The model's 5 MHz need is turned by about 16 degrees against the
transistors', while its 35 MHz product agrees within 4 % and 1.4 degrees.
The model subtracts the buffer's IMD3, taken from a buffer-alone run, from
the core run read at the buffer's outputs, and the common-source buffer's
term is now about a third of the products, so that run's error reaches the
need (doc/design_notes.rst 3.15). The tables of the five tracking attempts
are in doc/design_notes.rst 3.8, 3.12 and 3.15.

The model's suppression against input level at typical is shown below with
the transistor sweep of make model-sweep. Both are of the third design
(24 Dec, doc/model_sweep.txt, and the parameters that the model bench
exported at tt_1v80_27C in signoff sim on that circuit), and neither was
rerun on this design. There the model followed the transistors within 2 dB
from -25 to -15 dBm, was 2.44 dB low at -30 dBm, and at -35 dBm the
transistors' nominal point failed make floor, whose tight rerun gave
2.65 dB above the model. tests/cases/model/params_tt.json holds the
parameters of the fourth design's typical run, as the model's tests' input.

.. image:: model_level.png

The register and its flow were judged once in the same run, as the table
below gives.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Bench
   * - reg_bench
     - 0 failed checks of 128
     - at most 0
     - cocotb bench of rtl/tcr.sv in Icarus, with the mixer model
   * - reg_modes
     - 4 mode codes
     - at least 4
     - the same
   * - reg_reset
     - 0 unknown outputs
     - at most 0
     - Icarus reset test
   * - flow_route
     - 0 violations
     - at most 0
     - stock OpenROAD flow, detailed router's count
   * - flow_setup
     - 29.54 ns
     - at least 0
     - slow and fast Liberty, 5 % derate
   * - flow_hold
     - 0.1201 ns
     - at least 0
     - slow and fast Liberty, 5 % derate

The IF spectra of the two-tone case at tt_1v80_27C, with injection off and
on, are shown below. The plot was generated by tools/plot_twotone.py from
the twotone raw file of the CI run of commit 720b107 (extracted core), over
the settled windows of the post script.

.. image:: twotone_tt.png

5. Limitations
==============

Suppression with the code trimmed at typical misses its 8 dB at
ss_1v60_85C (7.08 dB) and ff_2v00_85C (4.94 dB), and the crossing of fast
transistors at 2.0 V and 85 C with low-R passives fails 8 dB as well. Five
attempts at tracking are recorded in doc/design_notes.rst 3.8, 3.12 and
3.15, and the row stands in signoff/pending. The core's own need now
follows one temperature law, but the common-source buffer's IMD3 is about
half of the need and follows its own corner law, and the detector's
conversion goes as K Rd. The buffer's own IMD3 is not 15 dB below the
core's, and its conversion of the outputs' 10 MHz common mode is 0.12 to
0.22 of the need against 0.07. The model misses the transistors by 5.53 dB
at -25 dBm at typical (model_error, pending). The noise figure, an
estimate from .noise, is 21.0 to 23.7 dB against the stretch limit of
14 dB. The CI run takes 1752 s and 132.6 CPU-minutes against 28 minutes and
130. A figure of the whole mixer at -35 dBm needs the tight settings of make
floor.
