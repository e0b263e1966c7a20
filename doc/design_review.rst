.. ----------------------------------------------------------------------------
.. design_review.rst   findings against the wien_osc plan and their cover
.. ----------------------------------------------------------------------------

Design review of wien_osc
=========================

1 Findings of the plan
----------------------

The plan of wien_osc was read against its specification in three passes and
by C-V probe runs of single kit devices, and seven faults were found.
Each is listed below with the failing case, its severity, the fix taken into
the plan, and the test or run that covers it in this project. A cover that is
not built yet is marked as open, and its row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix
     - cover in the project
   * - R1
     - C2 drawn from OUT to INN and C1 from INN to VCM inverts eq. (5) of the
       oscillator paper (section III.B). The gain becomes 1 + (C1 + Cvar)/C2,
       the loop gain is about 0.5 at tt, and halving C2 raises the gain.
     - high
     - C1 and the varactor form the OUT to INN leg, C2 runs from INN to VCM,
       and the varactor's far plate VX is coupled to OUT through Cb.
     - Built for the gain cell. The .ac run of the amplifier with the gain
       network at tt, mid VCTRL and the tt code gives OUT/INP within 1% of
       1 + C2/(C1 + Cvar) with Cvar from the C-V sweep (test gain-16) and
       with the leg measured in the cell (test gain-16a), and the inverted
       network's formula is far off (test gain-16b). The loop study with C2
       and its bank halved gives a greatest
       loop gain of 1.014 or below at every corner (run: ``make gain``). The
       c2_halved fault is a [[fault]] entry that must fail loop_gain_high
       (section 6).
   * - R2
     - A 1.4 to 1 swing of C1 + Cvar reaches only 0.905 to 1.133 of loop gain
       at tt with an ideal amplifier, and the thick-oxide device hardly tunes
       at ss_cold.
     - high
     - The swing is sized from a C-V study at ss_cold, tt and ff_hot with
       the gate at VCM, aiming at 0.90 to 1.20 at tt.
     - Built, with the target of R10 in place of 0.90 to 1.20. The C-V study
       at ss_cold, tt, ff_hot and ff_hot_low and the loop study of every
       TRIM_GAIN code at the six corners with VCTRL swept are in
       doc/reports/wien_gain.rst (run: ``make gain``).
   * - R3
     - 10 pF on VCM is 640 kOhm at 25 kHz against the 1.4 MOhm shunt arm,
       which moves the loop gain by 5 to 14% and f by 8 to 10%.
     - high
     - At least 100 pF on VCM, split between VSS and VDD in the tap's ratio,
       and the loop bench on the real tap.
     - Built for the bypass. The sizing of wien_ref places 16 tiles on each
       side of TAP2, each an sg13_hv_pmos in accumulation under a cap_cmim,
       and prints 51.5 pF a side at ss_cold_fast_rc, the least of the six
       corners (run: ``make size``). The ramp bench measures TAP2 20 us after
       a 10 us supply ramp against a settled copy. On the extracted netlist
       it starts between 26 mV below (ff_hot) and 14 mV above (ss_cold) its
       settled value (run: ``make ramp``). The loop bench runs on the real tap,
       and on an ideal VCM at tt and ff_hot in ``make review`` (section 6).
   * - R4
     - Stepping the trim code on a quarter-step miss, choosing VCTRL after the
       code, and overlapping coarse steps turn a +1.0% result into -2.4%.
     - high
     - VCTRL first, then the neighbouring codes by transient in order of
       capacitance, keeping the least measured error.
     - Built in the calibrator (README, section 5). Tests calib-33 to
       calib-41 of ``make test`` run its Wien search on a synthetic f(code):
       a +1.0% miss against a step of about 3.4% keeps its code, the search
       moves between adjacent counts of units and never by code number
       across the overlapping coarse steps, and two codes of +1.0% and
       -1.2% give the first from either start. The trim bench holds
       freq_trimmed_mc_extremes at the samples of ss_cold (section 7).
   * - R5
     - The lag of the amplifier changes f by 17% at ss_cold and 7% at ff_hot,
       so a 6-bit bank reaches only 2.995 to 1 against 3.0 to 3.14 needed.
     - medium
     - A 3-bit coarse bank and a range of at least 3.4 to 1, set from the
       simulated need at both extremes with mismatch.
     - Built for the banks (design note of the Wien network, section 1). The
       range is 3.93 to 1, sized from the need at the six corners and the
       mismatch samples of ss_cold and ff_hot with three units to spare.
       ``make review`` gives f0 at the two end codes at ss_cold and ff_hot
       (section 6). The calibrated codes of every corner and sample are in
       calib/wien_osc.csv (section 7).
   * - R6
     - An off transistor as the INN bias element is about 500 times more
       resistive at ss_cold, so the 20 mV budget is broken by more than 1 V
       and a start-up error decays over about 0.3 s.
     - medium
     - Current-biased pseudo-resistors of about Ut/Ib, held to the
       resistance, 20 mV and 1 ms conditions at every corner.
     - Built for the schematic's operating point. Two pseudo-resistors bias
       INN, each a long sg13_lv_pmos with a short replica on a sink of the
       bias cell, and an rhigh biases VX. At the picked code of every corner
       INN stays within 0.26 mV of VCM, the current through the INN
       pseudo-resistors times their resistance is at most 0.34 mV, and the
       time constants are at most 0.51 ms for INN and 0.64 ms for VX (run:
       ``make gain``). The 20 ms transient at ss_cold is in ``make review``
       (section 6).
   * - R7
     - The thick-oxide NMOS varactor tunes only from 113 to 125 fF per
       100 um2 at ss_cold, so both loop-gain rows fail there.
     - high
     - A PMOS in its own n-well between accumulation and depletion, Cb at
       least ten times the varactor, VCTRL swept, and the kit's
       sg13_hv_svaricap as fallback.
     - Built. The varactor is two 10 x 10 um units of sg13_hv_pmos in their
       own n-wells, with Cb 20 times its largest capacitance. The C-V table
       and the loop study at every corner are in doc/reports/wien_gain.rst
       (run: ``make gain``).

