Peatag datasheet
================

Peatag is a 16-word by 16-bit binary CAM hard macro on IHP SG13G2 for the
tag array of a TLB. It writes one word or searches all sixteen in each cycle
of a 100 MHz clock, and returns one MATCH bit per word. It runs from a single
supply of 1.08 to 1.32 V over -40 to 85 C, uses only sg13_lv devices and needs
no trim. Each word has a master match line (MML), four slave match lines
(SML) of four cells each and a final match line (FML). Only a mismatched SML
draws charge from the MML, so the MML refills from its balance voltage and
never from ground (Low Power and High Performance Master Slave Match Line
Content Addressable Memory, Section 3.2).

Block diagram
-------------

::

                 DIN[15:0] ADDR[3:0] WE SE RST_N        CLK
                     |                                   |
        +------------v-------------+          +----------v----------+
        | peatag_io                |  LATCH   | peatag_timing       |
        | input latches, SEARCH,   |<---------| PRE PREB EVAL WEN   |
        | WRITE, 4-16 decoder,     |  WLEN    | WLEN CAPTURE LATCH  |
        | WL drivers, MATCH latches|<---------|                     |
        +--+----------+---------^--+ CAPTURE  +--+-----+------------+
           | WL[15:0] | D[15:0] |  MISS[15:0]    |PRE  |EVAL, WEN
           |          v         |                |PREB v
           |   16 x sl_drv (SL, SLB)  16 x bl_drv (BL, BLB)
           |          |                          |
           v          v                          v
        +---------------------------------------------------------+
        | 16 x peatag_word (drawn row)                            |
        |  16 x cam_cell  MML --M--> SML0..3 --> fml --> MISS     |
        |  mml_pre (precharge, keeper, MIM capacitor)             |
        |  4 x sml_reset                                          |
        +---------------------------------------------------------+
                 MATCH[15:0] <- MATCH latches <- MISS, SEARCH

Operation
---------

One CLK period is one operation, chosen by the inputs latched when CLK falls.

.. list-table::
   :header-rows: 1

   * - WE
     - SE
     - operation
   * - 1
     - x
     - write DIN into word ADDR (a write wins over a search)
   * - 0
     - 1
     - search all words for DIN
   * - 0
     - 0
     - idle, every line stays precharged

While CLK is high the input latches are open, the MML and FML of every word
are precharged to VDD, every SML is held at ground and both search lines of
every column are low. When CLK falls the inputs are held, PRE falls, and EVAL
puts the key on the search lines once PRE is low at the far SML reset and
PREB is high. A word with a mismatched bit shares MML charge into that
segment's SML, the SML turns on its FML pull-down, and MISS rises. After CLK
rises, EVAL and the word lines fall, a short capture pulse loads the MATCH
latches with SEARCH and not MISS, and only then do the input latches open and
PRE rise.

MATCH is captured just after the CLK rising edge that ends a search and is
held for the whole next cycle. It reads 0 after a write or an idle cycle.
RST_N clears the control, SEARCHQ and capture latches asynchronously. It does
not clear the address latches, which matter only in a write. A word that was
never written holds an unknown tag and can match any key.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - 100 MHz clock, high half precharge, low half evaluate or write
   * - RST_N
     - input
     - asynchronous clear of the control and MATCH latches, active low
   * - WE, SE
     - input
     - write and search enables, latched at CLK falling
   * - ADDR[3:0]
     - input
     - write address, latched at CLK falling in a write
   * - DIN[15:0]
     - input
     - write data or search key, latched at CLK falling
   * - MATCH[15:0]
     - output
     - one bit per word, valid through the cycle after the search
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Timing
------

.. image:: datasheet_timing.png

Every input is sampled by a transparent latch that closes when CLK falls.
The word-line enable and EVAL are delayed inside the macro until the latched
address has passed the decoder and the latched key has reached the search-line
drivers, so an input that meets the setup time can never pulse a wrong word
line or drive a stale search line. The array testbench drives every input
valid only inside the window below and with its complement outside it, at
every corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - note
   * - clock period
     - 10 ns
     - 50% duty cycle
   * - input setup to CLK falling
     - 0.5 ns
     - DIN, ADDR, WE, SE
   * - input hold after CLK falling
     - 0.3 ns
     - DIN, ADDR, WE, SE
   * - MATCH valid after CLK rising
     - 1.71 ns at ss_cold (1.06 ns at tt, 0.74 ns at ff_hot)
     - latest MATCH edge of the array testbench, worst corner, one sg13g2_inv_1 on each MATCH
   * - MATCH held after CLK rising
     - 0.51 ns at ff_hot (0.70 ns at tt)
     - earliest MATCH edge of the array testbench, any corner, one sg13g2_inv_1 on each MATCH

