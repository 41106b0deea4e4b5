Design notes
============

Each note records a design failure met while the macro was built, with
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
(0.33 uA at 0.66 V, tt). The refill swing is taken as the lowest MML voltage
in the window, so the keeper cannot hide it. The note on the limiter's channel
charge below gives the keeper's measured share.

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

EVAL first waited until PRE was low and PREB high at the drivers and then for
one delay cell (sg13g2_dlygate4sd1_1). The cell gave 145 ps at ff_hot but
447 ps at ss_cold against the 0.15 ns of the delay budget, which added about
0.29 ns to the ss_cold match delay. A buf_1 now stands in its place. In the
word testbench EVAL rises 148 ps at ff_hot after PRE and PREB have crossed
10% and 90% of the rails, and 111 ps after they are within 5%, where no delay
at all left 66 ps. The ss_cold match delay fell from 2.305 to 2.270 ns on
that change with the rest of the timing block's power pass.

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
ss_cold with 'timestep too small' at 197 ns, 22 minutes into the run. KLU came
back with trap integration (next note) and ran every corner of the array and
word testbenches, until the second power pass. It then stopped the array
run at sf_cold at 337 ns on the timing block's new netlist, and at tt at
287 ns once the search-line driver's changes were added, each time on a node
that was quiet (the bench's CLK input and the inner node of its RST_N buffer).
On the latter netlist trap with the default sparse solver gave exactly the
same sf_cold figures as KLU, so the runs use the default solver
and KLU stays out. The kit's own ngspice set-up warns that KLU is not correct
for every circuit. With the segmented keeper limiter of the last note, trap on
the default solver stopped the tt array run at 367 ns and gear stopped the
ss_cold run at 413 ns, both on the same quiet node of the RST_N buffer, so
that netlist was set aside. The netlist in the macro ran all five array
corners through on trap with the default solver in the sign-off run of the
README.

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
starts from rest (``uic``) with every store set by ``.ic``, and has
42 cycles with every case it had before: the first search follows the last
write at once, and the idle cycle and the cycle with WE and SE both high sit
between searches. With KLU as well the 60 ns cut took 152 s, with the same
MATCH bits and the supply power within 0.3% (524.6 against 526.0 uW over its
last two cycles), trap alone took 189 s and gear alone 231 s, against 387 s
before. Both testbenches run trap. Trap also gives
the four equal SMLs of the word testbench the same match delay within 1 ps
where gear spread them over 20 ps, and it reads the ss_cold match delay 70 ps
longer (2.305 against 2.235 ns).

Search-line driver that slowed the match
----------------------------------------

In the second power pass the search-line driver lost its two middle
inverters. The first reduced drivers drove a 1.1 to 1.4 um final pMOS straight
from the EVAL nand. In a hand-run driver testbench at ss_cold their lines
crossed VDD/2 60 to 90 ps sooner than before, yet the word testbench read a
match delay of 2.39 to 2.53 ns against 2.305 ns. The share transistor is a
source follower, so the SML keeps rising until the search line is close to
VDD, and the match delay follows the last 10% of the line's rise, which the
final pMOS sets. The final pMOS is now 2.0 um and its nMOS 0.55 um, because
the fall only has to reach 0.2 V before PRE rises. The ss_cold match delay is
2.262 ns and the search-line supply draws 107 uW at tt against 148 uW before
(word and array testbenches, hand runs of ``signoff sim`` at all five
corners).

FML precharge against the pull-downs
------------------------------------

With PRE on a buf_4 in place of the buf_8, PRE rose more slowly while PREB
still fell one gate after PRESET. At the start of every precharge the FML
precharge therefore turned on while the SMLs of every missed word still held
their pull-downs on, and the words drew 110.1 uW at tt against 100.3 uW before
(array testbench), which took back most of the timing block's saving. PREB
now comes from a nand2 of PRESET and PRE, so it falls only once PRE is high,
and the words draw 94.3 uW at tt.

Keeper limiter channel charge
-----------------------------

The keeper limiter is one pMOS 16 um long with its gate on VSS. The
quasi-static device model hands the whole channel charge to the drain as soon
as the drain moves, so as the MML falls in an all-miss search the limiter
gives it 4.7 fC at ss_cold, a quarter of the refill charge, while the keeper
switch passes none (hand run of the word testbench with probes in the keeper
path). A 16 um channel cannot give up its charge inside the 5 ns window, so
the refill swing reads low. Drawn as eight 2 um segments in series, each
segment's charge reaches the MML only through the rest. In hand runs of the
word testbench that raised the refill swing from 0.445 to 0.460 VDD at
ss_cold and from 0.486 to 0.512 VDD at ff_hot, sixteen 1 um segments gave the
same within 0.001 VDD, and the keeper switch then passed 3 to 4% of the
refill charge. The segmented limiter is not in the macro yet: with it, the
array testbench stopped with 'timestep too small' at tt under trap and at
ss_cold under gear, both times on a quiet node of the bench's RST_N buffer,
and that was not resolved. The kit's non-quasi-static variant of the device
(rfmode=1) read 0.364 VDD at ss_cold, but its parameters are set for RF
transistors, so it is not used.

Solver stop blamed on the bench's RST_N buffer
----------------------------------------------

The array testbench with the segmented keeper limiter stopped at tt under
trap with 'timestep too small' at 366.674 ns, naming the inner node of the
bench's RST_N buffer (hand run of that netlist, default solver). The step was
cut from about 100 ps to 2.5e-22 s over 1,313 iterations at that one time
point, so the failure did not go away with the step. ngspice's convergence
test stops at the lowest-numbered node outside its tolerance, and a node at
ground has only the 1 uV absolute tolerance. The bench's own nodes are
numbered first, so its quiet nodes near ground are reported for any failure.
With the core instantiated ahead of the stimulus, the same netlist stopped at
exactly 366.674 ns again and named the timing block's CK1, also at ground.
The named node is therefore not the cause, and the failure lies elsewhere in
that netlist. The cause was not found. In every array run, old and new
netlists alike, trap leaves each saved node alternating about its value from
one time point to the next in the quiet parts of the cycle (CLK by about
0.5 mV and the io supply current by about 0.15 mA at tt). A 20 fF load on
every bench-driven pin did not damp it in a 60 ns cut. The MISS-gated keeper
has no limiter, and its netlist ran all five array corners through on trap
with the default solver.

Keeper charge above the plan
----------------------------

The MISS-gated keeper must stay under 5% of the all-miss refill charge. The
charge that reaches the MML from PRE falling to MISS rising is set by the
stack's inverted channel discharging as the MML falls, not by its current.
Stacks of one to sixteen 0.15 um wide devices, 0.5 to 2 um long, all gave 8 to
15% (``make keeper`` at ss_cold and ff_hot, schematic). Two 0.15/2 um devices
gave the least with half the MISS load of four, so they are used, and the
row ``keeper_charge`` stays open with the figure of every corner.

Refill swing without the limiter
--------------------------------

With the limiter gone, the word testbench read the refill swing at 0.533 VDD
at ss_cold and 0.611 VDD at ff_hot on the schematic, against 0.445 to
0.487 VDD before. The lowest MML now comes after EVAL falls, which the old
limiter's channel charge had covered. On the drawn row the swing is
0.475 to 0.540 VDD, because the row's own MML wiring (about 40 fF, half of it
to the word line, which is quiet in a search) holds the balance higher.

