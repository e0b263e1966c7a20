# alosize

alosize turns a written specification into a sized, laid-out and extracted analog block on the IHP SG13G2 process.
It is a Tcl tool that sizes devices with ngspice runs of the kit's models, writes the cell netlists, draws the layout with Magic Tcl scripts and finishes the GDS with KLayout Python.
The first block is wien_osc, a 1.2 V, 25 kHz Wien-bridge oscillator for sub-microwatt wake-up clocks.

## 1 Status

The divider cell wien_ref is sized, netlisted, laid out and characterised over the kit's sections.
The bias cell wien_bias and the amplifier wien_amp are sized from gm/ID tables, netlisted and characterised on the schematic at the six corners, and are not laid out yet.
The gain network wien_gain (thick-oxide varactor, C2 with its TRIM_GAIN bank, pseudo-resistors) is sized from a C-V study and a loop study at the six corners, netlisted and studied on the schematic, and is not laid out yet.
The Wien network wien_net (Rs, Rp, and Cs and Cp each with a fixed array, a 4-bit fine and a 3-bit coarse bank) is sized from the simulated need at the six corners and the mismatch samples of ss_cold and ff_hot, and netlisted.
The top level wien_osc is netlisted with its cells and measured on the schematic by the loop and osc benches, which signoff runs at the six corners and, for the loop bench, in the Monte Carlo rows.
No cell but wien_ref is laid out, the calibrator is not built, and every row, cell, view and fault still open is listed in signoff/pending.

## 2 Requirements

The flow needs the tools below on the PATH, and the IHP SG13G2 kit under `PDK_ROOT`.

| tool | use |
|---|---|
| tclsh 8.6 with tcllib | alosize itself and its tests |
| ngspice 45 | sizing runs, benches and corner sweeps |
| Magic 8.3 | layout from the Tcl scripts in layout/ |
| KLayout 0.30 Python module (`PYTHON_EXE`) | GDS fix-up |
| `signoff` | sign-off: DRC, LVS, extraction and the specification's benches |

`signoff` is the project's sign-off command and is needed to sign off a block.
Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends in `SIGNOFF OPEN` has failures that are all listed in signoff/pending, and is not a sign-off.

## 3 Use

The whole flow, from the specification to the extracted block, is run by

    make

and the project's tests by

    make test

The test run ends with the line `N passed, N failed`.
A failing case that is listed in signoff/pending as `alosize:misses:NAME` is printed as a listed miss and does not fail the run.

The steps can also be run one at a time, as listed below.

| target | command | output |
|---|---|---|
| size | `./alosize size` | build/size/wien_osc.tcl, every device value with its derivation, and the gm/ID tables in build/gmid/CORNER/ |
| netlist | `./alosize netlist` | build/netlist/wien_ref.spice, wien_bias.spice, wien_amp.spice, wien_gain.spice, wien_net.spice and wien_osc.spice (the top level with its cells), equal to the committed ones in netlist/ |
| layout | `./alosize layout` | build/mag/wien_ref.mag, drawn by Magic from layout/wien_ref.tcl |
| gds | `./alosize gds` | build/gds/wien_ref.gds, with the kit layers that Magic leaves out (layout/gds_fixup.py) |
| extract | `./alosize extract` | build/extracted/wien_ref.spice, by `signoff extract` |
| corners | `./alosize corners` | doc/reports/corners.rst, the ref bench over every kit section |
| characterise | `./alosize characterise` | doc/reports/amp_bias.rst (with `make characterise`), the amp and bias benches and the current budget at the six corners |
| gain | `./alosize gain` | doc/reports/wien_gain.rst (with `make gain`), the C-V study and the loop study of every TRIM_GAIN code at the six corners, the bank, the halved C2 and the DC errors |
| loop | `./alosize loop --corner NAME [--seed N]` | the loop bench's figures at one corner or mismatch sample |
| osc | `./alosize osc --corner NAME [--seed N]` | the loop bench's picks, then the osc bench's figures |
| mc | `make mc [SAMPLES=N]` | doc/reports/wien_mc.rst, 40 fixed-seed samples at tt on the schematic (taps, untrimmed f0, loop-gain range, start-up time, supply current) |
| review | `make review` | doc/reports/wien_review.rst, the runs of the design review and the crossings, once and outside CI |
| ramp | `signoff sim signoff/wien_osc.toml ramp` | TAP2 just after a supply ramp, on the extracted netlist |
| signoff | `signoff run signoff/wien_osc.toml` | build/signoff/wien_osc/report.json |

## 4 Benches

The benches in bench/ are plain ngspice decks that instantiate the cell by name and print their figures as `name = value`.
`signoff run` runs the benches that a row of the specification names (ref) on the extracted netlist at every corner.
The ramp bench characterises the divider, and `signoff sim signoff/wien_osc.toml ramp` runs it on the extracted netlist at every corner.
The amp and bias benches run on the schematic netlists by `./alosize characterise`, which fails when a figure misses its design target in spec/wien_osc.tcl (amp.pm_min for the phase margin, bias.start_max_mv for the VBP error of every ramped bias copy).

