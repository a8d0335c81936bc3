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
function bench reads the lowest ``ccw`` as -0.60 V at tt and -0.75 V at
ff_cold, both on leaving quiescent test (-0.49 V and -0.62 V on leaving
offset test). At tt the plate stays below -0.3 V for about 1.2 us after
offset-test exit and for about 30 ns after quiescent-test exit. This is the residual case of the plan's finding 7. The
stage-2 source switch keeps the plate high during quiescent test, and the
layout's N+ ring to VIN around Cc's well must collect what the junction
injects. No row bounds it, so the figure is printed and listed in the
design review.

Cc's well diode was the deep n-well model
-----------------------------------------

The first core netlist modelled the junction under Cc's well with the kit's
deep n-well to substrate diode (``diode_ps2dn``). Cc sits in a plain n-well,
whose junction to the substrate is the kit's n-well diode (``diode_pd2nw``,
converted from the kit's nwdiode). The deep n-well model has about 15 times
the area saturation current and 160 times the sidewall current, so it
clamped the well plate early and made the dip look shallower: the lowest
``ccw`` on leaving a test mode moved from -0.48 V to -0.60 V at tt and from
-0.70 V to -0.75 V at ff_cold once the n-well model went in (function bench).

Start-up overshoot near the window
----------------------------------

With a 10 us VIN ramp at 100 uA, VOUT peaks at 1.221 V to 1.226 V before it
settles, and at 1.229 V on the 1 ms ramp at ss_cold (startup bench, every
corner). An earlier cut of the circuits peaked at 1.234 V. The startup row
judges the settled value only, and the bench prints the peak as
``vout_peak_v``.

Boost clamp starved on ss_cold
------------------------------

The first sense clamp was an NMOS cascode under a two-VGS reference. At VIN
of 1.6 V on ss_cold the reference fell into triode, so the clamp acted in
normal operation and starved both the boost and the Rc2 shunt drive. With the
shunt off, 20 mA at 0.3 ohm ESR crossed at 6 MHz to 8.5 MHz with 24 degrees,
and with no margin at all in offset test (loop bench, ss_cold). The cascode
was removed, and the boost group is now clamped by one PMOS in its common
source, biased from IBIAS (``xplim``).

Shunt drive stack too tall
--------------------------

The stack that copies the Rc2 shunt's gate voltage needed 1.54 V on ss_cold
with two standard NMOS, so its PMOS feed went into triode. The shunt and its
copy are now lvt NMOS.

Shunt on at light load
----------------------

The Rc2 shunt still conducted at 100 uA, which lowered G where the crossover
is already low and gave 39 degrees at 100 uA on ff_cold. The shunt drive was
cut from a quarter to a sixteenth of the sensed current, the shunt made half
as wide as its copy, and Rc2 raised from 15 to 22 units.

Three crossings at full load with ESR
-------------------------------------

With ten units in Rc1, 20 mA at 0.3 ohm ESR in offset test held the loop gain
near 0 dB from 1 MHz to 12 MHz, with a peak and three crossings (loop bench,
ff_cold). Rc1 was cut to eight units, which lowers G at the frequencies where
the ESR floor sets the crossing.

Light-load margin fell with an exact bias
-----------------------------------------

Once the bias block delivered exactly 2 uA, gm1 fell and the margin at
100 uA dropped to 46.6 degrees. The stage-1 tail was raised to three times
IBIAS (6 uA), and the pair was lengthened to l=2 um with a low-VGS mirror,
which also lifts the stage-1 gain from about 30.

Figures lost from lines that contain "gnd"
------------------------------------------

ngspice's ``echo`` drops the spaces around ``=`` on a line that contains the
letters "gnd", so a figure such as ``ignd_dropout_ua`` came out as
``ignd_dropout_ua=...``. The dropout bench prints that figure with ``print``
instead.

Margin measurement printed a figure from a broken deck
------------------------------------------------------

