Vismil datasheet
================

Vismil is a 1.2 V, 20 mA PMOS low-dropout regulator for the core supply
domain of a microcontroller, built from the SKY130 1.8 V devices. It runs
from VIN of 1.6 V to 1.98 V over -40 C to 85 C, takes a 0.6 V reference from
outside and drives 100 uA to 20 mA into an external 1 uF capacitor. Its
output is untrimmed and stays within 2.5% of 1.2 V over process, supply,
temperature and mismatch.

The loop is compensated by dynamic Miller compensation. An
accumulation-mode PMOS capacitor in series with a resistor wraps the error
amplifier's second stage, and the capacitor's bias and a shunt across part
of the resistor follow a sensed copy of the load current, so the loop keeps
its phase margin from light to full load with no ESR zero needed. Test
switches can tie VOUT to the feedback input (offset test) or force the pass
device off (quiescent test). A keyed test controller in sky130_fd_sc_hd
cells selects these modes.

Every figure here is tagged with its source. "Extracted core" means that the
error amplifier ldo_core runs from its extracted layout (capacitance only),
while the bias, pass device, divider and switches run from their schematics
with junction areas and estimated wire loads. "Schematic" means that ldo_core
runs from its schematic too, and "model" means the Python accuracy model.
The table comes from run V, the `.ci/run` of commit b7bc033 on a clean
clone, in which every locked row holds. The curves come from run P,
`make plots` at commit da1788d, unless their passage names a later run, and
each PNG names its run under the plot.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Type
     - Function
   * - VIN
     - supply
     - Input supply, 1.6 V to 1.98 V. It also supplies the test switches and
       the controller.
   * - VSS
     - ground
     - Ground and substrate.
   * - VREF
     - analog in
     - 0.6 V reference. It draws only the input pair's gate current, and
       the benches drive it through 1 kohm.
   * - VOUT
     - analog out
     - 1.2 V output. Needs 1 uF to VSS with 0 to 0.3 ohm ESR.
   * - BIAS_OK
     - digital out
     - High once the bias current flows. Holds the controller in reset while
       low.
   * - TRST_N
     - digital in
     - Controller reset, active low. A weak NMOS pull-down inside (two
       0.42 um by 10 um devices in series, gate on VIN) keeps it low when
       the pin is open.
   * - TCLK
     - digital in
     - Test clock, 10 MHz at most.
   * - TSEL
     - digital in
     - High while a frame is shifted in.
   * - TDI
     - digital in
     - Frame data, sampled on rising TCLK.

TIE and OFF connect the controller to the switches inside the IP. They swing
from VSS to VIN and are not brought out.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Input supply VIN
     - 1.6
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Load current
     - 0.1
     -
     - 20
     - mA
   * - Output capacitor, total
     - 0.47
     - 1
     - 2.2
     - uF
   * - Output capacitor ESR
     - 0
     -
     - 0.3
     - ohm
   * - Reference VREF
     -
     - 0.6
     -
     - V
   * - TCLK frequency
     -
     - 1
     - 10
     - MHz

The five corners of the tables below are tt (1.8 V, 27 C), ss_cold and
ss_hot (ss devices, 1.6 V, -40 C and 85 C, resistors and capacitors high),
and ff_cold and ff_hot (ff devices, 1.98 V, -40 C and 85 C, resistors and
capacitors low). Where a figure needs mismatch, the same 30 mismatch draws
are run at each of the five corners, and 50 draws at tt for the offset.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 20 16 8 8 40

   * - Mode
     - Command byte
     - TIE
     - OFF
     - VOUT
   * - normal
     - any other, or no frame
     - 0
     - 0
     - 1.2 V
   * - offset test
     - 0x5A
     - 1
     - 0
     - VREF plus the amplifier's offset
   * - quiescent test
     - 0xA5
     - 0
     - 1
     - falls with the load, pass device off

A frame is 24 bits shifted in LSB first on rising TCLK while TSEL is high. It
takes effect on the first rising TCLK with TSEL low. Its low 16 bits must be
the key 0xC35A and its high byte is the command. A frame of any other length
or key returns the IP to normal mode. The controller is held in reset while
TRST_N or BIAS_OK is low and leaves reset on the second rising TCLK after
both are high, so the tester gives two idle clocks before the first frame.
The IP therefore always powers up in normal mode.

In offset test the divider is disconnected from the feedback input and VOUT
is tied to it, so VOUT minus VREF reads the error amplifier's offset
directly. A bleed of about 50 uA loads VOUT in this mode, so the reading
holds with no external load at 85 C. In quiescent test the stage-2 source
is opened and the pass gate is pulled to VIN. Within 45 us of entry, while
VOUT is still above 1.15 V, the current drawn from VIN is that of the bias,
the amplifier, the protection blocks and the switches. Once VOUT has decayed,
the off pass device's leakage into VOUT adds to the reading, and at ff and
85 C it is then above 50 uA, which fails the project's quiescent-test limit.
The function bench reads the early window only.