| bench | deck | analysis | figures |
|---|---|---|---|
| ref | ref.sp | .op of the divider | tap_v, tap2_v, tap3_v, i_ref_na |
| ramp | tran_ref_ramp.sp | transient of a 10 us supply ramp beside a settled copy | tap2_ramp_v, tap2_settled_v, tap2_start_mv |
| amp | ac_amp.sp | .op and open-loop .ac of the amplifier with the sized Wien network and the gain network's Cb and greatest varactor capacitance as loads | gain_db, gbw_khz, ugf_khz, pm_deg, i_total_ua, gm1_us, tail_mv, out_v |
| bias | tran_bias.sp | .op of a settled bias cell, then supply ramps of 1 us, 10 us, 1 ms and 5 ms | i_core_na, i_bias_na, i_pr_inn_pa, i_pr_fb_pa, vbp_v, start_mv |
| loop | loop.tcl | .ac with a Tian probe at INP, VCTRL swept, at the bench's picks | gain_low, gain_high, f0_khz, phase_deg, wien_code, gain_code, vctrl_v, gain_at_vctrl, supply_rule |
| osc | osc.tcl | transient from a supply ramp at the loop bench's picks, with a supply step | t90_ms, idd_ua, amp_v, thd_pct, out_dc_mv, inn_dc_mv, amp_step_v |

The loop and osc benches are Tcl scripts that signoff runs as command benches at each corner and mismatch sample.
They write their own decks from SIGNOFF_HEADER and SIGNOFF_NETLIST, and every deck of one sample has the same netlist text, so that each draws the same mismatch (test loop-26).
Until the calibrator exists, each bench picks its operating point by a simple rule, which the calibration table will replace.
The Wien code is the one whose zero-phase frequency lies nearest 25 kHz, found at every eighth count of units and then between the two that hold 25 kHz, at the tt TRIM_GAIN code and mid VCTRL.
The TRIM_GAIN code is the margin rule's (the largest smaller margin to 0.95 and 1.15 over the VCTRL sweep), found by bisection, because the loop gain rises with C2 at every VCTRL point.
VCTRL is the point of a 12-step grid from 0 to 1.08 V whose loop gain at the corner's supply lies nearest 1.05 among those with 1.01 or more at 1.08 V and at 1.32 V.
The loop bench prints gain_low and gain_high as the least and greatest loop gain over VCTRL from 0 to VDD at the picked codes, f0_khz at the picked VCTRL, and phase_deg as the loop phase at 25 kHz there.
Its probe is Tian's: a 0 V source between the amplifier's INP and the Wien network, and a current source into INP, each driven in its own .ac run, so the DC point is that of the closed loop.
Test loop-25 compares it at tt with the loop broken by hand, the amplifier driven at its DC level and the Wien network loaded by a copy of the amplifier whose INN, OUT and VBP follow the real ones (1.1059 against 1.1055).
The osc bench ramps the supply from 0 in 100 us, steps it at 12 ms to the other end of the range (1.32 V from 1.2 V or 1.08 V, 1.08 V from 1.32 V) and ends at 16 ms.
It fails when the amplitude of the last 25 periods before the step spreads by more than 5% about their mean (it never settles), and when any whole period from 1 ms after the step is below half that amplitude or the crossings stop (the oscillation stops).
t90_ms is the end of the first period from which every period holds 90% of the settled amplitude, idd_ua the mean supply current over the whole periods of the last 2 ms before the step, and thd_pct the distortion of the last 16 whole periods, resampled to a power of two and transformed (lib/wave.tcl, compared with ngspice's fourier in test wave-36).

The amp bench closes the loop at DC only and takes its input from the DC level of the real VCM, so the load currents that return to VCM do not reach the input.
Its load parameters are the sized values of the Wien network and the gain network, and `./alosize characterise` refuses to run when they differ from the size file.

The loop study of the gain network is not a deck in bench/: `./alosize gain` writes its decks from the size file, one for each corner and group of TRIM_GAIN codes, and runs them in parallel (ALOSIZE_JOBS, or one for each core).
It breaks the loop at INP, which follows VCM plus the test signal, and reads the loop gain V(WB)/V(INP) at the zero-phase frequency for VCTRL from 0 to VDD in 12 steps.
Its decks set `.option gmin=1e-15`, because with the default the operating point of the closed amplifier is not found at ss_cold, and a run whose operating point needed source stepping that failed is an error.

## 5 Files

The repository is laid out as below.

| folder | contents |
|---|---|
| alosize, lib/ | entry script and Tcl packages (specification, limits, ngspice runner, gm/ID tables, kit passives, divider, Wien network, bias and amplifier sizing, gain network and its loop study, TRIM_GAIN pick rule, netlist writer, corner sweep, benches, loop and osc benches, waveform measurements, Monte Carlo) |
| spec/ | design targets; the limits live only in signoff/wien_osc.limits.toml |
| netlist/ | generated subcircuits, committed with a header naming the generator |
| bench/ | ngspice decks of the benches, and the Tcl scripts of the loop and osc benches |
| layout/ | Magic Tcl of the cells and the KLayout Python fix-up |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and reports |
| tests/ | tcltest files, cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ (patches) |
