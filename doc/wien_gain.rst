.. ----------------------------------------------------------------------------
.. wien_gain.rst   design note of the gain network
.. ----------------------------------------------------------------------------

wien_gain
=========

1 Circuit
---------

wien_gain sets the closed-loop gain of the amplifier to 1 + C2/(C1 + Cvar)
after eq. (5) in section III.B of A Sub-uW 22-kHz CMOS Oscillator for Ultra
Low Power Radio. The feedback leg from OUT to INN is the varactor in series
with the block capacitor Cb. The varactor is two units of sg13_hv_pmos, each
10 x 10 um in its own n-well, with the gate on VX and source, drain and
well on INN, so that VX, which follows OUT and falls below VSS near the
rails, meets only oxide. Cb is fourteen equal cap_cmim units from OUT to
VX, because the kit's rules refuse a MIM of more than 5,625 um2 (MIM.g) and
Magic's generator draws no side longer than 30 um. C1 is not drawn, because a
fixed capacitor in the leg only narrows its swing. C2 is a fixed cap_cmim
from INN to VCM in parallel with the TRIM_GAIN bank.

The bank has one cap_cmim for each bit, sized by runs to 1, 2, 4, 8 and 16
steps. The bottom plate of each bit goes to VCM through a transmission gate,
and each bit input drives its own inverter for the PMOS gate, so INN sees only
capacitor plates. Each bit is one device rather than an array of units,
because the series resistor in the kit's cap_cmim model gives every unit a
node on INN, and with 31 of them the operating point of the closed amplifier
is not found.

INN has no DC path to VCM. It takes its DC level from OUT through a
low-pass and a DC element in series, so the DC gain of the stage is one and
the amplifier holds OUT's mean at INP's. The low-pass is an rhigh resistor of
20 MOhm at tt (31 segments) from OUT to OUTF and two cap_cmim units of 1 pF
each from OUTF to VSS, a time constant of 40 us, so OUTF carries about a
sixth of the swing of OUT at 25 kHz. The DC element is two sg13_lv_pmos of
0.15 x 40 um in anti-parallel between OUTF and INN. XDX has its source and
n-well on OUTF and its gate on a replica diode-connected from INP, which
follows INN within the loop gain. XDY has its source and n-well on INN and its
gate on a replica diode-connected from OUTF. Each replica is 0.15 x 2 um and
is sunk by an NMOS output of the bias cell (PR_INP and PR_FB), so each device
conducts with a gate drive of Vsg of its replica plus the DC error across
the element. The current of the pair rises as a sinh of that error, with a
small-signal resistance near zero error of 580 to 868 MOhm over the six
corners (run: ``make size`` at commit 48b52a8), at least 38.5 times the
reactance of the leg, at ss_cold_fast_rc. No replica sits on INN, so no
replica current flows into it.

The element replaced two symmetric pairs of series PMOS, one from OUT to INN
and one from INN to VCM, each saturating at a current set by its replica.
With OUT swinging rail to rail, the replica on OUT could not follow it below
about 0.28 V, the OUT pair saturated over part of every period, and its DC
restoring current was limited, so OUT's DC level and the amplitude relaxed
together over a lightly damped mode of several milliseconds (the design note
of the Wien network and top level, section 4). The low-pass keeps the swing
at the element small, and its expansive current restores a large DC error
fast, so the DC loop settles with the element's resistance times the leg.

VX takes its DC level from VCTRL through an rhigh resistor of 24.8 MOhm at
tt, drawn as 37 segments of 197.5 um in series. A complementary pseudo-resistor was tried there first. Its resistance
changed by about 100 times over the VCTRL sweep where neither device had
headroom, and it would carry the full swing of OUT. The resistor's spread of
0.66 to 1.45 over the corners fits between the reactance rule and the
settling rule.

The ports of the cell are listed below.

============  ========  ====================================================
port          kind      function
============  ========  ====================================================
VDD, VSS      supply    supply and ground
OUT           input     amplifier output, far side of Cb and of the
                        low-pass to the DC element
INN           output    amplifier inverting input
INP           input     amplifier non-inverting input, reference of the
                        INN-side replica
VCM           input     0.6 V divider tap, return of C2 and the bank
VCTRL         input     varactor control, 0 V to VDD
TRIM_GAIN[k]  input     bit k of the C2 bank, 1 switches the bit in
PR_FB         bias      sink of the replica at OUTF, gate of XDY
PR_INP        bias      sink of the replica at INP, gate of XDX
============  ========  ====================================================

2 Sizing
--------

``make size`` sizes the cell after the amplifier, in the steps below.

