Runs outside CI
===============

These runs are too long or too special for every landing. Each is a make
target or a single ``signoff sim`` point, and its result is recorded here with
the circuits it ran on.

Crossings
---------

``make crossings`` runs the word, row and short power testbenches at the five
crossings that the sign-off corners leave out, and the array testbench at the
first two (configurations extra/peatag.toml and extra/peatag_word.toml). Every
word and array run uses the extracted word row. The table gives the word and
row testbenches on the redrawn row of the third revision (commit 02b8f43,
the honest word testbench with the generated loads and the capture latch).
Every row of the specification that applies is met at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - match delay (ns)
     - refill swing as refilled, word (VDD)
     - refill swing as refilled, row (VDD)
     - matched FML (VDD)
     - word errors
     - interlock delay (ns)
     - interlock gap (ns)
   * - ss_hot
     - ss, 1.08 V, 85 C, wcs
     - 1.931
     - 0.422
     - 0.426
     - 1.005
     - 0
     - 0.391
     - 0.254
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - 1.053
     - 0.453
     - 0.454
     - 1.004
     - 0
     - 0.250
     - 0.157
   * - ff_cold_high
     - ff, 1.32 V, -40 C, bcs
     - 0.670
     - 0.453
     - 0.454
     - 1.007
     - 0
     - 0.164
     - 0.108
   * - ss_passives_fast
     - ss, 1.08 V, -40 C, bcs
     - 2.200
     - 0.383
     - 0.391
     - 1.004
     - 0
     - 0.396
     - 0.272
   * - ff_passives_slow
     - ff, 1.32 V, 85 C, wcs
     - 0.753
     - 0.447
     - 0.447
     - 1.005
     - 0
     - 0.176
     - 0.110

The smallest interlock gap is 0.108 ns at fast and cold with the high
supply, where the gates are fastest against the PRE and PREB edges, against
the project's own 0.1 ns row. The matched FML reads slightly above VDD because
PREB's rising edge couples into it through the precharge device at the start
of the window. The short power and array testbenches of the same target were
stopped before they finished, to keep the machine free for the sign-off run,
and were not run again on this revision. On the second revision (commit
036f55b) the array testbench wrote and searched its full pattern without a
wrong MATCH bit or a stray word-line pulse at ss_hot and ff_hot_low.

Three-row tile
--------------

``make tile`` draws three word rows as they stand in the array (the middle
row mirrored against its neighbours and the MIMs staggered), checks the tile
with the kit's DRC and LVS, extracts it and runs the tile testbench at ff_hot.
The middle row matches, and both neighbours miss in one bit. DRC and LVS
pass. On the redrawn row of the third revision (commit 8c929cc) the middle
row's FML stays at 0.938 VDD at the end of the window against the plan's
0.9 VDD, its highest SML reaches 0.129 V and its MISS stays at 0.003 VDD. On
the second revision (commit 036f55b) the middle row's FML stayed at 0.982 VDD
at the end of the 5 ns window
(0.981 VDD at its lowest), against 0.7 VDD, both neighbours' MISS rise, the
middle row's MISS stays at 0.004 VDD, and the highest SML of the middle row
is 22 mV. A tile of three identical rows, with the MIMs at the same place,
fails DRC on TM1.b, which is why the rows alternate their row ends.

Redrawn word row
----------------

The third revision redraws the word row for less wiring. Each cell is
6.0 x 3.0 um. X stays on Metal1 between the two strips of the compare gates
and runs over to the share gate, which stands beside them. SML runs on
Metal4 at 2.30 um from its first share drain to its gap, and FML on Metal5
mid-row between Metal5 screens over both rails from the first gap to the row
end. The row is 123.35 um long: four segments of four cells and a 2.45 um
gap, and a 17.55 um row end whose MIM is 5.0 x 1.55 um. The FML pull-downs
are 0.8 um wide.

``make word_caps`` extracts the row and prints the wiring of each node, the
sum of the extracted capacitors on the net, against the plan's figures. The
MIM share of C_MML is taken from the kit's area and edge capacitance, and
the device share from the zero-bias junctions of the drains and sources on
MML.

.. list-table::
   :header-rows: 1

   * - node
     - 92e20c3, unchanged row (fF)
     - 8c929cc, redrawn row (fF)
     - plan (fF)
   * - X, each cell
     - 2.47 to 2.49
     - 0.95 to 0.97
     - at most 1.0
   * - SML0, SML1 to SML3
     - 6.51, 6.54
     - 4.02, 4.46
     - at most 3.5
   * - FML
     - 16.75
     - 11.88
     - at most 9
   * - MML wire, MIM, devices
     - 41.41, 9.50, 3.12
     - 38.12, 12.15, 3.12
     -
   * - C_MML in all
     - 54.04
     - 53.39
     - at least 51

