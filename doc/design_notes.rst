Design notes
============

Failures met while the first transistor cut was brought up, each with its
cause and the fix that went in. Figures name the bench and corner that gave
them.

Mismatch bench lost its normal-mode reading
-------------------------------------------

The first mismatch deck stored its normal-mode offset with ``let`` after the
first ``op`` and read it back after the third. Every run failed with
"vector offset_normal is not available". Each ``op`` opens a new plot in
ngspice, so a vector made in the first one is not visible from the third.
The deck now reads every value at the end by plot name (``op1``, ``op2``,
``op3``).

Bias current four times too high
--------------------------------

With a 40 um degeneration resistor the beta multiplier ran at 9.7 uA instead
of 2 uA (scratch deck at tt). The NMOS pair sat in strong inversion, where
the current falls with the square of the resistance rather than in
proportion to it. The pair was resized to a W/L of 5 per unit, which keeps it near weak
inversion where the current goes as kT/q over R, and the resistor was set
for 2 uA at tt.

Long narrow devices stopped the slow corners
--------------------------------------------

The whole regulator failed its operating point on ss_cold and ss_hot, with a
misleading "timestep too small" on the core's well diode. At w=0.42 um, the
kit's nfet and pfet models for lengths of 8 um to 20 um get a negative pclm on
the ss corners, and ngspice stops with a parameter error. Both the bias
start-up pull-up and the trst_n pull-down in the top level used such a
device. Each is now a series stack of devices no longer than 15 um.

BIAS_OK held low by its own sink
--------------------------------

The first BIAS_OK detector compared a copy of the bias current with a
w=0.42 um, l=20 um NMOS whose gate sat on VIN. That device is in strong
inversion and drew 2.9 uA at tt, more than the copy at ff_cold, so BIAS_OK
stayed low while the bias ran. The start-up node itself now does the
detection.

BIAS_OK rose on a trickle of current
------------------------------------

Detecting current alone raised BIAS_OK at 10 nA to 30 nA, with VIN at 0.7 V
to 1.0 V, because any pull-up tied to the supply weakens steeply as VIN falls.
A headroom replica, one more unit of the wide NMOS against a third of the
branch current, now keeps BIAS_OK low until the mirror has headroom. BIAS_OK
rises at VIN of 1.1 V to 1.27 V with at least 0.9 uA flowing
(bias_startup bench, every corner).

Glitch on BIAS_OK at ss_hot
---------------------------

With no current flowing, the headroom node floated high and gave a glitch on
BIAS_OK near VIN of 0.73 V. A small NMOS driven from the start-up node now
holds it low while the start-up is active.

One Icarus image a run
----------------------

The first start-up bench ramped two regulators, each with its own d_cosim
controller. ngspice's ivlng runs one VVP image a run, and the second instance
stopped with "This VVP simulation has already run and can not be reused". A
second ``tran`` in the same deck lost the co-simulator as well. Both
controllers now sit in one wrapper module (benches/startup_pair.sv), built
into its own image by the Makefile.

Cc's well plate below ground on leaving a test mode
---------------------------------------------------

When GATE falls at the end of offset or quiescent test, Cc pulls its well
plate down faster than Rc can follow, until the well junction clamps it. The
function bench reads the lowest ``ccw`` as -0.48 V at tt and -0.70 V at
ff_cold, and at tt the plate stays below -0.3 V for about 1 us after
offset-test exit. This is the residual case of the plan's finding 7. The
stage-2 source switch keeps the plate high during quiescent test, and the
layout's N+ ring to VIN around Cc's well must collect what the junction
injects. No row bounds it, so the figure is printed and listed in the
design review.

Start-up overshoot near the window
----------------------------------

With a 10 us VIN ramp at 100 uA, VOUT peaks at 1.221 V to 1.226 V before it
settles, and at 1.229 V on the 1 ms ramp at ss_cold (startup bench, every
corner). An earlier cut of the circuits peaked at 1.234 V. The startup row
judges the settled value only, and the bench prints the peak as
``vout_peak_v``.