PRE-to-EVAL interlock at 0.68 ns
--------------------------------

PREB reached 0.95 VDD 0.35 ns after PRE started to fall (a nand2 and a buf_2
after PRESET), and the buf_1 ahead of the EVAL gate added about 0.1 ns. PREB
now rises as CK falls (o21ai_1 of SEARCH inverted, CK and PRE) and still falls
only once PRE is high, the buf_1 is gone and the EVAL gates are the _2 sizes
into a buf_8. PRE is a buf_16, because with a buf_8 the ff_hot gap fell to
0.102 ns. The interlock takes 0.38 ns at ss_cold and leaves 0.108 ns at
ff_hot on the drawn row (word testbench).

Gated capture pulse short of full swing
---------------------------------------

The active-high capture pulse first came from a nor2b_1, which starts the
pulse through its own inverter and a stacked pull-up. It began about 100 ps
after its complement, and CAPTUREM reached only 0.923 VDD at ss_cold behind an
inv_2 (array testbench, ss_cold). The pulse now starts from a nand2b with CK1
direct and an inverter, and the gated pair is a nand2_2 into an inv_2 with an
inv_1 for the complement. CAPTUREM reaches 1.015 VDD and is 415 ps wide at
ss_cold.

Array run stopped with a stronger LATCH driver
----------------------------------------------

