.. ----------------------------------------------------------------------------
.. wien_osc.rst   design note of the Wien network and the top level
.. ----------------------------------------------------------------------------

Wien network and top level of wien_osc
======================================

1 Wien network
--------------

The cell wien_net holds the series arm (Rs, then Cs) from OUT to INP and the
shunt arm (Rp parallel with Cp) from INP to VCM. Rs and Rp are each 2 MOhm
of rhigh at tt, in four segments of 154.4 um in series. Cs and Cp are built alike from one cap_cmim unit: a fixed
array, a 4-bit binary-weighted fine bank and a 3-bit binary-weighted coarse
bank. Every switched group of units connects through a transmission gate,
at the INP end in Cs and at the VCM end in Cp, and every trim input drives
its own inverter for the PMOS gate. Cs and Cp take the same code.

The structure follows from three rules. The fixed array is the least count
of units that makes one unit less than 3.5% of the smallest total, which
gives 29 units (3.45%). The coarse step is the least count of units that
reaches a range of 3.4 to 1 and holds the simulated need with three units to
spare at each end, and it must stay under the fine bank's span of 15 units,
so that the two banks overlap and every count of units from 0 to the top can
be set. The unit places the least and greatest need at the same ratio from
the two ends of the range.

The need is the capacitance of Cs and Cp that puts the loop's zero-phase
frequency at 25 kHz, with the tt TRIM_GAIN code and mid VCTRL. It is found
from the frequency at two sizes of the capacitors (1/f0 is linear in C) at
the six corners and at the eight mismatch samples of ss_cold and of ff_hot.
The oscillation runs below the zero-phase frequency at the same codes
(section 5), so the least need is taken at 0.85 and the greatest at 0.955 of
the zero-phase need, the ratios that the first calibration measured at the
two ends. The table below lists the sized bank (run: ``make size`` at
commit af1c39b).

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - zero-phase need at tt, least and greatest over corners and samples
     - 2.67 pF, 1.43 pF (ss_cold sample 2) to 4.83 pF (ff_hot sample 6)
   * - need of the oscillation, least and greatest
     - 1.22 pF to 4.61 pF, 3.79 to 1
   * - fixed array
     - 29 units
   * - fine bits
     - 1, 2, 4 and 8 units
   * - coarse bits
     - 12, 24 and 48 units
   * - range
     - 29 to 128 units, 4.41 to 1
   * - unit
     - 37.43 fF, cap_cmim 4.940 um square
   * - switch widths, fine then coarse bits (L = 0.13 um)
     - 0.15, 0.15, 0.30, 0.59, 0.88, 1.75 and 3.49 um

The need of the oscillation spans 3.79 to 1, more than the 3.37 to 1 of the
zero-phase need and the 3.0 to 3.14 that the plan estimated. The amplifier's
lag at ss_cold grows as the trim raises f0 towards 25 kHz, the mismatch
samples at ss_cold spread f0 by about 8% through the bias current and so the
gain-bandwidth, and the samples of ss_cold that settle only at a high loop
gain clip harder and run up to 15% below their zero-phase frequency.

Each switch's on-resistance is under 1% of the reactance of its group of
units at 25 kHz. It was simulated for a 1 um gate at VCM of every corner,
and the width of each bit scales from the worst of those runs (ss_cold,
where VCM is 0.52 V on 1.08 V).

The codes overlap, so a code is not monotonic in capacitance. The benches
order the codes by their count of units and take for each count the code
with the highest coarse setting that the fine bank can complete
(``wien::ordered``).

2 Top level
-----------

netlist/wien_osc.spice holds the subcircuit wien_osc and the five cells it
instantiates, so that the file stands alone as the schematic of the block.
Its ports are those of the plan's port table, with each bus from its least
significant bit.

The calibration table and the figures of this note hold with OUT unloaded. A
capacitive load on OUT lowers the frequency, so OUT must drive a buffer, or
the codes must be found with the load in place.

3 Changes to the gain network
-----------------------------

The first transients of the whole oscillator at tt (runs of the osc bench on
hand-edited copies of the netlist, not kept) showed two faults in the gain
network of the previous step, and both were mended in the cells.