1. A C-V study at 25 kHz of one unit of each thick-oxide candidate, with its
   gate on the real VCM tap and VCTRL from 0 V to VDD, at ss_cold, tt,
   ff_hot and ff_hot_low.
2. Cb is 20 times the largest varactor capacitance of the study, at cap bcs.
   C2 starts at the value that puts the geometric mean of the ideal loop
   gain (1 + C2/Cl)/3 on that of 0.93 and 1.17 at tt.
3. The length of the DC element is the shortest of a list whose
   resistance near zero error, from two operating points 1 mV either side,
   is at least 36 times the reactance of the leg and of C2 at every corner.
   The low-pass rhigh is 20 MOhm at tt, and its cap_cmim the time constant
   over it, in the least even count of units no larger than 30 um. The
   rhigh of VX follows from the reactance rule at its least resistance and
   the least Cb.
4. A scan of C2 with a 6-bit bank of 1.8% steps from 0.6 times the start
   value runs the loop study at every code and corner. At each corner the
   margin rule picks the code, and the bank is sized to hold the picks of all
   six corners with two steps to spare at each end.
5. The fixed part of C2 is then lowered by what code 0 of the built bank
   measures above its design value, about 10 fF of switch junctions.

The candidates are studied in the order that spec/wien_osc.tcl gives
(gain.candidates), and the first that holds the design target at every
corner is kept. If none holds it, the first is kept and the sizing notes say
so.

3 Results
---------

The C-V study, the loop study of every code at the six corners, the
measured bank, the ends of the bank, the halved C2, the DC errors and the
time constants are in doc/reports/wien_gain.rst, by ``make gain``.

At the margin-rule code every corner holds the specification's 0.95 and
1.15 and the design target of 0.93 and 1.17, with the smaller margin to the
specification least at ss_cold_fast_rc (0.027) and ss_cold (0.030). The
bank has five bits and steps by at most 1.92% of C2 at the tt code. C2
rises monotonically code by code and spans -17.1% to +41.8% about the tt
code, with every pick at least two steps inside it. With C2 and every bit
halved, the greatest loop gain stays below 1.15 at every corner, so the
fault c2_halved can fail loop_gain_high. The INN, OUT and VX errors stay
under 2.0 mV at every corner, and the time constants stay at 0.41 ms or
less for INN and 0.64 ms or less for VX (run: ``make gain`` at commit
8b4a4aa, on the netlists as drawn).

At tt the picked code 10 gives a loop gain of 0.919 to 1.194 over the VCTRL
sweep at an untrimmed zero-phase frequency of 21.3 to 21.4 kHz, against
0.914 to 1.186 and 21.3 to 21.5 kHz before Cb was split into units and the
long devices into segments (``make gain`` at commit 9b96911).

4 Known limits
--------------

The thick-oxide PMOS tunes by about 1.47 to 1 at -40 C, so the loop gain at
ss_cold reaches only 1.28 to 1 over the VCTRL sweep at its pick (0.919 to
1.180, run: ``make gain`` at commit 8b4a4aa), just over the 1.258 to 1 that
the design target needs. The trial sizings below were run with ``make size``
on the working tree of an earlier step, before the sinks were segmented,
and read from its notes. None of them held the design target and the
settling rule together.

================================================  ===========================
trial                                             smaller margin at ss_cold
                                                  and ss_cold_fast_rc
================================================  ===========================
Cb 10 times the varactor, scan of every other     about 0.02 and 0.02, read
code                                              to two places only
Cb 20 times, wide replicas, VX by a               0.020 and 0.018
pseudo-resistor
Cb 20 times, sinks of 1500 um                     0.021 and 0.021, but the INN
                                                  resistance spreads 3.2 to 1
                                                  over the corners, which
                                                  breaks the 1 ms rule
Cb 20 times, sinks of 500 um                      0.017 and 0.015
three varactor units, Cb 15 times, sinks of       0.017 and 0.018
500 um
Cb 20 times, sinks of 800 um (kept)               0.0197 and 0.022
Cb 20 times, sinks of 800 um, and 1600 um for     0.018 and 0.020: the loop
the OUT to INN replica, so that device is 60 um   gain over VCTRL reaches 1.267
                                                  to 1 at ss_cold, but its
                                                  design-target window, about
                                                  0.7% of C2 wide, falls between
                                                  two codes of 1.8%
sg13_hv_svaricap, Cb 20 times                     none: the operating point was
                                                  not found at three of 104
                                                  points of one run at tt
================================================  ===========================

At ss_cold the design-target window is narrower than a step of the bank, so
a finer bank would land a code in it only some of the time. The bank keeps
its five bits of 1.8%, which also keep the halved C2 below 1.15.