With LATCH on a nand2_2 and an inv_4, to close the input latches earlier, the
array testbench stopped with 'timestep too small' at 347.5 ns at ss_cold,
naming the bench's CLK node, while tt and ff_hot ran through. Back on a
nand2_1 and an inv_2 all three corners ran through. The latches then close
0.19 ns after CLK falls at ss_cold, inside the 0.3 ns hold limit.

Old layout read back into a rebuild
-----------------------------------

Magic's ``load`` reads an existing .mag from the run folder, so a rebuild
painted over the previous layout, and the planted layout fault (a via left
out) was not caught on the first whole run of the row's configuration. Every
cell is now created in memory and build/layout is cleared before Magic runs.

MIM 1.5 um wide without top-plate vias
--------------------------------------

The kit's Magic generator draws top-plate vias only in a field 0.2 um inside
each MIM edge, which needs 1.14 um. At 1.5 um it drew none, so DRC failed
MIM.h and LVS found the top plate open. The MIM is 1.55 um wide in the
layout and the schematic, 3.9 um long in the second revision and 5.0 um in
the third.

Match lines on neighbouring tracks
----------------------------------

The first extraction gave each SML 13.7 fF of wiring (5.5 fF each to MML and
FML) against 2.72 fF estimated, because the three match lines ran on
neighbouring Metal3 tracks. SML now has an empty track on each side and FML
runs on Metal4, which gives 6.3 fF. A jog of X beside MML then coupled 9 fF
into MML and the row bench read a swing of 0.555 VDD at tt. X now jogs beside
the ground rail with the word line between it and MML (0.471 VDD).

Tracks facing the mirrored neighbour
------------------------------------

A first cut of the redrawn row ran each SML on Metal4 at 0.32 um, next to
the ground rail, and FML on Metal5 at 2.25 um with no screens. Alone it read
3.5 fF on each SML and 8.5 fF on FML, but the three-row tile failed at
ff_hot: the matching middle row's FML ended at 0.06 VDD and its MISS rose.
Rows are mirrored to share their rails, so a track at height y faces the
same track of the next row 2y away across VSS and 2(3 - y) away across VDD,
with nothing on the same layer between them. The tile's extraction gave
2.96 fF from the middle row's SML to the next row's SML and 3.59 fF from FML
to FML. A missing neighbour's SML then lifted the matching row's SML to
0.29 V, which turned its pull-down on. Much of what the single row reads as
substrate capacitance on an edge track is coupling to the neighbour in the
array.

SML now runs at 2.30 um (1.4 um from its mirror across VDD) and FML mid-row
at 1.62 um between Metal5 screens over both rails, which run from the first
gap to the row end. On commit 8c929cc the tile's matched FML ends at
0.938 VDD and the highest SML of the matching row is 0.129 V. The screens cost
FML about 2.5 fF and the segments under them about 0.45 fF on each SML.

Substrate taps under the implant area
-------------------------------------

Taps of 0.40 x 0.32 um failed the 0.25 um2 minimum p+ implant area (pSD.k).
They are now 0.70 um wide.

Rows that could not be stacked
------------------------------

The MIM's TopMetal1 is 1.64 um tall, its minimum width, so two rows at a
3.0 um pitch with their MIMs at the same place leave 1.36 um between the top
plates against the 1.64 um minimum (TM1.b). A tile of three identical rows
fails DRC with two TM1.b errors. The layout script now draws a twin row end
with the MIM 7.0 um further along, and neighbouring rows alternate the two.
The row end grew from 10.08 um to 15.35 um.

Matched FML pulled down by the neighbouring rows
------------------------------------------------

