# chimatch

chimatch sizes `chimatch_lna`, an inductorless, noise-cancelling wideband LNA for SKY130 at 1.8 V, and proves its sizes in ngspice and in a Magic layout. The input is a gm-boosted common-gate stage (M1, M2, R1) that sets the 50 ohm match. A current-reuse common-source pair (M3, M4) senses the same input, and its gain cancels the channel noise of M2 at the output. An active inductor (M7 to M11, R5, R6, Cx) shunt-peaks the common-source output node, and an output stage (M5, M6) sums both paths and matches the output through 1/gm6. The circuit follows "A CMOS 3.5 GHz Bandwidth Low Noise Amplifier Using Active Inductor" (sections 2.1 to 2.5). The bias is a constant-gm cell inside the block, with its own start-up circuit.

## Pins

| pin | direction | DC level (tt, 27 C) | use |
|---|---|---|---|
| in | input | 0.80 V | 50 ohm RF input, AC coupled off chip |
| out | output | 0.73 V | 50 ohm RF output, AC coupled off chip |
| vdd | supply | 1.8 V | |
| vss | ground | 0 V | also the substrate |

## Specification

The rows hold from 0.1 to 1.2 GHz with 50 ohm source and load and vdd at 1.8 V, at every corner of signoff/lna.limits.toml (tt at 27 C, ss at 80 C, ff at -20 C, sf and fs at -20 C and 80 C), after extraction. The supply current rises with vdd and fails 6 mA at fs_80 with vdd 5 % high.

| row | limit | kind |
|---|---|---|
| S21 | at least 12 dB | binding |
| S11 | at most -10 dB | binding |
| NF, 0.2 to 1.2 GHz | at most 4.5 dB | binding, also over 30 mismatch samples |
| IIP3, tones at 1.0 and 1.01 GHz | at least -8 dBm | binding |
| supply current, bias included | at most 6 mA | binding |
| Rollett K, 0.05 to 6 GHz | above 1 | binding |
| bias start-up after a supply ramp | started | binding |
| S22 | at most -10 dB | stretch |
| NF, 0.1 to 1.2 GHz | at most 3.5 dB | stretch |
| area | at most 0.05 mm2 | stretch |
| NF added by the bias network | at most 0.1 dB | stretch |

Every figure that is not met yet, and every part that is not built yet, is listed in signoff/pending.

## Set-up and use

On a fresh machine, from the project root:

    bash .ci/run      # installs what is missing, tests, builds, signs off, prints signoff/pending
    make test         # the tests alone; the last line reads "N passed, N failed"

`make` builds the device tables, the schematic netlist, the layout and the extracted netlist into build/. `make tables` writes the device, noise, resistor and capacitor tables of every corner into build/tables/, and `make op` writes the operating point at tt and 27 C into build/op/. `make predict` prints the DC point that the tool predicts at tt and 27 C, with Zin, S11, S21, NF and IIP3 that follow from it, and writes them into build/predict/. `make bias` sizes the constant-gm bias cell for the branch currents kept in design/sizes.tcl and prints its currents and gm at every corner (`tclsh bin/chimatch bias --write` puts the chosen lengths into design/sizes.tcl). `make check` holds the prediction against the operating point and against the sp, noise and two-tone benches. It checks the schematic at tt_27, ss_80 and ff_m20 and the extracted block at tt_27 in full, and the extracted block at the other six corners at DC only, all side by side, and then holds the bias cell's spread of gm over the corners on the extracted block. It fails when a figure misses its tolerance without a `predict:` row in signoff/pending, or when a listed figure holds. `make signoff` runs `signoff run signoff/lna.toml`. `make crosscheck` then reads the report of that run (build/signoff/lna/report.json) and holds, at every corner and from the run logs beside the report, S21 of the sp bench's .sp analysis against its .ac analysis within 0.1 dB, the two-tone bench's IIP3 at -40 dBm per tone against the crossing of the lines through both of its levels within 0.5 dB, and its IM3 slope against 3 within 0.2. It fails when the report is missing, is not JSON or holds no spec check that ran, when a run log or a figure is missing or not a finite number, and when a run log is newer than the report.

Every ngspice run of the tool, the tests and `signoff` starts with the `[spice] init` lines of signoff/lna.toml, which the tool writes into a .spiceinit in each run folder:

| line | reason |
|---|---|
| `set enable_noisy_r` | without it ngspice leaves the body of res_xhigh_po noiseless |
| `set ngbehavior=hsa` | without it ngspice picks the model bin of a multi-finger instance by its total width, as `signoff` does not |
| `set num_threads=1` | one thread a run, as in `signoff`, so that parallel runs share the cores by count |

The kit computes its corner shift of the threshold voltage from the width of the whole instance, so at every corner but tt a multi-finger instance of the schematic (W = 8 um, nf = 4) still draws apart from the separate fingers that the layout draws. In tests/binning.test an nfet_01v8 of four 2 um fingers at a gate of 0.7 V draws the same current both ways at tt_27, and 55.32 against 60.93 uA (-9.2 %) at ff_m20. The sign-off judges the extracted block, which holds one device a finger.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 with tcltest | the chimatch tool and its tests |
| ngspice 45 | every simulation |
| xschem 3.4 | schematics and the schematic netlist |
| Magic 8.3 | layout, extraction |
| netgen | LVS, called by `signoff` |
| SKY130 PDK (sky130A under $PDK_ROOT) | models, device generators, DRC and LVS set-up |
| signoff | the project's sign-off: DRC, LVS, extraction, benches against the limits, planted faults |

Only a run of `signoff run signoff/lna.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| path | contents |
|---|---|
| tool/, bin/chimatch | the Tcl package and its command-line front end |
| design/sizes.tcl | every width, length, finger count, resistor and capacitor |
| design/devices.tcl | flavours, finger widths, lengths and bias grid of the device tables, lengths of the resistor table |
| xschem/ | schematics and symbols |
| layout/ | Magic Tcl layout scripts |
| benches/ | ngspice testbenches |
| signoff/ | lna.toml, the locked lna.limits.toml, pending |
| doc/ | first-cut report, sizing manual, bench manual, design review table |
| tests/ | tcltest suites, tests/cases, tests/faults |