The pseudo-resistors of INN rectified the swing. Each was one long PMOS
whose gate follows a replica at one of its two terminals, so it conducted
exponentially in one direction and at a fixed saturated current in the
other. With 0.2 V of swing across the OUT to INN element the mean of OUT
settled about 0.43 V above INN and the output clipped at VDD. Each
pseudo-resistor is now two PMOS in series, each with its gate on a replica
at its own outer node, so that the current saturates at the same value in
both directions. The device on the INN side takes its replica at INP, which
follows INN within the loop gain and has a DC path through Rp, so the
replica's current does not reach INN. The bias cell has a third sink for
it (PR_INP), and each device of a pair is half the length of the single
device it replaces.

The n-well of the varactor sat on VX. VX follows OUT through Cb, so with the
output near the rails VX fell about 0.2 V below VSS and the well's junction
to the substrate conducted. The mean of VX left VCTRL, and the amplitude
wandered with the time constant of the VX rhigh. The PMOS varactor now has
its gate on VX and its n-well, source and drain on INN. The C-V study is
run in that orientation. The svaricap, not a candidate, keeps its
orientation, because its model gives no number at ff and 85 C with its well
on VCM.

With these changes the thick-oxide PMOS holds the design target of 0.93 and
1.17 at all six corners in the loop study (run: ``make size``), and the
listed miss gain-17 of the previous step passes. The TRIM_GAIN step is now
1.9% of C2 at the tt code, because the picks need slightly more range.

4 Oscillation
-------------

The output swing is limited by the rails, as in the reference paper on the
sub-uW 22 kHz oscillator (section IV). The distortion is therefore 5 to 13%
at the calibrated loop gains, against the stretch row's 2%.

4.1 The slow envelope mode
~~~~~~~~~~~~~~~~~~~~~~~~~~

Up to commit d0086d8, INN took its DC level from two symmetric pairs of
saturating PMOS pseudo-resistors, one from OUT to INN and one from INN to
VCM (section 3). After the start the amplitude and the DC level of OUT
relaxed together over a lightly damped mode of several milliseconds. The
study below ran the osc bench's circuit for 40 ms from a supply ramp, with
no step, at the codes of the table of commit 38c4a90 and the VCTRL of
least loop gain that keeps the 1.01 rule there (0.81 V at tt and 0.72 V at
the three points of ss_cold, from ``tclsh study/vctrl_rule.tcl`` on the old
checkout), and measured every node's mean over each period (runs:
``tclsh study/envelope.tcl all``, report doc/reports/envelope_study.rst, old
circuit at commit d0086d8).
The figures are listed below, with the mode read from the extremes of OUT's
DC level after t90.

=================  =======  ==========  ============  ===========  ========  =======
point              t90 (ms) settle (ms)  settle - t90  OUT - VCM    mode      damping
                                         (ms)          (mV)         (ms)      ratio
=================  =======  ==========  ============  ===========  ========  =======
tt                 5.99     12.13       6.14          -132.5       6.54      0.33
ss_cold            13.79    20.40       6.61          -164.7       6.59      0.28
ss_cold sample 2   14.61    19.93       5.33          -192.1       5.66      0.35
ss_cold sample 5   7.90     16.67       8.77          -80.1        9.63      0.34
=================  =======  ==========  ============  ===========  ========  =======

OUT is the node whose DC level moves with the envelope. At tt its mean
over a period swings by 545 mV over the run and by 129 mV after t90, and
PR_FB (113 mV) and VX (90 mV, through Cb) follow it, while INN, INP, VCM,
TAP1 and VBP move by 3 mV or less after t90. The mechanism is the OUT to
INN pair. OUT clips from rail to rail, the replica on OUT cannot pull PR_FB
below about 0.28 V, so the pair saturates over part of every period. It then
rectifies the swing, and its restoring current is bounded by the replica's,
so a DC error of OUT is restored at a rate that depends on the amplitude,
and the DC loop and the amplitude loop ring together.

The second run replaced the OUT to INN pair by a linear resistor of its
small-signal value (796 MOhm at tt, 849 MOhm at ss_cold) in a study deck
only, with everything else as before. The mode is gone: t90 is 1.72 ms and
the 2% settling 1.72 ms at tt (2.40 and 2.44 ms at ss_cold), and OUT settles
11 mV below VCM at tt. The linear element has the same small-signal
resistance as the pair, so the pair's saturation, not its size, sets the
mode.

4.2 The DC element
~~~~~~~~~~~~~~~~~~