X and C_MML meet the plan, and SML and FML do not. The segments under the
FML screens carry about 0.45 fF more on each SML than SML0, and the screens
cost FML about 2.5 fF. Without them the row alone read 3.5 fF on each SML and
8.5 fF on FML, but the three-row tile failed (design note on tracks facing
the mirrored neighbour).

The runs below compare the redrawn row (commit 8c929cc) with the unchanged
row (commit 92e20c3), each on its own extraction.

.. list-table::
   :header-rows: 1

   * - run
     - unchanged row
     - redrawn row
   * - word testbench at ss_cold, 1.08 V: match delay (ns)
     - 2.204
     - 2.033
   * - same run: refill swing (VDD), matched FML (VDD), errors
     - 0.477, 0.997, 0
     - 0.348, 1.006, 0
   * - same run: PRE to EVAL interlock, gap (ns)
     - 0.381, 0.279
     - 0.381, 0.279
   * - short power testbench at tt: total (uW)
     - 459.5
     - 398.2
   * - same run: words, search lines, timing, latches, bitlines (uW)
     - 149.6, 166.4, 121.7, 19.0, 2.8
     - 118.3, 137.1, 121.0, 19.0, 2.8
   * - row testbench, refill swing at tt, ss_cold, ff_hot (VDD)
     - 0.516, 0.479, 0.538
     - 0.418, 0.353, 0.437
   * - three-row tile at ff_hot: matched FML at the end of the window (VDD)
     - 0.982
     - 0.938

The word testbench is the one of this commit, with its light load words, so
the worst column's match delay will read longer. The array testbench was not
run. On the redrawn row the short power testbench reads 0.5% under the
specification's 400 uW and 6% over the plan's 375 uW budget. In the tile the
highest SML of the matching middle row reaches 0.129 V and its MISS stays at
0.003 VDD (0.022 V and 0.004 VDD on the unchanged row).
``signoff run signoff/peatag_word.toml`` ends SIGNOFF PASS on both commits,
with the missing SML reset via caught by LVS.

The planted fault that halves the FML pull-downs (0.4 um on the redrawn row)
reads 2.498 ns at ss_cold on the word testbench, with the patch applied to a
copy of 632fc54, whose FML carries the same screens. The fault is meant to
move the model's match delay over 2.5 ns, so on the faster row it is caught
by a few picoseconds at best on that testbench. On the honest word
testbench and the model's row deck with the generated loads the same patch
reads a model match delay of 2.675 ns at ss_cold (``signoff sim`` of the
model testbench on a patched copy of 677cc8c), so the fault is caught.

Keeper charge
-------------

``make keeper`` probes the MISS-gated keeper over the all-miss searches of
the word testbench at every corner. The probe finds the keeper by its
connections, so it runs the row's schematic, which carries no row wiring,
with the generated load words of the worst column. The share is the charge
that the keeper gives the MML from PRE falling to MISS rising, over the
refill charge after PRE rises, worse of the two all-miss searches (commit
02b8f43, the four-SML search in each case).

.. list-table::
   :header-rows: 1

   * - corner
     - keeper charge (fC)
     - refill charge (fC)
     - share
   * - tt
     - 1.11
     - 11.1
     - 10.0%
   * - ss_cold
     - 1.05
     - 9.8
     - 10.8%
   * - ff_hot
     - 1.31
     - 13.1
     - 10.0%
   * - sf_cold
     - 1.07
     - 9.5
     - 11.3%
   * - fs_hot
     - 1.38
     - 13.2
     - 10.5%

The plan allows 5%. On the second revision's testbench the same probe gave
10.3 to 14.7%, and on the schematic with the plan's wire estimates 7.9 to
12.7%, and no stack of 0.15 um wide devices got under 8% (design note on the
keeper charge). The open item ``keeper_charge`` stands until the keeper's
channel charge is kept off the falling MML.

Word testbench before the redraw
--------------------------------