Electrical characteristics
--------------------------

VIN, temperature and the passives are as each corner gives them, with
1 uF and ESR 0 at the output and VREF 0.6 V, unless the conditions say
otherwise. Min and max are over the five corners (and the mismatch samples
where the row has them), and typ is the mean at tt. The rows marked "model"
are the accuracy model's own figures, which the sign-off does not judge
except for its yield and its agreement with the transistors.

.. include:: electrical.rst

The loop reads the output voltage through the divider, so the 2.5% window
(1.17 V to 1.23 V) holds the reference's own error out. Load regulation is
the drop of the whole circuit's VOUT from 100 uA to 20 mA at DC, taken from
the model bench's transistor runs.

Typical curves
--------------

Load step
~~~~~~~~~

.. image:: load_step.png
   :alt: VOUT for a 100 uA to 20 mA step and its release at tt

At tt with ESR 0, VOUT undershoots by 38.3 mV on the extracted core and
38.6 mV on the schematic for a 100 uA to 20 mA step with a 1 us edge, and
recovers without ringing. On the release, VOUT overshoots by 11.7 mV. The
pass device cannot sink current, so the overshoot decays only as fast as
the light load and the divider discharge the output capacitor.

Phase margin against load
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: phase_margin.png
   :alt: Phase margin from no external load to 20 mA at the five corners

From 100 uA upward the least margin is 64.4 degrees (ss_cold, 20 mA,
ESR 0). Below the specified minimum load the margin falls, to 29.3 degrees
on ss_cold with the divider's 10 uA alone, so the 100 uA minimum load must
be kept in normal mode. The curve comes from run W, the phase-margin step of
`make plots` at commit 98c7f81.

Dropout
~~~~~~~

.. image:: dropout.png
   :alt: VOUT against VIN at 20 mA through dropout

At 20 mA the dropout, where VOUT falls 2% below its value at VIN 1.8 V, is
largest on ss_cold: 178 mV in run V, and 181 mV on the curve, which comes
from run P.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: psrr.png
   :alt: Supply rejection from 10 Hz to 10 MHz at 100 uA and 20 mA

Rejection of VIN ripple at the VOUT pin is least at ff_cold, 31.7 dB at
100 uA (near 8 kHz) and 23.1 dB at 20 mA (near 63 kHz). Supply rejection is
not a limit of the specification and is shown for the system designer.

Output noise
~~~~~~~~~~~~

.. image:: noise.png
   :alt: Output noise density at 100 uA and 20 mA at tt

Output noise from 10 Hz to 100 kHz, with the reference excluded, is
27.2 uVrms at 100 uA and 40.9 uVrms at 20 mA at tt. Below about 1 kHz the
density falls as the inverse square root of frequency and is the same at
both loads. Above 10 kHz it stays near 100 nV/sqrt(Hz) at 20 mA, where the
loop's bandwidth is widest.

Start-up
~~~~~~~~

.. image:: startup.png
   :alt: VOUT, TIE and OFF as VIN ramps from 0 V in 10 us and in 1 ms

The force-off path holds the pass device off until BIAS_OK rises, and the
loop's reference then ramps up over about 0.3 ms (soft start), so VOUT rises
without overshoot on both VIN ramps. Over the five corners and both loads
the highest VOUT is 1.202 V (row ``startup_peak``, run G), against 1.2325 V
on ss_cold with the 1 ms ramp before the hold and the ramp went in. The plot
above predates them (run P). TIE and OFF rise to about 0.24 V early in each ramp, while VIN is
still below 0.6 V, and fall back to ground before VOUT starts to rise. They
stay below 0.1 V after each ramp and through a frame that the open TRST_N
keeps out.

Compensation capacitor
~~~~~~~~~~~~~~~~~~~~~~

.. image:: cc_cv.png
   :alt: C-V curve of the accumulation-mode capacitor with its bias at 100 uA and 20 mA

The accumulation-mode capacitor's C-V curve, with its bias at 100 uA and at
20 mA marked. As the load rises, the bias falls and so does the capacitance.
At 100 uA the bias is 0.66 V at tt, 0.71 V on ff_cold and 0.13 V on ss_cold,
and at 20 mA it is 0.06 V at tt, 0.19 V on ff_cold and -0.40 V on ss_cold,
where Cc is about 5 pF.