2 Cases of the second reading
-----------------------------

A second reading of the plan and the specification gave two more cases, in
which nothing was simulated, and a later reading of the current budget gave
R11. The cases R8 to R10 of the second review of the gain network follow. Both concern parts that are not built yet, and
both hold for the plan as written. Each rule below is part of the part's
description until the part is built, and its case stands in the reason of a
row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - no.
     - case
     - rule for the part
     - state
   * - S1
     - C2 is a cap_cmim and moves by +/-10% with the CAP section, while the
       varactor moves with the MOS section only. With the svaricap ranges of
       the plan (193 to 306 fF at ss, 100 um2), C1 = 0 and an ideal Cb,
       ss_cold needs C2 below 515 fF and ss_cold_fast_rc needs C2 above
       526 fF, so no C2 holds both loop-gain rows. A capacitance ratio of at
       least 1.62 to 1 is needed, against 1.59 to 1 for the svaricap and
       1.55 to 1 for the thin-oxide PMOS over its monotonic range. Scaling the varactor
       does not help, and the thin-oxide devices that reach the ratio in
       inversion break the INN leakage budget.
     - The gain network must hold both loop-gain rows at the cap bcs and cap
       wcs corners with the same varactor section. A small trim bank on C2,
       set by the calibrator for each corner and sample, with its inputs in
       the port table and its code in the calibration table, is the fix to
       be sized.
     - Built for the schematic. The thin-oxide PMOS and NMOS of 10 x 10 um
       draw up to 2.2 nA and 9.9 nA of gate current at ff_hot, and the
       thick-oxide devices none (run: ``make gain``). The gain cell has a
       five-bit TRIM_GAIN bank, and at the margin-rule code of each corner,
       cap bcs and cap wcs included, the loop gain holds 0.95 and 1.15. At
       ff_hot INN stays within 0.21 mV of VCM. The rows stay open until the
       loop bench and the calibrator exist.
   * - S2
     - The calibrator takes the VCTRL of lowest THD, which can put the loop
       gain at 1.003 at 1.2 V. At 1.32 V with the code and VCTRL fixed, VCM
       rises by 60 mV, the varactor's bias falls by as much, and the loop
       study's slope of about 0.46 per volt lowers the loop gain to about
       0.975, so the clock stops. Every binding row is measured at the supply
       of its own calibration, so none of them fails.
     - The calibrator may choose only a VCTRL whose loop gain, at the fixed
       code, stays at 1.01 or above from 1.08 V to 1.32 V, and the osc bench
       must fail when oscillation stops at either supply.
     - Built. The calibrator keeps only VCTRL points with a loop gain of
       1.01 or more at the corner's supply, 1.08 V and 1.32 V, and checks
       the final codes and VCTRL once more (tests calib-23 to calib-26 and
       calib-44 to calib-45). The osc bench steps the supply to the other
       end of the range and prints step_ratio, which the row supply_step
       holds at 0.5 or more (section 7).
   * - R11
     - With a 300 nA second stage at tt, the total at ff_hot is 1.10 uA and
       doubling the tail mirror ratio gives only 1.43 uA, so the fault
       tail_mirror_doubled would pass supply_current.
     - The sizing prints, beside the real total at ff_hot, the total with
       the tail mirror ratio doubled, and spare current goes to the first
       stage. If the doubled total can't pass 1.5 uA without raising the
       real one, the fault is a listed miss and no current is spent on it.
     - Built for the sizing. The tail rounds up to 6 mirror units (180 nA
       at tt) and the second stage takes 9 (270 nA). The static total at
       ff_hot is 1.222 uA, and a run with the tail mirror ratio doubled gives
       1.632 uA (runs: ``make size`` and ``make characterise``, in
       doc/reports/amp_bias.rst). The fault itself comes with the osc bench.
   * - R8
     - A TRIM_GAIN range of +/-12% about the tt value tops out at a loop gain
       of 1.128 at ff_hot, where C2 must sit about 15% above its tt value.
     - The range is set from the C2 windows of all six corners with two
       steps to spare, and stated as a span about the tt code.
     - Built for the schematic. The bank is sized from the margin-rule
       picks of a scan at the six corners, which need C2 from 14.1% below
       to 32.6% above the ideal centre. It spans -18.0% to +37.7% about the
       tt code, every pick lies at least two steps inside it, and the loop
       gain with the code forced to each end at ss_cold and ff_hot is in
       doc/reports/wien_gain.rst (run: ``make gain``).
   * - R9
     - Aiming TRIM_GAIN at 1.05 at mid VCTRL picks a code at ss_cold whose
       loop gain reaches only 1.147, while the neighbouring code holds.
     - TRIM_GAIN is picked by the largest smaller margin of the two rows over
       the VCTRL sweep, with a step of at most 2%.
     - Built. trim::pick is tested on a synthetic table where the two rules
       disagree, with the codes in both orders (tests trim-16 and trim-17
       of ``make test``), and the sizing and the loop study use it at every
       corner.
   * - R10
     - The tt target of 0.90 and 1.20 needs a 1.53 to 1 swing, which the
       thick-oxide PMOS can't give with Cb.
     - The design target is 0.93 or below and 1.17 or above at the picked
       code at every corner.
     - Built for the check. The loop study holds it at five corners. At
       ss_cold the picked code reaches 0.927 to 1.1697, a smaller margin of
       0.0197 against 0.02 (run: ``make gain``, test gain-17, a listed miss
       then). On the netlists as drawn the pick at ss_cold reaches 0.919
       to 1.180 and gain-17 passes (``make gain`` at commit 8b4a4aa).

