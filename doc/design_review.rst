Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was worked by hand from the
kit's models, Liberty and process specification. The plan carries every fix,
and the last column names the bench row or the open item that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 26 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - critical
     - tt, all-miss search with the key alternating. Kit flip-flops on the 38
       inputs and outputs cost about 2.0 pJ a search, and with the PRE wire,
       the MISS nets and the driver internals the macro reaches 420 to
       510 uW against the 400 uW limit.
     - Inputs are held in kit latches (sg13g2_dlhq_1, sg13g2_dlhrq_1) and
       MATCH is captured by latches opened by a short pulse. The budget was
       rebuilt at 3.0 pJ (300 uW).
     - ``power`` row on the array bench at tt, with the supply of each block
       group printed beside it (``power_array_uw`` and the rest).
   * - R2
     - critical
     - ss_cold, all four SMLs missed. With the real SML and MML loads the
       balance voltage is 0.35 to 0.39 VDD, so the SMLs sit at the pull-down
       threshold and the word reads as a hit.
     - Share and pull-down devices at L = 0.5 um. The MML carries a kit
       capacitor so that C_MML is at least 3.5 C_SML and the all-miss
       balance stays near 0.47 VDD.
     - All-four-SML and all-sixteen cases of the word bench (``errors`` at
       every corner, ``mismatch_errors`` in 50 samples at ss_cold and
       ff_hot), ``refill_swing`` row.
   * - R3
     - major
     - ff_hot, all-miss. A pull-down sized for delay adds 3 to 5 fF of gate
       to each SML and the refill swing reaches 0.64 to 0.66 VDD against
       0.65.
     - Pull-down sized first, SML budgeted at 8.5 fF, MML capacitor as in R2.
     - ``refill_swing`` row at every corner. Judged on the schematic until
       the word row is drawn (open item ``word_row_layout``).
   * - R4
     - major
     - ss_cold, one miss. The share transistor is a source follower, so the
       SML gives the pull-down only 0.05 to 0.13 V of overdrive in the first
       nanosecond and the delay reaches 2.45 to 2.6 ns.
     - L = 0.5 um, the FML step budgeted from the SML waveform, the search
       line counted with its X nodes, design target 2.0 ns at ss_cold.
     - ``match_delay`` row at every corner, ``match_delay_slow`` stretch row,
       and the SML and FML waveforms of the word bench in the README.
   * - R5
     - major
     - An idle or write cycle leaves FML high and MISS low, so MATCH would
       read 1 on every word. WE and SE both high would write and evaluate
       at once.
     - SEARCH = SE and not WE drives PRE and EVAL. The MATCH latches capture
       SEARCH and not MISS of the ending cycle. RST_N clears them.
     - Array bench cycles with idle, write, write-then-search and WE with SE
       between searches, MATCH checked after every cycle (``function_typical``
       and ``function`` rows).
   * - R6
     - major
     - ff_hot, a matching word between two missing rows. Side coupling from a
       neighbour's FML or MML drops the matched FML to 0.5 to 0.7 VDD, and a
       schematic with wire capacitance to ground cannot show it.
     - VDD and VSS rails on both edges of every row, shared with the
       neighbours, and only quiet lines beside the SMLs and the FML.
     - Extracted three-row tile at ff_hot (``make tile``, Runs outside CI,
       Three-row tile): the matched middle row's FML stays at 0.982 VDD.
   * - R7
     - minor
     - PRE rising within 50 ps of EVAL falling leaves the far search line
       high while the precharge is on, which costs about 0.3 pJ a search. A
       new key reaching a driver before EVAL falls pulses the other search
       line in every word.
     - Fixed order after CLK rises: EVAL and WL fall, the capture pulse, then
       the input latches open and PRE rises once the far search line is
       below 0.2 V.
     - Array bench prints ``gap_eval_latch_ns``, ``gap_wl_latch_ns`` and
       ``gap_sl_pre_ns`` at every corner, and the ``power`` row.
   * - R8
     - minor
     - Stretch, ss_cold at 0.95 V, all-miss. A balance of 0.42 VDD leaves
       about 1 uA in four pull-downs and the FML needs 6.5 to 7.4 ns.
     - Follows from R2. It stays a stretch row.
     - ``low_supply`` stretch row on the word bench.
   * - R9
     - major
     - CI time. With flip-flops an array corner takes about 15.5 minutes and a
       fault aimed at an array row adds 78 core-minutes, too much for a
       2-core machine.
     - Latches, a pattern of about 42 cycles, planted circuit faults aimed at
       word rows only.
     - ``.ci/run`` prints the wall time of each configuration, and the README
       records it with its run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 26 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - S1
     - major
     - ss_cold, a write to word 4 whose ADDR arrives just inside the latch
       setup time while the latched ADDR is 3. The latch and the decoder are
       still settling when WLEN rises, so WL3 pulses and the data goes into
       word 3. In a search, a late key bit lets EVAL drive the stale search
       line briefly, and the floating SML then discharges a matching word's
       FML. A bench that changes its inputs early in the high half passes.
     - Setup (0.5 ns) and hold (0.3 ns) to CLK falling are specified in the
       datasheet for every input. WLEN and EVAL rise only after the latch
       and decoder paths settle from data that arrived at the setup limit.
     - The array bench drives every input valid only from the setup limit to
       the hold limit and its complement outside that window, at every
       corner (``function`` row, and the project's ``input_window`` row on
       stray word-line pulses). The self-test controller's flow holds its
       outputs to the macro to the same window against CLK falling
       (``bist_slack`` row), and the model counts window violations in the
       controller's testbench (``bist_bench`` row).