In the first three-row tile the FMLs of neighbouring rows ran on Metal4 0.8 um
apart across the shared VDD rail, with nothing between them on Metal4.
Extraction gave 6.5 fF of coupling to the row below and 1.1 fF to the row
above, about 40% of the FML, and the tile testbench read the matched FML of
the middle row at 0.585 VDD at ff_hot with both neighbours missing. FML was
moved to the middle of the row (0.763 VDD), and Metal4 now covers both rails,
which left 0.23 fF to the neighbours and 0.983 VDD (tile testbench, ff_hot).
The refill swing of the row rose by about 0.02 VDD from the new MML-to-FML
coupling.

Store names lost in the extracted row
-------------------------------------

Once the drawn row replaced the word schematic, the array testbench stopped
with '.ic syntax error', because the extracted row is flat and names the
store nodes xcell0_d where the schematic has xcell0.d. The sign-off renames
probes in the deck one level below an instance, as in the word testbench,
but not two levels down or in an included file. The array pattern generator
and the short power testbench now write the extracted names.

Match delay of the drawn row
----------------------------

The first word testbench run on the extracted row read a one-miss match delay
of 2.31 ns at ss_cold against 2.20 ns on the schematic with the same
interlock. The step from the SML at 0.3 V to FML at VDD/2 took 1.33 ns, where
the plan gives it 1.05 ns, because each SML carries 6.3 fF of wiring against
2.72 fF estimated. Hand runs of the extracted netlist gave 2.14 ns with the
pull-downs at 1.2 um and 2.15 ns with the share transistor at 0.45 um. The
pull-downs are now 1.1 um wide in the schematic and the layout, which gives
2.20 ns at ss_cold and a refill swing of 0.540 VDD at ff_hot, inside the
0.55 VDD aim.

Power of the drawn row
----------------------

The short power testbench read 459.5 uW at tt on the drawn row, where the
array testbench had read 317.5 uW on the schematic with the plan's wire
estimates. The words drew 149.6 uW against 91.0, the search-line drivers
166.4 against 106.5, and the timing block 121.7 against 98.0. Each X node
carries about 2.5 fF of wiring (its Metal2 run between SL and SLB and its
jog to the share gate), which every rising search line charges in the
mismatched cells, each SML 6.3 fF and each FML about 19 fF, and the shorter
interlock's buf_16 and buf_8 add about 20 uW. The power row stays open after
its third recorded attempt (Power record).

MISS stimulus cleared before the capture
----------------------------------------

The timing deck of the model testbench drives the MISS of word 0 from a bench
source, so that it can read CLK rising to MATCH. The source first fell 1.1 ns
after CLK rose. The capture pulse closes 1.27 ns after CLK rises at ss_cold
(hand run of ``signoff sim`` of the model testbench at ss_cold on commit
dc8203e), so in the first hand run at ss_cold the miss was never captured and
MATCH did not fall. MISS now falls 3 ns after CLK rises, after the capture at
every corner.

MATCH of the model unknown through a held reset
-----------------------------------------------

The first rewrite of the timed model cleared SEARCHQ and the capture latches
only on the falling edge of RST_N. A testbench that holds RST_N low from time
zero gives no such edge, so MATCH stayed unknown through the reset. The capture
now clears both whenever it runs with RST_N low, and a falling RST_N still
clears them at once. A hand-run Icarus testbench with RST_N low from the start
reads MATCH = 0 at 30 ns.

Pull-down gate strap tied to its width
--------------------------------------

The layout script reaches the gate of each FML pull-down with a poly strap
that starts 1.84 um up the row, which meets the device only at its width of
1.1 um. Drawn 0.55 um wide for the planted circuit fault, the gate was left
open and LVS found the SMLs unmatched. A change of the pull-down width must
move the strap as well. The planted fault starts it at 1.50 um, and the row
then passes DRC and LVS.

Search energy of the model below the array testbench
----------------------------------------------------