The loop bench's margin search starts from a sentinel of 1000 degrees. When
the injection failed, or the loop gain never reached one, that sentinel went
out as ``pm_deg = 1000``. Its known-answer test with the current injection
removed (tests/measure) showed this. The bench now prints no ``pm_deg`` unless
a margin was found, so such a run fails.

Force-off PMOS with half its junction perimeter
-----------------------------------------------

The force-off PMOS in ldo_switches (w=8 um in two fingers) carried the
perimeters of 2 um fingers, pd=4.58 and ps=9.16, so its sidewall capacitance
on GATE and VIN was about half of what the device has. A check of every
MOSFET's ad, as, pd and ps against its width and fingers (drains inside,
sources outside, 0.29 um of diffusion) found it; it now has pd=8.58 and
ps=17.16, and every other device matched.

Stage 1 out of saturation at fs and 85 C
----------------------------------------

At fs, 85 C and 1.6 V with passives high, the kit gives pfet_01v8_lvt its
lowest threshold, so the tail sat only about 0.19 V above VREF. At 20 mA the
boost raises X, the stage-2 VGS, to 0.71 V, and the X-side input devices were
left with about 80 mV of VDS. The stage-1 gain collapsed, VOUT at 20 mA settled
28 mV low and the 100 uA to 20 mA step undershot by 67.2 mV (load_step bench,
ESR 0). The pair's bulk now goes to VIN instead of the tail. Body effect
lifts the tail by about 0.15 V, which leaves 225 mV between the tail and X
at full load there, and the same step undershoots by 44.4 mV with VOUT 4.4 mV
low. The price is tail headroom at the cold low-supply corners, where the
tail PMOS keeps 0.24 V of VSD on sf at -40 C and 1.6 V against a VDSAT of
0.09 V (scratch operating-point deck).

Offset test read the pass leakage at 85 C
-----------------------------------------

With no external load, VOUT in offset test read 295 mV above VREF on ff_hot
and 127 mV on fs at 85 C and 1.98 V (mismatch bench, iload 0). With GATE at
VIN the pass device still leaks more at 1.4 V of VDS than the divider draws,
and the loop has no way to pull VOUT down. A bleed of about 50 uA
(res_high_po through an NMOS switched by TIE) now loads VOUT in offset test
only. The same cases read 0.35 mV and 0.21 mV, and the test-mode margin at
no load is 68.8 degrees on ff_hot (loop bench, test=1, iload 0).

Cc's well junction moved to the level above
-------------------------------------------

Magic's sky130 extraction makes no device of an n-well's junction to the
substrate, so a diode for it inside ldo_core would have nothing to match in
LVS once the core is drawn. The core now brings the well plate out as the
port CCW, and vismil places the kit's n-well diode on it. Every bench that
uses vismil, or repeats it (the loop bench), therefore simulates the drawn
core with its well junction.

Drawn core
----------

ldo_core is drawn by layout/ldo_core.py as one flat cell from the kit's
layers (``make layout``, which also writes the plan view
doc/ldo_core_layout.png). Stage 1 sits inside a P+ substrate ring on VSS. The
input pair is two rows of lvt PMOS fingers (w=30, l=2), ABBA over BAAB, with a
dummy at each end of each row whose gate, source and drain are all on VIN.
VREF and FB run between the two rows as two met2 lines of equal length, and
each row's d1, tail and X strips meet on buses that three met3 trunks join,
d1 and X placed symmetrically either side of tail. The NMOS mirror is one
ABBA row under the pair with a VSS dummy at each end. The bias, tail, stage-2
load, boost and sense PMOS share an n-well right of the pair, and the other
NMOS, the Rc2 shunt among them, sit in the substrate above that well.

Rc is a serpentine of 32 horizontal res_high_po units (w=0.35 um, body 60 um),
eight for Rc1 and 22 for Rc2 between a dummy at each end, inside its own P+
ring. Cc is 24 fingers (w=10 um, l=10 um) in four rows over CCW taps, in an
n-well of its own, and an n-well ring with N+ taps on VIN surrounds that well
1.4 um away to collect what the well injects when it is pulled below ground.