3 Divider
---------

The divider cell wien_ref is covered by the runs below. Each figure names
the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - what it shows
   * - ``make size``
     - Stack of widths 1:2:4:8 times 0.15 um at L = 45 um. TAP1, TAP2 and
       TAP3 at 0.2991, 0.6000 and 0.9012 V at tt and 1.2 V, and 39.0 nA at
       ff_hot, 1.32 V.
   * - ``make corners`` (doc/reports/corners.rst)
     - TAP1 and the branch current over every MOS, RES and CAP section at
       -40, 27 and 85 C and at 1.08, 1.2 and 1.32 V, with the crossings that
       the specification's corners leave out.
   * - ``signoff run signoff/wien_osc.toml``
     - DRC, LVS and extraction of wien_ref, and the rows tap_voltage and
       reference_current on the extracted netlist at the six corners.

4 Bias and amplifier
--------------------

The cells wien_bias and wien_amp are covered by the runs below, on their
schematic netlists. Each figure names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - what it shows
   * - ``make size``
     - The sized values with their derivation, the headroom pick of the
       second stage at ss_cold, the pseudo-resistor outputs against the
       reactance of their legs at every corner, and the static current
       budget at the six corners with the doubled-tail total at ff_hot.
   * - ``make characterise`` (doc/reports/amp_bias.rst)
     - Open-loop gain, GBW, unity-gain frequency and phase margin of the
       amplifier with its loads at the six corners, the bias cell's branch
       currents and its start from four supply ramps and from the
       zero-current state at the six corners, and the current budget.
   * - ``make test``
     - The gm/ID tables against 1/(n Ut) and a direct run, Wien R and C and
       the paper's pair against hand values, the core current against
       n Ut ln(K) / Rb, the amplifier's GBW, gain and phase margin against hand values
       from its operating point, and the picks and checks of the sizing.

5 Gain network
--------------

The cell wien_gain is covered by the runs below, on the schematic netlists of
wien_ref, wien_bias, wien_amp and wien_gain. Each figure names the run that
made it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - what it shows
   * - ``make size``
     - The C-V ranges of both candidates, Cb and the ideal centre of C2, the
       scan of C2 at the six corners with the pick of each, the bank sized
       from the picks, and the lengths of the pseudo-resistors and of the
       VX rhigh against the reactance of their legs.
   * - ``make gain`` (doc/reports/wien_gain.rst)
     - The C-V table, the thin-oxide gate current at ff_hot, the loop study
       of every code at the six corners with the picked code and its window,
       the measured bank, the ends of the bank at ss_cold and ff_hot, the
       halved C2, the DC errors and the time constants of INN and VX.
   * - ``make test``
     - The pick rule, window and bank sizing on synthetic tables, the gain
       formula against an .ac run, the measured bank step and monotonic
       order, and the design target at ss_cold and ss_cold_fast_rc.


6 Oscillator
------------

The whole oscillator was first run on the schematic in this step. Two faults
of the built cells showed up in its transients and were mended (design note
of the Wien network and top level, section 3). They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix
     - cover in the project
   * - R12
     - Each INN pseudo-resistor was one PMOS with its gate on a replica at
       one terminal. Under 0.2 V of swing it conducted exponentially one way
       and at a saturated current the other, so the mean of OUT moved about
       0.43 V above INN and the output clipped at VDD.
     - high
     - Each element is two PMOS in series, each with its gate on a replica
       at its own outer node, the INN side's replica at INP.
     - The osc bench at the six corners (signoff in CI), with INN within
       5 mV of VCM over whole periods.
   * - R13
     - The varactor's n-well sat on VX, which follows OUT and fell below VSS
       near the rails, so the well junction conducted, the mean of VX left
       VCTRL and the amplitude wandered.
     - high
     - The PMOS varactor has its gate on VX and its well on INN.
     - The osc bench at the six corners; the C-V study in the new
       orientation (``make size``).

The runs that the design review asks for are listed below. Each figure names
the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - what it shows
   * - ``signoff run`` in CI at commit 98861d1, loop bench
     - The schematic items of the loop-gain rows hold at the six corners, at
       40 samples at tt and at 8 samples each at ss_cold and ff_hot. The
       greatest gain_low is 0.9249 (ss_cold), 0.025 under 0.95, and the least
       gain_high 1.1745 (ss_cold sample 2), 0.0245 over 1.15, so the design
       target of 0.93 and 1.17 holds in every run (cases R2, R7, R9, R10, S1).
   * - ``signoff run`` in CI at commit 98861d1, osc bench
     - At the six corners t90 is 4.08 to 7.50 ms (ff_hot_slow_rc), under the
       10 ms limit, and the supply current 0.242 to 1.179 uA (ff_hot), under
       1.5 uA. At every corner the oscillation goes on after the step to the
       other end of the supply range (case S2).
   * - ``./alosize review`` on the code of commit 82c880c (its report was
       written to the build folder and is not committed)
     - With VCM held by an ideal source the least and greatest loop gain move
       from 0.9187 and 1.1874 to 0.9173 and 1.1946 at tt, and from 0.8030 and
       1.2934 to 0.7965 and 1.3110 at ff_hot (case R3). The end codes of the
       Wien range give 28.01 and 8.94 kHz at ss_cold and 78.4 and 23.5 kHz at
       ff_hot, so 25 kHz lies inside at both (case R5). The osc bench at
       ss_cold to 20 ms gives t90 of 6.58 ms and INN 0.85 mV from VCM over
       whole periods, but OUT 184 mV below VCM, because the output clips
       harder at VSS (case R6 holds for INN and for the DC operating point of
       ``make gain``, not for the mean of OUT while it oscillates). The
       oscillation goes on after the supply step at tt and ss_cold (case S2).
       The loop bench at six crossing corners (ss at -40 C and 1.32 V, ss at
       85 C and 1.08 V, ff at -40 C and 1.32 V, ff at 85 C and 1.08 V with
       slow passives, sf and fs at tt) holds both loop-gain rows; ss at 85 C
       and 1.08 V gives 0.9313 and 1.1591, inside the rows but outside the
       design target.
   * - ``make mc`` at commit 82c880c (doc/reports/wien_mc.rst)
     - Of 40 samples at tt, 38 ran. The loop gain spans 0.9147 to 0.9224 and
       1.1804 to 1.1904, the supply current 0.416 to 0.608 uA, and t90 5.19
       to 10.60 ms, so one sample starts in more than the 10 ms of the
       start-up row, which has no Monte Carlo row. Samples 13 and 26 never
       settle: their amplitude spreads by 5.4% and 6.2% over the last 25
       periods before the step.

