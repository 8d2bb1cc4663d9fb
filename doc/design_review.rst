==========================================
paua-mixer design review findings
==========================================

1. Findings of the plan review
==============================

The plan was reviewed before design work by reviewers who had no part in it.
The table below keeps each finding with its failing case, its severity, the
fix and the test or run that covers it. A covering run that is not built yet
is named as pending, and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - RF pins sit at 0 V through the balun, so detector gates at 0 V leave
       the pair off and DET flat.
     - high
     - det_sq has its own MIM coupling and rppd gate bias from VBD, a replica
       near threshold; sources on VSSA.
     - detmon at every corner, which also prints the detector idle current
       (det_idle_ua).
   * - R2
     - Buffer IMD3 near -75 dBc at gm RS = 3, in phase with the core's, caps
       suppression at 9 to 11 dB.
     - high
     - PMOS common-source stages with their n-wells on their sources (no body
       effect), gain kept near 0 dB.
     - tests/test_blocks.py runs the buffer alone at 40 mV per side per tone
       and compares its IMD3 with the core's alone at typical: -74.1 dBc
       against -54.2 dBc. The model bench takes the buffer's b3 from a
       buffer-alone run at the core run's output level at every corner
       (model.model_buffer_low_dbc and model_buffer_high_dbc), and
       model_error compares
       the model with the transistors at typical.
   * - R3
     - VGRF drives about 11 pF behind 70 ohm, phase margin near 40 degrees.
     - high
     - The amplifier is loaded by the real core in its bench. VGRF and its
       feedback sense VFB are separate ports, so the loop can be broken at
       the load. A 3.4 kohm nulling resistor with 2.8 pF of Miller
       capacitance gives 65.9 degrees (stab at tt_1v80_27C).
     - stab (amp_pm) at every corner and all 16 codes.
   * - R4
     - Amplifier inputs at VREF near 1.0 V at ss, 1.6 V, -20 C leave a normal
       NMOS tail in triode.
     - high
     - NMOS input pair of 200 um at 30 uA in weak inversion, with its tail
       mirrored from a wide local diode. The model's own Vdsat of these
       devices stays near 0.1 V even in weak inversion, so the margin is
       printed against it (0.137 V at tt_1v80_27C).
     - stab prints tail_vds_margin_v at every corner, ss_1v60_m20C
       included.
   * - R5
     - With VDDA up and VDDD absent, a cross-coupled shifter has both
       pull-downs off and its output is undefined.
     - high
     - Outputs active high (all-zero is normal). A VDDD-absent detector in
       tmux holds every shifter output low while VDDD is down.
     - tests/test_powerup.py: VDDD held at 0 V, and VDDD ramped after VDDA
       with the register woken in 01 and RSTN low.
   * - R6
     - Shifters at ss, -20 C with VDDA 2.0 V and VDDD 1.08 V need a strength
       ratio of 27.
     - medium
     - Input NMOS w=4u l=0.45u against PMOS loads w=0.5u l=1u.
     - benches/block/tmux_modes.sp run once at ss_1v60_m20C with VDDA at
       2.0 V: every mode reached its level (doc/design_notes.rst, 1.9).
   * - R7
     - Detector, gate network and amplifier lags add to about 9 degrees at
       10 MHz; early corners hid the rsil spread.
     - medium
     - Lead zero of rppd and MIM in the amplifier's input network; locked
       corners reach 5.1 and 9.4 ohm/sq.
     - imd3_supp at every corner, and the path phase that the model bench
       prints at each (model.model_path_gain_deg).
   * - R8
     - FFT floor and tolerances unbudgeted; default reltol hides IMD3 near
       9 uV.
     - medium
     - reltol 1e-5, vntol 1 nV, 25 ps maximum step; every tone on a bin of
       the 200 ns period.
     - make floor: IMD3 agreed within 0.17 dB at tt_1v80_27C
       (doc/design_notes.rst, 2.4), and within 0.31 dB on the two-tone deck
       with trapezoidal integration and the register stand-in (24 Dec,
       design notes 4.3). CI's CPU time is printed by each CI run.
   * - R9
     - Gate branches and detector add 0.4 pF across 200 ohm, costing 1.5 dB.
     - medium
     - Input budget 1.5 dB, bench baluns resonate the pin capacitance.
     - gain and mix_gain at every corner.
   * - R10
     - Constant-gm currents reach 1.6 times typical at low-R slow corners.
     - medium
     - Fourth corner ss_1v60_85C, headroom budgeted there.
     - every row at ss_1v60_85C.

2. Findings of the second review
================================

