Runs outside CI
===============

These runs are too long or too special for every landing. Each is a make
target, and its result is recorded here with the circuits it ran on. All of
them ran on the circuits of commit 036f55b, which the later commits change
only in documents, make targets and the open list.

Crossings
---------

``make crossings`` runs the word, row and short power testbenches at the five
crossings that the sign-off corners leave out, and the array testbench at the
first two (configurations extra/peatag.toml and extra/peatag_word.toml). Every
word and array run uses the extracted word row. Every row of the
specification that applies is met at every crossing. The power row binds at
tt only, and its figures are printed for reference.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - match delay (ns)
     - refill swing, word (VDD)
     - refill swing, row (VDD)
     - matched FML (VDD)
     - word errors
     - interlock gap (ns)
     - power (uW)
   * - ss_hot
     - ss, 1.08 V, 85 C, wcs
     - 1.93
     - 0.502
     - 0.504
     - 0.997
     - 0
     - 0.259
     - 364.4
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - 1.06
     - 0.533
     - 0.531
     - 0.994
     - 0
     - 0.153
     - 381.9
   * - ff_cold_high
     - ff, 1.32 V, -40 C, bcs
     - 0.66
     - 0.529
     - 0.530
     - 0.997
     - 0
     - 0.103
     - 568.1
   * - ss_passives_fast
     - ss, 1.08 V, -40 C, bcs
     - 2.20
     - 0.491
     - 0.493
     - 0.997
     - 0
     - 0.279
     - 358.8
   * - ff_passives_slow
     - ff, 1.32 V, 85 C, wcs
     - 0.75
     - 0.529
     - 0.527
     - 0.996
     - 0
     - 0.108
     - 583.8

The array testbench wrote and searched its full pattern without a wrong
MATCH bit and without a stray word-line pulse at both of its crossings. At
ss_hot it drew 364.5 uW, and its smallest gaps were 1.20 ns from EVAL falling
to the input latches opening, 1.02 ns from a word line falling to the latches
opening and 0.48 ns from the far search line below 0.2 V to PRE rising. At
ff_hot_low it drew 382.0 uW with gaps of 0.84, 0.72 and 0.37 ns.

The smallest interlock gap of all runs is 0.103 ns at fast and cold with the
high supply, against the project's own 0.1 ns row. It is the corner where the
gates are fastest against the PRE and PREB edges, and it holds.

Three-row tile
--------------

``make tile`` draws three word rows as they stand in the array (the middle
row mirrored against its neighbours and the MIMs staggered), checks the tile
with the kit's DRC and LVS, extracts it and runs the tile testbench at ff_hot.
The middle row matches, and both neighbours miss in one bit. DRC and LVS
pass. The middle row's FML stays at 0.982 VDD at the end of the 5 ns window
(0.981 VDD at its lowest), against 0.7 VDD, both neighbours' MISS rise, the
middle row's MISS stays at 0.004 VDD, and the highest SML of the middle row
is 22 mV. A tile of three identical rows, with the MIMs at the same place,
fails DRC on TM1.b, which is why the rows alternate their row ends.

Keeper charge
-------------

``make keeper`` probes the MISS-gated keeper over the all-miss searches of
the word testbench at every corner. The probe finds the keeper by its
connections, so it runs the row's schematic, which carries no row wiring.
The share is the charge that the keeper gives the MML from PRE falling to
MISS rising, over the refill charge after PRE rises, worse of the two
all-miss searches.

.. list-table::
   :header-rows: 1

   * - corner
     - keeper charge (fC)
     - refill charge (fC)
     - share
   * - tt
     - 1.31
     - 11.4
     - 11.5%
   * - ss_cold
     - 1.42
     - 10.0
     - 14.2%
   * - ff_hot
     - 1.39
     - 13.1
     - 10.6%
   * - sf_cold
     - 1.42
     - 9.6
     - 14.7%
   * - fs_hot
     - 1.36
     - 13.3
     - 10.3%

The plan allows 5%. The same probe on the schematic with the plan's wire
estimates gave 7.9 to 12.7%, and no stack of 0.15 um wide devices got under
8% (design note on the keeper charge). The open item ``keeper_charge`` stands
until the keeper's channel charge is kept off the falling MML.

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
