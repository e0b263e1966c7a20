# alosize

alosize turns a written specification into a sized, laid-out and extracted analog block on the IHP SG13G2 process.
It is a Tcl tool that sizes devices with ngspice runs of the kit's models, writes the cell netlists, draws the layout with Magic Tcl scripts and finishes the GDS with KLayout Python.
The first block is wien_osc, a 1.2 V, 25 kHz Wien-bridge oscillator for sub-microwatt wake-up clocks.

## 1 Status

The divider cell wien_ref is sized, netlisted, laid out and characterised over the kit's sections.
The bias cell wien_bias and the amplifier wien_amp are sized from gm/ID tables, netlisted, laid out from leaf cells in their guard rings, clean in DRC and LVS, and characterised at the six corners on the schematic and on the extracted netlists.
The trim switch of the Wien and C2 banks is drawn as a leaf cell and checked on its own.
The gain network wien_gain (thick-oxide varactor, Cb, C2 with its TRIM_GAIN bank, the DC element of INN with its low-pass, the VX rhigh) is sized from a C-V study and a loop study at the six corners, netlisted, studied on the schematic, and laid out with the VX rhigh under Cb.
The Wien network wien_net (Rs, Rp, and Cs and Cp each with a fixed array, a 4-bit fine and a 3-bit coarse bank) is sized from the simulated need at the six corners and the mismatch samples of ss_cold and ff_hot, netlisted, and laid out as one common-centroid array with a ring of dummy units, with a placement report of the array.
Both are clean in DRC and LVS in `signoff run`.
The top level wien_osc is netlisted with its cells.
The calibrator picks the Wien code, the TRIM_GAIN code and VCTRL for each corner and mismatch sample and writes calib/wien_osc.csv, and the trim, loop, osc and drift benches simulate each row afresh on the schematic in every signoff run.
The table of commit 1d3799b holds its 62 points with status ok on the schematic, and every point settles within 0.08 ms of its t90.
On the drawn cells extracted and joined by the schematic's top level, its codes run below the window of the frequency rows, and at ss_cold the calibrator finds no Wien code that reaches the window, because the bank is sized on the schematic and the extraction of wien_net adds capacitance to Cs and Cp.
The three frequency rows are therefore missed after extraction (signoff/pending) until the bank is sized on the extraction (step 5d of the plan).
The top level is not laid out yet, and every row, cell, view and fault still open is listed in signoff/pending.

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
| netlist | `./alosize netlist` | build/netlist/wien_ref.spice, wien_bias.spice, wien_amp.spice, wien_gain.spice, wien_net.spice, wien_switch.spice (the trim switch leaf) and wien_osc.spice (the top level with its cells), equal to the committed ones in netlist/ |
| layout | `./alosize layout --cell NAME` | build/mag/NAME.mag and its leaf cells, drawn by Magic from layout/NAME.tcl, for wien_ref, wien_amp, wien_bias, wien_switch, wien_net and wien_gain (`make layout` draws all six); the script of wien_net also writes build/gds/wien_net.placement and the placement report build/reports/wien_net_placement.rst, the centroid offset of every group of the Wien array |
| gds | `./alosize gds --cell NAME` | build/gds/NAME.gds, with the kit layers that Magic leaves out (layout/gds_fixup.py) |
| ring | `./alosize ring` | the guard-ring check of wien_amp on its GDS (layout/ring_check.py), which fails when the ring is missing, open, short of contacts, off VSS or leaves a device outside |
| wide | `./alosize wide` | the check of Mn.f (the space beside a Metal2 to Metal5 line wider than 10 um) on the GDS of every drawn cell (layout/wide_space.py), which the kit's deck misses where two wide lines face each other |
| extract | `./alosize extract --cell NAME` | build/extracted/NAME.spice, by `signoff extract` (`make extract` extracts every drawn cell) |
| bench | `./alosize bench --bench NAME` | the rows of the amp, bias or vx bench at the six corners on the schematic netlists |
| corners | `./alosize corners` | doc/reports/corners.rst, the ref bench over every kit section |
| characterise | `./alosize characterise` | doc/reports/amp_bias.rst (with `make characterise`), the amp and bias benches and the current budget at the six corners |
| extracted | `make extracted` | doc/reports/amp_bias_extracted.rst, the amp and bias benches at the six corners on the extracted wien_ref, wien_bias and wien_amp beside the schematic, which fails when a figure misses its design target after extraction |
| gain | `./alosize gain` | doc/reports/wien_gain.rst (with `make gain`), the C-V study and the loop study of every TRIM_GAIN code at the six corners, the bank, the halved C2 and the DC errors |
| calibrate | `make calibrate` | calib/wien_osc.csv, the calibrator under `signoff sim` at the six corners, 40 samples at tt and 8 each at ss_cold and ff_hot |
| loop | `./alosize loop --corner NAME [--seed N]` | the loop bench's figures at the table row of one corner or mismatch sample |
| osc | `./alosize osc --corner NAME [--seed N]` | the osc bench's figures at the table row |
| trim | `./alosize trim --corner NAME [--seed N] [--stop S]` | the trim bench's frequency at the table row, for the short form or a length S |
| mc | `make mc [SAMPLES=N]` | doc/reports/wien_mc.rst, 40 fixed-seed samples at tt on the schematic at their table rows (trimmed frequency, loop-gain range, start-up time, supply current, distortion, supply step) |
| review | `make review` | doc/reports/wien_review.rst, the runs of the design review and the crossings, once and outside CI |
| ramp | `signoff sim signoff/wien_osc.toml ramp` | TAP2 just after a supply ramp, on the extracted netlist |
| signoff | `signoff run signoff/wien_osc.toml` | build/signoff/wien_osc/report.json |

