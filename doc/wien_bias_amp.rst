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
sink the small currents of the replicas that set the pseudo-resistors of
INN in wien_gain.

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
bias    PR_INN    output  sink of the replica of the INN to VCM pseudo-resistor
bias    PR_FB     output  sink of the replica of the OUT to INN pseudo-resistor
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

4 Known limits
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
