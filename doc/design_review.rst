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