## 4 Benches

The benches in bench/ are plain ngspice decks that instantiate the cell by name and print their figures as `name = value`.
`signoff run` runs the benches that a row of the specification names (ref) on the extracted netlist at every corner.
The ramp bench characterises the divider, and `signoff sim signoff/wien_osc.toml ramp` runs it on the extracted netlist at every corner.
The amp and bias benches run on the schematic netlists by `./alosize characterise`, which fails when a figure misses its design target in spec/wien_osc.tcl (amp.pm_min for the phase margin, bias.start_max_mv for the VBP error of every ramped bias copy).
`./alosize extracted` runs them on the extracted netlists as well. Magic names the extracted devices X0, X1 and so on, so each device probe of a deck (the gm of XM2, the current of XMN1) becomes the sum over the extracted fingers that sit on the schematic device's nets with its model (lib/probe.tcl).

| bench | deck | analysis | figures |
|---|---|---|---|
| ref | ref.sp | .op of the divider | tap_v, tap2_v, tap3_v, i_ref_na |
| ramp | tran_ref_ramp.sp | transient of a 10 us supply ramp beside a settled copy | tap2_ramp_v, tap2_settled_v, tap2_start_mv |
| amp | ac_amp.sp | .op and open-loop .ac of the amplifier with the sized Wien network and the gain network's Cb and greatest varactor capacitance as loads | gain_db, gbw_khz, ugf_khz, pm_deg, i_total_ua, gm1_us, tail_mv, out_v |
| bias | tran_bias.sp | .op of a settled bias cell, then supply ramps of 1 us, 10 us, 1 ms and 5 ms | i_core_na, i_bias_na, i_pr_fb_pa, vbp_v, start_mv |
| vx | tran_vx.sp | transient of the gain network with OUT swinging 0.4 V at 25 kHz and a VCTRL step at 10 ms, as drawn and with a pseudo-resistor in series with VCTRL | rhigh_shift_mv, pseudo_shift_mv, rhigh_step, pseudo_step |
| loop | loop.tcl | .ac with a Tian probe at INP, VCTRL swept, at the table row | gain_low, gain_high, f0_khz, phase_deg, wien_code, gain_code, vctrl_v, gain_at_vctrl |
| trim | trim.tcl | transient from the operating point, kicked, at the table row | freq_khz, amp_v, spread_pct, table_khz |
| osc | osc.tcl | transient from a supply ramp at the table row, with a supply step | t90_ms, settle_ms, idd_ua, amp_v, spread_pct, freq_khz, thd_pct, out_dc_mv, inn_dc_mv, amp_step_v, step_ratio |
| drift | drift.tcl | the trim bench's transient at 1.08, 1.2 and 1.32 V at the table row | freq_low_khz, freq_nom_khz, freq_high_khz, drift_pct |
| calibrate | calibrate.tcl | the searches of the calibrator (section 5), under `signoff sim` only | wien_code, gain_code, vctrl_v, freq_khz, thd_pct, t90_ms, settle_ms, gain_least, runs_KIND |