The element is now an rhigh low-pass from OUT to OUTF and two anti-parallel
PMOS from OUTF to INN whose gates follow replicas at OUTF and INP (design note
of wien_gain, section 1). Its current rises as a sinh of the DC error, so it
restores a large error fast and does not saturate, and the low-pass keeps
its swing small. The pair from INN to VCM is gone, so the DC gain of the
stage is one. The same study on the new circuit (runs new_tt, new_ss_cold
and new_ff_hot of the report, at commit 5fff276) finds no mode, with the
figures below.

=================  =======  ==========  ============  ===========
point              t90 (ms) settle (ms)  settle - t90  OUT - VCM
                                         (ms)          (mV)
=================  =======  ==========  ============  ===========
tt                 2.10     2.14        0.04          +0.2
ss_cold            3.22     3.26        0.04          +17.7
ff_hot             0.74     0.74        0.00          -7.7
=================  =======  ==========  ============  ===========

The DC restoring loop settles with the element's resistance times the leg,
0.27 to 0.40 ms over the six corners (``make gain`` at commit 64a0079,
doc/reports/wien_gain.rst, section 5), between the floor of 30/w0 = 191 us that the reactance rule sets
and a fifth of the 2 ms settling target. The element is at least 38.5 times
the leg's reactance at every corner (``make size`` at commit 48b52a8), and INN's own time
constant with OUT held, 0.70 to 1.26 ms, no longer binds, because the
amplifier holds INN at INP.

4.3 The supply step
~~~~~~~~~~~~~~~~~~~

At a review corner outside the six of the specification (process fs, 85 C,
1.32 V, res bcs, cap wcs), calibrated there, the old circuit fell to 2.5%
of its settled amplitude after the step to 1.08 V and regrew about 3 ms
later. The run of the osc bench's circuit with every node's mean over each
period (``tclsh study/supply_step.tcl`` on the old checkout of commit
d0086d8 and on commit 7df35d4, run output in build/study/) shows why. VCM
falls by 123 mV within 0.13 ms of the step, and INN follows it within 8 mV.
On the old circuit OUT's DC level, still drifting 127 mV below VCM before
the step, overshoots to 260 mV below VCM 0.7 ms after it and then rings with
a period of about 3.7 ms. While it is low, the bottom of the swing sits on
ground for 18 to 25% of each period and the amplitude falls to 0.49 of its
value. As it swings back up, Cb pushes VX 106 mV above VCTRL, and the loop
gain falls to about 0.97 (from the loop-gain rows at that VX, and from the
growth per period), so the amplitude collapses to 0.025 with no clipping,
then regrows, and the cycle repeats more weakly. On the new circuit OUT's
DC level moves by 33 mV, settles within 5 mV of its final value 0.6 ms after
the step without overshoot, and the least amplitude after the step is 0.751
of the settled one (0.754 in the osc bench). The runs of ``make review``
at this corner and at two others at 1.32 V are listed in the design
review, section 11.

5 Calibration
-------------

The calibrator and its table are described in the README (section 5). Its
first run on the schematic (``make calibrate`` at commit 417338a, on the bank
of 44.5 fF units with coarse bits of 10 units) gave the findings below, and
the bank was resized for the last of them.

The frequency of the oscillation lies below the loop's zero-phase frequency
at the same codes, because the output clips at the rails and the limit
cycle's phase differs from the small-signal one. At tt Wien code 49 gives
24.85 kHz in the AC runs and 23.76 kHz in the start-up run, 4.4% lower, and
the corners lie between 2.5% (ff_hot_low) and 6.2% (ff_hot_slow_rc) lower.
The calibrator therefore moves its estimate by the error of the start-up run
before it searches by transient, three units of Cs at tt, and the search then
needs one or two transients at most corners.

After a start the amplitude and the DC level of OUT relax slowly towards
their settled values, over a lightly damped mode of several milliseconds.
At tt the frequency of eight periods moves by about 0.4% between 2 and
10 ms, and at ff_hot it settles within 3 ms. The trim bench therefore waits
5 ms after the growth and averages the last 100 periods, and its short form
is compared with a run of 40 ms in ``make review``.

