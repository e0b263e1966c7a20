# alosize

alosize turns a written specification into a sized, laid-out and extracted analog block on the IHP SG13G2 process.
It is a Tcl tool that sizes devices with ngspice runs of the kit's models, writes the cell netlists, draws the layout with Magic Tcl scripts and finishes the GDS with KLayout Python.
The first block is wien_osc, a 1.2 V, 25 kHz Wien-bridge oscillator for sub-microwatt wake-up clocks.

## 1 Status

The divider cell wien_ref is sized, netlisted, laid out and characterised over the kit's sections.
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
| size | `./alosize size` | build/size/wien_osc.tcl, every device value with its derivation |
| netlist | `./alosize netlist` | build/netlist/wien_ref.spice, equal to the committed netlist/wien_ref.spice |
| layout | `./alosize layout` | build/mag/wien_ref.mag, drawn by Magic from layout/wien_ref.tcl |
| gds | `./alosize gds` | build/gds/wien_ref.gds, with the kit layers that Magic leaves out (layout/gds_fixup.py) |
| extract | `./alosize extract` | build/extracted/wien_ref.spice, by `signoff extract` |
| corners | `./alosize corners` | doc/reports/corners.rst, the ref bench over every kit section |
| ramp | `signoff sim signoff/wien_osc.toml ramp` | TAP2 just after a supply ramp, on the extracted netlist |
| signoff | `signoff run signoff/wien_osc.toml` | build/signoff/wien_osc/report.json |

## 4 Benches

The benches in bench/ are plain ngspice decks that instantiate the cell by name and print their figures as `name = value`.
`signoff run` runs the benches that a row of the specification names (ref) on the extracted netlist at every corner.
The other benches (ramp) characterise the cell, and `signoff sim signoff/wien_osc.toml BENCH` runs them on the extracted netlist at every corner.

| bench | deck | analysis | figures |
|---|---|---|---|
| ref | ref.sp | .op of the divider | tap_v, tap2_v, tap3_v, i_ref_na |
| ramp | tran_ref_ramp.sp | transient of a 10 us supply ramp beside a settled copy | tap2_ramp_v, tap2_settled_v, tap2_start_mv |

## 5 Files

The repository is laid out as below.

| folder | contents |
|---|---|
| alosize, lib/ | entry script and Tcl packages (specification, limits, ngspice runner, sizing, netlist writer, corner sweep) |
| spec/ | design targets; the limits live only in signoff/wien_osc.limits.toml |
| netlist/ | generated subcircuits, committed with a header naming the generator |
| bench/ | ngspice decks of the benches |
| layout/ | Magic Tcl of the cells and the KLayout Python fix-up |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and reports |
| tests/ | tcltest files, cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ (patches) |