The word testbench loads the critical word as the array does. The fifteen
other words of its column come from the extraction of the drawn row
(``make word_loads``), each holding the critical word's pattern so that every
miss is a miss of all fifteen on the same rising line. PRE, PREB and EVAL
carry the array's loads and wires, and errors are judged on a capture latch
clocked by the timing block, with fifteen more latches on CAPTUREM and
CAPTUREMB. The refill swing is read from PRE falling until PREB falls through
0.2 VDD after the window. The table compares it with the testbench it
replaces, both on the circuits and the extracted row of commit 92e20c3 (the
new testbench as of commit c6c4b20), one point of ``signoff sim signoff/peatag.toml
word --samples 0 -j 1`` each. It is the baseline against which the redrawn row
is judged.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold, 1.08 V, old
     - ss_cold, 1.08 V, new
     - tt, old
     - tt, new
   * - match delay, one miss in SML0 to SML3 (ns)
     - 2.199, 2.197, 2.204, 2.197
     - 2.556, 2.525, 2.561, 2.524
     - 1.098, 1.096, 1.096, 1.097
     - 1.284, 1.265, 1.284, 1.265
   * - match delay, worst (ns)
     - 2.204
     - 2.561
     - 1.098
     - 1.284
   * - interlock delay, PRE to EVAL (ns)
     - 0.381
     - 0.394
     - 0.245
     - 0.253
   * - interlock gap (ns)
     - 0.279
     - 0.279
     - 0.158
     - 0.162
   * - refill swing (VDD)
     - 0.477 in the window
     - 0.535 as refilled (0.462 in the window)
     - 0.516 in the window
     - 0.575 as refilled
   * - matched FML (VDD)
     - 0.997
     - 0.996
     - 0.997
     - 0.996
   * - errors
     - 0 (MISS)
     - 0 (capture latch)
     - 0 (MISS)
     - 0 (capture latch)

The worst column adds 0.36 ns to the ss_cold match delay, which now misses
the specification's 2.5 ns by 61 ps, and 13 ps to the interlock, which stays
6 ps inside its 0.40 ns row. The refill swing as refilled is about 0.06 VDD
above the figure of the old testbench at both corners, and at tt it agrees
with the 0.58 VDD swing that the array refills. The one-miss searches of SML0
and SML2 are slower than those of SML1 and SML3 by about 35 ps at ss_cold,
where the old testbench gave them within 7 ps. Their missed bits hold 1, so
their rising line is SLB, whose extracted wire is 1.39 fF a row against
1.01 fF on SL.

The generated loads lump every extracted capacitor on a net to ground, so the
coupling between a load word's X node and the search line that drives it
through the conducting transmission gate (0.48 fF on SLB, 0.54 fF on SL) is
counted on both nets, where the two nodes move together. A copy of the load
file with that coupling left out of both sums read 2.476 ns at ss_cold, 85 ps
less (hand run, not kept). The testbench keeps the full sums, which are the
heavier case.

The new testbench at the other three corners of the sign-off, where the old
one was not run:

.. list-table::
   :header-rows: 1

   * - corner
     - match delay (ns)
     - interlock delay (ns)
     - interlock gap (ns)
     - refill swing as refilled (VDD)
     - matched FML (VDD)
     - errors
   * - ff_hot
     - 0.867
     - 0.176
     - 0.110
     - 0.592
     - 0.996
     - 0
   * - sf_cold
     - 1.869
     - 0.305
     - 0.201
     - 0.557
     - 0.996
     - 0
   * - fs_hot
     - 1.070
     - 0.219
     - 0.139
     - 0.591
     - 0.996
     - 0

Only ss_cold misses the 2.5 ns match delay. The refill swing stays under the
0.65 VDD row at every corner, but at ff_hot and fs_hot it lies within
0.01 VDD of the third revision's 0.60 VDD budget.

At 0.95 V and ss_cold the new testbench counts 4 errors, where the old one
counted none. In each one-miss search FML crosses VDD/2 4.62 to 4.68 ns after
PRE falls, MISS has reached only 0.09 V when the capture pulse closes 5.61 ns
after PRE falls, and the latch holds a match. The searches with two or more
missed SMLs are captured. The match delay there reads 4.68 ns (4.15 ns on the
old testbench) and the interlock 0.61 ns. The low-supply row is a stretch row
of the specification, so this gates nothing.

The row testbench (configuration signoff/peatag_word.toml, commit ab9f90b)
writes 0xd249, the stored word of the array whose search with the all-miss
key 0xc35a or its complement mismatches the most cells (11 of 16, with the
complement), and searches it with both. As refilled it reads 0.581 VDD at tt,
both searches within 0.4 mV of each other, 0.546 VDD at ss_cold, where the
search with 0xc35a (five mismatched cells) is the worse by 8.6 mV, and
0.602 VDD at ff_hot (``signoff run signoff/peatag_word.toml``, which passed).
The ff_hot figure meets the 0.65 VDD row and lies 0.002 VDD above the third
revision's 0.60 VDD budget. The old row testbench read 0.516 VDD at tt inside
the window with key 0xb4d2.

Array testbench on the worst column
-----------------------------------

