Design review
=============

The plan was checked by readers who had only the specification and the plan,
working concrete cases by hand and from the kit's model files. Each finding
below was folded into the plan before the first netlist. The last column names
the bench figure or run that shows the fix, and the datasheet in the README
gives the latest value of each.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20 mA on ff_cold with ESR 0: with G at 60 the loop crossed at about
       0.85 MHz with 43 degrees in normal mode and 33 to 37 degrees in offset
       test, and the pole list missed the stage-1 mirror pole and the boost's
       load on GATE.
     - blocks the test-mode margin
     - Rc is split into Rc1 and Rc2, and a triode NMOS across Rc2, driven from
       the sensed pass current, lowers G from about 60 at 100 uA to about 25
       at 20 mA. The pass device is kept to the width that dropout needs.
     - ``loop.pm_deg`` (rows phase_margin and phase_margin_test_mode), first
       run at 20 mA on ff_cold in both modes
   * - 20 mA with 0.3 ohm ESR: above the ESR zero the loop gain floors at
       G beta gmp ESR (0.9 to 3.6), so the loop crossed at 2 to 4 MHz among
       the amplifier's own poles, where the Rc1 and gate poles form an
       underdamped pair.
     - blocks the test-mode margin
     - The budget uses ESR plus 1/sCout, G falls to 25 at full load, and the
       stage-2 pole pair is damped by the boost's gm2 and load.
     - ``loop.pm_deg`` and ``loop.fc_khz`` at ``esr = 0.3``
   * - 100 uA on ss_cold at 1.6 V: the bias across Cc (GATE minus X) is only
       about 0.4 V, so Cc is about half its nominal value and the zero moves
       up toward the crossover.
     - degrades margin
     - Cc is sized from its C-V curve at the worst light-load bias.
     - ``make cv`` (C-V curve of Cc) and ``loop.pm_deg`` at 100 uA on ss_cold
   * - The mismatch bench entering test mode by a re-parse could draw a new
       mismatch sample, so the test-mode and normal offsets would come from
       two different circuits.
     - would block offset_match
     - Test mode is entered by ``alter`` on the TIE source, and normal mode is
       read before and after it.
     - ``mismatch.match_mv`` and ``mismatch.repeat_mv``
   * - Dropout at 20 mA on the slow corners: the pass device is in triode
       while the sense device is saturated, so the boost overstates the load
       5 to 15 times and holds GATE near 0.4 V.
     - degrades margin
     - The boost is clamped at about twice its full-load value, and the
       stage-2 NMOS holds GATE within 50 mV of ground against the clamp.
     - ``dropout.dropout_mv`` and ``dropout.ignd_dropout_ua``
   * - VIN ramps with trst_n high or open: the two mode flops power up at
       random, and three of four states leave normal mode with no key.
     - breaks keyed entry
     - The controller is held in reset while trst_n or BIAS_OK is low,
       trst_n has a weak pull-down in the top level, and code 11 decodes as
       normal.
     - ``startup.vout_v`` with trst_n open, and the power-up case of the
       controller bench
   * - Leaving quiescent test at ff_hot with the stage-2 input clamped low
       would pull Cc's well plate toward -2 V, and leaving offset test takes it
       to about -0.9 V, injecting charge beside stage 1.
     - degrades margin
     - Force-off opens a switch in the stage-2 source and leaves its input
       free. The well diode is in the core netlist, and the layout rings Cc's
       well with N+ to VIN.
     - ``function.ccw_min_v``, the lowest well voltage on leaving test mode
   * - Quiescent test at tt and 100 uA: with GATE at VIN the supply current
       is about 8 uA, not the ground-current budget.
     - minor
     - The reading is reported as bias and stage-1 current. The ground
       current row is measured in normal mode.
     - ``quiescent.ignd_ua`` and ``quiescent.iq_test_ua``

First circuit
-------------

The first transistor cut was then read the same way, netlists and benches,
and run outside CI at the kit's crossing corners and at conditions that no
bench covered. Every case below was found on the schematic before the core
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - fs at 85 C, 1.6 V, passives high, 20 mA: the lvt pair's threshold is
       lowest there, and the boost lifts X to 0.71 V, so the X-side input
       devices kept about 80 mV of VDS. The step undershot by 67.2 mV and
       VOUT at 20 mA fell to 1.163 V on some mismatch samples.
     - breaks undershoot and the accuracy window at a crossing
     - The pair's bulk goes to VIN. Body effect lifts the tail, which leaves
       225 mV between the tail and X at full load there.
     - rows ``undershoot_fs_hot`` and ``vout_fs_hot`` of
       signoff/crossings.toml; ``make crossings``; fault
       ``pair_bulk_on_tail``
   * - The whole-circuit benches could not fail on a broken mode exit or a
       wrongly accepted key. Only the first normal-mode window was judged,
       the quiescent-test entry was never printed, and the start-up bench
       ended its window before its frame.
     - hides a broken keyed entry and mode exit
     - The function bench prints ``vout_v`` in every normal-mode window and
       judges the quiescent-test entry. The start-up bench prints ``vout_v``
       after its frame too.
     - rows function_typical, function_corners and startup; fault
       ``fault_logic``
   * - Offset test with no external load at 85 C: the pass device leaks
       more than the divider draws, so VOUT minus VREF read 295 mV on ff_hot
       and 127 mV on fs at 1.98 V.
     - breaks the offset test as a tester runs it
     - A bleed of about 50 uA, switched by TIE, loads VOUT in offset test
       only.
     - rows ``offset_test_no_load`` and ``phase_margin_test_no_load`` of
       signoff/crossings.toml; fault ``bleed_on_complement``
   * - Normal mode below about 20 uA of external load: 29 degrees with the
       divider alone at tt.
     - outside the specified range
     - The README states the least load that keeps 45 degrees.
     - ``make loop-sweep`` (doc/loop_sweep.md)
   * - Cc's bias at 20 mA is below 0 V, outside the C-V plot, which
       therefore hid the capacitance that the loop runs on at full load.
     - misleads the datasheet
     - The plot runs from -0.6 V to 1.2 V and marks the bias at 100 uA and
       20 mA.
     - ``make cv`` (doc/cc_cv.png)