The loop, trim, osc, drift and calibrate benches are Tcl scripts that signoff runs as command benches at each corner and mismatch sample.
They write their own decks from SIGNOFF_HEADER and SIGNOFF_NETLIST, and every deck of one sample has the same netlist text, so that each draws the same mismatch (test loop-26).
Each bench but calibrate reads the row of its corner and seed from calib/wien_osc.csv and searches nothing.
A missing row, a garbled table, or a table made on another netlist fails the run with a message that names `make calibrate`.
The netlist is identified by the SHA-256 of its text with comment and blank lines dropped and white space folded, because signoff's copy of the netlist names the bench in a comment.

The loop bench prints gain_low and gain_high as the least and greatest loop gain over VCTRL from 0 to VDD in 12 steps at the row's codes, f0_khz and gain_at_vctrl at the row's VCTRL, and phase_deg as the loop phase at 25 kHz there.
Its probe is Tian's: a 0 V source between the amplifier's INP and the Wien network, and a current source into INP, each driven in its own .ac run, so the DC point is that of the closed loop.
Test loop-25 compares it at tt with the loop broken by hand, the amplifier driven at its DC level and the Wien network loaded by a copy of the amplifier whose INN, OUT and VBP follow the real ones. They agreed within 0.04% on the netlists before the layout step, and on the drawn netlists the hand-broken deck finds no operating point, so the test is a listed miss (signoff/pending).

The trim bench starts from the operating point, kicks INP with a current pulse of 10 nA for 10 us, and prints freq_khz, the mean frequency of the last 50 whole periods of OUT - VCM.
Its length is the growth from the kick's amplitude (0.16 V) to 0.65 V at a loop gain of 1.01, the floor of the VCTRL rule and so a lower bound of every row's least loop gain, then 1 ms of settling, then the 50 periods (3.59 ms in all).
The calibrator uses the same length, so the bench repeats its transient exactly, and a table whose least calibrated loop gain lies under 1.01 is refused.
The short form is compared with a run of 40 ms in `make review`, at tt, ss_cold and the corner of least calibrated loop gain, and agreed within 0.06% (ss_cold_fast_rc) against 0.2% (`make review` at commit 64a0079).
The drift bench runs the trim bench's transient at 1.08, 1.2 and 1.32 V with the row's codes and VCTRL, and drift_pct is the spread of the three frequencies over the one at 1.2 V.

