# alosize

alosize turns a written specification into a sized, laid-out and extracted analog block on the IHP SG13G2 process.
It is a Tcl tool that sizes devices with ngspice runs of the kit's models, writes the cell netlists, draws the layout with Magic Tcl scripts and finishes the GDS with KLayout Python.
The first block is wien_osc, a 1.2 V, 25 kHz Wien-bridge oscillator for sub-microwatt wake-up clocks.

## 1 Status

The divider cell wien_ref is sized, netlisted, laid out and characterised over the kit's sections.
The bias cell wien_bias and the amplifier wien_amp are sized from gm/ID tables, netlisted and characterised on the schematic at the six corners, and are not laid out yet.
The gain network wien_gain (thick-oxide varactor, C2 with its TRIM_GAIN bank, pseudo-resistors) is sized from a C-V study and a loop study at the six corners, netlisted and studied on the schematic, and is not laid out yet.
The other cells of wien_osc are not built yet, and every row, cell, view and fault still open is listed in signoff/pending.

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
| netlist | `./alosize netlist` | build/netlist/wien_ref.spice, wien_bias.spice, wien_amp.spice and wien_gain.spice, equal to the committed ones in netlist/ |
| layout | `./alosize layout` | build/mag/wien_ref.mag, drawn by Magic from layout/wien_ref.tcl |
| gds | `./alosize gds` | build/gds/wien_ref.gds, with the kit layers that Magic leaves out (layout/gds_fixup.py) |
| extract | `./alosize extract` | build/extracted/wien_ref.spice, by `signoff extract` |
| corners | `./alosize corners` | doc/reports/corners.rst, the ref bench over every kit section |
| characterise | `./alosize characterise` | doc/reports/amp_bias.rst (with `make characterise`), the amp and bias benches and the current budget at the six corners |
| gain | `./alosize gain` | doc/reports/wien_gain.rst (with `make gain`), the C-V study and the loop study of every TRIM_GAIN code at the six corners, the bank, the halved C2 and the DC errors |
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

The amp bench closes the loop at DC only and takes its input from the DC level of the real VCM, so the load currents that return to VCM do not reach the input.
Its load parameters are the sized values of the Wien network and the gain network, and `./alosize characterise` refuses to run when they differ from the size file.

The loop study of the gain network is not a deck in bench/: `./alosize gain` writes its decks from the size file, one for each corner and group of TRIM_GAIN codes, and runs them in parallel (ALOSIZE_JOBS, or one for each core).
It breaks the loop at INP, which follows VCM plus the test signal, and reads the loop gain V(WB)/V(INP) at the zero-phase frequency for VCTRL from 0 to VDD in 12 steps.
Its decks set `.option gmin=1e-15`, because with the default the operating point of the closed amplifier is not found at ss_cold, and a run whose operating point needed source stepping that failed is an error.

## 5 Files

The repository is laid out as below.

| folder | contents |
|---|---|
| alosize, lib/ | entry script and Tcl packages (specification, limits, ngspice runner, gm/ID tables, kit passives, divider, Wien network, bias and amplifier sizing, gain network and its loop study, TRIM_GAIN pick rule, netlist writer, corner sweep, benches) |
| spec/ | design targets; the limits live only in signoff/wien_osc.limits.toml |
| netlist/ | generated subcircuits, committed with a header naming the generator |
| bench/ | ngspice decks of the benches |
| layout/ | Magic Tcl of the cells and the KLayout Python fix-up |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and reports |
| tests/ | tcltest files, cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ (patches) |
