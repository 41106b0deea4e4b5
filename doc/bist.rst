Self-test controller
====================

The self-test controller (``peatag_bist``, rtl/peatag_bist.sv) runs a march
test on the macro at speed. It drives every input of the macro, writes and
searches a fixed sequence of patterns, checks MATCH in every cycle and stops at
the first wrong MATCH with a signature of the step that produced it. It is
synthesisable SystemVerilog with one clock (the macro's CLK) and an
asynchronous reset, and it holds 90 registers.

Operation
---------

After reset the controller is idle. It drives RST_N high, WE and SE low, and
ADDR and DIN at zero. A test begins at the first rising edge of ``clk`` at
which ``start`` is high after being low (or after reset), which also clears
``done``, ``fail`` and the signature. ``start`` is ignored while a test runs.
The march issues one step in every cycle and takes 646 cycles from the edge
that takes ``start`` to the edge that raises ``done``. ``done`` then stays high
with ``fail`` and the signature until the next test begins.

The MATCH that the macro holds during a step is the result of the step
before. It is compared with the expected value of that step, which is zero
after a write or a reset step. A wrong MATCH raises ``done`` and ``fail`` at the
next rising edge, and the controller returns the macro's inputs to idle. An
unknown MATCH in simulation counts as wrong.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - the macro's CLK, 100 MHz
   * - rst_n
     - input
     - asynchronous reset of the controller, active low
   * - start
     - input
     - a rising level begins a test, synchronous to ``clk``
   * - done
     - output
     - the test has ended, held until the next test
   * - fail
     - output
     - the test ended on a wrong MATCH, valid with ``done``
   * - fail_element[2:0]
     - output
     - march element of the failing step
   * - fail_word[3:0]
     - output
     - lowest word whose MATCH bit was wrong
   * - fail_key[15:0]
     - output
     - DIN of the failing step (zero for a reset step)
   * - macro_rst_n
     - output
     - to RST_N of the macro
   * - we, se
     - output
     - to WE and SE of the macro
   * - addr[3:0]
     - output
     - to ADDR of the macro
   * - din[15:0]
     - output
     - to DIN of the macro
   * - match[15:0]
     - input
     - from MATCH of the macro

March
-----

Each word w has its own pattern P(w), whose four-bit segment s holds
w + s modulo 16 (P(0) = 3210, P(5) = 8765, P(15) = 210F in hexadecimal). Any two
patterns differ in every segment, so they are at least four bits apart, and no
pattern is the complement of another. The true pass writes P(w) into every
word, and the inverted pass writes its complement. In the table, C(w) is the
content of word w in the current pass.

.. list-table::
   :header-rows: 1

   * - element
     - code
     - steps
     - operation
     - expected MATCH
   * - reset
     - 0
     - 1
     - RST_N low for one cycle
     - zero
   * - write
     - 1
     - 16
     - write C(w) into word w
     - zero
   * - find
     - 2
     - 16
     - search C(w)
     - bit w alone
   * - complement
     - 3
     - 16
     - search the complement of C(w)
     - zero
   * - neighbour
     - 4
     - 256
     - search C(w) with bit b flipped, for every word w and bit b
     - zero
   * - solid write
     - 5
     - 16
     - write all zeros (then all ones) into word w
     - zero
   * - solid miss
     - 6
     - 1
     - search the complement of the solid data
     - zero
   * - solid match
     - 7
     - 1
     - search the solid data
     - all sixteen bits

The order is: reset, the true pass (elements 1 to 4), the inverted pass
(elements 1 to 4), the all-zero solid pass (elements 5 to 7), the all-one
solid pass, and a final reset. That gives 1 + 2 x 304 + 2 x 18 + 1 = 646
steps. Searches follow one another with no idle cycle, so every search is made
at the full clock rate and MATCH must change from one cycle to the next.

Every cell is found storing 0 and storing 1 (find, in the two passes), which
exposes a stuck stored bit. The neighbour walk gives every cell a lone
mismatch over each stored value, so each SML must pull its FML down for a
single miss and both search lines of every column must carry the key. A
complement search misses all four SMLs of the word under test at once, which
is the case with the largest MML charge sharing, and the solid pass searches
all sixteen words with every bit matching and then with every bit missing.
The final reset follows the all-one match, so MATCH is set when RST_N falls
and must read zero in the reset step.

Fail signature
--------------

The signature names the step whose result was wrong. For a search this is the
search in the cycle before the wrong MATCH, with its element code and its key.
For a reset step it is the reset itself, with a zero key. ``fail_word`` is the
lowest word whose MATCH bit differed from the expected value, whether it was
missing or extra. For example, a word 5 that never matches stops the march in
the first pass at element 2 with key 8765 and word 5.

Timing
------

Every output to the macro comes straight from a register clocked on the
rising edge of ``clk``. The macro latches its inputs when CLK falls, 5 ns
later, with a setup of 0.5 ns and a hold of 0.3 ns. The outputs therefore
have 4.5 ns for clock-to-output and wiring, and the next change comes 5 ns
after the falling edge. The flow must constrain these outputs against the
falling edge of ``clk``, with an output delay of 0.5 ns for setup and -0.3 ns
for hold.

MATCH changes 0.51 to 1.71 ns after the rising edge that ends a search
(datasheet, Timing, with one sg13g2_inv_1 on each MATCH) and holds until the
same time after the next rising edge. The controller samples it into 16
registers on the falling edge of ``clk``, in the middle of that window, which
leaves about 3.3 ns of setup and 5.5 ns of hold. Note that the kit's library
has no falling-edge flip-flop, so synthesis maps these registers onto
rising-edge flip-flops behind a clock inverter. The compare from those
registers to the rising-edge registers is a half-cycle path of 5 ns. For the
flow, MATCH has an input delay of 2.5 ns (maximum) and 0.3 ns (minimum) from
the rising edge.

``rst_n`` acts at once on every register, so asserting it drives RST_N low
and WE and SE to zero at any time, also inside the macro's input window. The
macro's own RST_N clears its control latches in the same moment, so no
operation is made from the disturbed inputs. After ``rst_n`` is released,
``macro_rst_n`` rises at the next rising edge of ``clk``.

Verification
------------

``make bist`` (and the ``bist`` bench of signoff/peatag.toml) runs three
Icarus testbenches under tb/ through ``python3 -m measure.bist``. The command
fails when a compile or a simulation fails or a figure line is missing.
``failures`` is the sum of the failed checks of the self-checking testbench,
the wrong reset values of the reset test and the injection runs that gave no
result. ``unknown_outputs`` is the number of controller output bits seen
unknown in the reset test.

.. list-table::
   :header-rows: 1

   * - testbench
     - what it checks
   * - peatag_bist_tb
     - The controller runs against the timed model three times. Every run
       must end with ``done`` and no ``fail`` in 646 cycles, with no input
       window violation counted by the model and no unknown output. A
       word-level reference built from the macro's ports checks MATCH in
       every cycle, and the run must show every word found alone holding 0
       and 1 in every bit, every complement and single-bit neighbour missing
       over both contents, both solid keys on both solid contents, RST_N low
       before the first write and RST_N clearing a search hit. Three planted
       macro faults must give their known signatures.
   * - peatag_bist_reset_tb
     - The controller alone, with MATCH unknown. Every output must read zero
       with ``rst_n`` asserted before any clock edge, over clock edges, and
       when it cuts a running test short, and must stay known when idle and
       when a test starts on an unknown MATCH (which must end with ``fail``).
   * - peatag_bist_inject_tb
     - Fault injection into the model by ``force``, one fault per test, each
       counted as caught (``fail``) or missed.

The planted fault tests/faults/bist_neighbour_column.patch moves the
neighbour walk to the next word after bit 14. The controller still ends
without ``fail``, and the testbench catches it by the cycle count (644) and
by the missing neighbours of word 0. On a patched clean clone of commit
46d389a, ``python3 -m measure.bist`` printed ``failures = 6``, two for each
march.

Injection coverage
------------------

``make bist`` on a clean clone of commit 46d389a (5.2 s of wall time)
injected 608 faults into the timed model and caught every one. A missed fault would be
listed here with its reason, and none was missed.

.. list-table::
   :header-rows: 1

   * - fault
     - injected
     - caught
     - first caught by
     - named by ``fail_word``
   * - stored bit stuck at 0 or 1, every cell
     - 512
     - 512
     - find
     - 512
   * - SL or SLB stuck at 0 or 1, every column
     - 64
     - 64
     - find (32), neighbour (32)
     - (no word)
   * - MISS of a word stuck at 1 (never matches)
     - 16
     - 16
     - find
     - 16
   * - MISS of a word stuck at 0 (always matches)
     - 16
     - 16
     - find
     - 16

A search line stuck at 0 hides only a mismatch in its own direction, so the
32 of those faults are caught by the neighbour walk alone. The complement,
solid and reset elements caught no injected fault first, because the model
has no force point for the faults they aim at: a word that misses only when
all four SMLs share the MML charge, a failure with every word matching or
every bit missing, and a RST_N that does not clear MATCH (this one is a known
answer of the self-checking testbench instead). Faults that the model cannot
represent, such as a cell whose compare never mismatches, coupling between
cells, address decoder faults and timing faults on transistors, were not
injected.