The MATCH figures are read from the array testbench's waveforms at every
corner (scripts/plot_datasheet.py, on the run named below). The self-test controller
samples MATCH at CLK falling, and its flow constrains MATCH with 2.5 ns
after CLK rising.

Characteristics
---------------

The figures are from one run of ``signoff run`` on each configuration
(the run of .ci/run on a clean clone of commit bf9c927, with an empty HOME).
The match-line rows, function and mismatch run on the drawn word row as Magic
extracts it (capacitance only), with the rest of the macro as its schematic
and estimated wire loads. The word testbench loads the critical word as the
array's worst column does, with fifteen load words generated from the
extraction that mismatch on the same rising search line, the array's PRE,
PREB and EVAL loads, and a capture latch that judges each search. The refill
swing is read from PRE falling until the MML precharge turns on again. The model's rows run the timed
model against the same extracted row. Corners: tt is typical at 1.2 V and
27 C, ss_cold is slow at 1.08 V and -40 C with worst-case wiring, ff_hot is
fast at 1.32 V and 85 C with best-case wiring, sf_cold is slow nMOS and fast
pMOS at 1.08 V and -40 C, fs_hot is fast nMOS and slow pMOS at 1.32 V and
85 C.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - source
   * - match delay, PRE falling to FML at VDD/2, one missed bit, worst SML, worst column (ns)
     - at most 2.5
     - 1.102
     - 2.209
     - 0.746
     - 1.632
     - 0.916
     - extracted row
   * - MML refill swing as refilled, all four SMLs missed (VDD)
     - at most 0.65
     - 0.439
     - 0.367
     - 0.459
     - 0.399
     - 0.454
     - extracted row
   * - refill swing as refilled, drawn row alone (VDD)
     - at most 0.65
     - 0.441
     - 0.375
     - 0.459
     -
     -
     - extracted row (row testbench)
   * - matched FML at the end of the 5 ns window (VDD)
     - at least 0.7 at ff_hot
     -
     -
     - 1.005
     -
     -
     - extracted row
   * - wrong MATCH bits, 16 x 16 write and search at 100 MHz
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted row, rest of the macro schematic
   * - mismatch, 50 samples: wrong results of the critical word
     - 0
     -
     - 0
     - 0
     -
     -
     - extracted row
   * - mismatch, 50 samples: lowest matched FML (VDD)
     - at least 0.6
     -
     - 1.005
     - 1.003
     -
     -
     - extracted row
   * - supply power, all-miss searches at 100 MHz, key alternating (uW)
     - at most 400 at tt
     - 397.1
     -
     -
     -
     -
     - extracted row, rest of the macro schematic
   * - model match delay against transistors (%)
     - at most 15
     - 0.65
     - 0.33
     - 0.40
     - 0.63
     - 0.27
     - model against extracted row
   * - self-test controller testbench, failed checks
     - 0
     - 0
     -
     -
     -
     -
     - model and controller RTL
   * - self-test controller, unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     -
     - controller RTL
   * - self-test controller, worst slack at the slow and fast corners, 5% derate (ns)
     - at least 0
     - 0.155
     -
     -
     -
     -
     - routed layout, stock flow
   * - self-test controller, routing, antenna and unrouted-net violations
     - 0
     - 0
     -
     -
     -
     -
     - routed layout, stock flow
   * - stretch: wrong results at 0.95 V
     - 0 at ss_cold
     -
     - 0
     -
     -
     -
     - extracted row
   * - stretch: match delay (ns)
     - at most 2.0 at ss_cold
     -
     - 2.209 (not met)
     -
     -
     -
     - extracted row

