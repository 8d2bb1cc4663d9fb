# paua-mixer

paua-mixer is a doubly balanced dual-gate down-conversion mixer for the
900 MHz receiver of a wearable patch, built as a hard block in IHP SG13G2 on
sg13_hv MOS. It runs from a 1.6 to 2.0 V battery rail over -20 to 85 C and
converts 900 MHz to a 15 MHz IF with an 885 MHz LO. Its third-order
intermodulation is cancelled by difference-frequency injection: a
square-law detector recovers the tone-spacing component of the RF input, and
a two-stage Miller amplifier adds it, scaled by a 4-bit code, to the gate
bias of the four RF devices. A serial test-control register selects normal,
injection-off, detector-monitor or bias-monitor mode.

```
 RFP/RFN ─┬─ RT ──────────────────────────────► mix_core ───► if_buf ──► IFP/IFN
 (balun)  └─ Cc ─► det_sq ─DET─► inj_amp ─VGRF─►  (4 cells,        (PMOS followers)
 LOP/LON ─── RLO ───────────────────▲──────────►  rsil loads,
                                    │ GAIN[3:0]    gate network)
 bias_cgm ─ VBN VBP VREF VBD VGLO VBL ─► every block
    │ VREF                          │ INJ_OFF
    └──────► tmux ◄─────────────────┴──── tcr (SystemVerilog, VDDD) ◄── SCK SDI SLD RSTN
              └──► TEST
```

## 1 Results

The table below gives the worst corner of each row in the run of .ci/run
on a clean clone of commit 6eb15e0 (25 Dec 2026, 8 cores, plain PATH and
empty HOME). It took 1798 s of wall time and 150.7 CPU-minutes of
user time, and ended SIGNOFF OPEN for paua (17 of 19 items passed, all
three planted faults caught) and SIGNOFF PASS for paua_core. The CPU time is 0.7 minutes over the
project's budget of 150 (doc/design_notes.rst 4.7). Every row of
paua runs with mix_core drawn and extracted for capacitance (parallel
fingers merged) and the other blocks as schematics, which signoff labels
"schematic". The gain row of paua_core (7.45 dB at ss_1v60_85C) is on the
same extraction, with zero DRC errors and an LVS match. Each corner's figure
is in doc/datasheet.rst.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| imd3_supp_tt | at least 12 dB | 13.57 dB | tt_1v80_27C | met |
| imd3_supp | at least 8 dB | 4.55 dB | ss_1v60_m20C | missed, pending |
| imd3_supp_ff_cold_high_r | at least 8 dB | 5.85 dB | ff_2v00_85C at -20 C | missed, pending |
| imd3_supp_tt_cold | at least 8 dB | 10.12 dB | tt_1v80_27C at -20 C | met |
| mix_gain_tt | at least 6 dB | 10.34 dB | tt_1v80_27C | met |
| mix_gain | at least 6 dB | 7.17 dB | ss_1v60_85C | met |
| gain | at least 6 dB | 7.45 dB | ss_1v60_85C | met |
| lo_leak | at most -30 dB | -54.28 dB | ss_1v60_m20C, sample 2 | met |
| det_step | 17 to 23 dB | 19.55 to 20.59 dB | every corner | met |
| idd | at most 6 mA | 4.79 mA | tt_1v80_27C | met |
| amp_pm | at least 60 deg | 62.96 deg | ff_2v00_85C | met |
| startup | at most 5 us | 4.55 us | ss_1v60_m20C | met |
| nf_dsb (stretch) | at most 14 dB | 23.54 dB | ss_1v60_85C | missed, estimate from .noise |
| balance_ratio (stretch) | 0.72 to 1.28 | 0.435 | ss_1v60_m20C | missed, model |
| balance_phase (stretch) | -8 to 8 deg | 25.51 deg | ff_2v00_85C | missed, model |
| balance_pred (stretch) | at least 8 dB | 4.40 dB | ss_1v60_m20C | missed, model |
| model_error | at most 2 dB | 1.67 dB | tt_1v80_27C | met |
| model_sweep (stretch) | at least 10 dB | 4.40 dB | ss_1v60_m20C | missed, model (8.60 dB at tt) |
| reg_bench | at most 0 | 0 failed checks of 128 | once | met |
| reg_modes | at least 4 | 4 | once | met |
| reg_reset | at most 0 | 0 | once | met |
| flow_route | at most 0 | 0 | once | met |
| flow_setup | at least 0 ns | 29.54 ns | slow and fast Liberty | met |
| flow_hold | at least 0 ns | 0.1201 ns | slow and fast Liberty | met |

