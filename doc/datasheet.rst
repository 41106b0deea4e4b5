Peatag datasheet
================

Peatag is a 16-word by 16-bit binary CAM hard macro on IHP SG13G2 for the
tag array of a TLB. It writes one word or searches all sixteen in each cycle
of a 100 MHz clock, and returns one MATCH bit per word. It runs from a single
supply of 1.08 to 1.32 V over -40 to 85 C, uses only sg13_lv devices and needs
no trim.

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
puts the key on the search lines after a non-overlap gap. A word with a
mismatched bit pulls its FML low and raises MISS. After CLK rises, EVAL and
the word lines fall, a short capture pulse loads the MATCH latches with SEARCH
and not MISS, and only then do the input latches open and PRE rise.

MATCH is captured just after the CLK rising edge that ends a search and is
held for the whole next cycle. It reads 0 after a write or an idle cycle.
RST_N clears the control, SEARCHQ and capture latches asynchronously. It does
not clear the address latches, which matter only in a write.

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

Every input is sampled by a transparent latch that closes when CLK falls.
The address latches open only while WE is high, so ADDR need only be valid in
a write.
The word-line enable and EVAL are delayed inside the macro until the latched
address has passed the decoder and the latched key has reached the search-line
drivers, so an input that meets the setup time below can never pulse a wrong
word line or drive a stale search line.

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

The array testbench drives every input valid only inside this window and with
its complement outside it, at every corner.

Characteristics
---------------

The figures below are from the word and array testbenches with the drawn word
row extracted in every word (hand runs of ``signoff sim`` on the circuits of
commit 036f55b, the runs of the README's results table).

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - match delay, PRE falling to FML at VDD/2, one miss
     - at most 2.5 ns
     - 1.10 ns
     - 2.20 ns
     - 0.75 ns
   * - MML refill swing, all four SMLs missed
     - at most 0.65 VDD
     - 0.52 VDD
     - 0.48 VDD
     - 0.54 VDD
   * - matched FML at the end of the window
     - at least 0.7 VDD at ff_hot
     - 1.00 VDD
     - 1.00 VDD
     - 1.00 VDD
   * - supply power, all-miss searches at 100 MHz
     - at most 400 uW at tt
     - 460 uW (not met)
     - 359 uW
     - 583 uW

Corners: tt is typical at 1.2 V and 27 C, ss_cold is slow at 1.08 V and
-40 C, ff_hot is fast at 1.32 V and 85 C.
