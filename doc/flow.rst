Self-test controller layout
===========================

The self-test controller (peatag_bist) is taken from its RTL to a routed
layout by the stock OpenROAD flow of the PDK's platform ihp-sg13g2, with no
step of the flow replaced. The flow's own clock tree, timing repair and
router run at both of the standard-cell library's corners. A last OpenROAD
run then reads the final database with its extracted parasitics, times
it at each corner alone against the project's constraints, checks the routed
layout, and gives the two figures that the specification judges.
`python3 -m flow.run FOLDER` runs it into FOLDER, `make flow` into
build/flow, and the flow bench of signoff/peatag.toml into its own run folder.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C), from the PDK's own sg13g2_stdcell Liberty; synthesis maps to the typical library (1.20 V, 25 C)
   * - derate
     - 0.95 early and 1.05 late, on every cell and net delay, at both corners
   * - repair margins
     - 0.1 ns for setup and for hold
   * - floorplan
     - core utilization 40%, placement density 0.6
   * - clock tree
     - at most 8 sinks a cluster, buffers every 100 um, because the library limits fanout to 8
   * - routing
     - Metal2 to Metal5, tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, global-route capacity reduced by 0.3
   * - fill
     - sg13g2_fill_1, _2, _4 and _8 only, with no decap cells
   * - seed
     - OR_SEED = 1
   * - parasitics
     - the flow's single OpenRCX rule set, so both corners are timed on the same nominal RC

Constraints
-----------

The controller's clock is the macro's CLK, so every port is timed against
the clock as it arrives at the controller's clk port, with the tree
propagated. The macro latches its inputs when CLK falls, so the outputs that
drive it are constrained against the falling edge and form half-cycle paths
from the controller's rising-edge registers. The controller samples MATCH on
CLK falling, so MATCH is a half-cycle path for setup, and its hold is checked
against the falling edge before.

.. list-table::
   :header-rows: 1

   * - ports
     - constraint
   * - clk
     - 10 ns period
   * - macro_rst_n, we, se, addr, din (to the macro)
     - valid 0.5 ns before CLK falls and held 0.3 ns after it (output delay against the falling edge, 0.5 ns maximum, -0.3 ns minimum)
   * - match (from the macro)
     - valid from at most 2.5 ns after CLK rises until at least 0.3 ns after the next rising edge (input delay, 2.5 ns maximum, 0.3 ns minimum); the model bench gives 1.75 ns at ss_cold and 1.07 ns at tt
   * - rst_n, start
     - input delay of 2 ns maximum, 0 minimum
   * - done, fail, fail_element, fail_word, fail_key
     - output delay of 2 ns maximum, 0 minimum
   * - every input
     - driven by sg13g2_buf_4
   * - every output
     - 10 fF load

Paths to the macro and from MATCH are kept in their own path groups
(to_macro and from_macro), so the report gives the macro's window apart from
the controller's own paths.

Figures
-------

worst_slack_ns is the least setup, recovery, hold or removal slack at the
slow and the fast corner. violations is the sum of the detailed router's
final DRC report, a DRC check of the final layout with its fill cells,
nets that fail the antenna check, and signal nets without a wire. A
violation seen both by the router and by the final check counts twice. Any
failed step, a missing or unreadable report, a section without a path, a port
that check_setup finds unconstrained, or constraints read back without both
derates stops the script with no figure printed.

The figures below are from `make flow` on the commit that set MATCH's input
delay to 2.5 ns (the controller as merged, ports of commit 26a8360), on 2
cores.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - worst slack
     - 0.155 ns, hold at the fast corner (removal of fail_word[3] after rst_n)
     - at least 0
   * - violations
     - 0 (0 in the router's report, 0 in the final check, 0 antenna nets, 0 unrouted nets)
     - 0
   * - cells
     - 1024, fill cells not counted
     -
   * - core
     - 178.08 x 173.88 um (30,965 um2), 13,962 um2 of cells
     -
   * - run time
     - 179 s, of which detailed routing takes about two thirds
     -

.. list-table:: Least slack by path group (ns)
   :header-rows: 1

   * - corner, check
     - clk
     - asynchronous
     - to_macro
     - from_macro
   * - slow, setup
     - 1.535
     - 2.268
     - 3.506
     - 2.667
   * - slow, hold
     - 0.440
     - 0.453
     - 5.531
     - 4.846
   * - fast, setup
     - 3.627
     - 2.729
     - 4.087
     - 2.579
   * - fast, hold
     - 0.179
     - 0.155
     - 5.047
     - 5.110

The setup slack at the slow corner is set by the half-cycle path from the
MATCH sampling registers to the controller's state. The flow's GDS is not
run through KLayout's DRC or LVS, and no gate-level simulation of the routed
netlist is made.