7 Calibration
-------------

A third reading of the plan covered the calibrator, the table-driven
benches, the row supply_step and the CI budget against the specification
and the measured figures of the schematic. Its five cases below are hand
calculations, and no simulator was run in that reading. The fix of each is
built, and its cover is listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix
     - cover in the project
   * - R14
     - The VCTRL of least THD sits at the 1.01 floor at 1.32 V. When
       TRIM_GAIN moves one step down at the final Wien code (about 0.013
       of loop gain) and VCTRL is kept, 1.32 V is left at 0.996 to 1.008,
       and the clock stops after the supply step.
     - high
     - Whenever TRIM_GAIN moves, VCTRL is picked again, and the 1.01 rule is
       checked on the final codes and VCTRL before the row is written.
     - Test calib-44 moves TRIM_GAIN one step down with VCTRL at the floor,
       and the calibrator picks VCTRL again with a least loop gain of 1.016;
       test calib-45 picks it again when only the final check misses. The
       row supply_step holds step_ratio at every corner (runs below).
   * - R15
     - A sample whose start-up is set by settling, not by growth, starts
       after 8 ms at every VCTRL, so the calibrator would write no row and
       every bench of that seed would fail.
     - high
     - Where no candidate starts within 8 ms, the one of shortest start-up
       that keeps the 1.01 rule is written, marked late.
     - Test calib-46 gives every candidate a t90 past 8 ms and gets the row
       of shortest t90, status late; test calib-47 runs further candidates
       before it marks a row late. No row of calib/wien_osc.csv is late
       (runs below).
   * - R16
     - The calibrated loop gain is least at ff_hot, where the envelope grows
       slowest, and a short trim run sized at tt can measure it before the
       amplitude settles, while a clipped Wien oscillator's frequency moves
       with its amplitude.
     - medium
     - The short form's length is set for the least loop gain that the
       calibration admits, and it is compared with a long run at tt,
       ss_cold and the corner of least calibrated loop gain.
     - ``make review`` section 4 (runs below).
   * - R17
     - The CPU budget held only on the schematic, and the trim, drift and
       osc transients with their faults would pass the 60 CPU-minutes of
       benches with the parasitics of the extraction.
     - medium
     - The budget is measured again at the layout of the whole block, with
       60 minutes on 2 cores as the binding figure, and runs are shortened
       without dropping a row, a seed or a fault.
     - .ci/run times every step, and the README lists each step's CPU time
       (section 7 of the README).
   * - R18
     - The table's hash was to be compared with the extraction, which does
       not exist before the whole block is laid out, so the check would fail
       or be left out until then.
     - low
     - The hash is that of the netlist that signoff simulates, the schematic
       until wien_osc has a layout.
     - Test calib-20 gives the benches a table of another netlist's hash,
       which fails with a message that names ``make calibrate``.

The first runs of the calibrator on the schematic showed two more faults,
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix
     - cover in the project
   * - R19
     - In ``make calibrate`` at commit 417338a, the Wien bank was sized from
       the loop's zero-phase need, but the
       clipped oscillation runs 2.5 to 6% below the zero-phase frequency at
       the corners and up to 15% below it at samples of ss_cold that settle
       only at a high loop gain. Sample 1 of ss_cold reached only 23.94 kHz
       at Wien code 0, the end of the range, and two more samples of ss_cold
       were calibrated at code 0.
     - high
     - The least need is taken at 0.85 and the greatest at 0.955 of the
       zero-phase need, the ratios of that run, so the need of the
       oscillation spans 3.74 to 1 and the bank gets a coarse step of 12
       units and a range of 4.41 to 1 (design note of the Wien network,
       sections 1 and 5).
     - The trim bench at every corner and sample in CI, and the codes of
       calib/wien_osc.csv against the ends of the range (runs below).
   * - R20
     - In CI at commit 149fdd3, on the table of commit 2135d4d, the osc bench
       at ss_cold never settled (5.36% of spread against 5%), so the rows
       supply_current, startup_time and supply_step gave no value there. The
       calibrator had judged the settling and t90 of its VCTRL at the Wien
       code before the transient search, five units away, and ``make
       review`` at ss_cold to 20 ms gave a t90 of 11.2 ms at the final codes.
     - high
     - The start-up run is repeated at the final codes and VCTRL. A VCTRL
       whose amplitude does not settle there is left out and the next
       candidate is taken, and the row's THD and t90 are those of that run.
     - Test calib-60, and the osc bench at the six corners in CI (runs
       below).

