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
rails, meets only oxide. Cb is a cap_cmim from OUT to VX. C1 is not drawn, because a
fixed capacitor in the leg only narrows its swing. C2 is a fixed cap_cmim
from INN to VCM in parallel with the TRIM_GAIN bank.

The bank has one cap_cmim for each bit, sized by runs to 1, 2, 4, 8 and 16
steps. The bottom plate of each bit goes to VCM through a transmission gate,
and each bit input drives its own inverter for the PMOS gate, so INN sees only
capacitor plates. Each bit is one device rather than an array of units,
because the series resistor in the kit's cap_cmim model gives every unit a
node on INN, and with 31 of them the operating point of the closed amplifier
is not found.

INN is biased by two pseudo-resistors, one from INN to VCM and a longer one
from INN to OUT, so the two form a divider whose DC gain is close to the
capacitive one. Each is two sg13_lv_pmos in series. The device at the outer
node has its gate on a short replica of the same width, diode-connected from
VCM or from OUT, and the device at INN has its gate on a replica
diode-connected from INP, which follows INN within the loop gain. Each
replica is sunk by an NMOS output of the bias cell, so the resistance near
zero voltage is about 2 Ut over a fixed fraction of the bias current, and
the current saturates at the same value in both directions, so the swing is
not rectified. The sinks are 0.15 x 800 um, a length
chosen by trial sizings (section 4), drawn as four segments of 200 um in
series. The resistance of the INN to VCM device then ranges from 315 to
432 MOhm over the six corners (run: ``make size`` at commit a36af91).

VX takes its DC level from VCTRL through an rhigh resistor of 24.8 MOhm at
tt. A complementary pseudo-resistor was tried there first. Its resistance
changed by about 100 times over the VCTRL sweep where neither device had
headroom, and it would carry the full swing of OUT. The resistor's spread of
0.66 to 1.45 over the corners fits between the reactance rule and the
settling rule.

The ports of the cell are listed below.

============  ========  ====================================================
port          kind      function
============  ========  ====================================================
VDD, VSS      supply    supply and ground
OUT           input     amplifier output, far side of Cb and of the OUT
                        pseudo-resistor
INN           output    amplifier inverting input
INP           input     amplifier non-inverting input, reference of the
                        INN-side replica
VCM           input     0.6 V divider tap, return of C2 and the bank
VCTRL         input     varactor control, 0 V to VDD
TRIM_GAIN[k]  input     bit k of the C2 bank, 1 switches the bit in
PR_INN        bias      sink of the replica of the INN to VCM pseudo-resistor
PR_FB         bias      sink of the replica of the OUT to INN pseudo-resistor
PR_INP        bias      sink of the replica at INP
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
3. The pseudo-resistor lengths are the shortest of a list whose resistance
   is at least 36 times the reactance of its leg at every corner, and the
   rhigh of VX follows from the same rule at its least resistance and the
   least Cb.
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
1.15, with a smaller margin of 0.020 at ss_cold and 0.022 at
ss_cold_fast_rc. The design target of 0.93 and 1.17 holds at five corners
and is missed at ss_cold, where the loop gain reaches 0.927 to 1.1697
(section 4). The bank has five bits and steps by at most 1.80% of C2 at the
tt code. C2 rises monotonically code by code and spans -18.0% to +37.7%
about the tt code, with every pick at least two steps inside it. With C2
and every bit halved, the greatest loop gain stays at 1.014 or below at
every corner, so the fault c2_halved can fail loop_gain_high. The INN, OUT
and VX errors stay under 0.4 mV at every corner, and the time constants
stay at 0.51 ms or less for INN and 0.64 ms or less for VX.

4 Known limits
--------------

The thick-oxide PMOS tunes by about 1.47 to 1 at -40 C, so the loop gain at
ss_cold reaches only about 1.26 to 1 over the VCTRL sweep, against the 1.258
to 1 that the design target needs. Its smaller margin there is 0.0197
against 0.02 (run: ``make gain``). The trial sizings below were run with
``make size`` on the working tree and read from its notes. None of them
holds the design target and the settling rule together.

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
against about 9 without it. It is therefore not in gain.candidates. The
rows loop_gain_low and loop_gain_high stay open, and test gain-17 of
``make test`` is a listed miss.

At tt, mid VCTRL and the tt code, OUT/INP is 3.306, against 3.327 from
1 + C2/(C1 + Cvar) with Cvar from the C-V sweep and 3.309 with the leg
measured in the cell. The OUT to INN pseudo-resistor adds about 3 fF to the
leg, which the C-V sweep leaves out (the bodies of tests gain-16 and gain-16a,
run once with their values printed). A trial sizing with 500 um sinks needed a
pseudo-resistor of 150 um there, and the formula with Cvar then missed by
2.1%.

The loop study runs on the Wien network at its sized values without trim,
so its zero-phase frequency lies between 13.6 and 37 kHz, and the
amplifier's lag at the trimmed 25 kHz differs from the one seen here.

The pseudo-resistors are linear only for a few Ut. INN swings by about a
third of OUT, and the OUT to INN element sees about two thirds of it. The
single-device elements of the first sizing rectified that swing, and the
symmetric pairs replaced them (the design note of the Wien network and top
level, section 3).