Output voltage over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: vout_spread.png
   :alt: VOUT at 1 mA over the mismatch samples, with the model's distribution

Each dot is one transistor-level mismatch sample at 1 mA, and the band is the
model's mean plus or minus 3 sigma at the same corner. In run D the 30
draws, run at each of the five corners, lie between 1.1942 V and 1.2058 V.
The model's sigma is 2.58 mV to 2.64 mV against the samples' 2.35 mV to
2.39 mV, inside the 99% interval of a 30-sample sigma at every corner. The
draws are the same at every corner, so these five checks rest on one set of
30 draws, and `make spread` also checks the model's offset sigma against the
50 draws at tt, which are a set of their own.

Accuracy model
--------------

The model (model/vismil_model.py) writes the output as

.. code-block:: text

   VOUT = (VREF + Vos(VG)) / beta

where beta is the divider's ratio and Vos(VG) is the amplifier's input
error at the gate voltage VG that carries the load. The bench model/bench.py
takes Vos(VG), the pass device's drain current against gate voltage, and the
divider's ratio from block simulations at each corner on the same netlists
as the transistor runs, so the model holds the amplifier's finite gain, the
load and line regulation together. The spread of VOUT comes from the kit's
matching coefficients on the drawn sizes of the input pair, the mirror and
the divider's resistors. The noise figure adds the amplifier's
input-referred noise and the divider's thermal noise, referred to VOUT.

.. list-table:: Model against the transistors, run D
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Model
     - Transistors
   * - Largest DC error, 100 uA, 1 mA and 20 mA
     - 0.0047 mV (ff_hot, 20 mA)
     - limit 2 mV
   * - Yield of 1.17 V to 1.23 V at 1 mA
     - 100.00% at every corner
     - all 30 draws inside at each of the five corners
   * - VOUT sigma at 1 mA
     - 2.58 mV to 2.64 mV
     - 2.35 mV to 2.39 mV, the same 30 draws at each corner
   * - Offset sigma at tt
     - 1.104 mV
     - 1.158 mV, 50 samples
   * - Output noise at 20 mA, tt
     - 40.2 uVrms
     - 40.9 uVrms

The model and the whole circuit share their blocks, so their DC output
agrees to microvolts. The model's spread is wider than the samples' at every
corner. The mean sits more than 10 sigma inside the window at every corner,
so the model's yield rounds to 100%.

Protection
----------

Vismil limits its output current with foldback and turns the pass device off
above about 150 C of die temperature. Both act through the same force-off
path and soft start as quiescent test. The kit's models have no
self-heating, so the shutdown reacts to the temperature that a testbench
sets. Figures are from run S (`.ci/run` of commit 3574258 on a clean clone)
unless a bench is named. Run T (the overload and foldback steps of
`make plots` at commit db06e09, the same circuit) drew the overload and
foldback curves, and run Q the constant-current start-up (stamped in each
picture).

.. list-table::
   :header-rows: 1
   :widths: 42 22 36

   * - Parameter
     - Value
     - Conditions
   * - Current limit
     - 51.4 mA to 62.2 mA
     - VOUT forced to 1.1 V, five corners
   * - Current limit over mismatch
     - 49.5 mA to 66.2 mA, sigma 1.7% to 2.1% of the mean
     - VOUT 1.1 V, 100 samples at each of five corners
   * - Current limit at the crossings
     - 49.9 mA to 61.6 mA
     - VOUT 1.1 V, sf and fs at the supply and temperature ends
   * - Current at VOUT 0 V (fold)
     - 38.5 mA to 53.1 mA
     - five corners
   * - Settled current into a 0.1 ohm short
     - 38.9 mA to 53.6 mA
     - after 200 us, five corners
   * - Peak VIN current in a 0.1 ohm short
     - 97.8 mA to 237.3 mA (open)
     - after the first 2 us, five corners
   * - Limit loop phase margin
     - 54.2 degrees least
     - VOUT 0.1 V to 1.15 V, ESR 0 and 0.3 ohm
   * - VIN current ripple in an overload
     - 0.26 mA peak to peak at most
     - load switched in 1 us, held 200 us near 1 V, 0.5 V and 0 V
   * - Thermal shutdown, rising temperature
     - 148.9 C to 159.6 C
     - VIN 1.6 V and 1.98 V, tt, ss and ff
   * - Thermal hysteresis
     - 25.0 C to 26.5 C
     - VIN 1.6 V and 1.98 V, tt, ss and ff
   * - VOUT after start-up into 20 mA constant current
     - 1.1965 V to 1.1973 V
     - 10 us and 1 ms VIN ramps, five corners
   * - Peak VIN current leaving quiescent test
     - 0.22 to 0.51 times the limit
     - after VOUT has decayed to ground, 12 kohm and 1 uF
   * - Peak VIN current leaving offset test
     - 1.02 to 2.95 times the limit (open)
     - after the first 2 us, 100 uA and 20 mA
   * - Output capacitance, total
     - 0.47 uF to 2.2 uF
     - ESR 0 to 0.3 ohm; least margin 52.1 degrees