The project adds rows of its own, with the same sources.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - stray word-line pulses, inputs valid only inside the setup and hold window
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - match delay of the array testbench, slowest one-bit miss of its pattern (ns)
     - at most 2.5
     - 1.021
     - 2.066
     - 0.696
     - 1.513
     - 0.845
   * - PRE low and PREB high to EVAL leaving ground, smallest gap (ns)
     - at least 0.1
     - 0.158
     - 0.271
     - 0.110
     - 0.204
     - 0.137
   * - PRE falling to EVAL rising (ns)
     - at most 0.40 at ss_cold
     -
     - 0.387
     -
     -
     -
   * - match delay of the timed model (ns)
     - at most 2.5
     - 1.109
     - 2.202
     - 0.749
     - 1.622
     - 0.918


The power row is met at tt with 397.1 uW, and its four recorded
attempts and the split by group are in the Power record. The 50-sample
mismatch runs give zero errors at ss_cold and ff_hot with the lowest matched
FML at 1.003 VDD. The match delay at ss_cold against supply is
4.07 ns at 0.95 V, 3.15 ns at 1.0 V, 2.21 ns at 1.08 V, 1.50 ns at 1.2 V and
1.12 ns at 1.32 V (a stretch row of the project's own, which gates nothing).
At 0.95 V the capture latch holds every search right. The three planted
faults of this configuration (an interlock gate that senses PRE ahead of its
buffer, FML pull-downs drawn at half width, a slip in the controller's
neighbour walk) were each caught in that run, and the word row's planted
layout fault (an SML reset via left out) was caught by LVS.

Energy and area
---------------

The timed model takes its energy terms from block simulations of the
timing block and of the drawn row with its drivers at each corner (model
testbench, same run). A search is the mean over the all-miss searches of
the model's testbench with the key alternating between complements, and a
write is one word written with new data. The last column gives the array
testbench's all-miss supply power over the 100 MHz clock.

.. list-table::
   :header-rows: 1

   * - corner
     - energy a search, all words missed (pJ)
     - energy a write (pJ)
     - array testbench, all-miss power over 100 MHz (pJ)
   * - tt
     - 3.99
     - 1.83
     - 3.97
   * - ss_cold
     - 3.08
     - 1.45
     - 3.06
   * - ff_hot
     - 5.02
     - 2.34
     - 5.06
   * - sf_cold
     - 3.16
     - 1.50
     - 3.14
   * - fs_hot
     - 4.90
     - 2.25
     - 4.90


The model's all-miss search energy at tt is within 0.4% of the array testbench's
(Design notes, Search energy of the model above the power testbench).

.. list-table::
   :header-rows: 1

   * - block
     - size
     - source
   * - word row, pitch in the array
     - 123.35 x 3.0 um (370.1 um2)
     - drawn row, DRC clean, LVS match
   * - word row, bounding box of every layer
     - 123.35 x 3.58 um (441.6 um2), rails and wells shared with the neighbours
     - sign-off of the drawn row
   * - cell
     - 6.0 x 3.0 um, four cells a segment, 2.45 um gap after each segment
     - drawn row
   * - row end (precharge, keeper, MIM capacitor, FML inverter)
     - 17.55 x 3.0 um, MIM 5.0 x 1.55 um
     - drawn row
   * - self-test controller
     - 178.08 x 173.88 um core (1,024 cells)
     - stock flow, routed

Curves
------

.. image:: word_waveforms.png

MML, SML and FML of the critical word at tt for one missed bit in SML0 and for
one missed bit in each SML (word testbench, extracted row).

.. image:: datasheet_delay.png

Match delay, PRE falling to FML at VDD/2 with one missed bit, at each corner
and against supply at ss_cold. Below 1.08 V the supply is outside the
specified range.

.. image:: datasheet_balance.png

Lowest MML in the evaluate window against the number of missed SMLs (the
word testbench searches one, two and four).

.. image:: datasheet_power.png

Supply power by group at tt, all-miss searches at 100 MHz with the key
alternating between complements (array testbench, extracted row).

.. image:: peatag_word_layout.png

The drawn word row.

Self-test controller
--------------------

``peatag_bist`` runs a march test on the macro at speed and reports done,
fail and a signature of the first failing step. Its ports, march and
coverage are in the Self-test controller reference, and its routed layout
and timing in the Self-test controller layout.