Drawn core, model, flow and datasheet
-------------------------------------

The landed design, with the core drawn and extracted in every row, was read
again and run outside CI one bench at one corner. Every locked row held. The
findings are what an integrator meets that no row covered, and where the
documents and the runs disagreed.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Leaving quiescent test after VOUT has decayed (12 kohm, 1 uF) drew
       97 mA to 218 mA from VIN, and leaving offset test on ff_cold 189 mA,
       with Cc's well plate down to -0.74 V. The function bench held
       quiescent test for 50 us only, so the exit looked mild.
     - trips a tester's supply clamp
     - The current limit bounds every exit, and the soft start restarts
       whenever the force-off path releases.
     - rows ``quiescent_exit_current``, ``offset_exit_current`` and
       ``late_vref_current`` (bench ``mode_exit``); the last two are open
   * - Start-up at 100 uA on ss_cold with a 1 ms VIN ramp peaked at
       1.2325 V, because the pass device was fully on before BIAS_OK rose.
       On a 10 us ramp at cold the loop left saturation too late.
     - the output leaves its window on a slow cold power-up
     - The force-off path is held until BIAS_OK rises, and the loop's
       reference ramps up from that release (soft start).
     - rows ``startup_peak`` and, at cold crossings,
       ``startup_peak_cold``
   * - VIN stepping from 1.98 V to 1.6 V in 1 us at 10 mA dipped VOUT by
       26.5 mV to 1.171 V on ss_cold, and no document gave the figure.
     - a supply droop takes the rail out of its window
     - The datasheet gives the dip at every corner from a run. The fix,
       better rejection at high frequency, is left for later work.
     - bench ``line_step`` (no row)
   * - More output capacitance lowers the margin: 52.8 degrees at 2.2 uF
       and 42.8 degrees at 4.7 uF on ff_cold at 100 uA. The datasheet gave
       1 uF only.
     - an integrator's extra decoupling costs margin
     - The datasheet states 0.47 uF to 2.2 uF in total, with ESR 0 to
       0.3 ohm.
     - row ``phase_margin_output_capacitance``
   * - A pending tool row blamed signoff for tagging rows "met on the
       schematic", which it does rightly while any cell runs from its
       schematic.
     - a false tool row
     - The row is gone. The README's own tag and ``make netlists`` say which
       core ran.
     - signoff/pending
   * - The 30 mismatch samples are the same draws at every corner, so "150
       samples" overstated the evidence.
     - overstates the evidence
     - The datasheet says 30 draws at five corners, and ``make spread``
       checks the model's offset sigma against the 50-sample run at tt.
     - ``make spread``; the datasheet's wording
   * - Read after VOUT decays, quiescent test adds the off pass device's
       leakage, above 50 uA at ff and 85 C.
     - misleads a test limit
     - The datasheet gives the window and states the decayed case as
       failing.
     - ``quiescent_test_entry`` reads the window only

Protection
----------

The current limit and the thermal shutdown were planned once every row
stood and read against the specification, the plan and the landed netlists
by hand and from the kit's model files.