The runs of the calibration step are listed below. Each figure names the run
that made it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - what it shows
   * - ``make calibrate`` at commit 2135d4d (calib/wien_osc.csv of that
       commit)
     - All 62 rows of status ok, from 24.70 kHz (ss_cold sample 8) to
       25.18 kHz (ss_cold sample 1), Wien codes 3 to 121 of 0 to 127 and
       TRIM_GAIN codes 3 to 29 of 0 to 31, so no code sits at an end of
       its range (cases R4, R5, R8, R19). No row is late (case R15).
   * - ``signoff run`` in CI at commit 149fdd3, on that table
     - The trim bench holds freq_trimmed at the six corners (24.77 to
       25.07 kHz), freq_trimmed_mc at 40 samples of tt (24.81 to
       25.12 kHz) and freq_trimmed_mc_extremes at 8 samples each of ss_cold
       and ff_hot (24.70 to 25.18 kHz), on the schematic (case R4). The
       loop bench at the table's codes gives a greatest gain_low of 0.9268
       and a least gain_high of 1.1762 (both ss_cold samples). The osc bench
       gave no figure at ss_cold (case R20). c2_halved was caught.
   * - ``make review`` at commit 149fdd3 (doc/reports/wien_review.rst)
     - The trim bench's short form of 9.59 ms agrees with a run of 40 ms
       within 0.000% at ss_cold and 0.027% at tt, the corner of least
       calibrated loop gain, against 0.2% (case R16). Calibrated at six
       crossing corners, the trim bench gives 24.80 to 25.02 kHz and the
       loop-gain rows hold at each. At ss_cold, run to 20 ms, the row of
       that table reached t90 only at 11.2 ms (case R20).
   * - ``make mc`` at commit 149fdd3, and again at commit 19c89aa on the committed
       table, whose rows of tt are the same (doc/reports/wien_mc.rst)
     - All 40 samples of tt ran at their rows, with the same figures in both runs: 24.81 to 25.12 kHz, t90 of
       5.42 to 9.78 ms, 0.427 to 0.611 uA, 7.5 to 22% of THD and a least
       step ratio of 1.09. The amplitude of every sample settles, and no
       sample starts after 10 ms, so the listed misses mc-settle and
       mc-startup of the previous step are gone.
   * - ``make calibrate`` at commit 71ad8f3 (the committed
       calib/wien_osc.csv), with the start-up run at the final codes of
       case R20
     - 60 rows of status ok. Sample 4 of tt is late, with a t90 of 9.78 ms
       at its final codes, under the 10 ms of startup_time but past the
       calibrator's 8 ms. Sample 7 of ss_cold is open: two VCTRL points
       that settled at the first Wien code did not settle at the final one,
       and its codes did not hold still within 3 rounds, so its row holds
       the last codes (Wien 3, TRIM_GAIN 6, VCTRL 0.45 V, 25.26 kHz) and
       ``make calibrate`` fails. The frequencies are 24.77 to 25.21 kHz at
       the corners, 24.81 to 25.12 kHz at the samples of tt and 24.70 to
       25.26 kHz at those of ss_cold and ff_hot.
   * - ``signoff sim signoff/wien_osc.toml osc --samples 0`` at commit
       3e1d484, on that table, and on a copy with the fault
       tail_mirror_doubled and its restamped table
     - The osc bench settles at the six corners: t90 of 4.93 to 7.66 ms,
       0.243 to 1.183 uA and 5.9 to 17.8% of THD. The step ratio is 0.490 at
       ff_hot and 0.523 at ff_hot_slow_rc, so supply_step misses at ff_hot
       on the schematic: after the step from 1.32 V to 1.08 V the clipped
       amplitude dips below half its value at 1.32 V in the first periods
       and recovers to 0.75 of it (case S2). With the fault the supply
       current at ff_hot is 1.606 uA, so supply_current catches it on the
       schematic.

8 Layout of the bias and amplifier
----------------------------------

