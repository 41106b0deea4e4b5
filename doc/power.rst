Power record
============

The specification holds the supply power at 400 uW or less at the typical
corner, with all-miss searches at 100 MHz and the key alternating between
complements, on transistors. The array testbench feeds each block group from
its own supply, so every attempt below is read group by group. Four attempts
are recorded. The fourth, the redrawn row of the third revision, meets the
row on the extracted row.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - changes
     - power at tt
   * - first
     - narrower share transistor, smaller search-line drivers and buffers,
       MISS captured directly, data latches at their columns
     - 693 to 524 uW (schematic)
   * - second
     - power cycles hold WE, SE and ADDR, two-stage search-line driver,
       address latches open only in writes, smaller timing buffers, WLEN
       quiet in searches
     - 499 to 430.7 uW (schematic)
   * - third
     - own data and capture latches with a clocked-inverter input on clock
       pairs made once in the timing block, PRE in four vertical runs
       through the segment gaps (about 49 fF of wire in place of 205 fF)
     - 430.7 to 317.5 uW (schematic with the plan's wire estimates),
       459.8 uW on the drawn row
   * - fourth
     - word row redrawn for less wiring (X at 0.96 fF, each SML at 4.0 to
       4.5 fF, FML at 11.9 fF, C_MML kept at 53.4 fF), FML pull-downs at
       0.8 um, PRE detector of minimum gates
     - 459.8 to 398.4 uW on the extracted row

Group split
-----------

Array testbench at tt. The first two columns use the schematic with the
plan's wire estimates, the last the extracted word row in every word with the
shorter interlock and the 1.1 um pull-downs of the second revision (hand run
of ``signoff sim signoff/peatag.toml array`` on the circuits of commit
036f55b).

.. list-table::
   :header-rows: 1

   * - group
     - second attempt (uW)
     - third attempt, schematic (uW)
     - third attempt, drawn row (uW)
     - budget (uW)
   * - words
     - 94.6
     - 91.0
     - 149.6
     - 92
   * - search-line drivers
     - 107.4
     - 106.5
     - 166.4
     - 105
   * - bitline drivers
     - 2.7
     - 2.8
     - 2.8
     - 3
   * - timing block
     - 111.5
     - 98.0
     - 121.9
     - 95
   * - latches, decoder and MATCH logic
     - 114.4
     - 19.2
     - 19.1
     - 60
   * - total
     - 430.7
     - 317.5
     - 459.8
     - 355

Analysis
--------

The own latches did what the plan asked, and the latch group fell to a third
of its budget. The drawn row then added about 120 uW that the plan's wire
estimates did not carry. Each X node has about 2.5 fF of wiring (its Metal2
run between SL and SLB and its jog to the share gate) on top of its junctions
and the share gate, and every rising search line charges the X nodes of its
mismatched cells in sixteen words, so the search-line group grew by 60 uW.
Each SML carries 6.3 fF of wiring against 2.72 fF estimated and each FML about
19 fF, and the wider pull-downs add gate charge on the SMLs, so the words
grew by 58 uW. The shorter interlock's buf_16 on PRE and buf_8 on EVAL cost
about 20 uW in the timing block.

Closing the row needs the wiring of the drawn cell cut, not another pass on
the periphery. The X node can be kept inside the transmission-gate strip with
the share gate beside it (about 1 fF saves about 35 uW), and the SML can run
closer to its four share transistors on a shorter track (about 3.5 fF saves
about 20 uW). A lower search-line swing, or a share transistor driven from a
separate compare node, would cut the search-line group further, at a cost in
match delay that the drawn row's 2.20 ns at ss_cold can still carry.

Fourth attempt
--------------

The third revision redrew the word row to cut the wiring of the nodes that
switch in every all-miss search, and kept the MML's capacitance. The table
gives the extracted wiring of each node (``make word_caps``) against the
plan's table.

.. list-table::
   :header-rows: 1

   * - node
     - second revision (fF)
     - redrawn row (fF)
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
   * - MML (wire, MIM, devices)
     - 41.41, 9.50, 3.12
     - 38.12, 12.15, 3.12
     - at least 51 in all

The SML and FML miss the plan's table. A first redraw met all four on the
row alone, but the three-row tile showed that a track at the same height in
the mirrored neighbour row couples to it through the open layer, and the
matched FML at ff_hot fell to 0.06 VDD. The final row keeps Metal5 screens
over both rails along the FML and moves the SML to mid-height, at the cost
of about 2.5 fF on the FML and 0.45 fF on each SML (design note on tracks
facing the mirrored neighbour).

Array testbench at tt on the redrawn row (``signoff sim signoff/peatag.toml
array --corner tt``, circuits of commit 4e4d033 with the KLU solver):

.. list-table::
   :header-rows: 1

   * - group
     - second revision, drawn row (uW)
     - fourth attempt (uW)
     - budget of the third revision (uW)
   * - words
     - 149.6
     - 118.0
     - 101
   * - search-line drivers
     - 166.4
     - 137.4
     - 137
   * - bitline drivers
     - 2.8
     - 2.8
     - 3
   * - timing block
     - 121.9
     - 121.2
     - 112
   * - latches, decoder and MATCH logic
     - 19.1
     - 19.0
     - 19
   * - total
     - 459.8
     - 398.4
     - 375

The row is met, 1.6 uW inside its 400 uW, but the third revision's 375 uW
budget is not. The search lines now stand at their budget. The words are
17 uW over theirs, because the SML and FML kept part of their wiring to hold
the tile's matched FML. The timing block is 9 uW over.

Timing block
~~~~~~~~~~~~

A copy of the timing block with one supply a cell, on the model's timing
deck at tt, split its 116.6 uW of search cycles as: PRE 28.9 (buf_16 25.2),
EVAL 20.9 (buf_8 15.6), PREB 15.1, CAPTUREM pair 14.2, LATCH pair 13.5,
delay chain 13.3 (4.0, 4.7 and 4.5 for the three delay cells), the SEARCHQ
capture pair 5.6, clock buffer 3.2 and the rest 1.9. The delay cells move
little charge outside themselves, and any chain of smaller cells with the
same delay costs more. Hand runs of the smaller drivers gave:

.. list-table::
   :header-rows: 1

   * - change
     - saving at tt (uW)
     - cost
   * - CAPTUREM and CAPTUREMB drivers inv_1, their nand nand2_1
     - 2.6
     - CAPTUREM reaches only 0.92 VDD at ss_cold
   * - CAPTUREM nand nand2_1
     - 0.9
     - capture close to LATCH rising 97 ps at ff_hot, with LATCHB on nand2_1
   * - LATCHB nand nand2_1
     - 1.7
     - capture close to LATCH rising 107 ps at ff_hot (112 ps now)

None of them was taken. Together they are worth at most 2.5 uW of the 9 uW,
and each one eats the 100 ps timing margins at ff_hot or the capture pulse's
full swing at ss_cold. Meeting the 375 uW budget needs the words' SML and FML
wiring that the tile ruled out, or a lower search-line swing.