At several mismatch samples of tt and of ss_cold the VCTRL of least loop
gain never settles within the osc bench's 5% by 12 ms, and the calibrator
takes the next candidate, at a loop gain of about 1.07 and 16 to 26% of THD.
At ff_hot and ff_hot_slow_rc the candidate of least loop gain is the top of
the VCTRL grid (1.08 V), where the loop gain is still about 1.10 at the
corner's supply.

The samples of ss_cold that settle only at a high loop gain clip harder and
run up to 15% below their zero-phase frequency. Sample 1 of ss_cold reached
only 23.94 kHz at Wien code 0, the end of the range, so the row
freq_trimmed_mc_extremes failed there, and samples 3 and 7 were calibrated
at code 0. The bank is now sized from the need of the oscillation at both
ends (section 1), which gives a coarse step of 12 units and a range of 4.41
to 1.

The table was made again on the netlists as drawn, with the input pair and
load in fingers and the long devices of wien_bias in series segments
(``make calibrate`` at commit af1c39b). Samples 2 and 4 of ss_cold settle
only at VCTRL 0 V there and run below the range at Wien code 0, at 23.54 and
24.15 kHz, so the row freq_trimmed_mc_extremes misses on the schematic
(case R24 of the design review).

The table was made once more after Cb was split into units and Rs, Rp and
the VX rhigh into segments (``make calibrate`` at commit 38c4a90). It holds
53 rows ok, 7 late, one open (sample 5 of ss_cold at 24.85 kHz) and one out
of range (sample 2 of ss_cold at 24.36 kHz at Wien code 0), and its
frequencies span 24.36 to 25.28 kHz. Sample 4 of ss_cold now lies inside
the range at code 0 (24.90 kHz). Against the table of commit af1c39b the
Wien code moved at 29 of the 62 points, by -6 to +7 units, TRIM_GAIN at 28
points, by one code either way, and VCTRL at 17 points, by -0.18 to
+0.45 V.

The table was made once more with the DC element of section 4.2, the
calibrator's prediction of the Wien code from two trim runs, the TRIM_GAIN
search from the last round's code and the seeded loop decks (``make
calibrate`` at commit 1d3799b, the committed calib/wien_osc.csv). It holds
62 rows ok, with no late, open or out-of-range row, and took 147.2
CPU-minutes against the 671 of commit 38c4a90. The figures are listed
below against that table.

.. list-table::
   :header-rows: 1

   * - figure
     - commit 38c4a90
     - commit 1d3799b
   * - rows
     - 53 ok, 7 late, 1 open, 1 out of range
     - 62 ok
   * - worst frequency error
     - -2.54% (24.36 kHz, ss_cold sample 2)
     - +1.14% (25.29 kHz, ss_cold sample 7)
   * - least and greatest calibrated loop gain
     - 1.022 (tt sample 27) to 1.179 (ss_cold sample 7)
     - 1.011 (ss_cold_fast_rc) to 1.048 (ff_hot sample 2)
   * - THD
     - 5.74% (ff_hot_low) to 32.4% (ss_cold sample 2)
     - 4.38% (tt sample 32) to 13.3% (ff_hot sample 1)
   * - t90
     - 3.67 ms (tt sample 36) to 10.29 ms (tt sample 15)
     - 0.74 ms (ff_hot sample 1) to 5.75 ms (ss_cold sample 2)
   * - settle_ms less t90_ms, greatest
     - not measured
     - 0.08 ms (ss_cold sample 4)

Every point settles within 2% of its amplitude by 0.08 ms after t90, so the
least margin to the design target of 2 ms is 1.92 ms, at sample 4 of
ss_cold. The start-up runs of samples 3 and 8 of ss_cold ran at 10 aF of
cshunt after their time step collapsed at 1 aF (README, section 4).

6 Layout
--------

6.1 Leaf cells and floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leaf cells of wien_net are Magic Tcl scripts in layout/ that place the
kit's devices through Magic's device generators and draw their own wiring.
They are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - script
     - contents
   * - wien_net_unit
     - net_unit.tcl
     - one cap_cmim unit of 4.93 um square with its top-plate contact, 6.13 um square
   * - wien_net_rhigh
     - net_rhigh.tcl
     - one rhigh segment of 0.5/154.385 um
   * - wien_net_cs_BIT
     - switch.tcl
     - transmission gate of a Cs bit with the bit's inverter, at the bit's width
   * - wien_net_cp_BIT
     - switch.tcl
     - transmission gate of a Cp bit, driven by the inverter of the Cs side