Drawing wien_amp and wien_bias turned up the three cases below. Each was
found in a run of the flow, and the fix of each is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix
     - cover in the project
   * - R21
     - With every device longer than 100 um split into series segments of
       at most 100 um, ``make size`` failed. At ss_cold_fast_rc the
       operating point of the gain study found a state with the core off
       (VBN at 65 mV, SU high) and ngspice reported that source stepping
       failed. With either Rb or the start-up hold MSL left in one piece,
       the same deck found the running core (VBN at 301 mV). The bias
       bench's ramps start the cell at every corner, so the state is one
       that the solver finds, not one that the circuit keeps.
     - medium
     - The segment of the specification is 200 um. Rb is three segments,
       each sink four, and MSL and the zero resistor stay in one piece.
     - ``make size`` and ``make characterise`` at commit a36af91.
   * - R22
     - Magic's generators centre a device on the 5 nm grid, so a sized
       width of an odd count of grid steps is drawn one step wider. The
       core NMOS of 0.435 um came out at 0.44 um, 1.15% off, past the 1%
       of LVS, and the PMOS units of 0.785 um at 0.79 um.
     - medium
     - The sizing rounds every MOS width and cap_cmim side to 10 nm, and
       the bias layout refuses a width of an odd count of steps.
     - lvs of wien_amp and wien_bias in ``signoff run``, whose extracted
       sizes equal the schematic's.
   * - R23
     - After R22 the bias bench at tt stopped at 13 us with a time step too
       small at the source of the wide core device of the copy on the
       1 us ramp.
     - low
     - The bias bench sets gmin to 1e-15 S like the loop and gain benches,
       which also removes about 1 pA of leakage from each node, a fair part
       of the pseudo-resistor currents.
     - ``make characterise`` and ``make extracted`` at commit c3940c6.
   * - R24
     - The first calibration on the drawn netlists (``make calibrate`` at
       commit a36af91) left samples 2 and 4 of ss_cold at Wien code 0, the
       end of the range, at 23.54 and 24.15 kHz, and a repeat with the
       shunt of the loop and osc decks (commit af1c39b) gave the same rows.
       The sinks of wien_bias in four segments carry 36% less at ss_cold
       than one 0.15/800 um device, the gain network was resized for it,
       and at these samples the amplitude settles only at VCTRL 0 V, whose
       loop gain of 1.18 clips the output and pulls the frequency about 20%
       below the zero-phase frequency. Several osc runs of the first
       calibration also stopped with too small a time step in the power-up
       transient, at the divider tap TAP1.
     - high
     - The loop and osc decks put a shunt of 10 TOhm on every node. The
       stopped transient of sample 2 at VCTRL 0.72 V then ran to its end
       (rerun of its deck). The range is not fixed yet. Sizing the
       sinks for their own current at ss_cold, or the low end of the Wien
       bank for the need of these samples (case R19), is the next step,
       and both change the netlist and need a fresh calibration.
     - Row freq_trimmed_mc_extremes of the trim bench at the samples of
       ss_cold in ``signoff run``, listed in signoff/pending as missed on
       the schematic.
   * - R25
     - With the tail_mirror_doubled fault planted, the osc bench at
       ss_cold_fast_rc stopped with too small a time step at TAP1, 1.3 ms
       after the supply step, so signoff counted no item of
       supply_current as caught. A shunt of 1 TOhm or 100 TOhm, tighter
       tolerances and Gear steps did not help. Trapezoidal steps with xmu
       0.4 ran through, but damped the oscillation at ff_hot_low so that
       its amplitude did not settle.
     - high
     - The osc bench takes steps of at most 0.5 us instead of 1 us, which
       ran the faulted deck through (rerun of its deck) and keeps the
       integration undamped.
     - The fault tail_mirror_doubled in ``signoff run``, and the osc bench
       at the six corners (``signoff sim signoff/wien_osc.toml osc
       --samples 0`` at commit c83af41, supply_step 0.544 at ff_hot, so its
       miss on the schematic of case S2 is gone).

The runs of the layout step are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - what it shows
   * - ``make calibrate`` at commit af1c39b (the committed
       calib/wien_osc.csv)
     - 55 rows ok, 2 late (ss_cold_fast_rc with a t90 of 9.85 ms and
       sample 9 of tt with 8.57 ms), 3 open (sample 28 of tt and samples 3
       and 5 of ss_cold, whose codes did not hold still within 3 rounds,
       at 24.83, 24.93 and 24.73 kHz) and 2 out of range (case R24). The
       frequencies span 23.54 to 25.27 kHz. Against the table of commit
       71ad8f3 on the schematic before the split, the Wien code moved at 47
       of the 62 points, by -11 to +8 units, TRIM_GAIN at 55 points, by -2
       to +1 codes, and VCTRL at 19 points, by -0.72 to +0.18 V.


9 Layout of the Wien and gain networks
--------------------------------------

Drawing wien_net and wien_gain turned up the cases below. Each was found in
a run of the flow or in the kit's rules, and the fix of each is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix
     - cover in the project
   * - R26
     - Cb was one cap_cmim of 104.58 um square, 10,937 um2. The kit's
       KLayout deck refuses a MIM of more than 5,625 um2 (MIM.g), and
       Magic's generator draws no side longer than 30 um.
     - high
     - Cb is drawn and netlisted as the least even count of equal units no
       larger than 30 um (gain::cb_units), fourteen of 27.91 um square,
       each sized by runs for a fourteenth of Cb.
     - Tests size-cb-units-1 to 3 and size-12, and drc and lvs of
       wien_gain in ``signoff run``.
   * - R27
     - ``./alosize size`` took 1,388 s of processor time on one core
       (at commit f14c639), of which about 1,320 s, read from the times of
       its run folders, went to the sizing's scan of C2, 64 codes at each
       of the six corners. The plan gives tests and
       build 15 CPU-minutes in all.
     - medium
     - The scan visits only the codes that a bisection for the margin rule
       needs, the ends and then the middle of each open interval, with the
       open corners of a round in one batch. The sizing then took 331 s
       and gave the same C2 and bank.
     - Tests gain-20 and gain-21 (a stand-in loop table, picks at both
       ends and at two corners in both orders), the committed netlists
       (test size-6), and the test step of .ci/run (README section 7).
   * - R28
     - The first layout of wien_gain failed LU.a at four places, because
       the 40 um and 20 um pseudo-resistor rows reached more than 20 um
       from a well tie.
     - low
     - Each well of the pseudo-resistors has a tie strip along its bottom.
     - drc of wien_gain in ``signoff run``.
   * - R29
     - The first layout of wien_net staggered the Rs and Rp rows, and the
       salicide block of one row's head came too near the next row's
       (Sal.d).
     - low
     - The ten resistor rows are aligned, Rs joints on Metal2 at the heads
       and Rp joints on Metal2 reached by Metal1 stubs beyond them.
     - drc of wien_net in ``signoff run``.

The runs of this step are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - what it shows
   * - ``make calibrate`` at commit 38c4a90 (the committed
       calib/wien_osc.csv)
     - 53 rows ok, 7 late, 1 open (sample 5 of ss_cold at 24.85 kHz) and
       1 out of range (sample 2 of ss_cold at 24.36 kHz, case R24). It took
       671 CPU-minutes and 145 minutes on 6 cores shared with other runs.
   * - ``make gain`` at commit 8b4a4aa (doc/reports/wien_gain.rst)
     - Every corner holds the design target at its pick, and the tt pick
       gives 0.919 to 1.194 at 21.3 to 21.4 kHz untrimmed, against 0.914 to
       1.186 and 21.3 to 21.5 kHz at commit 9b96911.
   * - ``./alosize bench --bench vx`` at commit a0439ca
     - VX follows VCTRL through the rhigh within 0.001 mV, and through a
       pseudo-resistor it settles 123 to 190 mV below VCTRL and follows 18
       to 33% of a step in 10 ms (design note of wien_gain, section 5.2).
   * - ``signoff run`` of drc, lvs and pex on wien_net and wien_gain at
       commit 8b4a4aa, and lvs of wien_net with the patch
       wien_unit_missing applied (a scratch copy at commit fc355db)
     - Both cells pass. With one unit of the fixed part of Cs left out, lvs
       fails with XCS1 at an area of 680.54 in the layout against 704.84 in
       the schematic.