.. list-table::
   :header-rows: 1
   :widths: 30 12 33 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A limiter that pulls GATE up must beat the stage-2 NMOS at full drive,
       0.25 mA to over 1 mA, so the limit would move by tens of mA.
     - breaks the limit
     - The limiter pulls node X down through LIM, where only the 6 uA of
       stage 1 opposes it.
     - rows ``limit_current`` and ``fold_current`` at every corner;
       ``make crossings``; fault ``limit_threshold_doubled``
   * - A limit loop closed at GATE crosses near 0.5 GHz with negative
       margin, and the main loop bench cannot see it.
     - oscillation while limiting
     - The comparison node is the limit loop's dominant pole, and the loop
       acts on X.
     - rows ``limit_loop_margin`` and ``short_gate_ripple``; the crossing
       near 5 MHz through the core's X and GATE pair is the next finding's
   * - A threshold of an NMOS VGS over a resistor spreads 1.67 times, and
       a fold tied to IBIAS moves with temperature, so start-up into a 20 mA
       constant-current load stalled on ss_hot.
     - breaks start-up into a constant-current load
     - Threshold and fold are made from VREF over res_high_po.
     - rows ``fold_current`` and ``startup_constant_current``
   * - A resistor from VOUT into the limiter raises the threshold as VOUT
       falls, and a fold at the sensing scale draws 15 uA to 50 uA in
       regulation.
     - breaks foldback and the ground current
     - The fold is max(0, 2 VREF - VOUT) at 1 uA scale, and the comparison
       runs at 2 uA to 4 uA after a 20:1 mirror.
     - rows ``ground_current`` and ``fold_current``
   * - A thermal transient at 150 C can neither shut down (no self-heating)
       nor restart (release lies below 150 C), so a missing hysteresis or a
       wrong polarity is never seen.
     - benches that cannot fail
     - DC sweeps of temperature up and down, and transients at 175 C from
       the 85 C state and at 85 C from the 175 C state.
     - rows ``thermal_trip``, ``thermal_hysteresis``,
       ``thermal_shutdown_off`` and ``thermal_restart``; fault
       ``thermal_hysteresis_open``
   * - While limiting, the limit loop passes through the core's X and GATE
       pair, and its gain rises about 21 dB near 5 MHz, all of it in the
       transfer from LIM to X: -57 degrees at tt near 1 V, -74 degrees on
       ss_cold near 0.4 V with 0.3 ohm ESR, and a transient overload swung
       the VIN current by 63 mA to 188 mA peak to peak.
     - oscillation while limiting
     - A damper on X, 60 kohm and a pfet_01v8 capacitor, drawn in ldo_core;
       the comparison node stays dominant, crossing at three times the
       Miller zero or more.
     - rows ``limit_loop_margin``, ``limit_loop_gain_margin``,
       ``limit_loop_regain`` (VOUT 0.1 V to 1.15 V, ESR 0 and 0.3 ohm),
       ``overload_limiting``, ``overload_ripple``,
       ``overload_release_peak``, ``gain_margin``,
       ``gain_margin_test_mode``, ``loop_regain`` and
       ``loop_regain_test_mode``; fault ``damper_left_out``; run S
   * - The comparison node rested at VIN and slewed about 1 V before LIM
       acted: a 0.1 ohm short drew 97 mA to 230 mA, and leaving offset test
       or a late VREF 1.15 to 2.7 times the limit.
     - a tester or a faulty load sees 2 to 4 times the limit
     - Open. Three attempts (a rest on a replica of the LIM driver, a catch
       above 1.1 times the folded limit, a MIM capacitor onto the sense
       cascode's gate, LIM capped at twice the core's tail) met the rows at
       five corners and were withdrawn, because ngspice's transients at
       -40 C no longer finished (design notes, runs/quick_catch).
     - rows ``short_peak_current``, ``offset_exit_current`` and
       ``late_vref_current``, in signoff/pending; ``short_settled_current``,
       ``short_gate_ripple`` and ``fold_current`` met; run S
   * - Rows that misdescribed or missed what they name: the shutdown row
       blamed ss_hot alone, the limit at the crossings stood only in the
       notes, the short's recovery peak was judged by nothing, and start-up
       into a constant-current load lacked fs at 85 C.
     - figures unguarded or misdescribed
     - The shutdown's pending reason names its three conditions; rows of
       the project's own for the others.
     - signoff/pending; rows ``limit_current_crossings`` and
       ``startup_constant_current_fs_hot`` in signoff/crossings.toml, and
       ``short_recovery_peak``; run S
   * - A rest placed once near the LIM driver's threshold leaves current on
       X: 1 uA moves VOUT by about 28 mV, and no fixed rest serves both fs
       at 85 C and sf at -40 C.
     - breaks the 2.5% window at fs and 85 C
     - No rest is placed: the node rests at VIN and LIM carries nothing at
       rest. The replica rest of the attempts (11 nA to 28 nA in LIM) went
       out with them; the model reads LIM at rest from the limit block.
     - rows ``vout_accuracy`` and ``model_agreement``; ``lim_rest_na`` of
       the short bench; run S
   * - The limit rows judged the nominal circuit only; ten samples gave the
       limit at 1.1 V from 50.7 mA to 76.3 mA (sigma about 10%), with the
       single w=1 um sense finger the main term.
     - the limit leaves its window on some parts
     - A ten-finger sense device at 1:100, a copy through a stack of ten
       diode units, and wide long threshold copies.
     - rows ``limit_current_samples`` (100 samples, every corner) and
       ``limit_current_spread`` (sigma over mean); fault
       ``limit_threshold_doubled``; run S
   * - A threshold of VREF over a 240 kohm resistor draws 2.5 uA from VREF,
       which arrives through 1 kohm, so VOUT moves by 5 mV.
     - shifts the main figure
     - VREF drives gates only.
     - rows ``vout_accuracy`` and ``model_agreement`` with the limit in
