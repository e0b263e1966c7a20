.. ----------------------------------------------------------------------------
.. wien_ref.rst   design note of the divider cell
.. ----------------------------------------------------------------------------

wien_ref divider
================

1 Circuit
---------

wien_ref divides the supply of wien_osc into three taps with a stack of four
diode-connected sg13_lv_nmos, whose bodies are at VSS. TAP2 is the common-mode
node VCM of the oscillator, and TAP1 is brought out for test. TAP2 carries the
VCM bypass, split between VSS and VDD so that the tap starts near its value
during the supply ramp.

The ports are listed below.

=====  =========  ==============================================
port   direction  function
=====  =========  ==============================================
VDD    supply     1.2 V nominal, 1.08 V to 1.32 V
VSS    supply     ground and the only substrate tie
TAP1   output     lowest tap, 0.3 V at 1.2 V
TAP2   output     VCM, 0.6 V at 1.2 V, with the bypass
TAP3   output     upper tap, 0.9 V at 1.2 V
=====  =========  ==============================================

2 Sizing
--------

The body effect widens the upper steps of a stack of equal devices, which
puts TAP1 at about 0.25 V at 1.2 V. Each upper device is therefore made
wider than the one below it. All four have the same length, so that their
threshold voltages shift alike over process and the taps depend mainly on the
width ratios.

``alosize size`` chooses the widths and the length in turn. It simulates
every stack of multipliers 1:a:b:c (a, b and c from 1 to 12, nondecreasing)
in one .op run at tt and 1.2 V, and keeps the stack whose worst tap error is
least. It then simulates that stack at ff_hot (85 C, 1.32 V) at each length of
the specification and keeps the shortest length whose current stays within
the design target of 40 nA. Both steps repeat until neither choice moves, in
three rounds at most, and the sizing fails when the current at ff_hot is past
the limit of the reference_current row.

The chosen devices are listed below (run: ``make size``).

======  =========  ====================  ==========
device  W (um)     L (um)                between
======  =========  ====================  ==========
XM1     0.15       45                    VSS, TAP1
XM2     0.30       45                    TAP1, TAP2
XM3     0.60       45                    TAP2, TAP3
XM4     1.20       45                    TAP3, VDD
======  =========  ====================  ==========

The widths are 1:2:4:8, and the taps are 0.2991, 0.6000 and 0.9012 V at tt
and 1.2 V, and the current at ff_hot is 39.0 nA. The branch carries 13.1 nA
at tt and 1.2 V (run: ``make corners``).

Note that the narrow devices do not scale with width. At VGS = 0.1 V the
0.3, 0.6 and 1.2 um devices carry 1.17, 1.84 and 3.59 times the current of the
0.15 um device, not 2, 4 and 8 (run: ``make size``), so the tap positions come
from the simulation and not from the nominal ratios.

3 VCM bypass
------------

The bypass is built from tiles of one sg13_hv_pmos (30 by 30 um) under one
cap_cmim (30 by 30 um). The MOS capacitor is biased in accumulation, with its
gate 0.6 V above its n-well, and has no gate current. On the VSS side the gate
is on TAP2 and the well on VSS, and on the VDD side the gate is on VDD and the
well on TAP2. Both sides therefore see the same bias and the same capacitance
at every corner, and the split holds the ratio of the tap. The MIM top plate
is on TAP2 on both sides, so its bottom-plate parasitic falls on a supply.

``alosize size`` simulates one tile at 25 kHz at every corner of the
specification and places enough tiles a side to hold 50 pF at the least.
The least tile is 3.22 pF at ss_cold_fast_rc, so 16 tiles are placed on each
side, 51.5 pF a side there and 103 pF on TAP2 in all (run: ``make size``).
No thin-oxide capacitor is placed on a tap. The only thin-oxide gates on the
taps are those of the stack itself, whose gate current is part of the branch
current that the ref bench measures.

4 Layout
--------

The layout is drawn by layout/wien_ref.tcl with the kit's Magic device
generators. The 32 tiles form two groups, one n-well each, with the TAP2
well on the left and the VSS well on the right, and the four NMOS of the
stack lie in one row below them beside a VSS substrate tie. The cell is
36,897 um2, and the extracted wiring adds 3.24 pF, mostly plate overlap
between TAP2 and the supplies (run: ``signoff run signoff/wien_osc.toml``).

5 Results
---------

The results below were measured by the runs named, on the extracted netlist
unless the row says otherwise.

==============================================  ==================================  ====================
figure                                          value                               run
==============================================  ==================================  ====================
TAP1 at 1.2 V, six corners                      0.2892 V to 0.3126 V (ff_hot)       ``signoff run``
branch current, six corners                     0.89 nA to 39.02 nA (ff_hot)        ``signoff run``
TAP2 just after the supply ramp                 26 mV below to 14 mV above          ``make ramp``
TAP1 at 1.2 V, every kit section, schematic     0.2801 V to 0.3188 V                ``make corners``
TAP1 at tt, 20 mismatch samples                 0.2979 V to 0.3013 V, 1.1 mV rms    ``signoff sim``
==============================================  ==================================  ====================

The mismatch figures were made by
``signoff sim signoff/wien_osc.toml ref --corner tt --samples 20`` on the
extracted netlist.

TAP1 moves by about 0.3 mV/K, because the width ratios set a step that grows
with the thermal voltage. The least margin over all kit sections is 10 mV,
at ff and -40 C, which is outside the corners of the specification.