Magic's device line for res_high_po_0p35 adds 0.16 um to the length it
measures, and its resistor body stops 0.08 um inside each contact head, so a
poly-resistor marker (66/13) drawn exactly 60 um long extracts as l=60. A pilot
cell with one unit of each device kind passed LVS before the full cell was
drawn.

``signoff run signoff/ldo_core.toml`` passes with no DRC error in the
KLayout deck or Magic's full rules, an LVS match, and an area
(ldo_core.area_um2) of 9085 um2, 108.5 um by 83.8 um. The core's own row and
the vismil benches, which now simulate the extracted core, compare with the
schematic as follows (``signoff sim`` with and without ``--schematic``):

========================================  =================  =================
Figure                                    Extracted core     Schematic
========================================  =================  =================
core_gain_db at tt, ss_cold, ff_hot       51.15, 51.54,      51.15, 51.55,
                                          50.98 dB           50.97 dB
loop pm_deg at tt, worst normal mode      69.7 (100 uA)      69.1 (100 uA)
loop pm_deg at tt, worst offset test      79.2 (100 uA)      78.9 (100 uA)
load_step undershoot_mv at tt, ESR 0      38.35              38.63
load_step undershoot_mv at tt, ESR 0.3    36.73              36.99
========================================  =================  =================

Every extracted MOSFET width and length and all 30 resistor lengths equal the
schematic's. The extracted wiring adds 495 fF to CCW (334 fF of it from the well
to the substrate), 180 fF to GATE, 56 fF to d1, 49 fF to X and 27.4 fF to each
of FB and VREF.

At ss_cold and ff_cold, 20 mA with 0.3 ohm ESR in offset test, the loop gain
grazes 0 dB between 8 MHz and 11 MHz. The schematic crosses three times there
and reports 72 and 79 degrees, while the extracted core crosses once and
reports 127 and 134 degrees (loop bench, ``--corner ss_cold`` and
``--corner ff_cold``). Both are above the 45-degree limit, but that point's
margin figure depends on whether the gain touches 0 dB.

Cc's well junction
~~~~~~~~~~~~~~~~~~

The junction of Cc's n-well to the substrate stays in vismil.spice as the
kit's n-well diode on the CCW port, because Magic's extraction makes no
device of a well junction and LVS of ldo_core would find nothing to match a
diode in its schematic. The diode is kept for its forward conduction when
GATE falls on leaving a test mode. It takes the drawn well's area and
perimeter, 3123 um2 and 226 um (first estimated at 3000 um2 and 224 um).

Magic does extract the well's capacitance to the substrate (334 fF from CCW
to VSS), so with the extracted core that capacitance is counted twice. With
the diode taken out of a scratch copy of the loop bench, the margin at tt
moved from 69.7 to 69.2 degrees at 100 uA and from 80.2 to 80.0 degrees at
20 mA, so the double count is small.

Layout failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Dummy transistor left floating. The first dummy's drain and source strips
stopped at the gate bar's edge without touching it, and LVS found a net of
its own on one strip. The strips of a dummy now run into the bar, and a met1
bar joins them across the gate side.

psdm.1 between a device and its dummy. Dummies sit on diffusion islands
0.3 um from the device they flank, which leaves 0.05 um between the two
implant boxes against a 0.38 um minimum. The script now merges each implant
and well layer across gaps under the minimum after drawing.

LU.3 in the Cc rows. A Cc row 42 um long with taps only at its ends had
P-diffusion more than 15 um from an N-tap. Every Cc row now sits on a CCW tap
strip.

VIN shorted to CCW. Merging the n-well across gaps of up to 1.28 um bridged
the 1.27 um gap between Cc's well and the VIN ring, and LVS reported the two
ports shorted. Wells of different nets are now drawn 1.4 um apart and the
merge closes gaps up to 1.2 um only. The same rule showed up again
(nwell.2a) when Cc's ring was first placed 0.9 um from the PMOS well of stage
1, and the ring was moved.