Cs and Cp share one array of 16 x 16 units at a pitch of 6.40 um, set by
the Metal5 enclosure of the MIM and the Metal5 spacing, inside a closed ring
of 68 dummy units whose plates are both on VSS. The rows run Cs, Cp, Cp, Cs
and so on, so that each arm is centred in rows and the top plates of a row
are one net (WS in a Cs row, INP in a Cp row) on one TopMetal1 strip. Each
group is spread over the rows of its arm in pairs that are point-symmetric
about the centre, and the two groups of odd count (the fixed part and F0)
share the pair nearest the centre. Each bottom plate drops through Via4 to
one of nine Metal4 tracks under its row, one track a net, and the tracks of
Cs leave to Metal3 trunks on the left and those of Cp on the right. The
switches of Cs sit at the left, between the bit nets and INP, and those of
Cp at the right, between the bit nets and VCM. Rs and Rp lie below the array
in ten rows, a dummy, Rs and Rp segments in turn, and a dummy. Every port is
labelled on metal in the top cell.

6.2 Placement report
~~~~~~~~~~~~~~~~~~~~

The tiling script records every unit that its placement loop draws and
writes build/gds/wien_net.placement and the report
build/reports/wien_net_placement.rst (lib/placement.tcl). The offset of a
group is the distance of its centroid from the array's centre, in pitches,
with the centre taken over the dummy ring. The report of the drawn array is
below (run: ``./alosize layout --cell wien_net`` at commit 611ee5a).

=====================================

The table below gives the unit count of each group and the offset of its
centroid from the array centre in pitches, as placed in layout/wien_net.tcl.

========  =====  ======  ======  ========
group     units  dx      dy      distance
========  =====  ======  ======  ========
Cs.fixed  29     -0.017  0.017   0.024
Cs.F0     1      0.500   -0.500  0.707
Cs.F1     2      0.000   0.000   0.000
Cs.F2     4      0.000   0.000   0.000
Cs.F3     8      0.000   0.000   0.000
Cs.C0     12     0.000   0.000   0.000
Cs.C1     24     0.000   0.000   0.000
Cs.C2     48     0.000   0.000   0.000
Cp.fixed  29     -0.017  0.052   0.055
Cp.F0     1      0.500   -1.500  1.581
Cp.F1     2      0.000   0.000   0.000
Cp.F2     4      0.000   0.000   0.000
Cp.F3     8      0.000   0.000   0.000
Cp.C0     12     0.000   0.000   0.000
Cp.C1     24     0.000   0.000   0.000
Cp.C2     48     0.000   0.000   0.000
Cs        128    0.000   0.000   0.000
Cp        128    0.000   0.000   0.000
========  =====  ======  ======  ========

Every group but the fixed parts and F0 is centred exactly. A single unit
cannot sit on the centre of an even array, and the nearest Cp position is
1.5 rows from it, so the largest offset is 1.581 pitches (10.1 um), at
Cp.F0.

6.3 Area of the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The areas below are signoff's figures of the cells drawn so far, beside the
plan's budget, from the sign-off of .ci/run on a clean clone at commit
d1d4b6a.

.. list-table::
   :header-rows: 1

   * - cell
     - budget (um2)
     - drawn (um2)
     - size (um)
   * - wien_ref
     - 36,900
     - 36,897
     - (design note of wien_ref)
   * - wien_gain
     - 16,000
     - 16,295
     - 282.8 x 57.6
   * - wien_net
     - 13,000
     - 20,143
     - 160.9 x 125.2
   * - wien_amp
     - 2,500
     - 2,261
     - 117.4 x 19.3
   * - wien_bias
     - 2,500
     - 3,553
     - 202.9 x 17.5
   * - total of the cells
     - 70,900
     - 79,149
     -

wien_net is 7,143 um2 over its budget. The array holds 256 units where the
budget counted 228, the array with its ring of dummies takes about 13,600 um2,
and the 154.4 um resistor segments set the cell's width at 160.9 um. Running
Rs and Rp under the array would save about 1,600 um2. wien_gain is 295 um2
over, for the two low-pass units of its DC element, and wien_bias 1,053 um2
over. The cells leave 851 um2 of the stretch row's 80,000 um2 for the
top-level wiring, against the 9,100 um2 that the plan sets aside.