The timed model gives an all-miss search with the key alternating between
complements 4.23 pJ at tt, where the array testbench's 459.8 uW is 4.60 pJ a
cycle (hand run of ``signoff sim`` of the model testbench at tt on commit
dc8203e). By group the model gives the timing block 1.15 pJ against 1.22 pJ,
the words 1.59 pJ against 1.50 pJ, the latches and the driver inputs 0.24 pJ
against 0.22 pJ (latches, decoder, MATCH logic and bitline drivers), and the
search lines 1.24 pJ against 1.66 pJ. The twelve search lines that give the
line energy in the row deck carry the drawn row and fifteen transmission gates
for the other words. The likely cause, which no run has checked, is the share
of the column that those fifteen gates leave out (the Metal2 run and cell
junctions of each drawn row). The difference is about 18 fF a line charged
once a search. The model's search energy is therefore about 8% low. Lines
loaded by sixteen drawn rows would settle it, at the cost of a much longer row
deck.

The row deck now carries the word testbench's generated loads, the fifteen
other words of each column with their extracted wiring, so a line of the
all-bits search has sixteen mismatched cells and the fit divides its slope by
sixteen. At tt (``make model CORNER=tt`` on commit e2173b5)
the line energy rose from 43.1 to 67.7 fJ, a mismatched cell from 4.3 to
7.1 fJ and the write from 0.64 to 0.96 pJ, and the all-miss search energy
from 4.25 to 5.42 pJ against the array testbench's 4.60 pJ. A load word's
share gate has its channel on ground and its coupling between X and its own
search line is counted on both nets, so a load cell is heavier than a drawn
one and the model now reads high. The model's match delay is 1.288 ns against
the word testbench's 1.284 ns (0.3%).

Search energy of the model above the power testbench
----------------------------------------------------

On the redrawn row the timed model gave an all-miss search 4.46 pJ at tt
(``make model CORNER=tt`` on e51d9ec), where the short power testbench's
396.8 uW is 3.97 pJ a cycle (``make power`` on c28b7ca, whose macro is that
of e51d9ec). The words read 24% high and the search lines 17% high. The
model now gives 3.99 pJ (``make model CORNER=tt`` on c28b7ca). The groups
compare as follows, with the toggle term split by the supplies of the timing
deck.

.. list-table::
   :header-rows: 1

   * - group (pJ a search)
     - model on e51d9ec
     - model on c28b7ca
     - power testbench on c28b7ca
   * - words
     - 1.468
     - 1.249
     - 1.184
   * - search lines
     - 1.604
     - 1.354
     - 1.368
   * - timing block
     - 1.155
     - 1.155
     - 1.198
   * - latches, capture and their toggles
     - 0.205
     - 0.205
     - 0.190
   * - bitline drivers
     - 0.027
     - 0.027
     - 0.028
   * - total
     - 4.459
     - 3.989
     - 3.968

The words were high because the row deck raised PRE 0.35 ns after EVAL
fell, where the timing block takes 0.85 ns at tt and 1.22 ns at ss_cold.
On the loaded lines the compare nodes still stood at about 0.5 V as PRE
rose, so the SML resets drained the MML through the share gates, from 0.75
to 0.56 V after the window at tt. Hand runs of copies of the row deck at tt
on e51d9ec, with the last search missing 4, 8 or 16 cells over all four
SMLs, put the cost at 8 fJ a word with eight mismatched cells and 13 fJ with
sixteen, and the all-bits search of the fit charged it to the further SMLs. The deck now raises PRE 1.25 ns after
EVAL falls and drops PREB 0.25 ns later, the timing block's gaps at ss_cold,
its slowest corner. A miss of all four SMLs then draws about 78 fJ with 8 or 16
mismatched cells alike. The delays are measured in the evaluate window and
did not move.

The search lines were high because a load word's cell drew more than the
array's. Its share gate has its channel on ground, so a rising X charges a
full inversion layer, while in a missed word the MML and SML share to 0.7
to 1.1 V and leave the gate little channel charge. Its coupling from X to
its own SL and SLB is also lumped to ground on both nets, although X follows
one of those lines in a miss. Over the 192 mismatched cells of the all-bits
search (12 drawn, 180 load) a cell drew 4.98 fJ, and in hand-edited copies
of the loads 4.60 fJ with the coupling kept between the nets and 3.02 fJ
with the channels on VDD as well. The
fit's division by the sixteen words of a column is right, and no load cell
is counted as the row's own, because the load words sit on a supply of
their own and the model charges each mismatched cell of every word once.