nwell.1 on the VIN ring. A 0.41 um tap with the least enclosure of 0.18 um
gives a 0.77 um well, under the 0.84 um minimum. The ring's well now encloses
its tap by 0.22 um.

Cc rows joined only through the well. Each Cc row's tap strip ended 0.44 um
short of the tap columns at the sides, so every row's CCW metal met the rest
of CCW only through the n-well, which signoff's LVS rejects. The strips now
run the full width and the columns are drawn between them.

met1.2 at the shunt. The wire from the Rc2 shunt's drain to Rc's middle tap
was first drawn beside the shunt's own drain strip, 0.085 um from it. It now
runs on that strip.

LU.2 for the NMOS moved into stage 1. After the small NMOS moved into the
substrate above the PMOS well, the shunt-drive devices were more than 15 um
from any P-tap. A P+ strip joined to the ring now runs just above that row.

Controller layout
-----------------

The controller goes through the kit's stock OpenROAD flow (ORFS, platform
sky130hd). ``make flow`` runs flow/run.py, which drives ORFS's Makefile with
flow/config.mk and flow/constraint.sdc from synthesis to the final report in
build/flow, and prints the worst setup and hold slack over two Liberty
corners and the violations left by detailed routing. signoff runs the same
script as the command bench ``flow``, in its own run folder.

The slow corner is ss at 1.60 V and -40 C, and the fast corner is ff at
-40 C and 1.95 V. Every step that repairs timing sees both. tclk is
constrained at 10 MHz (100 ns), the controller's fastest clock, with a 5%
derate on cell and net delays, early and late. The tester changes tsel and
tdi on the falling edge of tclk, so half a period is the input setup budget,
but the hold budget is zero, so that the inputs hold however close to the
rising edge a tester moves them. trst_n and bias_ok only assert the reset, so
their paths are false, and the two-stage synchroniser times the release.