The limit is sensed by ten more fingers of the pass array (1:100), whose
drains a cascode holds at VOUT, and the sensed current is copied into the
comparison node through a stack of ten diode units (1:2400). The threshold
is VREF over a res_high_po resistor, and below VOUT of 1.2 V a fold current,
(2 VREF - VOUT) over a matched resistor, lowers it, so that the current at
VOUT 0 V stays above a 20 mA load's demand. VREF drives gates only.

.. image:: foldback.png
   :alt: VOUT against output current with VOUT forced from 1.2 V to 0 V

A damper on the core's node X holds its X and GATE pole pair down in every
state, so the limit loop keeps at least 54.2 degrees and 14.0 dB over the
whole fold, and an overload settles without ripple:

.. image:: overload.png
   :alt: VIN current and VOUT as an overload is switched on, held and released

On a short the comparison node must first slew from VIN, so the VIN current
peaks at 97.8 mA to 237.3 mA for a few microseconds before it settles, and
leaving offset test or a VREF 200 us late draws up to 2.95 times the limit
(open rows). Leaving quiescent test restarts the soft start and stays within
about half the limit.

.. image:: startup_cc.png
   :alt: VOUT as VIN ramps from 0 V into a 20 mA constant-current load

The thermal sensor is the base-emitter voltage of the kit's vertical PNP at a
copy of the bias current, against the same bias current in units of the bias
resistor, so the sheet resistance cancels. A comparator whose tripped state
un-shorts three more units sets the hysteresis. At 175 C from the cool state
the pass gate reaches VIN (tt and ff_hot), and VOUT then rests where the off
pass device's leakage meets the load, 0.39 V at tt and 0.55 V on ff_hot with
1 mA (thermal_shutdown bench). The ss runs at 175 C find no operating
point (open row). Released at 85 C from the tripped state, VOUT returns to
1.1996 V to 1.1997 V with a peak VIN current of 20.8 mA to 21.9 mA.

A VIN step from 1.98 V to 1.6 V in 1 us at 10 mA dips VOUT by 21.8 mV to
26.5 mV, to 1.171 V on ss_cold, and the step back overshoots by 7.5 mV to
8.1 mV (line_step bench at commit 8d135e8, five corners). In dropout at
20 mA, VOUT 2% low, the ground current is 407 uA (ss_cold) to 668 uA
(ff_hot), 560 uA at tt (dropout bench, run V).

Test controller
---------------

The controller (rtl/vismil_ctrl.sv) goes through the kit's stock OpenROAD
flow on sky130hd, timed at a slow corner (ss, 1.60 V, -40 C) and a fast one
(ff, 1.95 V, -40 C) with a 5% derate and TCLK at 10 MHz. These figures come
from the flow bench of run D.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die
     - 70 um by 70 um, 51% of the core area in cells
   * - Cells
     - 113, with 33 flip-flops, besides 46 taps
   * - Worst setup slack
     - 45.84 ns (slow)
   * - Worst hold slack
     - 0.139 ns (fast)
   * - Detailed-routing violations
     - 0

Layout
------

.. image:: ldo_core_layout.png
   :alt: Plan view of the drawn error amplifier ldo_core

The error amplifier ldo_core is drawn (layout/ldo_core.py) in 108.5 um by
83.8 um (9085 um2) and passes DRC with KLayout and Magic and LVS in
signoff/ldo_core.toml. Stage 1 sits in a substrate ring with the
common-centroid input pair and the mirror, and the resistor's serpentine of
res_high_po units lies above the capacitor, whose well sits in an n-well ring
to VIN.

Not in this datasheet
---------------------

- The limit is slow to catch a short, to leave offset test and to meet a
  late VREF (Protection): those three rows are open.
- The bias, pass device, divider, switches, limit and thermal blocks are not
  drawn. Their figures carry estimated wire loads, and the extraction of ldo_core holds
  capacitance only, not wire resistance.
- Supply rejection is a curve only, with no limit behind it. The line
  transient is given from a run but gates nothing.
- The load step is plotted at tt with ESR 0 only. The undershoot row covers
  every corner at both ESR values.
- The controller's fast corner is timed at 1.95 V, the highest supply of the
  kit's ff Liberty, against the IP's 1.98 V.
- Only the typical corner's noise is plotted, and the reference's noise is
  left out of every noise figure.