The svaricap tunes by about 1.8 to 1 (section 2 of the report), but the
operating point of the closed amplifier with it failed in the loop study,
and the sizing that included it took about 50 minutes of processor time
against about 9 without it. It is therefore not in gain.candidates.

At tt, mid VCTRL and the tt code, OUT/INP is 3.362, against 3.319 from
1 + C2/(C1 + Cvar) with Cvar from the C-V sweep, 1.3% apart, so test gain-16
is a listed miss. With XDX and XDY replaced by an ideal 800 MOhm from OUTF to
INN in a study deck, OUT/INP is 3.326, so the pair's gate capacitance adds
about 1.1%: XDY has its gate on the replica of OUTF, which does not follow
INN, so its channel loads INN beside C2 (study/gain16_element.tcl at commit
48b52a8). The sizing measures C2 and the leg in the cell, and test gain-16a,
with the leg measured there, agrees within 1%.

The loop study runs on the Wien network at its sized values without trim,
so its zero-phase frequency lies between 13.6 and 37 kHz, and the
amplifier's lag at the trimmed 25 kHz differs from the one seen here.

The DC element is linear only for a few Ut. The low-pass brings the swing
across it down to about a sixth of OUT's less a third at INN, where the
series pairs it replaced saw about two thirds of OUT's and saturated. The
single-device elements of the first sizing rectified that swing, the
symmetric pairs replaced them (the design note of the Wien network and top
level, section 3), and the anti-parallel pair with its low-pass replaced the
pairs (section 4 there).

5 Layout
--------

5.1 Leaf cells and floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leaf cells are Magic Tcl scripts in layout/ that place the kit's devices
through Magic's device generators and draw their own wiring. They are listed
below.

.. list-table::
   :header-rows: 1

   * - cell
     - script
     - contents
   * - wien_gain_cb, wien_gain_c2, wien_gain_bit0 to bit4
     - gain_cap.tcl
     - the Cb unit (27.91 um square), C2 and the five bank capacitors, each a cap_cmim with its top-plate contact
   * - wien_gain_rhigh, wien_gain_chain, wien_gain_lpf_rhigh, wien_gain_lpf
     - gain_chain.tcl
     - one rhigh segment of 0.5/197.485 um and the VX chain of 37 segments, and one of 0.5/199.24 um and the low-pass chain of 31, each in rows 0.8 um apart joined at alternate ends on Metal1
   * - wien_gain_cf
     - gain_cap.tcl
     - the low-pass cap_cmim unit (25.77 um square), two of them from OUTF to VSS
   * - wien_gain_varactor
     - gain_varactor.tcl
     - one sg13_hv_pmos of 10/10 um in its own n-well, gate on VX, source, drain and well on INN, with its n-tap
   * - wien_gain_pseudo
     - gain_pseudo.tcl
     - the two replicas (0.15/2 um) and the anti-parallel DC element (two of 0.15/40 um), one n-well for each body net (INP, OUTF and INN from the bottom), each drain strapped on Metal1 to the other well's source
   * - wien_gain_switch
     - switch.tcl
     - the trim switch leaf at the bank's width of 0.3 um, one for each TRIM_GAIN bit

Cb fills the left of the cell in two rows of seven units, on one Metal5
sheet (VX) under one TopMetal1 plate (OUT). The VX chain and, below it, the
low-pass chain run under it. The
MIM sits between Metal5 and TopMetal1, far above the poly, and the kit's
rules have no spacing between the two. The chain starts at VCTRL at the left
end of its lowest row and ends at VX in the array's right margin, where it
is tied to the Metal5 sheet. The low-pass chain starts at OUT on an island
left of the array, and OUTF runs on Metal4 down the gap between Cb and the
middle column to the two low-pass units, which sit side by side at the
bottom of that column over the DC element. The DC element and the two varactor
units sit in the middle column, the INN tie of the DC element beside the INN
wire, and C2 with its bank and switches in the
right column, the switches at the VCM end under C2's bottom plate. The
bank capacitors sit under the switches in two rows (bits 4 and 2, then
bits 3, 1 and 0). The bottom plates of bits 4 and 3 are 13.98 and 10.22 um
wide and face each other across the rows over 10.22 um, so the rows are
placed 0.60 um apart (Mn.f). Within a row the plates are 0.40 um apart,
because each pair there faces over less than 10 um (plates read from the
GDS of ``make gds`` at commit b57c240). The
ThickGateOx marker covers only the two varactor units, about 30 um from the
nearest thin-oxide device. Every port is labelled on metal in the top cell.

