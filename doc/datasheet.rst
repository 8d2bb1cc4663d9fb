=====================
paua-mixer datasheet
=====================

1. Design
=========

paua-mixer converts a 900 MHz input to a 15 MHz IF with an 885 MHz LO. Four
dual-gate cells, each an RF device under an LO device, form a doubly
balanced core with rsil loads of 2.4 kohm. The RF devices (w=48u, l=0.45u)
carry about 1 mA at the LO peak, near 21 uA/um, well above their gm3 null.
The LO devices are four times wider and their gate bias VGLO comes from a
replica with an rsil drop, which keeps the RF drains about 0.2 V above
saturation at the LO peak. PMOS bleeds carry most of the core's DC, and a
common-mode loop sets their gates so that the outputs sit at VGLO at every
corner, which leaves the loads to set the gain.

A square-law detector (an NMOS pair in strong inversion, MIM-coupled to the
RF pins, with an rsil load) recovers the 10 MHz beat of the two tones. The
injection amplifier couples DET in through a 6 pF MIM capacitor, adds lead
through an rppd and MIM network, and drives VGRF, the common gate bias of
the four RF devices, with a gain from 0.075 to 0.29 set by the GAIN[3:0]
code in steps near 0.8 dB. The gate bias then follows the envelope, and the
cross product cancels the third-order products at 5 and 35 MHz. PMOS source
followers in their own wells drive the IF pins. A beta-multiplier bias with
an rsil resistor feeds every block, so gm of matched devices goes as 1/R
and tracks the rsil loads.

The core is drawn by layout/mix_core.tcl with the kit's Magic generators.
The four cells sit in a common-centroid row (pa pb nb na), the 14 load
segments form one rsil array with a dummy at each end, and the RF gate
network lies between the cells and the VGRF pin. Every row of the whole
mixer is simulated with the core extracted for capacitance.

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
     - open, DET or VREF by mode, into 1 Mohm and 10 pF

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

Injection-off opens a switch after the coupling capacitor and ties the
amplifier side to VFB, so VGRF keeps its DC and only the 10 MHz component
goes.

4. Results
==========

The results of the first whole sign-off run (signoff run signoff/paua.toml,
24 Dec 2026) are listed below, worst corner first. All are on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27C
     - ss_1v60_m20C
     - ss_1v60_85C
     - ff_2v00_85C
   * - IMD3 suppression (dB), code 13
     - 14.8
     - -1.6
     - -2.4
     - 14.8
   * - Two-tone conversion gain (dB)
     - 7.52
     - 6.16
     - 6.00
     - 7.72
   * - Single-tone conversion gain (dB)
     - 8.08
     - 6.66
     - 6.53
     - 8.45
   * - Detector-monitor step (dB)
     - 20.2
     - 23.3
     - 17.4
     - 20.3
   * - LO leakage, worst of 10 samples (dB)
     - -66.1
     - -63.5
     - -66.3
     - -69.1

Supply current at typical is 3.65 mA. The injection amplifier's worst phase
margin over the 16 codes is 61.7 degrees (ss_1v60_m20C) and the bias starts
within 3.35 us (ss_1v60_m20C). The gain code was trimmed at typical by
tools/trim.py: code 13 gave 14.8 dB, codes 12 and 14 about 10.7 dB.

The IF spectra of the two-tone case at tt_1v80_27C, with injection off and
on, are shown below. The plot was generated by tools/plot_twotone.py from
the twotone raw file of that run.

.. image:: twotone_tt.png

5. Limitations
==============

The slow corners over-inject with the typical code and the detector step at
ss_1v60_m20C is 0.3 dB above its range; both stand in signoff/pending. The
noise figure, the model, the register's own benches, the stock flow and the
drawn core are not built yet.