The stock flow repairs timing after the clock tree with the constraints as
they were before it. We skip that repair (SKIP_CTS_REPAIR_TIMING) and run it
from a post-CTS hook instead, which reads the SDC again with propagated
clocks and then legalises. ORFS has unset SDC_FILE by then, so the hook
reads the path from VISMIL_SDC_FILE. The hold repair aims at 0.1 ns
(HOLD_SLACK_MARGIN). The one tie cell (conb_1, which holds the
synchroniser's first stage input high) is padded by a site on each side
before every legalisation, because beside some cells its npc layer breaks
the npc.2 rule.

Results of ``make flow`` at commit 174dc27:

==========================================  ===================================
Figure                                      Value
==========================================  ===================================
Die, core                                   70 um by 70 um, 58.9 um by 57.1 um
Cells                                       113 and 46 taps, 1732 um2
                                            together (51% of the core)
Flip-flops                                  33
Buffers added by the flow                   28 for hold, 6 at the ports, and
                                            5 in the clock tree with 3 dummy
                                            loads
Worst setup slack                           45.84 ns (slow)
Worst hold slack                            0.139 ns (fast)
Detailed-routing violations                 0
==========================================  ===================================

The worst setup path runs from tsel into the mode register, and its 50 ns
input budget takes most of the period. The worst hold path runs from the
shift register (frame[18]) into the mode register at the fast corner.

The first runs timed the slow corner with the ss library at 1.60 V and 100 C.
At 1.60 V the one at -40 C is a little slower: loaded in its place on the
routed design of commit 0464b7d, it gave 46.25 ns of setup slack against
46.76 ns. The flow now uses it. The ff library at 100 C and 1.95 V gave
0.128 ns of hold slack there, more than the ff library at -40 C (0.098 ns),
so the fast corner stays at -40 C.

The routed netlist (6_final.v) was also simulated in Icarus with the kit's
functional cell models under the controller's own testbench. Every check
passed except the 27 of the upset case, which forces the tie and off
outputs. In the netlist those names are the output ports behind the flow's
port buffers, so forcing them does not reach the mode flip-flops, and the
next clocks still find the logic in offset test. With the upset case left
out, the netlist passes with no failure and no unknown output.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

No per-corner slack. The flow's metrics and its final report give the worst
slack over both corners only, and ``report_worst_slack -corner`` is refused
by this OpenROAD (STA-0562), which names corners as scenes. A final-report
hook (flow/corner_slack.tcl) now writes ``report_checks -scenes CORNER
-format slack_only`` for each corner and check to 6_corner_slack.rpt, after
the flow's own extraction. The script takes the worst of the path groups and
corners there, and fails unless it equals the flow's own worst slack
metric to 1 ps.

Routing violations left with a clean exit. With detailed routing stopped
after its second pass (DETAILED_ROUTE_END_ITERATION=1 on a copy of the run),
three violations remained (two metal spacing on the clock root net and a
short on met1), and make still exited 0. The script therefore reads the
count from the routing metric (detailedroute__route__drc_errors), checks it
against the violations listed in 5_route_drc.rpt, and prints it as a figure.
That report is kept as a test case in tests/cases/flow/route_3.

Hold after the clock tree. With propagated clocks the fast corner failed hold
at 61 endpoints (worst -0.306 ns at the D input of frame[23]), because clock
skew along the shift register and the zero input hold budget leave nothing
for the flip-flops' hold time. The post-CTS repair added 26 delay cells and
brought every endpoint to the 0.1 ns target (0.098 ns after routing at
commit 0464b7d), and
nothing further was needed after global routing.

The report reading in flow/reports.py has its own tests
(``python3 tests/flow/test_reports.py``, run by ``make test``): the reports of
a whole run with their known answer, the worse corner first slow and then
fast (with a negative slack in each), the three violations above, and
missing, truncated or garbled reports and metrics, all of which must fail.

Accuracy model
--------------

The model (model/vismil_model.py) writes VOUT as

    VOUT = (VREF + Vos(VG)) / beta

where VG is the gate voltage at which the pass device carries the load plus
the divider's own current, and Vos(VG) is the error amplifier's input error
(FB minus VREF) when its output sits at VG. The bench model/bench.py takes
each of these from a block simulation at the corner, through signoff's header
and netlist, so the core is its extraction: GATE against FB for the amplifier
with its bias, drain current against gate voltage for the pass device at
VOUT 1.2 V, and the divider's ratio and current. Vos(VG) holds the systematic
offset and the finite gain together, and the amplifier's gain, which moves by
a factor of two over its output range because of the boost, is read from the
same curve. Line regulation comes from the same blocks at VIN of 1.6 V and
1.98 V. The noise figure is the amplifier's input-referred noise (``.noise``
at the 20 mA operating point) and the divider's thermal noise at the tap,
both over beta, with the loop gain taken as flat over the band.

The spread uses the kit's matching constants (models_global.spice) on the
drawn sizes that the netlist gives. Each matched device adds gm times its
threshold spread to the current at X, the reference side and the mirror's
input through the mirror's ratio, and the sum is referred to FB through the
feedback side's gm. The gm values come from an operating point of the same
block. The divider adds the spread of its two legs, each unit a body and a
head as the kit models it. The stage-2 NMOS and the boost add less than
0.1 mV at FB after the first stage's gain and are left out. ``make spread``
(part of ``make test``) checks the model's VOUT and offset sigma against the
samples of the same sign-off run, within the 99% interval of a sample sigma.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

GATE rises with FB. The first amplifier curve was taken the wrong way round:
FB drives the PMOS on the X side, so a higher FB starves X and lets GATE
rise, which is the loop's negative sign. The curve is flat at both rails, so
the model keeps only the points where GATE still moves.

The bench read its own title as a failure. The amplifier deck's title
contains "error amplifier", and the first search of ngspice's log for error
lines matched it. Failures are now matched at the start of a line or as
"error:", besides the usual ngspice messages.

No integrated noise after two operating points. With two ``op`` runs ahead of
``noise``, the spectrum lands in plot noise2 and the totals in noise3, so a
fixed ``setplot noise2`` found no ``inoise_total``. The deck now reads the
totals from the current plot, right after ``noise``.