The cases below were found later by reading the plan and the
specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ff, -20 C with high-R rsil gives KR near 1.39: RF overdrive falls to
       0.14 V and untracked detector gain rises 39 %, so suppression with
       the typical code may fall under 8 dB. No CI corner reaches it.
     - high
     - Run as its own row at that crossing with the typical code.
     - Row imd3_supp_ff_cold_high_r of signoff/paua.toml, run by CI at
       ff_2v00_85C with the temperature at -20 C.
   * - S2
     - Only the tester drives the serial port. If the mode flops wake in 01
       and nothing resets them, injection stays off.
     - high
     - Both registers of tcr reset asynchronously on RSTN low; RSTN is held
       low whenever the tester is not in use.
     - tests/test_powerup.py wakes the model in 01 with SCK idle, and
       regreset holds RSTN low from an unknown start and counts the
       outputs still X or Z after release (reg_reset).
   * - S3
     - GAIN[3:0] have no stated level; a 1.2 V drive leaves an NMOS switch
       near VREF off and an hv inverter half on.
     - high
     - GAIN[3:0] are static VDDA-level inputs with the thresholds given in
       the inj_amp cell, and switch transmission gates.
     - benches/block/injpath.sp drives the pins at exactly 0.3 and 0.7
       VDDA; every code was read, and the gain rose with code (design
       notes 1.10).
   * - S4
     - The serial format is open, so a tester sending MSB first to an LSB
       first register selects detector-monitor for injection-off.
     - medium
     - Format fixed: MSB first, SDI sampled on rising SCK, mode loaded on
       the rising edge of SLD, which is a strobe of its own and works with
       SCK stopped.
     - The cocotb register bench (regbench) loads every mode code with that
       timing and checks every output and SDO against a reference of the
       register (reg_bench, reg_modes). The planted fault
       tcr_shift_falling_edge, a shift on the falling edge, fails it.

3. Findings of the review of the first circuit
==============================================

The first circuit was reviewed by reading its netlists, its sign-off run and
the waveforms of its two-tone case, with short block runs at the four
corners and the ff, -20 C crossing. The table keeps each finding with the
run that now covers it. Where the covering run still misses its limit, the
row stands in signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - With code 13, suppression was 14.8 dB at tt but -1.6 and -2.4 dB at
       the slow corners, -12.6 dB at ff, -20 C and -1.9 dB at typical
       process and -20 C, while the injection path held its gain and phase.
     - high
     - Balance bench (needed against delivered injection); RF devices at a
       higher density with drain margin; strong-inversion detector with an
       rsil load; design notes 3.8 record three attempts.
     - The model bench's balance figures from its block runs at the four
       corners (stretch rows balance_*), the balance tables of design notes
       3.8 for the crossings, and the rows imd3_supp,
       imd3_supp_ff_cold_high_r and imd3_supp_tt_cold.
   * - R12
     - The needed injection rotates over the corners and adds to the path's
       phase error on the worse product.
     - high
     - The balance bench prints the ratio and angle of delivered over needed
       injection and the predicted suppression for each product.
     - model.ratio_low_deg, ratio_high_deg and pred_supp_db at every
       corner (stretch rows balance_phase and balance_pred).
   * - R13
     - A series dual-gate cell leaves its RF device saturated only near the
       LO peak, so the static a3/a2 of the RF device does not describe the
       cell.
     - high
     - The need is measured with the LO switching; the VGLO replica's rsil
       drop sets the RF drain margin at the LO peak; margin and triode share
       are printed.
     - model.drain_margin_v and model.triode_share at every corner.
   * - R14
     - A higher RF density costs gm/I, load drop and current.
     - high
     - RF devices at 48 um (about 21 uA/um at the LO peak), a 2.4 kohm load
       with PMOS bleeds under common-mode feedback, a follower buffer.
     - gain and mix_gain at every corner on the extracted core, idd at
       typical.
   * - R15
     - A strong-inversion detector with a kit resistor gives 2 K Rd A1 A2
       and cannot follow the need over corners.
     - high
     - rsil load, whose temperature coefficient offsets part of the pair's
       mobility; the remaining spread is recorded.
     - model.delivered_mv at every corner; design notes 3.8.
   * - R16
     - The near-threshold detector's step reached 23.3 dB at ss_1v60_m20C.
     - medium
     - Detector pair in strong inversion (w=12u, l=1u, Vov near 0.18 V).
     - det_step at every corner.
   * - R17
     - Gain-code steps of 2.2 to 3.7 dB near the trimmed code.
     - medium
     - Leg ladder resized for near-equal steps in dB.
     - benches/block/injpath.sp prints the step between adjacent codes at
       each corner (design notes 1.11).
   * - R18
     - Two-tone gain 6.0 dB at ss_1v60_85C on the schematic left no margin
       for the drawn core.
     - medium
     - Larger load under common-mode feedback; the core is drawn and every
       row of signoff/paua.toml runs on its extraction.
     - gain and mix_gain at every corner, paua_core gain row.
   * - R19
     - The drawn core had no locked limits and no configuration of its own.
     - medium
     - signoff/paua_core.toml (kind analog) lists mix_core alone with its
       layout; its gain deck includes the other blocks' schematics.
     - signoff run signoff/paua_core.toml in CI: DRC, LVS, gain row and the
       layout fault load_dummy_in_chain.
   * - R20
     - Five benches reached their operating point only through ngspice's
       transient fallback, and the noise row had no bench.
     - medium
     - Node sets on the amplifier's summing network, the core's
       common-mode loop and the outputs (benches/lib/nodeset_mixer.inc); a
       noise bench that holds the LO gates at their two states.
     - CI run of commit 1f3d681: signoff printed no fallback note for any
       bench; nf_dsb at every corner (stretch).

