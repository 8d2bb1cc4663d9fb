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
 (balun)  └─ Cc ─► det_sq ─DET─► inj_amp ─VGRF─►  (4 cells,        (common-source
 LOP/LON ─── RLO ───────────────────▲──────────►  rsil loads,       PMOS pair)
                                    │ GAIN[3:0]    gate network)
 bias_cgm ─ VBN VBP VREF VBD VGLO VBL ─► every block
    │ VREF                          │ INJ_OFF
    └──────► tmux ◄─────────────────┴──── tcr (SystemVerilog, VDDD) ◄── SCK SDI SLD RSTN
              └──► TEST
```

## 1 Results

The table below gives the worst corner of each row in the run of .ci/run
on a clean clone of commit 720b107 (25 Dec 2026, 8 cores, plain PATH and
empty HOME). It took 1752 s of wall time and 132.6 CPU-minutes of user
time, over the project's budget of 28 minutes and 130 CPU-minutes
(doc/design_notes.rst 4.9), and ended SIGNOFF OPEN for paua (spec and
faults open on pending rows, two planted faults caught and the third
pending with the row it aims at) and SIGNOFF PASS for paua_core. Every row
of paua runs with mix_core drawn and extracted for capacitance (parallel
fingers merged) and the other blocks as schematics, which signoff labels
"schematic". The gain row of paua_core (8.34 dB at ss_1v60_85C) is on the
same extraction, with zero DRC errors and an LVS match. Each corner's figure
is in doc/datasheet.rst.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| imd3_supp_tt | at least 12 dB | 14.92 dB | tt_1v80_27C | met |
| imd3_supp | at least 8 dB | 4.94 dB | ff_2v00_85C (7.08 dB at ss_1v60_85C) | missed, pending |
| imd3_supp_ff_cold_high_r | at least 8 dB | 13.15 dB | ff_2v00_85C at -20 C | met |
| imd3_supp_tt_cold | at least 8 dB | 13.07 dB | tt_1v80_27C at -20 C | met |
| mix_gain_tt | at least 6 dB | 9.62 dB | tt_1v80_27C | met |
| mix_gain | at least 6 dB | 7.49 dB | ss_1v60_85C | met |
| gain | at least 6 dB | 8.34 dB | ss_1v60_85C | met |
| lo_leak | at most -30 dB | -58.16 dB | ss_1v60_m20C, sample 10 | met |
| det_step | 17 to 23 dB | 19.98 to 20.01 dB | every corner | met |
| idd | at most 6 mA | 4.83 mA | tt_1v80_27C | met |
| amp_pm | at least 60 deg | 65.52 deg | ss_1v60_85C | met |
| cm_pm | at least 60 deg | 86.13 deg | ff_2v00_85C | met |
| startup | at most 5 us | 4.55 us | ss_1v60_m20C | met |
| nf_dsb (stretch) | at most 14 dB | 23.73 dB | ss_1v60_85C | missed, estimate from .noise |
| balance_ratio (stretch) | 0.72 to 1.28 | 1.597 | ff_2v00_85C | missed, model |
| balance_phase (stretch) | -8 to 8 deg | -19.99 deg | ss_1v60_85C | missed, model |
| balance_pred (stretch) | at least 8 dB | 4.27 dB | ff_2v00_85C | missed, model |
| model_error | at most 2 dB | 5.53 dB | tt_1v80_27C | missed, pending |
| model_sweep (stretch) | at least 10 dB | 0.34 dB | tt_1v80_27C | missed, model |
| reg_bench | at most 0 | 0 failed checks of 128 | once | met |
| reg_modes | at least 4 | 4 | once | met |
| reg_reset | at most 0 | 0 | once | met |
| flow_route | at most 0 | 0 | once | met |
| flow_setup | at least 0 ns | 29.54 ns | slow and fast Liberty | met |
| flow_hold | at least 0 ns | 0.1201 ns | slow and fast Liberty | met |

The drawn core covers 39,842 um2 (signoff's figure in the same run). Each
RF and LO device is drawn in two halves in the mirrored order pa pb nb na
na nb pb pa. The two-tone case reads IMD3 over settled 400 ns Hann windows.
The fifth design halved the core's loads, holds its outputs at 0.6 VDDA so
that the bleeds keep their headroom at 1.6 V, terminates the RF drains at
the sum frequency, drives the IF pins with the common-source pair that the
specification names, and takes the path's whole input resistance in rhigh.
Suppression with the code trimmed at typical (code 9) now meets 8 dB at
ss_1v60_m20C and at both cold crossing rows, and misses it at ss_1v60_85C
and ff_2v00_85C, where the buffer's own IMD3 and the detector's K Rd
conversion follow corner laws of their own (doc/design_notes.rst 3.15). The
crossing of fast transistors at 2.0 V and 85 C with low-R passives fails
8 dB as well.

The error-and-noise model (paua/model.py) takes every parameter from runs
of single blocks in their loads (benches/model), and the model bench
compares it at typical with the two-tone case of the whole mixer. Its
figures above are the model's. At -25 dBm it predicts 9.38 dB against the
transistors' 14.92 dB: its 5 MHz need is turned by the buffer-alone run
that it subtracts, now that the common-source buffer's term is a third of
the products, and model_error stands in signoff/pending. The planted slip
gain_pins_exchanged is aimed at model_error, so it is pending with it.
signoff/pending lists every open item and why.

## 2 Use

The two-tone case at typical prints IMD3 with injection off and on and the
suppression (about four minutes on one core):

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
| tools/ | gain-code trim, floor run, model level sweep, balance deck and core block run configurations, finger merge of the extraction, own rule script, result tables and plots |
| tests/ | project tests, their inputs in tests/cases and planted faults |
| doc/ | datasheet, design review table and design notes |
| signoff/ | configurations of the whole mixer (paua) and of the drawn core (paua_core), their locked limits and the pending list |