Protection and power-up
-----------------------

The current limit (ldo_limit) and the thermal shutdown (ldo_thermal) went in
as schematic leaves beside the drawn core, with the power-up hold and the
soft start. ldo_thermal raises OFFQ while OFF is high, while the die is hot
and until BIAS_OK rises, and OFFQ drives the force-off path that quiescent
test used alone before. The soft-start ramp SS restarts from 0 V whenever
OFFQ falls. Figures below are from single benches at one corner unless a
run is named.

Soft start three times too fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ramp, a 1:48 copy of the 1 uA bias into 10 pF, took VOUT to 1.17 V
in 37 us on ss_cold instead of about 0.3 ms. At w=0.42 um the charge PMOS has
a lower threshold than its W/L against the bias diode suggests and carried
about 70 nA (block deck with SS held at 0.3 V). Four w=0.42 um, l=5 um devices
in series now give 26 nA to 45 nA over the five corners, into 16 pF to 18 pF.

Soft start lost on a fast VIN ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ramp capacitor returned to VIN, the 10 us ramp at tt still reached
1.17 V in 17 us. The hold releases about 7 us into the ramp, and the rest of
VIN's rise coupled straight onto SS, so the loop started from half of VREF.
The capacitor is now an accumulation-mode PMOS with its well on VSS, as Cc
is. It holds 15 pF to 18.5 pF from 0.1 V to 0.7 V (C-V bench). VOUT now
reaches 1.17 V 264 us after the 10 us ramp at tt and 288 us on ss_cold, and
the ss_cold peak at 100 uA is 1.1998 V on both ramps, against 1.2225 V and
1.2325 V before.

Operating points that fail, and a fallback that lies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the hold in, the loop bench's operating point failed gmin and source
stepping, and ngspice fell back to its transient operating point. That
fallback stops after 10 us by default, in the middle of the power-up, and
gave VOUT 0.917 V at tt. Run for 3 ms it settles every node to microvolts,
yet the AC analysis that follows reads 56 degrees of margin where the same
deck solved by gmin stepping reads 70 degrees (ss_cold, 100 uA). The
configurations therefore turn the fallback off, so that a failed operating
point stops the run instead of passing on a wrong point.

Two causes were found. Newton started with BIAS_OK low, so the hold had the
pass device off, and ldo_bias now gives BIAS_OK a starting guess at VIN
(``.nodeset``). And every bench loaded VOUT with an ideal current source,
which on Newton's path with the pass device held off pulled VOUT far below
ground (-2.3 V in one loop run). The benches now use an electronic load that
draws its full current from 0.1 V up and nothing at 0 V. Above 0.1 V it is
the same source at DC and in AC, and the loop at 20 mA on ff_cold reads
83.2 degrees either way.

DC sweeps that cannot follow the IP
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dropout and limit benches swept VIN and the forced VOUT by ``dc``. With
both new blocks in, the sweeps stopped part way (dropout at VIN 1.405 V on
ff_cold, with OFFQ low and BIAS_OK high) or hung, although each point solves
alone, and with either block replaced by ideal terminations the sweep ran.
Both benches now ramp their source slowly in a transient: VIN at 0.2 V/ms for
dropout, with the output capacitor's current measured apart, and the forced
VOUT at 0.6 V/ms for the limit. Dropout reads 113.9 mV to 178.3 mV over the
five corners, against 117 mV to 181 mV before.

Thermal trip from a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first thermal bench swept temperature by ``dc`` up and down and read the
last crossing of OFFQ. Inside the hysteresis band both states exist, and
Newton jumped between them from one point to the next, so the trip moved by
up to 8 C with the step and the solver's settings (ss_hot at 1.6 V read
157 C, 149 C and 159 C). The bench now runs 50 us transients from each
state, set by ``.ic`` on the comparator, at temperatures bisected nine
times between 85 C and 175 C. 200 us transients give the same figures.