4. Findings of the review of the drawn core and the model
=========================================================

The design as it stood after the core was drawn and the model, register
bench and flow landed was reviewed with diagnostic runs of the balance deck
at one corner each. The table keeps each finding with the run that covers
it. The model's figures are from the model bench at tt_1v80_27C (signoff
sim, 24 Dec) unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The model took a2, a3, the detector's conversion and the path gain
       from the balance deck's run and was compared with the same run, so
       no circuit slip moved model_error (design notes 4.4).
     - high
     - Every parameter comes from a run of one block in its real load
       (input network, core, detector, amplifier, buffer, core noise), each
       with bias_cgm. The parameter file names the block run of every value
       and the model refuses one that names another run. The transistor
       figure is the two-tone case of paua_mixer, run inside the model bench
       at typical.
     - model_error at tt_1v80_27C (1.34 dB), the planted fault
       gain_pins_exchanged (model_error 5.43 dB with the fault), and the
       refusal tests of tests/test_model.py.
   * - R22
     - The cells sit in common centroid by output only, so a linear
       gradient appears as LO leakage and a 10 MHz imbalance.
     - medium
     - Each RF and LO device split in two halves in the mirrored order
       pa pb nb na na nb pb pa.
     - layout/mix_core.tcl computes each grouping's centroid from the
       placed halves and stops before writing the GDS if any two differ by
       more than 5 nm (make layout prints them; every grouping sits at
       (0, 0) for the RF devices and (0, 13.1) um for the LO devices), and
       lo_leak on the redrawn core. The lo_leak bench draws mismatch per
       merged device and simulates no gradient, so it cannot show the
       gradient that the order cancels.
   * - R23
     - The core's need spreads thirteen times over the corners and a 10 MHz
       common-mode term at the outputs turns it at the slow corners.
     - high
     - A fourth tracking attempt (design notes 3.12): the RF bias from the
       sum of a constant-gm and a specific-current reference, which holds
       the density within 0.99 to 1.12 times typical, and a degenerated
       common-mode loop that crosses unity near 2 to 4 MHz, which holds
       the outputs' common-mode impedance at 10 MHz within 6 degrees.
     - The core block run at the four CI corners and both crossings, the
       model bench's balance rows at every corner, and imd3_supp. The need
       still spreads 0.70 to 1.95 times typical, mostly with the supply
       (the bleeds at 1.6 V) and the temperature, so imd3_supp stands in
       signoff/pending with the fourth attempt's figures.
   * - R24
     - The model's level law was assumed, flat at 11.8 dB from -35 to
       -15 dBm, while the transistors gave 7.6 to 13.7 dB.
     - medium
     - The core and detector block runs at -35, -25 and -15 dBm at
       typical; the model takes each effective coefficient on a line in
       the tone power through them, which is exact for a fifth-order term.
     - make model-sweep against the model (doc/model_sweep.txt,
       doc/model_level.png) and the level-law tests of tests/test_model.py.
   * - R25
     - The crossing rows were judged without their balance runs.
     - medium
     - The balance deck runs at the four CI corners and both cold crossings
       as a make target.
     - make balance. It has not been run on the present design, whose
       crossing rows stand in signoff/pending.
   * - R26
     - A flat detector cannot meet the magnitude budget even with the
       density held, because a saturated RF device spreads its a3/a2 0.73
       to 1.35 times over the corners.
     - high
     - The detector's conversion must follow the need; the flat option is
       dropped.
     - The ratio of delivered to needed injection that the model bench
       prints from its block runs at every corner (balance_ratio,
       balance_phase, balance_pred). Built in part: the path gain now rises
       about 1.4 times from -20 to 85 C (rsil feedback, rhigh input
       resistor), as the need does, while the detector stays flat; the
       need's supply term is not followed.
   * - R27
     - A held RF density costs about 2 dB of gain at ss_1v60_85C and moves
       the bleeds' share unless they follow the same reference.
     - high
     - Gain and current budgeted before the density is chosen; bleeds from
       the same reference.
     - mix_gain, gain, the paua_core gain row and idd. Built: fixed bleeds
       mirror VBL from the same reference as the RF devices, the loop
       trims the rest, and the loads grew from 2.4 to 2.7 kohm, which kept
       the gain bench within 0.35 dB of the constant-gm design at every
       corner for 0.16 mA more current.
   * - R28
     - A block run with bench bias sources can miss its corner's operating
       point, and the need moves about 1 % per mV of RF gate bias.
     - medium
     - Every block run instantiates bias_cgm, VGRF is held at the amplifier
       run's DC, and the block runs' bias nets are printed beside the whole
       mixer's.
     - model.bias_vref_worst_mv, bias_vglo_worst_mv and bias_vgrf_worst_mv
       at typical: 0.02, 0.82 and 0.00 mV.
   * - R29
     - At 13 dB of suppression a 3 % error in the ratio moves the figure by
       about 1 dB, and the products at -35 dBm are a few uV.
     - medium
     - The bench prints the ratio and angle of model and transistors beside
       each suppression; the -25 dBm comparison and the -35 dBm runs are
       repeated at half the step and a tenth of the tolerances; the planted
       slip moves the delivered injection by 20 % or more.
     - model.ratio_low and chain_ratio_low (1.091 at 13.4 degrees and
       0.997 at 12.8 degrees), make floor (doc/floor.txt), and the fault
       gain_pins_exchanged, which moves the transistors' ratio to 1.384.
   * - R30
     - The CPU budget left out the model and ran the balance deck beside
       it.
     - medium
     - The balance deck left CI (make balance); the -35 and -15 dBm block
       runs are made at typical only.
     - The CPU time that CI reports (README section 1).