The load generator therefore takes a list of energy bits, in which the
share gates' channels sit on VDD and the own-line coupling stays between the
nets. ``make word_loads`` writes the model row deck's copy with the twelve
columns outside the one-miss searches as energy bits, and the word
testbench's file is unchanged to the byte. The four one-miss columns keep
the word testbench's loads, so the model's delays still follow it. The word
testbench at ss_cold, 1.08 V reads 2.1996 ns and an interlock of 0.39613 ns
on c28b7ca (``signoff sim`` of the word testbench), unchanged from e51d9ec.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, e51d9ec
     - tt, c28b7ca
     - ss_cold, e51d9ec
     - ss_cold, c28b7ca
   * - md_error_pct
     - 0.533
     - 0.533
     - 0.064
     - 0.110
   * - search_energy_pj
     - 4.459
     - 3.989
     - 3.820
     - 3.079
   * - write_energy_pj
     - 1.834
     - 1.834
     - 1.449
     - 1.449
   * - e_word_miss_pj, e_sml_miss_pj
     - 0.0514, 0.0135
     - 0.0504, 0.0092
     - 0.0411, 0.0172
     - 0.0366, 0.0069
   * - e_line_pj, e_cell_pj
     - 0.0596, 0.0050
     - 0.0596, 0.0030
     - 0.0482, 0.0038
     - 0.0482, 0.0024
   * - e_timing_search_pj, e_latches_pj, e_capture_pj, e_toggle_pj
     - 1.155, 0.031, 0.014, 0.012
     - 1.155, 0.031, 0.014, 0.012
     - 0.896, 0.023, 0.011, 0.009
     - 0.896, 0.023, 0.011, 0.009

The words remain 5.5% above the power testbench, the latches 8% above it
and the timing block 3.6% below it, which this change does not touch. The
array testbench was not run.

Word testbench lighter than the array
-------------------------------------

The word testbench stood in for the other fifteen words of each column with
one transmission gate and one share gate each, with no X or line wiring, gave
PRE, PREB and EVAL less load than the array, and read MISS 0.1 ns before PRE
rose, 0.22 ns after the capture latch closes at ss_cold. It read
2.204 ns at ss_cold where the worst column gives 2.561 ns, and counted no
error at 0.95 V where a capture latch holds every one-miss search as a match.
The load words are now generated from the extraction of the drawn row by
``make word_loads``, which runs the extraction and then
``python3 -m benches.word_loads``. Every MOS device of the row on a search
line, a bitline, PRE or PREB, and every device on a compare node, is repeated
with m=15 and its terminals tied as the stored pattern and its body rail set
them, and every extracted capacitor on those nets is lumped to ground. The
share gates of the load words have their channels on ground, the heaviest
load that X can see. A load device made with m shares one mismatch draw over
its fifteen copies. The errors are judged on a capture latch on MISS (Runs
outside CI, word testbench before the redraw).

Write energy of the model not repeatable
----------------------------------------

Two clean-clone runs of the model testbench with identical fitted
parameters gave 1.656 and 1.680 pJ a write at tt, and repeated runs of one
compiled model gave 27.7 to 29.4 pJ for the same seventeen writes. The model
counted the input bits that change at CLK falling with ``$countones`` of
DIN against the latched key, which is unknown before the first write, and
Icarus returns no repeatable count for unknown bits (18 toggles of 16 bits
in one run). The count is now made bit by bit, with an unknown old bit
counted as a toggle, as the flipped cells of a write already were. The
write energy at tt is now 1.58 pJ in every run.

The model's timing deck also placed the data latches, search-line and
bitline drivers and capture latches as single instances with ``m=``. They
are now repeated instances on the same nodes. The fitted terms moved by up
to 2% (the interlock from 0.246 to 0.247 ns at tt, the timing block's search
energy from 1.152 to 1.164 pJ).