The drawn core covers 48,530 um2 and its wiring adds 1,989 fF (bounding
box of the GDS and sum of the extracted capacitors, build of commit
1ede346, whose layout script is the one in this run). Each RF and LO device
is drawn in two halves in the mirrored order pa pb nb na na nb pb pa. The
two-tone case reads IMD3 over settled 400 ns Hann windows. Suppression with
the code trimmed at typical misses 8 dB at both slow corners, at
ff_2v00_85C and at ff, -20 C with high-R resistors after four recorded
attempts (doc/design_notes.rst 3.8 and 3.12). The fourth holds the RF
devices' density and the outputs' 10 MHz common mode and gives the path a
temperature law, which brought every point up and met the typical process at
-20 C, but the core's need still grows about 1.7 times at 1.6 V, mostly from
the PMOS bleeds' nonlinearity at their small source-drain voltage.

The error-and-noise model (paua/model.py) takes every parameter from runs
of single blocks in their loads (benches/model), and the model bench
compares it at typical with the two-tone case of the whole mixer. Its
figures above are the model's. At -25 dBm it predicts 11.90 dB against the
transistors' 13.57 dB. The planted slip gain_pins_exchanged (gain pins G2
and G3 exchanged at the top level) moves the transistors and not the model,
and fails model_error. The model's level law was last checked against
make model-sweep on the third design (24 Dec, doc/model_sweep.txt), where it
followed within 2 dB from -25 to -15 dBm and missed by 2.44 dB at -30 dBm
and by 2.65 dB at -35 dBm (doc/design_notes.rst 4.5); the sweep was not
rerun on this design. signoff/pending lists every open item and why.

## 2 Use

The two-tone case at typical prints IMD3 with injection off and on and the
suppression (about eight minutes on one core):

    make twotone

The project tests run with:

    make test

Both targets build what they need and create the project's Python
environment in build/venv from requirements.txt on first use, with
`python3 -m venv` and pip. Every make target puts that environment first on
PATH, because signoff runs the benches' post scripts with the first python3
it finds. `make signoff` runs the whole sign-off, as CI does.

## 3 Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run
signoff/paua.toml` runs every bench at every corner and holds each figure to
the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending
with its best figure and reason. CI (.ci/run) builds from source, runs the
tests and then `signoff run` on every configuration in signoff/.

## 4 Contents

The table below lists where each part of the design is kept.

| Path | Content |
|---|---|
| cells/ | one hand-written subcircuit a block, and the top level paua_mixer |
| layout/ | Magic Tcl script that draws mix_core (make layout) |
| rtl/ | test-control register (tcr.sv) and its d_cosim wrapper |
| benches/ | ngspice decks of the rows, their post scripts and shared parts; benches/model holds the model's block runs |
| paua/ | raw-file reader, spectrum measurement and the error-and-noise model |
| tools/ | gain-code trim, floor run, model level sweep, balance deck configuration, finger merge of the extraction, own rule script, result tables and plots |
| tests/ | project tests, their inputs in tests/cases and planted faults |
| doc/ | datasheet, design review table and design notes |
| signoff/ | configurations of the whole mixer (paua) and of the drawn core (paua_core), their locked limits and the pending list |