No operating point above 160 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's pfet_01v8_lvt model loses its current above 160 C at lengths of
3 um and more when fully on (a w=0.42 um, l=15 um device falls from 0.48 uA to
0.07 uA between 160 C and 161 C at tt), so no operating point of the IP
existed at 175 C. The only such device was the bias start-up pull-up, which
now uses standard-threshold devices of the same size. Their model holds to
180 C, and the bias start-up row holds at every corner with them (run G).

Thermal block over its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparator drew 1.5 uA, and the block 6.54 uA on ff_hot against
6 uA. Its tail and second stage are now half and a quarter of the 1 uA
copies, and the block draws 4.05 uA to 5.77 uA (restart bench).

Limit loop unstable below 1 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The limit bench's slow ramp of VOUT showed what the DC sweep had hidden:
below about 0.77 V at tt and 1.0 V on ff_cold the pass current swings between
3 mA and 135 mA. Broken at LIM, the limit loop crosses unity again near 5 MHz
to 6 MHz, where the core's X and GATE pole pair peaks its gain (-57 degrees
at tt with VOUT near 1 V, -74 degrees on ss_cold near 0.4 V with 0.3 ohm
ESR). Split stage by stage, the whole peak sits in the transfer from LIM to
X. A comparison capacitor four times larger moved the onset up to 1.18 V at
tt, because the comparison node and the stage-2 Miller capacitor are two
integrators in one loop, and a 0.8 MHz filter on the LIM mirror's gate broke
the limit loop bench's operating point.

Fix: a damper from X to VSS, 60 kohm (two res_high_po units) in series with
a pfet_01v8 capacitor, drawn in ldo_core. 30 kohm left ss_cold near dropout
short of phase. The limit loop bench now finds the load for VOUT of 0.1 V to
1.15 V at every corner and both ESR values; its least margin, gain margin
and gain rise after crossover are in the README's protection table
(run S). A fault that leaves the damper out is caught by the row on the
gain's rise (``damper_left_out``).

The bench's load search stopped 10.8 mV from 1.15 V on ss_hot after ten
steps of false position, so the margin there had no figure; it now takes up
to 16 steps.

Slow catch on a short
~~~~~~~~~~~~~~~~~~~~~

The comparison node rests at VIN and must slew about 1 V before LIM acts,
so a 0.1 ohm short draws from VIN several times the limit for a few
microseconds, and leaving offset test or a late VREF draws up to about 2.5
times the limit (figures in the README, run S). Three attempts, each found
on the short and mode-exit benches at five corners, met the three rows
there and were withdrawn, because each made an ngspice transient at -40 C
run for 10 to 30 minutes or more (records in runs/quick_catch). The rows
stay open as out of reach in this design.

What the attempts built, for the next one:

- The node rested on a replica of the LIM driver at a fourteenth of the
  NMOS bias (11 nA to 28 nA in LIM at rest, short bench), so it followed
  the driver's threshold at every corner, and the model held LIM at that
  rest (which the model deck model/decks/limit.sp still reads).
- A catch: a copy of the sensed current through a stack 1.1 times as long
  as the comparison copy's, against a copy of the threshold, rectified and
  scaled by 64, discharged the node above 1.1 times the folded limit. At
  1.5 times, then 1.2 times, it acted too late on ss_cold, where the pass
  device gives only 1.8 times the limit into a short and ISNS cannot
  follow VOUT below about 0.4 V, so the sensed current reads low.
- The catch node swung a PMOS VSG on tens of nA and took about 1 us; a
  cascode on the threshold copy and narrow, short rectifier devices
  brought it near 0.4 us on ss_cold.
- The sense cascode's gate took about 2 us to follow VOUT down after a
  short, with ISNS near VIN meanwhile. An NMOS from the gate to VOUT,
  driven by ISNS, fixed it and hung the mismatch bench on ss_cold; 0.5 pF
  of MIM from VOUT to the gate did the same without a DC path.
- With the comparison copy's lvt cascode, the stack's top sat within 15 mV
  of the comparison node on ss_cold while limiting, so the copy left
  saturation and the catch fired at the limit itself. A standard-threshold
  cascode on a wider lvt bias diode held the top near 0.45 V.
