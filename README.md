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
 (balun)  └─ Cc ─► det_sq ─DET─► inj_amp ─VGRF─►  (4 cells,        (CS, degenerated)
 LOP/LON ─── RLO ───────────────────▲──────────►  rsil loads,
                                    │ GAIN[3:0]    gate network)
 bias_cgm ─ VBN VBP VREF VBD VGLO ─► every block
    │ VREF                          │ INJ_OFF
    └──────► tmux ◄─────────────────┴──── tcr (SystemVerilog, VDDD) ◄── SCK SDI SLD RSTN
              └──► TEST
```

## 1 Results

The figures below come from a run of .ci/run on a clean clone of this design
(24 Dec 2026, 8 cores, 1271 s, verdict SIGNOFF OPEN). Every figure is from
the schematic with estimated wire loads, because the core is not drawn yet.
The worst corner is named.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| IMD3 suppression at typical | at least 12 dB | 14.8 dB | tt_1v80_27C, code 13 | met |
| IMD3 suppression at every corner | at least 8 dB | -2.4 dB | ss_1v60_85C | pending |
| Conversion gain in the two-tone case, typical | at least 6 dB | 7.5 dB | tt_1v80_27C | met |
| Conversion gain in the two-tone case, every corner | at least 6 dB | 6.0 dB | ss_1v60_85C | met |
| Conversion gain, single tone | at least 6 dB | 6.5 dB | ss_1v60_85C | met (schematic) |
| LO leakage, 10 mismatch samples | at most -30 dB | -63.5 dB | ss_1v60_m20C | met |
| Detector-monitor step | 17 to 23 dB | 23.3 dB | ss_1v60_m20C | pending |
| Supply current | at most 6 mA | 3.65 mA | tt_1v80_27C | met |
| Injection amplifier phase margin, 16 codes | at least 60 deg | 61.7 deg | ss_1v60_m20C | met |
| Bias start-up | at most 5 us | 3.35 us | ss_1v60_m20C | met |
| Suppression at ff, -20 C, high-R | at least 8 dB | -12.6 dB | crossing | pending |
| Model, register bench, reset test, flow | | | | not built, pending |

At typical the two-tone case gives IMD3 of -54.6 dBc with injection off and
-69.4 dBc with injection on at 5 MHz (tools/trim.py search).

## 2 Use

The two-tone case at typical prints IMD3 with injection off and on and the
suppression (about ten minutes on one core):

    make && signoff sim signoff/paua.toml twotone --corner tt_1v80_27C

The project tests run with:

    make test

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
| benches/ | ngspice decks of the rows, their post scripts and shared parts |
| paua/ | raw-file reader and spectrum measurement |
| tools/ | gain-code trim, floor run, finger merge of the extraction, own rule script, layout plot |
| tests/ | project tests, their inputs in tests/cases and planted faults |
| doc/ | datasheet, design review table and design notes |
| signoff/ | configurations of the whole mixer (paua) and of the drawn core (paua_core), their locked limits and the pending list |
