.. ----------------------------------------------------------------------------
.. wien_bias_amp.rst   design note of the bias and amplifier cells
.. ----------------------------------------------------------------------------

wien_bias and wien_amp
======================

1 Circuits
----------

wien_bias is a constant-gm cell in weak inversion. Two sg13_lv_nmos of one
and K = 4 units share their gate VBN, an rhigh resistor Rb sits in the
source of the wide device, and both bodies are at VSS. A 1:1 sg13_lv_pmos
mirror closes the loop and gives the gate voltage VBP, from which the
amplifier's tail and second-stage source are mirrored. Two long NMOS on VBN
sink the small currents of the replicas that set the gates of the DC
element of INN in wien_gain.

The start-up circuit works from the zero-current state on a steady supply
as well as from a ramp. The NMOS MSL, with its gate on TAP1 of the divider,
is the divider's bottom device four times longer, and holds node SU low with
about a quarter of the divider current. While SU is low, an inverter turns
the NMOS MNK on, which pulls VBP down until the core runs. The PMOS MSP on
VBP then lifts SU, and MNK turns off. MSL's current, about 4 nA at tt and
11 nA at ff_hot, is the start-up circuit's only static current
(run: ``make size``).

wien_amp is a two-stage Miller amplifier. The PMOS input pair sits in its own
n-well, tied to the tail, and loads into an NMOS mirror. The second stage is
an NMOS common source with a PMOS mirror source, and the Miller capacitor
runs from the first stage's output through an rhigh zero resistor to OUT.
INP is the non-inverting input.

The ports of the two cells are listed below.

======  ========  ======  ===================================================
cell    port      kind    function
======  ========  ======  ===================================================
both    VDD       supply  1.2 V nominal, 1.08 V to 1.32 V
both    VSS       supply  ground
both    VBP       bias    PMOS mirror gate, from wien_bias to wien_amp
bias    TAP1      input   lowest divider tap, gate of the start-up hold device
bias    PR_FB     output  sink of the replica on OUTF, the gate of XDY in wien_gain
bias    PR_INP    output  sink of the replica on INP, which stands in for INN, the gate of XDX
amp     INP       input   non-inverting input, from the Wien bridge
amp     INN       input   inverting input, from the gain network
amp     OUT       output  oscillator output
======  ========  ======  ===================================================

2 Sizing
--------

``make size`` sizes both cells at tt from the gm/ID tables of the kit's
models, which it sweeps at the six corners of the specification and keeps in
build/gmid/. Every value and its derivation is written to
build/size/wien_osc.tcl, and ``make netlist`` writes the cells from it.

Each device takes its width from a gm/ID target and its drain current at a
length that the specification file gives. Rb starts from n Ut ln(K) / Ib and
is then scaled by runs of the whole cell until the core current lies within
2% of its 30 nA target. The mirror multipliers follow from the core current.
The tail rounds up, so spare current goes to the first stage, and the second
stage keeps the current density of the NMOS load, so the first stage has no
systematic offset. Cc is gm1 / (2 pi GBW) for a GBW target of 1 MHz, and Rz
is twice 1 / gm6, which places the zero in the left half-plane.

The second stage is chosen by headroom at ss_cold. With VCM from the divider
at that corner and VGS and VSG taken from the ss_cold tables, the input
device has about 535 mV of headroom with an NMOS second stage and about
286 mV with a PMOS one, and the tail about 23 mV more than 4 Ut
(run: ``make size``).

The second stage must source the peak current of its load, the Wien network
at its sized values and the gain network's Cb in series with the varactor,
at an output amplitude of 0.3 V. At every corner its mirror current exceeds
that peak, by the least ratio of 1.78 at ss_cold (run: ``make size``). The NMOS sinks by its gate
drive, which the bias does not bound, and the transient check of both
directions belongs to the osc bench.

The two sinks are 0.15 x 800 um. Their length is set with the gain network
(doc/wien_gain.rst), because it decides how the resistance of the
pseudo-resistors follows the corners.

3 Results
---------

The sized values, the amp and bias benches at the six corners and the
current budget are in doc/reports/amp_bias.rst, by ``make characterise``.

The amplifier keeps a phase margin of at least 45 degrees at every corner
with its loads. The bias cell starts from supply ramps of 1 us to 5 ms and
from the zero-current state at every corner. The static total at ff_hot stays within the supply_current
limit, and the same total with the tail mirror ratio doubled passes it, so
tail_mirror_doubled can be caught once the osc bench exists.

4 Layout
--------

4.1 Leaf cells
~~~~~~~~~~~~~~

Each leaf cell is a Magic Tcl script in layout/ that places the kit's
devices through Magic's device generators and draws its own wiring. The
generators centre a device on the 5 nm grid, so the sizing rounds every MOS
width and cap_cmim side to 10 nm, and the layout draws exactly the sized
value. The leaf cells are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - script
     - contents
   * - wien_amp_pair
     - amp_pair.tcl
     - input pair as the row dummy, A, B, B, A, dummy (A fingers of XM1 on INN, B of XM2 on INP, 0.86/1 um each), in its own n-well on TAIL; the dummies have drain, gate and source on TAIL
   * - wien_amp_mirror
     - amp_mirror.tcl
     - load as the row dummy, A, B, B, A, dummy (XM3 and XM4, fingers of 0.25/4 um), dummies on VSS, and the six XM6 fingers of the same unit
   * - wien_amp_source
     - amp_source.tcl
     - six XMT and nine XM7 units of 0.79/4 um in an n-well on VDD
   * - wien_bias_core
     - bias_core.tcl
     - XMP1, XMP2, XMSP and XMIP in an n-well on VDD, XMIN, XMNK, and the core row dummy, MN2, MN2, MN1, MN2, MN2, dummy
   * - wien_bias_hold
     - bias_core.tcl
     - the start-up hold XMSL1, 0.15/180 um, drawn straight
   * - wien_bias_pseudo
     - bias_pseudo.tcl
     - one pseudo-resistor sink, four segments of 0.15/200 um in series, folded into rows, gates on VBN
   * - wien_switch
     - switch.tcl
     - trim switch (transmission gate from A to B and the inverter of its PMOS gate), drawn at any bank width