Review of the first cut
-----------------------

The first cut departs from the plan in its sizes, its keeper, the PREB
route, the MATCH capture and the input timing. A reviewer who had only the
specification, the plan and a list of those changes worked them through by
hand and found the faults below. Each row says where the fault stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 26 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - T1
     - critical
     - CI time. An array corner takes 70 to 80 minutes on one core, so the
       five corners and the 106 word runs cost about 560 core-minutes. On
       8 cores the five array runs set a floor of about 80 minutes, and on
       2 cores the run cannot finish inside 120 minutes.
     - Fixed. The array testbench starts from rest with its stores set by
       ``.ic``, runs trap integration, and has 42 cycles. A corner took
       19 minutes on one core and the whole ``.ci/run`` 20 minutes on
       8 cores (design note on the sign-off past CI's time limit). With the
       drawn row in every word, an array corner takes 20 to 22 minutes on one core
       of this machine (local run of .ci/run on a clean clone of 79332bf).
     - ``.ci/run`` prints the wall time and core-minutes of each
       configuration.
   * - T2
     - major
     - ss_cold, one miss. The 447 ps PRE-to-EVAL gap and the narrower share
       transistor put the match delay at 2.24 ns against 2.5 ns, and the
       mismatch run at ss_cold reaches 2.5 ns in single samples.
     - Fixed. A buf_1 replaces the delay cell, which leaves 111 ps at
       ff_hot once PRE and PREB are within 5% of the rails. The second
       revision shortens the interlock to 0.38 ns at ss_cold and widens the
       pull-downs to 1.1 um, so the drawn row's match delay is 2.20 ns at
       ss_cold.
     - ``match_delay``, ``interlock_gap`` and ``interlock_delay`` rows on the
       extracted row.
   * - T3
     - major
     - tt, all-miss. Every cell mismatches one of the two keys, so each
       rising search line carries its line and eight X nodes, and the
       array bench also toggles WE, SE and ADDR outside the input window in
       its power cycles, which the power condition does not ask for.
     - Fixed. The power cycles hold WE, SE and ADDR and change DIN once a
       cycle, which took the tt figure from 524 to 499 uW. The search-line
       driver is now the EVAL nand and one inverter with a 2.0 um pMOS and a
       0.55 um nMOS (148 to 107 uW at tt). The own latches of the second
       revision took the schematic to 317.5 uW, but the drawn row's wiring
       raises the words and the search lines again (Power record).
     - ``power`` row (open item ``peatag:spec:power``).
   * - T4
     - major
     - The 16 um keeper limiter holds about 42 fF of channel. The
       quasi-static model credits its charge to the MML at once as the MML
       falls, which is 25 to 40% of the all-miss refill charge, so the
       simulated refill swing can read 0.06 to 0.09 VDD low. The keeper's
       inverter never turns the keeper off at any corner.
     - Fixed by the second revision. The limiter and its inverter are gone,
       and the keeper is two 0.15/2 um pMOS in series with their gates on
       MISS, so it turns off in every miss. Its charge in a miss is still 8 to
       13% of the refill charge (review V4).
     - ``refill_swing`` row. Open item ``keeper_charge``.
   * - T5
     - minor
     - The limiter alone is about 16.5 um long, so the row end grows from
       8 um to about 24 um and the row to about 87 um, which lengthens the
       PRE and FML wires.
     - Fixed. The limiter is gone. The drawn row end holds the precharge,
       the keeper, the FML precharge and inverter under the MIM, and is
       15.35 um long because neighbouring rows stagger their MIMs (17.55 um on
       the redrawn row of the third revision). The row is 123.35 x 3.0 um.
     - DRC and LVS of peatag_word, and the extracted row in every word and
       array run.
   * - T6
     - minor
     - Stretch, ss_cold at 0.95 V, all-miss. The 9 fF capacitor and the
       0.9 um pull-down lower the all-miss balance to about 0.42 VDD, so the
       SML sits about 30 mV above threshold and the FML needs about 3.3 ns.
     - None yet. The low_supply run at ss_cold and 0.95 V gives no errors,
       with the all-miss delay at 3.06 ns and the one-miss delay at 4.0 ns,
       so the case holds on the schematic with little margin. A larger
       capacitor (about 12 fF) would restore it. On the drawn row, with its
       larger MML and the 1.1 um pull-downs, the run gives no errors and a
       one-miss delay of 4.15 ns.
     - ``low_supply`` stretch row.

Second revision
---------------

The second revision of the plan (own data and capture latches on a shared
clock pair, the MML keeper turned off by MISS, PRE in vertical runs through
the segment gaps, a shorter PRE-to-EVAL interlock) was reviewed by a reviewer
who had only the specification and the plan, working its cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 26 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - V1
     - major
     - A search hits word 3, then a cycle with WE and SE both high or an idle
       cycle follows. Capture latches that open only in a search and are
       MATCH themselves would still read 1 on word 3.
     - The own capture latches keep the first cut's structure. SEARCHQ is
       captured every cycle, MISS only in a search, and MATCH is SEARCHQ and
       not MISSQ, with the SEARCHQ rise delayed by one delay cell.
     - Array bench cycles with WE and SE both high and idle between searches,
       MATCH checked after each (``function_typical`` and ``function`` rows at
       every corner, on the drawn row).
   * - V2
     - major
     - PRE is four separate pieces of metal inside one drawn row, so LVS of
       the row alone sees four nets where the schematic has one, and the row
       bench has no single PRE.
     - Each piece is labelled PRE and declared ``joined``. The row bench
       drives them from one buffer, and spice/peatag carries the 17 fF feed
       below the array.
     - LVS of peatag_word in its analog configuration, the ``row`` bench, and
       the word and array benches on the extracted row.
   * - V3
     - minor
     - The revised power budget could not be met as written. The timing block
       lands near 95 to 100 uW and the words near 90 uW, so the total is
       about 355 to 360 uW.
     - Budget restated at 355 uW, design target 360 uW.
     - ``power`` row on the array bench at tt with the group split, and the
       short power bench (``make power``). The schematic with the plan's wire
       estimates met it at 317.5 uW. The drawn row does not (open item
       ``peatag:spec:power``, Power record).
   * - V4
     - major
     - A 0.15/2 um keeper on MISS holds the leakage but stays on from PRE
       falling until MISS rises, about 20% of the all-miss refill charge
       where the plan allows 5%.
     - Keeper sized by its charge in a miss, as a stack of short devices.
       Two 0.15/2 um pMOS in series give 8 to 13% (one to sixteen devices
       were tried), because the channel of the stack discharges into the
       falling MML.
     - ``make keeper`` at every corner, recorded in Runs outside CI. Open
       item ``keeper_charge``.

Third revision
--------------

The landed second revision was reviewed as at a design review. Its word
testbench was rerun with the loads varied and its power split node class by
node class on copies of the extracted row (W1 to W3). A reviewer who had only
the specification and the third revision of the plan (honest testbench
loads, the row redrawn for less wiring, smaller PRE and EVAL buffers, then
the drawn core) then worked its cases by hand (W4 to W8).

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 26 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - W1
     - major
     - The word testbench's fifteen load words were a transmission gate and
       a share gate each, the average drawn word, without the drawn X and
       line wiring. A column in which every word mismatches draws 5.50 fC a
       line against 3.83 fC, so the ss_cold match delay read 2.20 ns where
       the worst column gives about 2.5 ns.
     - The load words are generated from the extraction by make
       (``make word_loads``), each holding the critical word's pattern, so
       every miss of the critical word is a miss of all fifteen on the same
       rising line. The array testbench prints its own match delay.
     - Honest baseline on the row of 92e20c3: 2.561 ns at ss_cold (Runs
       outside CI). ``match_delay`` on the word testbench and
       ``array_match_delay`` on the array testbench at every corner.
   * - W2
     - major
     - PRE, PREB and EVAL carried less load in the word testbench than in
       the array (PRE 24.5 fF, EVAL 17 fF and PREB about 5 fF short), which
       hid about 0.02 ns of interlock at ss_cold.
     - The generated file gives them the array's loads and wires. On those
       loads the interlock reached its 0.40 ns, and the PRE detector is now
       a minimum inverter and nand (design note on the interlock).
     - ``interlock_delay`` and ``interlock_gap`` rows on the word testbench.
   * - W3
     - minor
     - The word testbench read MISS shortly before PRE rose, while the
       capture latches close earlier, so at 0.95 V it counted one-miss
       searches as correct that a capture latch holds as matches.
     - Errors are judged on a capture latch on MISS, clocked by the timing
       block's CAPTUREM and CAPTUREMB with the column's fifteen other
       latches as their load.
     - ``low_supply`` stretch row, which now counts the four one-miss
       searches at 0.95 V as errors.
   * - W4
     - major
     - PRE on buf_8 and EVAL on buf_4 put the interlock at 0.45 to 0.47 ns
       at ss_cold on the array's loads.
     - The buffers stay buf_16 and buf_8.
     - Interlock rows on the honest word testbench.
   * - W5
     - major
     - With the worst column's loads the match delay could land above the
       2.25 ns aim, a trimmed search-line driver costs more on the heavier
       line, and an array pattern without a column in which every other word
       mismatches never reaches the worst case.
     - Budget 2.35 ns at ss_cold (aim 2.25 ns). The driver's last stage
       stays 2.0 um pMOS and 0.55 um nMOS. The array pattern holds 0 in
       column 13 of every word and searches word 0 with that bit set.
     - ``match_delay`` and ``array_match_delay`` at every corner.
   * - W6
     - major
     - The array refills the MML from 0.50 V at tt (0.58 VDD) while the
       word testbench read 0.516 VDD, because the X nodes and PRE couple the
       MML down after the window. An MML that lost its wire to WL would
       swing past 0.65 VDD.
     - The refill swing is read from PRE falling until PREB falls through
       0.2 VDD. C_MML stays above 51 fF (53.4 fF on the redrawn row, with a
       5.0 x 1.55 um MIM). The row testbench writes the array word that
       mismatches the most cells and searches it with the array's all-miss
       key and its complement.
     - ``refill_swing`` and ``row_refill_swing`` at every corner, and the
       array testbench's ``refill_swing_frac``.
   * - W7
     - minor
     - The plan's own measures could not meet a 355 uW budget with the
       buffers and the driver kept.
     - Budget at most 375 uW, aim 360 uW. The redrawn row and the 0.8 um
       pull-downs carry the saving (Power record).
     - ``power`` row on the array testbench at tt with the group split.
   * - W8
     - major
     - An array corner at the 20-minute aim still takes about 33 minutes on
       a loaded host, and a flat extracted core in the word testbench would
       lengthen the 100 mismatch samples two to three times.
     - KLU on every run of the macro's configuration. The word testbench
       keeps the single extracted row with generated loads, and its load
       latches are lumped.
     - CI wall time and core-minutes printed per configuration. Open item
       ``array_run_time``.

Cases worked that held
----------------------

These cases were worked through the plan and held. They need no fix, and the
named run shows them.

* Leakage at ff_hot and fs_hot over the 5 ns window droops the matched FML
  by 20 to 40 mV and lifts the SMLs by 15 to 30 mV (``match_hold`` and
  ``errors`` at fs_hot on the word bench).
* A write at sf_cold with mismatch keeps an access-to-pull-up strength ratio
  of about 1.4 at 3.2 sigma over 800 cells (``function`` row at sf_cold).
* The pull-down's offset (about 7 mV sigma) is small against 0.15 to 0.25 V
  of one-miss overdrive (``mismatch_errors`` and ``mismatch_match_level``).
* Slow and hot, and fast and hot at 1.08 V, are no worse than the binding
  corners (the crossings run, open item ``crossings_run``).
* A write followed at once by a search of the same word, back-to-back writes
  and idle cycles between searches are consistent once R5 is fixed (array
  bench).