5. Findings of the review of the plan for the fifth tracking attempt
====================================================================

The plan for the fifth attempt was reviewed after the fourth design's CI run
(commit 37df4ad). The table keeps each finding with the run that covers it.
Figures are from the CI run named in README section 1 unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The stage budgets' lower ends summed to 7.5 dB, and the fourth design
       lost 3.1 dB from typical on the schematic to ss_1v60_85C on the
       extracted core, so the gain row could fail.
     - high
     - The common-source buffer's gain is a ratio of like rppd resistors
       with its own constant-gm reference. It takes about 3.5 dB rather
       than 6.5, because at 1.6 V, 85 C its drain margin set its IMD3
       (design notes 1.12), and the gain rows keep their margin.
     - mix_gain, gain and paua_core's gain row at every corner.
   * - R32
     - With 5 degrees at typical and 4 of rotation the angle budget did not
       close at the magnitude budget's edge.
     - high
     - 8 degrees in all, 3 at typical, 3 of rotation and 2 of path-phase
       change.
     - The model bench's balance rows at every corner, the core block run's
       need table at the corners and crossings (design notes 3.15, make
       need), and imd3_supp.
   * - R33
     - The output-side allowances limited magnitude only, and comparing 1.6
       and 1.8 V at 27 C alone missed the low end elsewhere.
     - high
     - Every other third-order term is one complex fraction of the need,
       at most 0.07, and success is measured as complex ratios at the four
       CI corners and both crossing rows.
     - The held-bleed scratch copy against the real core (design notes
       3.15: at most 0.067 at the three points run) and the need table.
   * - R34
     - Two separate common-source stages turn the outputs' 10 MHz common
       mode into the IMD3 bins.
     - high
     - A PMOS pair with split tails and the degeneration between them.
     - The model bench's buffer run with a 10 MHz common mode
       (model.model_buffer_cm_fraction at every corner), which still misses
       0.07 and stands in signoff/pending.
   * - R35
     - The CPU budget was below its own per-run times and named no cut.
     - medium
     - Each heavy bench was cut where its figure allowed (detector-monitor
       from its operating point, LO leakage over 59 LO periods, two-tone
       reltol 3e-5), each checked against the longer run.
     - The CPU time that .ci/run prints (README section 1), design notes
       4.8, and make floor (doc/floor.txt).
   * - R36
     - The core's output side makes the supply term and most of the shared
       angle.
     - high
     - Loads halved, fixed bleeds halved, outputs held at 0.6 VDDA by a
       divider of like resistors so the bleeds keep 0.64 V at 1.6 V, and
       150 fF on each RF drain for the sum-frequency termination.
     - The core block run's need table and the held-bleed copy (design
       notes 3.15, make need).
   * - R37
     - A 1 Mohm load on TEST reads VREF low through its 100 kohm filter;
       the fast, 2.0 V, 85 C, low-R crossing fails 8 dB. Neither was stated.
     - low
     - Both stated in datasheet and README.
     - imd3_supp in signoff/pending.