No device is longer than the 200 um segment of the specification. The sinks,
Rb and the zero resistor are drawn as series segments, and the netlist
writes the same segments, so that the schematic and the layout agree device
for device. The sinks in four segments carry about 22% less than one
0.15/800 um device (270 pA against 344 pA at tt, run: ``make size``).
The upper segments sit above VSS with their bodies on VSS, but the share of
that body effect in the difference was not measured. The sizing of the gain network shortened its pseudo-resistors from 30 and 50 um
to 20 and 40 um for it (design note of wien_gain, section 1).

4.2 Floorplans
~~~~~~~~~~~~~~

In wien_amp the zero resistor runs along the bottom edge in one 114 um
segment and sets the cell's width. The Miller capacitor sits over its NZ
end, and the rows of the pair, of the mirror with the second stage, and of
the PMOS sources are stacked to its right. Each drain and source net has a
Metal3 track that covers only its own fingers, which keeps the coupling
from D1 to D2 at 5.6 fF.

In wien_bias the two sinks lie at the bottom, with the three Rb segments,
the hold device and the core row above them. The core sits at the right end,
where VBN rises to the sinks' gates on one Metal2 spine.

Each cell lies inside one closed p+ substrate guard ring on VSS (Activ with
pSD, contacts and Metal1 all round), and every port is labelled on metal in
the top cell.

4.3 Guard-ring check
~~~~~~~~~~~~~~~~~~~~

``./alosize ring`` runs a KLayout Python check on the GDS of wien_amp. It
passes only when one closed ring of Activ with pSD and Metal1 (outside any
n-well) holds every MOS gate, MIM, resistor body and n-well of the cell in
its hole, carries contacts with no stretch longer than 2 um without one, and
lies on the net labelled VSS and no other. A missing, open or uncontacted
ring, a ring on another net, a device outside the ring, a missing cell and
an unreadable GDS fail. The fault guard_ring_deleted removes the ring from
the layout script, and the check must fail on the rebuilt GDS.

4.4 Area
~~~~~~~~

The areas below are signoff's figures of the drawn cells, ring included
(run: ``signoff run signoff/wien_osc.toml --only lock,drc,lvs,pex,rebuilt`` at commit c3940c6).

.. list-table::
   :header-rows: 1

   * - cell
     - budget (um2)
     - drawn (um2)
     - size (um)
   * - wien_amp
     - 2,500
     - 2,261
     - 117.4 x 19.3
   * - wien_bias
     - 2,500
     - 4,284
     - 202.9 x 21.1
   * - wien_switch (least Wien bit)
     - part of wien_net
     - 8.6
     - 2.6 x 3.3

wien_bias is 1,784 um2 over its budget. The three sinks and Rb take 2,400
um of channel and resistor at a pitch of about 0.9 um, which the budget's
estimate did not count. Shorter segments would not change that area.

4.5 After extraction
~~~~~~~~~~~~~~~~~~~~

The amp and bias benches ran at the six corners on the netlists that signoff
extracts from the layouts (report Amplifier and bias after extraction, run:
``make extracted`` at commit c3940c6). GBW moves by 0.7% or less. The bias
currents and VBP move by 0.2% or less.

The phase margin falls by 5.8% to 8.1%, to between 70.2 degrees (ff_hot_low)
and 80.7 degrees (ff_hot_slow_rc), still well above the 45 degrees of the
design. The extraction adds 27.5 fF of wiring on D2, the input of the second
stage, 19.0 fF on OUT and 12.6 fF on D1, the mirror's gate. The first lowers
the second pole and the last the mirror's pole. The same three capacitors
added to VSS on the schematic (23, 20 and 11 fF) lower the margin at tt from
80.1 to 75.9 degrees, against 74.8 degrees extracted, so 1.1 degrees are not
accounted for by them (run: the amp bench at tt on the schematic with the
three capacitors added, at commit a36af91, outside the flow).

5 Known limits
--------------

The narrow, long sinks do not follow the core current. Their current moves
by less than 2 to 1 over the corners while the core's moves by 4.8 to 1
(run: ``make size``), which is what the gain network uses to keep the
resistance of its pseudo-resistors nearly flat.

At tt the cell leaves the zero-current state in ngspice even without MNK, so
only the bias bench at ss_cold shows that the start-up circuit is needed
(tests bench-24 and bench-no-startup of ``make test``).

The core current follows n Ut ln(K) / Rb, with n of about 1.3 from the
sub-threshold slope, rather than the bulk-referenced Ut ln(K) / Rb, which is
about 34% low (tests sizing-13 and bias-ideal-formula of `make test`).