The array pattern holds 0 in column 13 of every word, and its worst-column
search (cycle 35) looks for word 0 with that bit set, so word 0 misses by
one bit and the other fifteen words mismatch on the same rising search line
(SL13). The array testbench of commit 29b65f5 ran at tt on the drawn row of
57e65e2 (``signoff sim signoff/peatag.toml array --corner tt``). A first
such run stopped at the bench's 45-minute limit on a host at a load average
of 7 to 12, and the second took 35.4 minutes. A hand copy of the same deck
that adds only ngspice's accounting (``.option acct`` and ``rusage all``)
gave the same figures to every printed digit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - errors
     - 0
   * - stray word-line pulses
     - 0
   * - match delay, slowest one-bit miss (ns)
     - 1.161 (worst-column search)
   * - refill swing as refilled, worst word (VDD)
     - 0.582
   * - power (uW)
     - 459.8
   * - words, search lines, bitlines, timing, latches (uW)
     - 149.4, 166.7, 2.8, 121.9, 19.0
   * - EVAL falling to LATCH rising, smallest (ns)
     - 0.788
   * - word line falling to LATCH rising, smallest (ns)
     - 0.649
   * - far search line below 0.2 V to PRE rising, smallest (ns)
     - 0.275

The seventeen other one-bit misses of the pattern read 1.075 to 1.119 ns, so
the worst column adds 42 to 86 ps at tt. The word testbench read 1.098 ns at
tt on 57e65e2. In the worst-column search EVAL crossed VDD/2 0.244 ns after
PRE and SL13 0.432 ns after PRE. Word 0's FML stayed at VDD for 0.8 ns, then
crossed VDD/2 at 1.161 ns and 0.1 VDD at 1.456 ns. The fifteen other words,
each missed in two or more bits, crossed VDD/2 at 0.75 to 1.00 ns. Every FML
of that search was pulled below ground as PREB fell, to -0.18 V on the words
missed in several bits and to -0.06 V on word 0, and recovered once the
precharge conducted.

The refill swing is the same on all sixteen words within 0.0005 VDD in each
of the six all-miss searches. Up to PRE rising it reads 0.515 VDD. The MML
then falls as EVAL falls and as PRE and PREB switch, and reaches its lowest
point (0.502 V) 25 ps before PREB crosses VDD/2, so the figure holds the
coupling of PREB's own falling edge.

Array run time
--------------

ngspice's accounting of the hand copy above, and of further copies of the
same deck that change only the solver or the step limit, all at tt. The
first ran beside the stopped sign-off run on the loaded host, the others
later and two at a time on a lighter one, which shows in the load time per
iteration (48.2 ms against about 42 ms for the same device evaluations).

.. list-table::
   :header-rows: 1

   * - variant
     - CPU (s)
     - Newton iterations
     - time points (rejected)
     - load, factor, solve (s)
     - figures against the first
   * - default solver, 200 ps step limit (as configured)
     - 2480
     - 30,622
     - 6,178 (944)
     - 1475, 795, 158
     - reference
   * - KLU, 200 ps step limit
     - 1517
     - 30,622
     - 6,178 (944)
     - 1289, 145, 20
     - identical to every printed digit
   * - KLU, 1 ns step limit
     - 1386
     - 28,309
     - 5,398 (946)
     - 1177, 133, 18
     - within 0.06% (io supply), gaps within 0.1 ps
   * - default solver, 1 ns step limit
     - 2005
     - 28,309
     - 5,398 (946)
     - 1236, 604, 114
     - as the row above

Device evaluation takes 60% of the default run and the sparse solver's
factorisation 32%, which KLU cuts to a fifth. The longer step limit saves 13%
of the time points and 8% of the iterations in the quiet parts of the cycle.
Beside the second sign-off run (2,124 s, default solver), the copy with the
1 ns step limit alone took 2,005 s. A shorter power window
was read from the first run's waveforms: the average over the second and
third all-miss searches is 459.45 uW against 459.77 uW over the second to
sixth (every group within 0.4%), so three all-miss searches in place of six
would keep the power figure within 0.1% and save 30 ns of the 430 ns run.
The reset cycle and the closing idle cycle hold needed data (the settling
from rest, and the last search's MATCH and gaps).

In the clean-clone run of .ci/run on bf9c927, with KLU on every run of the
macro's configuration, the five array corners took 25.3 to 27.3 minutes each
beside the word testbench's 116 runs, and the whole run 41.8 minutes and
291.5 core-minutes for signoff/peatag.toml (open item ``array_run_time``).

In the clean-clone run of .ci/run on 90814b5, a change to documents alone
on the same circuits and benches, with the 8-core host otherwise idle, the
five array corners took 15.5 to 16.2 minutes each (read from the times of
their run folders) beside the word testbench's 111 run folders, and
signoff/peatag.toml took 1,473 s and 171.7 core-minutes as .ci/run printed
them. The same benches thus take 1.7 times as many core-minutes on a loaded
host as on an idle one.