10 Fourth reading: the Wien network after extraction
----------------------------------------------------

A fourth reading of the plan followed the extraction of the drawn cells,
whose trim bench at the tt row gave 20.15 kHz against 24.84 kHz on the
schematic. Its five cases below are hand calculations, and no simulator was
run in that reading. Each is listed with the step of the build order that
covers it, and R33 is the only one whose step is this one.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix and step
     - cover in the project
   * - R30
     - An LSB of at most 2% of the least total needs 50 LSB at the low
       end, so a fine bank of 15 and three coarse bits of at most 14 LSB
       span at most 3.26 to 1 against the need's 3.79 to 1, and sample 6
       of ff_hot would sit at the top code near 30 kHz.
     - high
     - The count of coarse bits follows from the need and the LSB, with a
       fourth bit TRIM_COARSE[3] where three can't span it. Step 5d, where
       the bank is sized on the extraction. Not built: the bank of this
       step keeps three coarse bits at an LSB of 3.45%.
     - Bank sizing report of the span against the need at both ends, no
       calibrated code at either end, and the trim bench at the top code at
       ff_hot and at code 0 at ss_cold (step 5d).
   * - R31
     - Magic puts each rhigh body's capacitance on a floating node, about
       11 fF on each 154.4 um segment of Rs and Rp by hand, which spread
       along the arms would lower the zero-phase frequency by about 2.4% at
       ss_cold, 1.3% at tt and 0.8% at ff_hot.
     - high
     - Sign-off on the project's own extraction, with each body's
       capacitance returned to the segment's terminals. Step 5d. Not built.
     - Test of the extraction post-step on a small netlist, a comparison
       with finely split segments at one corner, and lvs of the own
       extraction in ``signoff run`` (step 5d).
   * - R32
     - The floor rule at code 0 cannot see the coupling between switched
       plates, which adds only when one is on and the other off, so coarse
       2 with fine 0 lands at 57.9 unit equivalents against 56 for coarse 1
       with fine 15.
     - medium
     - The added capacitance of Cs and Cp is worked out for every code
       from the extracted coupling matrix, and codes are ordered and
       predicted by it. Step 5d. Not built: the calibrator of this step
       orders codes by units.
     - Parasitic report of wien_net with its tests, compared at one code
       with an AC run of the extracted cell, and calibrator tests across a
       coarse boundary (step 5d).
   * - R33
     - On extracted netlists the CI of commit d0086d8 would take 105 to
       116 CPU-minutes. A DC path that restores faster than the envelope
       conflicts with the bias elements' 30 times the leg's reactance, a
       time constant of at least 191 us against the envelope's 112 us at a
       loop gain of 1.038.
     - medium
     - The DC restoring loop is well damped, between that floor and a
       small part of the 2 ms settling target, and each bench has a CPU
       budget on the extracted cells. Step 5c, this step. Built (section
       11).
     - settle_ms at the six corners and the extreme samples, the README
       table of each bench's CPU time on the schematic and on the
       extracted cells, and .ci/run on 2 cores.
   * - R34
     - wien_net's array with its ring of dummies alone fills 13,271 um2
       against a budget of 13,000, and the switch columns add about 5,260
       um2.
     - low
     - wien_net's budget comes from a floorplan that obeys the array's
       rules, Rs and Rp stay out from under the plates, and the area row is
       printed as a stretch miss with its best figure. Step 5d for the
       floorplan and step 7 for the VCM bypass. Not built.
     - Area table in the design note of the Wien network and top level,
       and the area row of ``signoff run``.


11 Slow envelope mode and calibration cost
------------------------------------------

