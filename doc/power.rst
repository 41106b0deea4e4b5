Power record
============

The specification holds the supply power at 400 uW or less at the typical
corner, with all-miss searches at 100 MHz and the key alternating between
complements, on transistors. The array testbench feeds each block group from
its own supply, so every attempt below is read group by group. Three attempts
are recorded. The row stays open (``peatag:spec:power``) with the figure of
the drawn row.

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