5.2 The VX element
~~~~~~~~~~~~~~~~~~

The 7,307 um of rhigh strip needs about 5,800 um2 at its pitch of 0.8 um,
which does not fit beside Cb in the area budget of 16,000 um2. A
pseudo-resistor would fit, but VX follows the full swing of OUT through Cb.
The vx bench (bench/tran_vx.sp) drives OUT with 0.4 V at 25 kHz about VCM,
and INN and INP with a third of it, on two copies of the cell. One is fed
from VCTRL as drawn. The other is fed through a pseudo-resistor in series
with its VCTRL port, built as the INN pseudo-resistors of commit a0439ca were: two
sg13_lv_pmos of 0.15/20 um in series with their gates on a replica of
0.15/10 um diode-connected from VCTRL and sunk by 300 pA. VCTRL steps from
0.6 V to 0.7 V at 10 ms. The table below lists the shift of the mean of VX
from VCTRL over 8 to 10 ms, and the share of the step that the mean of VX
has followed over 18 to 20 ms (run: ``./alosize bench --bench vx`` at
commit a0439ca).

===============  ===========  ==========  ===============  ==============
corner           rhigh shift  rhigh step  pseudo-resistor  pseudo-resistor
                 (mV)                     shift (mV)       step
===============  ===========  ==========  ===============  ==============
tt               -0.0004      1.000       -153.8           0.246
ss_cold          -0.0001      1.000       -123.3           0.278
ff_hot           -0.0010      1.000       -181.8           0.219
ff_hot_low       -0.0009      1.000       -183.6           0.224
ss_cold_fast_rc  -0.0005      1.000       -190.2           0.332
ff_hot_slow_rc   -0.0006      1.000       -125.8           0.183
===============  ===========  ==========  ===============  ==============

The device at VX sees the whole swing of OUT between its gate and source,
so it conducts far more on one half-period than on the other, and the mean
of VX settles 123 to 190 mV below VCTRL, more than one step of the
calibrator's VCTRL grid (VDD/12). Its resistance near zero bias is far
above that of the rhigh, so VX has followed only 18 to 33% of the VCTRL step
10 ms later, where the rhigh chain follows it fully. The rhigh therefore
stays, and the area is given back by drawing it under Cb, where the cell's
area is set by Cb alone.

5.3 Area and extraction
~~~~~~~~~~~~~~~~~~~~~~~

The cell is 282.80 x 57.62 um, 16,295 um2 against the budget of 16,000 um2,
295 um2 over, with the Cb array at 200.2 x 57.6 um. The middle column is
53.3 um wide for the two low-pass units, against 42.7 um before, which takes
the cell from 15,579 um2 at commit 8b4a4aa (runs: ``signoff run`` of drc and
lvs on wien_gain alone at commit 8d3e3df, clean). Against the
drawing of commit 8b4a4aa, the extracted coupling of INN falls to VCM from
2.91 to 2.03 fF and to OUT from 0.26 to 0.02 fF, and INN couples 6.0 fF to
PR_FB and 0.8 fF to PR_INP, where it coupled 9.5 fF to PR_INP.
Magic extracts each segment body of the VX chain as a floating node with
about 0.85 fF to VX and 14 fF to VSS. The body nodes do not connect to the
resistor's terminals, so a simulation of the extracted netlist sees only the
capacitance of the segment heads (6.4 fF to VSS and 0.6 fF to VX over the
36 joints). The Metal5 sheet shields the chain from OUT. The wiring adds
23.2 fF from VX to OUT, 73.5 fF from VX to VSS and 23.4 fF from VX to INN,
the last counted by Magic over the varactor gates on top of the model's own
gate capacitance.

5.4 Wide-line spacing check
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``./alosize wide`` runs a KLayout Python check (layout/wide_space.py) on the
GDS of each drawn cell. It passes only when no Metal2 to Metal5 shape lies
closer than 0.60 um to a line wider than 10 um over a run of more than
10 um (Mn.f), and it lists each such space with its run and place, the
least first. The kit's deck checks Mn.f as a shielded separation between a
metal and its part wider than 10 um, and gives no marker where two such
lines face each other (run: the kit's run_drc.py with ``--table=metaln`` on
the case bank_rows of tests/cases/wide/make_cases.py at commit b57c240,
which the check here fails). The check here therefore measures without
shielding, and stands in for that part of the drc check of ``signoff run``.
A missing cell, an unreadable GDS and a cell with no metal fail. The fault
bank_rows_close places the bank rows 0.40 um apart, and the check must fail
on the rebuilt GDS.