Removing the slow envelope mode and bringing the calibration into its CPU
budget turned up the cases below. Each was found in a run of this step, and
the fix of each is built, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix
     - cover in the project
   * - R35
     - The OUT to INN pseudo-resistor pair saturated over part of every
       period, because its replica could not pull PR_FB below about
       0.28 V while OUT clipped to ground. Its restoring current was bounded
       and it rectified the swing, so OUT's DC level and the amplitude rang
       together over a mode of 5.7 to 9.6 ms at a damping ratio of 0.28 to
       0.35, and the 2% settling came 5.3 to 8.8 ms after t90 at tt and
       three points of ss_cold. A linear stand-in of the pair's
       small-signal value removed the mode.
     - high
     - The two pairs are replaced by an rhigh low-pass from OUT to OUTF and
       two anti-parallel PMOS from OUTF to INN, whose current rises as a
       sinh of the DC error (design note of wien_gain, section 1). The PR_INN
       sink of wien_bias goes.
     - The envelope study (doc/reports/envelope_study.rst), settle_ms of
       the osc bench at every corner in ``signoff run``, and the settle_ms
       column of calib/wien_osc.csv at all 62 points.
   * - R36
     - The supply step at the review corner fs_hot_split gave a step ratio
       of 0.025. VCM falls by 123 mV, and OUT's DC level on the old element
       overshot to 260 mV below VCM and rang with a period of about 3.7 ms,
       first clipping the swing on ground and then, through Cb, lifting VX
       106 mV above VCTRL, where the loop gain is about 0.97.
     - high
     - The DC element of R35. OUT's DC level then settles 0.6 ms after the
       step without overshoot (design note of the Wien network and top
       level, section 4.3).
     - ``make review``, section 6, at fs_hot_split and two other review
       corners at 1.32 V, each calibrated there.
   * - R37
     - Each operating point of the loop decks took about 500 iterations of
       dynamic gmin stepping on the whole oscillator, so the loop bench
       took 12.7 CPU-seconds at tt on the schematic against its budget of
       10 on the extracted cells, and the calibrator's TRIM_GAIN searches
       took most of its time.
     - medium
     - Each loop deck with more than one analysis starts every operating
       point from a .nodeset of every node at its first one, found by a
       run of its own with the same header and so the same mismatch. The
       loop bench then took 4.4 CPU-seconds and gave the same loop gains to
       four places.
     - Tests loop-39 to loop-42, and the README table of each bench's CPU
       time.
   * - R38
     - The start-up run of sample 17 of tt stopped with too small a time
       step at TAP1 near the end of the supply ramp, when the bias core
       started, and the calibrator counted the run as a candidate that
       never starts, so it left out the VCTRL of least loop gain and wrote
       an open row. A ramp of 200 us ran it through but stopped samples 4
       and 5 of ss_cold the same way, and a truncation tolerance of 1, Gear
       steps, itl4 = 100 and gmin = 1e-12 each left one of the three decks
       stopped.
     - medium
     - The osc bench puts 1 aF from every node to ground (``.option
       cshunt``), which ran all three decks through with the ramp of
       100 us, and moved the frequency at tt by 0.007% and the amplitude by
       less than 0.01%. 1 fF ran them through too, but moved the frequency
       by 3.6%, over the hundreds of internal nodes of the cap_cmim models.
       The next calibration stopped the same way at samples 3 and 8 of
       ss_cold at 1 aF, which ran at 10 aF, so a run whose time step
       collapses is made again at 10 aF and then at 100 aF, and fails if it
       collapses at all three. A run that ngspice did not finish fails the
       calibration of its point instead of leaving its candidate out.
     - Tests calib-63, calib-64 and loop-43 to loop-45, and the calibration
       table.
   * - R39
     - At samples 3 and 8 of ss_cold the margin rule took TRIM_GAIN 5 at one
       Wien code and 6 at the next, VCTRL moved between 0.72 and 0.81 V with
       it, and the frequency moved by about 2.7%, so the Wien code moved
       back and no triple held still within three rounds.
     - medium
     - A TRIM_GAIN code that an earlier round left is not taken again, and
       the current code is held.
     - Tests calib-51 and calib-65, and the calibration table.
   * - R40
     - Test gain-16 compares OUT/INP at tt with 1 + C2/(Cb in series with
       Cvar). With the new element it gives 3.362 against 3.319, 1.3%
       apart, over its 1%. With XDX and XDY replaced by an ideal 800 MOhm in
       a study deck the loop gives 3.326, so the pair's gate capacitance
       adds about 1.1%: XDY's gate follows OUTF, not INN, so its channel
       loads INN beside C2.
     - low
     - Not mended: the sizing measures C2 and the leg in the cell, and
       gain-16a, with the leg measured there, agrees within 1%. gain-16 is
       a listed miss.
     - ``tclsh study/gain16_element.tcl``, and the row
       alosize:misses:gain-16 in signoff/pending.
   * - R41
     - With the pair from INN to VCM gone, INN's own time constant with OUT
       held, its element's resistance across C2 and the leg, is 0.70 to
       1.26 ms over the six corners, over the 1 ms of the settling rule at
       tt and ff_hot_slow_rc.
     - medium
     - The rule is applied to the DC restoring loop, which is what a
       start-up error has to clear: with the amplifier holding INN at INP,
       the element charges only the leg, so OUT's DC level settles with the
       element's resistance times the leg, 0.27 to 0.40 ms. INN's own
       constant is printed beside it and does not bind. This reading of the
       rule is a judgement of this step, and the settling of every point
       in the table (settle_ms) is the figure that shows it.
     - ``make gain`` at commit 64a0079 (doc/reports/wien_gain.rst, section
       5), and the settle_ms column of calib/wien_osc.csv.

The runs of this step are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - what it shows
   * - ``tclsh study/envelope.tcl all`` (doc/reports/envelope_study.rst),
       old circuit at commit d0086d8 and new at commit 5fff276
     - The mode of R35 on the old circuit at tt and three points of
       ss_cold, its absence with the linear stand-in and on the new
       circuit.
   * - ``tclsh study/supply_step.tcl`` at fs_hot_split, old circuit at
       commit d0086d8 and new at commit 7df35d4
     - The mechanism of R36: step ratio 0.025 on the old circuit and 0.751
       on the new.
   * - ``make calibrate`` at commit 1d3799b (the committed
       calib/wien_osc.csv)
     - 62 rows ok in 147.2 CPU-minutes against the budget of 150, worst
       frequency error +1.14% (sample 7 of ss_cold), and settle_ms at most
       0.08 ms after t90 (sample 4 of ss_cold), which is the run of R33.
   * - ``tclsh study/bench_time.tcl 50 10 0.81`` at commit 5fff276
     - Each bench's CPU time at tt on the schematic and on the extracted
       cells, within the budgets of R33 (README, section 7).
   * - ``make review`` at commit 71019f8 (doc/reports/wien_review.rst)
     - The trim bench's short form within 0.06% of a run of 40 ms at tt,
       ss_cold and ss_cold_fast_rc, every crossing corner holding, and the
       step ratio at fs_hot_split, ss_cold_high and ff_cold_high at 0.754,
       0.841 and 0.789 against 0.5.
