Design notes
============

Each note records a design failure met while the first cut was built, with
its cause and its fix. Figures name the run that produced them.

Capture pulse too short
-----------------------

A capture pulse built from the difference of three minimum delay cells was
about 130 ps wide and never reached VDD/2 at the MATCH latch gates, so no
result was captured. The pulse width is now set by a longer delay cell
(sg13g2_dlygate4sd3_1) and the gap after it by a second one
(sg13g2_dlygate4sd2_1). The pulse is 250 to 305 ps wide over the five
corners in the timing block's own hand-run testbench.

Input latches closing late
--------------------------

LATCH taken from the buffered clock fell 296 ps after CLK at ss_cold, at the
0.3 ns hold limit. The NAND that makes LATCH now takes the CLK pin directly,
and LATCH falls 151 ps after CLK at ss_cold in the same testbench.

No operating point at the slow and fast corners
-----------------------------------------------

At ss_cold and ff_hot the DC operating point of the word and timing
testbenches failed both gmin and source stepping. The cross-coupled stores
and the latches have no preferred state, so the solver found none. The word
testbench now starts from ``uic`` with ``.ic`` on the store nodes, and the
stored pattern is then overwritten by a real write cycle, so a write that did
not happen would show as search errors. Note that ngspice silently turns a
failed operating point into a transient one, so a testbench must never take a
result from the first cycle.

FML wire load without a node
----------------------------

The fml cell first had no FML port, so the 64 um FML wire load in the word
could only be hung on an expanded inner node name. The cell now brings FML
out as a port, and peatag_word loads it like any other row wire.

PREB loaded as a row wire
-------------------------

The first word and testbench netlists loaded PREB with 72 um of wire in every
row, as if it ran the row like PRE. Both devices on PREB (the MML and FML
precharge) sit at the row end, so PREB only runs up the right edge with a
short stub into each row. The word now carries a 4 um stub, and the wire
load that the timing block drives on PREB in the word testbench fell from
184 fF to 32 fF.

Simulation time
---------------

The word testbench took 360 to 415 s a corner with ``reltol=1e-4`` and a
maximum step equal to the 20 ps print step, which would have made the
106 word runs of a full sign-off about 11 core-hours. With a 200 ps maximum
step and the SPICE default ``reltol=1e-3`` a run takes about 100 s, and the
ss_cold match delay moved from 1.996 ns to 1.994 ns (hand runs of the same
deck, ss_cold).

MML keeper above its charge budget
----------------------------------

The keeper must hold the MML of a matching word, but on an all-miss search it
stays on for the whole window. Its feedback inverter cannot turn it off at
ss_cold, because an MML resting at about 0.62 VDD leaves the inverter's pMOS
below threshold (0.41 V against 0.57 V). The keeper is therefore made weak by
a 16 um long limiter in series with the switch. Its charge over the window
was about 26% of the all-miss refill charge at ss_cold (word testbench, first
sizes), against the 10% budget of the plan, and its inverter drew crowbar
current (about 27 uA over the array at tt) while the MML rested at the
balance voltage. The inverter's pMOS is now 0.15/4.0 um, so it draws 83 nA at
0.66 V (DC check at tt) and the limiter alone sets the keeper current
(0.33 uA at 0.66 V, tt). The keeper's share of the refill charge was not
measured again. The refill swing is taken as the lowest MML voltage in the
window, so the keeper cannot hide it. The open fix is a keeper switched off
by the word's own result.

Search energy of the share transistor
-------------------------------------

The array run at tt drew 203 uW in the search-line drivers against about
111 uW budgeted. Each rising search line carried about 62 fF, mostly the X
node of every mismatching cell, whose load is the gate of the share
transistor. M went from W = 0.7 um to 0.35 um (L = 0.5 um kept) and the
driver chain was halved, which cut the driver energy in the word's power
testbench from 3.10 pJ to 2.01 pJ a search. The ss_cold match delay rose from
1.98 ns to 2.24 ns, inside the 2.5 ns limit, and the 2.0 ns stretch row at
ss_cold is given up for it.

PRE to EVAL gap above budget
----------------------------

EVAL waits until PRE is low and PREB is high at the drivers and then for one
delay cell, which is the shortest that leaves 100 ps at the far word at
ff_hot (145 ps there). The gap is 437 ps at ss_cold against the 0.15 ns of
the delay budget, which adds about 0.29 ns to the ss_cold match delay. The
match delay still meets its limit at every corner. Sensing PRE at the far
word would remove the corner spread, at the cost of a return wire.

MATCH pulse when a capture changes both latch outputs
-----------------------------------------------------

With MISS captured directly and MATCH formed after the latches, a search miss
followed by a write put a full-swing pulse of about 130 ps on every MATCH at
ff_hot, because MISSQ fell before SEARCHQ did. The reverse order (a write,
then a missing search after an earlier hit) could do the same. The MISS
latches now open only in a search, so they hold still when SEARCHQ falls, and
the rise of SEARCHQ reaches the MATCH gates one delay cell late. A first
gated capture made with an and2 cell left a runt pulse at ss_cold (0.87 V of
1.08 V), so the gate is a nand2 followed by an inv_4 (1.095 V, 267 ps wide).

Array run stopped by the solver at ss_cold
------------------------------------------

With ``.option klu`` and gear integration the array testbench stopped at
ss_cold with 'timestep too small' at 197 ns, 22 minutes into the run, on the
netlist of that time. The testbench went back to the default solver for the
first cut. KLU is back, now with trap integration (next note): the array
testbench ran its whole pattern at all five corners, and the word testbench
its five corners and both 50-sample mismatch runs, with no solver stop
(hand runs of ``signoff sim`` on the commit that brought it).

Sign-off past CI's time limit
-----------------------------

The first full sign-off ran for 7,120 s in CI and failed, because the array
testbench ran past its time limit: locally it had taken 76 minutes at tt and
more than 108 minutes at each other corner, on one core each. Three causes,
read from ngspice's own counts on a 60 ns cut of the testbench at tt (six
cuts run side by side): the DC operating point of the whole macro took 166 s
of a 387 s run; gear integration took 1,256 time points where trap took 924
for the same waveforms; and the sparse solver's factorisation was about a
quarter of the transient. The pattern also had 46 cycles. The testbench now
starts from rest (``uic``) with every store set by ``.ic``, runs trap with
KLU, and has 42 cycles with every case it had before: the first search
follows the last write at once, and the idle cycle and the cycle with WE
and SE both high sit between searches. The 60 ns cut then took 152 s, with
the same MATCH bits and the supply power within 0.3% (524.6 against
526.0 uW over its last two cycles). The whole pattern took 1,200 to 1,233 s
a corner with thirteen runs sharing eight cores. Trap also gives the four
equal SMLs of the word testbench the same match delay within 1 ps where gear
spread them over 20 ps, and it reads the ss_cold match delay 70 ps longer
(2.305 against 2.235 ns).
