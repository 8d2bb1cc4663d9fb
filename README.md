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

The last run of .ci/run on a clean clone (24 Dec 2026, 8 cores, 1612 s,
148 CPU-minutes) ended SIGNOFF OPEN for paua and SIGNOFF PASS for paua_core.
Every row runs with mix_core drawn and extracted for capacitance (parallel
fingers merged). The drawn core is DRC and LVS clean. At typical the
two-tone case gives 13.6 dB of suppression with code 5 and 10.1 dB of gain
(tools/trim.py), and supply current is 4.6 mA. The corner rows of
suppression stand pending, with the three tracking attempts recorded in
doc/design_notes.rst 3.8; signoff/pending lists every open item and why.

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