The repeated instances made the timing deck five times slower (7 to 36 s at
tt under the load of a sign-off run), and the clean-clone run of
.ci/run on 3130560 took 30.9 minutes, its planted model fault alone 4
minutes. The model testbench now runs its three decks side by side, each
one ngspice thread in a folder of its own, which takes a model run at tt
from 68 to 33 s with the same figures.

Array run past its time limit on a loaded host
----------------------------------------------

``signoff sim`` of the array testbench at tt on 29b65f5 stopped at the
bench's 45-minute limit, with the host at a load average of 7 to 12 on its
8 cores. A hand copy of the same deck, started two minutes later beside it,
finished in 41.7 minutes (2,480 s of CPU), and a second ``signoff sim`` at a
load average of 3 to 6 took 35.4 minutes, where the same bench had taken 22.5
to 25.4 minutes on a quiet host. The worst-column search adds one cycle to
the 42 and the bench saves thirty-three more probes, so the host's load is
the likely cause, on a run that already used half of its limit. The solver
and step-limit variants of the run-time record (Runs outside CI) take the
corner to 0.56 to 0.61 of that CPU time (about 0.62 to 0.68 at equal load)
with the same figures.

Interlock at its limit on the array's loads
-------------------------------------------

The word testbench with the array's PRE, PREB and EVAL loads read a PRE to
EVAL interlock of 0.398 ns at ss_cold on the redrawn row (limit 0.40 ns),
0.3998 ns for the search that follows a write at once, and 0.4003 ns once its
key sources drove inverters as the data latches do. The interlock gap at
ff_hot stood at 0.109 ns against its 0.1 ns. A faster detector gains delay at
ss_cold but loses about a quarter of the gain in gap at ff_hot, so the two
rows leave a narrow window. Hand runs of the word testbench at both corners
gave, for the PRE detector in front of the nor2_2:

.. list-table::
   :header-rows: 1

   * - detector
     - interlock at ss_cold (ns)
     - gap at ff_hot (ns)
   * - nand2b_2 (its own inverter on PRE)
     - 0.400
     - 0.110
   * - inv_2 and nand2_2
     - 0.349
     - 0.096
   * - inv_1 and nand2_2
     - 0.367
     - 0.106
   * - inv_2 and nand2_1
     - 0.370
     - 0.105
   * - inv_1 and nand2_1
     - 0.396
     - 0.110

The detector is now a minimum inverter and a minimum nand, which keeps 4 ps
on the interlock and 10 ps on the gap, moves no charge the nand2b_2 did not,
and shortens the ss_cold match delay by 8 ps. With the later 100 ps step limit the clean-clone run of bf9c927 read
0.387 ns at ss_cold and 0.110 ns at ff_hot. The planted interlock fault now
feeds PRESET into the inverter and reads a gap of 0.057 ns at ff_hot.

Word testbench run time
-----------------------

The honest word testbench took 72 s of analysis at ss_cold on one core
against 47 s for the testbench it replaced, and the sign-off runs it 116
times (corners, the supply curve, both 50-sample mismatch rows and the
interlock fault). Nine tenths of the time was device evaluation, over 6,734
Newton iterations. The fifteen capture latches that only load CAPTUREM and
CAPTUREMB were 180 of its 1,071 devices and a share of the iterations. They
are now a lump of their four clock-gate devices (m=15, channels at ground as
in a latch that holds X low), which took the run to 53 s with the match delay
within 0.3 ps and the interlock unchanged. The idle cycle between the write
and the first search is gone, and the key and bitline sources drive kit
inverters in place of buffers, which took a ``signoff sim`` point at ss_cold
to 45 s of wall time, model loading included.

A step limit of 1 ns in place of 200 ps took another 9% off, but the capture
latch then read one search wrong at ss_cold. The limit is now 100 ps, because
the clean-clone run of .ci/run on 1a29c6f lost mismatch sample 32 at ss_cold
to 'timestep too small' at 38.5 ns (on node clk, with KLU and with the
default solver alike), and that sample runs through with a 100 ps limit, with
gear, or with chgtol at 1e-15. The smaller step is the one that changes no
model and no tolerance.
KLU took 4% off the word testbench with the same figures to every printed
digit, and about a third off the array testbench.