- Driven far past the point where LIM outweighs the core's 6 uA tail, the
  node shut the pass device off for microseconds, and the current came
  back at 1.61 times the limit on leaving offset test (ss_hot); a cap of
  LIM at 12 uA mended it, and with its gate straight on IBIAS_LIM it
  stopped the 1 ms start-up on ss_cold with "timestep too small" at the
  bias core.
- A catch output of w=6 l=1 nf=6 fell in a model bin with a negative
  saturation velocity at -40 C, which the kit's parameter check rejects
  and ngspice, with the check off, ran anyway. The limit's bias diode xpb
  (w=4 l=2 nf=4) fails the same check on ss and ff; compared on ss at
  -40 C it carries 4.17 times one w=1 finger where 4 is meant, and it is
  left as it is.

Two benches keep a 1e12 ohm shunt on every node (at most 2 pA a node),
added while the attempts ran: the mode-exit deck (four regulators in one
matrix) ran over 15 minutes on ss_cold and the start-up deck (two) over 5
minutes on sf at -40 C, where each regulator alone ran in 8 s. The next
attempt should first find the node that starves ngspice's steps at -40 C
with the catch in.

Limit over mismatch
~~~~~~~~~~~~~~~~~~~

The single w=1 um sense finger spread the limit at 1.1 V by about 10%
(sigma, ten samples) and 45.8 mA to 76.8 mA over the crossings. The kit's
model has it track the 1000-finger pass device only within -13% to +14%,
where w=10 um in ten fingers tracks within 1.5%. The sense device is now ten
fingers (1:100), and the copy into the comparison node is ten w=2 l=2 diode
units in series (1:2400), with wide long threshold copies. Figures of the
limit over mismatch and at the crossings are in the README (run S).
Failures on the way, from the limit_point and dropout benches on the
schematic while the sense was sized:

- With the threshold mirror enlarged, the threshold loop oscillated; the
  NMOS driver is degenerated by three resistor units and the diode has the
  copies' W/L, with a 64/16 NMOS capacitor (62 to 70 degrees alone).
- The threshold and fold amplifiers' PMOS capacitors to VIN left inversion
  on ss_cold (-7.5 degrees and 17.5 degrees); NMOS capacitors to VSS give
  62.2 degrees and 54.6 degrees.
- Threshold units of w=2 l=16 needed so much VSG that in dropout the
  comparison leg drew 554 nA and the dropout at 20 mA rose from 137 mV to
  150 mV; units of w=16 l=8 leave it under 14 nA.
- A stack of ten units carries about 16% less than a tenth of one unit, so
  the diode has 200 units rather than 240.
- An NMOS-to-NMOS copy in two stages needs a PMOS turnaround; the series
  stack copies in one.

The sense drain lets go at the dropout point: ISNS sits 213 mV to 368 mV
below VOUT in dropout at 20 mA, so the sensed current falls and the limit
cannot act falsely there. The comparison current in that state stays 15.9%
(ff_hot) to 38.5% (ss_cold) below the threshold, which is the margin to a
false limit (dropout bench with the comparison leg printed, at commit
77a795c, before the catch went in).

Limit design notes
~~~~~~~~~~~~~~~~~~

The PMOS bias copies in ldo_limit are built from w=1 um fingers, because a
w=4 um and a w=1 um device sit in different model bins and copied 2:1 wrong.
A long pfet_01v8 needs about 1 V of VSG, so the LIM driver is an lvt device.
A pull-down offset held ISNS 11 mV off VOUT and moved the limit by 10%, and a
matching stack on the amplifier's other side brings it within 0.5 mV. The
copy of the sensed current is cascoded, since its drain followed VIN and
DIBL moved the ratio by about 10% from 1.6 V to 1.8 V. With VOUT below
ground the fold wiped out the threshold, so the fold is clamped at about
0.25 uA. The comparison capacitor goes to VIN, because to VSS the pass
current's ripple on VIN closed a second path near 7 MHz.