The osc bench ramps the supply from 0 in 100 us, steps it at 9 ms to the other end of the range (1.32 V from 1.2 V or 1.08 V, 1.08 V from 1.32 V) over 100 us and ends at 11 ms, with a time step of at most 0.5 us (case R25 of the design review) and 1 aF from every node to ground (`.option cshunt`, case R38), without which the time step collapsed at TAP1 when the bias core started during the ramp at three samples. Where the time step still collapses, the run is made again at 10 aF and then 100 aF, which the bench notes on its error output, and a collapse at all three fails the run (tests loop-43 to loop-45).
t90_ms is the end of the first period from which every period holds 90% of the settled amplitude (the mean of the last 25 periods before the step), idd_ua the mean supply current over the whole periods of the last 2 ms before the step, and thd_pct the distortion of the last 16 whole periods, resampled to a power of two and transformed (lib/wave.tcl, compared with ngspice's fourier in test wave-36).
settle_ms is the end of the first period of the last unbroken run of periods before the step whose amplitudes all lie within 2% of the settled amplitude, and the design target is a settle_ms at most 2 ms after t90_ms at every corner and sample.
step_ratio is the least amplitude of the whole periods from 1 ms after the step, or of what is left when the crossings stop for two periods, over the settled amplitude, so that an oscillation that stops fails the row supply_step instead of voiding the run.
The bench prints every figure it measured and then fails when the amplitude of the last 25 periods before the step spreads by more than 5% about their mean (it never settles).

The amp bench closes the loop at DC only and takes its input from the DC level of the real VCM, so the load currents that return to VCM do not reach the input.
Its load parameters are the sized values of the Wien network and the gain network, and `./alosize characterise` refuses to run when they differ from the size file.

The loop study of the gain network is not a deck in bench/: `./alosize gain` writes its decks from the size file, one for each corner and group of TRIM_GAIN codes, and runs them in parallel (ALOSIZE_JOBS, or one for each core).
It breaks the loop at INP, which follows VCM plus the test signal, and reads the loop gain V(WB)/V(INP) at the zero-phase frequency for VCTRL from 0 to VDD in 12 steps.
Its decks set `.option gmin=1e-15`, because with the default the operating point of the closed amplifier is not found at ss_cold, and a run whose operating point needed source stepping that failed is an error.

## 5 Calibration

`make calibrate` runs the command bench calibrate under `signoff sim` three times: at the six corners, at 40 samples of tt, and at 8 samples each of ss_cold and ff_hot.
signoff draws each sample from the same header and seed as in `signoff run`, so each row is calibrated on exactly the mismatch that sign-off simulates.
Each run writes its row to build/calib/rows/, and `./alosize calibrate` then writes calib/wien_osc.csv with tcllib's csv.

The codes of a row hold only at that row's temperature and supply.
Rs and Rp are rhigh, whose resistance falls as the temperature rises, and nothing in the loop compensates it.
The frequency is therefore not compensated for temperature, and a part must be trimmed at the temperature at which it runs.
The table and its figures hold with OUT unloaded.
A capacitive load on OUT lowers the frequency, so OUT must drive a buffer, or the codes must be found with the load in place.

The calibrator takes the following steps for each corner and sample, each search bounded by a count of runs.

1. The Wien code whose zero-phase frequency lies nearest 25 kHz, at the tt TRIM_GAIN code and mid VCTRL, by the loop probe in AC runs (every eighth count of units, then between the two that hold 25 kHz).
2. The TRIM_GAIN code of the margin rule (the largest smaller margin to 0.95 and 1.15 over VCTRL from 0 to VDD), by bisection from the two end codes.
3. VCTRL from a grid of 12 steps from 0 to 1.08 V. The candidates are the points whose loop gain is 1.01 or more at the corner's supply, at 1.08 V and at 1.32 V, and the one of least loop gain at the corner's supply is taken, because the distortion is least there. No start-up run is made at this step. Where no point keeps the rule, the point of greatest least gain stands in and the row is marked open.
4. The Wien code by prediction from the trim bench's transients. The first transient is run at the current code and ends the step when its error is within half the a-priori step (one unit over all the units of Cs). The second is run at the code that the error points to when f is taken in proportion to 1/(fixed + switched units). Because 1/f is close to linear in the units, the line through the two runs predicts the code, which is then run, followed by the neighbour on the side of the error while the best error exceeds half the local step (measured between the best code and the run code of nearest units). The code of least measured error is kept, no code is run twice, and at most 4 transients are run. Two runs whose frequency does not fall as the units rise stop the calibration with an error, and a prediction more than half a unit beyond either end of the bank marks the row freq.
5. The TRIM_GAIN code again at the final Wien code, searched from the last code by steps of 1, 2, 4 and so on on the side of the balance, then by bisection of the bracket, which takes two loop runs where the code moves by one. A code that an earlier round left is not taken again, and the current code is held, because at some samples of ss_cold two neighbouring codes move VCTRL and the Wien code in turn and no triple holds still. If it moves, VCTRL is picked again and the Wien code is predicted again. Once it holds, the 1.01 rule is checked on the final Wien code, TRIM_GAIN code and VCTRL together, and the start-up run is made there from a supply ramp to 9 ms, the osc bench's transient up to its step. A VCTRL that misses the rule is picked again. A VCTRL whose amplitude does not settle is left out, and one that reaches t90 after 8 ms is kept as a late fallback and left out too, so that the next candidate gets its own start-up run. At most 3 rounds are run.

When the rounds run out, the late fallback of shortest t90 is written with status late. Without a fallback, the final codes and VCTRL are checked and run from a supply ramp once more, and the row is written with status open.
A corner or sample whose codes hold still in the second round takes one start-up run and at most 4 transients of the trim bench.

The columns of the table are listed below.

| column | contents |
|---|---|
| corner, seed | the corner of the specification, and the seed of a mismatch sample (empty for the corner itself) |
| wien_code, gain_code | the 7-bit Wien code (TRIM_FINE in the low bits) and the 5-bit TRIM_GAIN code |
| vctrl_v | VCTRL |
| freq_khz | the frequency of the trim bench's transient at the final codes and VCTRL, which the trim bench repeats |
| thd_pct, t90_ms, settle_ms | the distortion, start-up time and settling time of the start-up run at the final codes and VCTRL |
| gain_least | the least loop gain at the final codes and VCTRL over the corner's supply, 1.08 V and 1.32 V |
| status | ok; late (every start-up run at the final codes reaches t90 after 8 ms, and the row holds the one of shortest t90); freq (the best code lies outside +/-2%, or the prediction lies beyond the bank); open (the codes did not hold still within 3 rounds, or no VCTRL holds the 1.01 rule) |

A row of status freq or open is written with its best entry, and `make calibrate` fails after the table is written.
The header names the command, the commit, the CPU time of `make calibrate` (user plus system, measured by `/usr/bin/time` and written by `./alosize stamp`) and the SHA-256 of the netlist.
The hash is that of the schematic until wien_osc has a layout, and then that of the extraction, and any change to the netlist needs a fresh `make calibrate`.
A fault that changes the netlist runs tests/faults/restamp.tcl in its build, which writes the faulted netlist's hash into the copy's table and changes nothing else, so that the benches simulate the faulted circuit at the committed codes.

## 6 Files

The repository is laid out as below.

| folder | contents |
|---|---|
| alosize, lib/ | entry script and Tcl packages (specification, limits, ngspice runner, gm/ID tables, kit passives, divider, Wien network, bias and amplifier sizing, gain network and its loop study, TRIM_GAIN pick rule, netlist writer, corner sweep, device probes on extracted netlists, benches, loop and osc benches, frequency transients, waveform measurements, calibrator, Monte Carlo, placement report of the Wien array) |
| spec/ | design targets; the limits live only in signoff/wien_osc.limits.toml |
| netlist/ | generated subcircuits, committed with a header naming the generator |
| bench/ | ngspice decks of the benches, and the Tcl scripts of the loop, trim, osc, drift and calibrate benches |
| calib/ | the calibration table, written by `make calibrate` |
| layout/ | Magic Tcl of the leaf cells and the tiled cells with their shared drawing procedures, the KLayout Python fix-up and the KLayout Python guard-ring check |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and reports |
| tests/ | tcltest files, cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ (patches, and the table restamp of their builds) |

## 7 CI time

.ci/run times each step with `/usr/bin/time`, and the user and system time of each step, its children included, are listed below for the run on a clean clone at commit d1d4b6a, on 2 cores (`taskset -c 0,1`) with an empty HOME, while other runs used the other cores of the machine.
That run took 50.6 CPU-minutes and 34.3 minutes of wall time, against the budget of 80 CPU-minutes and the limit of 60 minutes on 2 cores, and ended SIGNOFF OPEN with every failed item on signoff/pending.
The runs on a clean clone at commits 80c010f and 14d4a80, also on 2 cores with an empty HOME, took 92.7 and 96.5 CPU-minutes and 63.2 and 65.7 minutes of wall time, over both the budget and the limit, and each ended SIGNOFF OPEN with exit 0.
Each of their steps took 1.4 to 2.1 times the CPU time listed below, because that machine ran ngspice more slowly.
The same trim deck at the tt row took 29.3 CPU-seconds there (`tclsh study/bench_time.tcl run trim netlist/wien_osc.spice 50 10 0.81` at commit 80c010f) against the 10.6 of the bench table further below.

| step | command | CPU time (min) |
|---|---|---|
| test | `make test`, with the sizing and the layouts that it needs | 7.6 |
| build | `make gds netlist` | 0.0 |
| characterise | `./alosize characterise` | 2.5 |
| ring | `./alosize ring` | 0.0 |
| extracted | `make extract` and `./alosize extracted` | 4.4 |
| gain | `./alosize gain --short 1` | 3.5 |
| signoff | `signoff run signoff/wien_osc.toml`, with the faults c2_halved, tail_mirror_doubled, guard_ring_deleted and wien_unit_missing_lvs | 32.3 |
| ramp | `make ramp` | 0.1 |

The plan gives at most 15 CPU-minutes to tests and build, 5 to DRC, LVS and extraction, and 60 to benches and faults.
Tests and build take 7.6, DRC, LVS and extraction about 2 (their wall times in the sign-off were 25, 35 and 35 s), and the benches and faults the rest, about 41.
The sign-off's spec check took 773 s of wall time on 2 cores and the four faults 367 s, against 1,543 and 399 s at commit fc355db, because the trim bench's transient is 3.59 ms in place of 9.6 ms, the osc bench's 11 ms in place of 16 ms, and the loop decks start each operating point from a seed (section 4).
`./alosize extracted` runs the schematic sweeps that `./alosize characterise` has just run, about 2 CPU-minutes that are not needed.
The sizing took 22 CPU-minutes of the test step before its scan of C2 was made a bisection (case R27).
The calibration runs outside CI. It took 147.2 CPU-minutes (user plus system of `make calibrate`, measured by `/usr/bin/time` and written in the table's header) and about 24 minutes on 8 cores shared with other runs, at commit 1d3799b, against the budget of 150 CPU-minutes and the 671 CPU-minutes of commit 38c4a90, about 140 CPU-seconds a point.
Each bench's CPU time at the tt row, on the schematic and on the drawn cells extracted by `signoff extract` and joined by the schematic's top level, is listed below against the budgets of the plan on the extracted cells (`tclsh study/bench_time.tcl 50 10 0.81` at commit 5fff276, each bench in a process of its own, on a machine shared with a calibration run).
The point is that of the tt row, given by its codes, because the table is made on the schematic.

| bench | schematic (CPU-s) | extracted (CPU-s) | budget on the extracted cells (CPU-s) |
|---|---|---|---|
| trim | 10.6 | 18.1 | 20 |
| loop | 4.4 | 6.0 | 10 |
| osc | 54.9 | 75.0 | 80 |
| drift | 32.1 | 46.2 | 60 |

The loop bench took 12.7 CPU-seconds on the schematic before its decks were seeded, because each of its 28 operating points took about 500 iterations of dynamic gmin stepping; each deck now starts every operating point from a .nodeset of every node at the first one, found by a run of its own, and gives the same loop gains to four places (0.9095 and 1.1823).
The extracted trim and osc benches run at 20.22 and 20.24 kHz, below the window (section 1).
The full loop study of the gain network, `make gain`, runs outside CI, and CI runs its short form, in which a bisection visits 7 of the 32 TRIM_GAIN codes at each corner.
