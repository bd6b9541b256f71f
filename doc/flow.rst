.. ---------------------------------------------------------------------------
.. flow.rst : controller layout through the stock OpenROAD flow
.. ---------------------------------------------------------------------------

Controller flow
===============

1 Design
--------

The controller (rtl/tg_ctrl.sv) is placed and routed by the kit's stock
OpenROAD flow scripts for ihp-sg13g2, run from the installed flow folder
($FLOW_HOME) with the design's own settings in flow/tg_ctrl. Yosys reads the
SystemVerilog with its built-in read_slang front end. Nothing of the flow is
copied into the project, and every work folder lies under build/flow.

``make flow`` runs the flow with two cores, times the routed layout at the
slow and the fast corner in OpenSTA and prints three figures:

.. code-block:: text

   violations = 0
   slack_slow_ns = 0.1907
   slack_fast_ns = 0.0714

The target ends with an error when the flow fails, when a report or the SPEF
is missing, when a slack line cannot be read, or when check_setup finds an
unconstrained endpoint. The flow's ``make lvs`` fails as installed, so the
script does not call it. The bench flow of signoff/telltale.toml runs
``make -s flow`` and judges the three figures at tt.

2 Flow settings
---------------

The following settings differ from the platform's defaults. The corners,
the clock-tree limits, the tracks and the routing adjustment follow the
tool traps that were met with this kit.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - variable
     - value
     - reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - CORNERS
     - slow fast
     - repair against both Liberty corners, not only typical
   * - SLOW_LIB_FILES, FAST_LIB_FILES
     - slow 1.08 V 125 C, fast 1.32 V -40 C
     - the kit's standard-cell corners
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.05 ns each
     - margin for the gap between the flow's timing and the corner runs
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40%, 0.60
     - a small block with room for hold buffers
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, post_cts.tcl
     - the SDC is read again once the tree is built, then timing is repaired
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - the platform's tracks miss the cells' pin grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - global routing leaves room for detailed routing
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells after detailed routing break its rules

SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraint file is
also passed as CTRL_SDC_FILE. The sg13g2_lgcp_1 clock gates that the RTL
instantiates are on the platform's dont-use list, which keeps the resizer from
adding more of them but leaves the instances in place.

3 Constraints
-------------

The clock clk has a period of 5 ns (200 MHz) with its edges at 0 and 2.5 ns.
No register or latch of the block uses the falling edge, so the duty range of
45 to 55% moves no check. Every cell and net carries a derate of 0.95 early
and 1.05 late, in the flow and in the corner runs.

The D and enable outputs feed the interface registers (tg_ifreg), which are
clocked from clk_core, the block's own clk port, through two inverters of
their own and not through the block's clock tree. Their output delays
therefore count from the edge at the port, and the block's tree latency is
charged in full to its own launch. The setup and hold of tg_ifreg were
measured by scripts/ifreg_setup.py (``make ifreg-setup``), which bisects the
data edge of scripts/ifreg_setup.sp against the clock to 4 ps. A flop loads
when its output moves within 1.1 times the clock-to-output delay of early data
and keeps the new value, the wb_sel latch loads when it holds the new level
in the high phase, and a closing clock gate passes when its pulse stays below
a tenth of the supply. Times are taken between the 50% points of the data at
the register's pin and of clk, each driven by a kit buffer. The results are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - input, edge
     - setup at ss
     - hold at ss
     - hold at ff
   * - rd_en_d rising (request flop)
     - 0.073 ns
     - 0.042 ns
     - 0.026 ns
   * - rd_en_d falling (request flop)
     - 0.021 ns
     - 0.085 ns
     - 0.039 ns
   * - row_load rising (row clock gate)
     - 0.103 ns
     - -0.046 ns
     - -0.020 ns
   * - row_load falling (row clock gate)
     - 0.072 ns
     - not measured
     - not measured
   * - wb_load rising (wb_sel latch)
     - 0.269 ns
     - not measured
     - not measured

ss is mos_ss with wcs resistors and capacitors at 1.08 V and 0 C, and ff is
mos_ff with bcs passives at 1.32 V and 0 C. The worst setup, 0.269 ns through
the nor2b gate into the wb_sel latch, sets the maximum output delay of
0.27 ns on every output. The worst hold, 0.085 ns, sets the minimum output
delay of -0.09 ns. The same budget is given to mon_clear and mon_arm, which
drive the monitor, and to the pin outputs busy, cal_done and interval.

The inputs are constrained as listed below. Trip is asynchronous and enters a
two-register synchroniser, so its input delay only bounds the wire from the
monitor to the first stage.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - ports
     - input delay, min and max
     - driver
   * - start, ren, wen, addr
     - 0.10 ns, 1.00 ns
     - sg13g2_buf_2
   * - trip
     - 0.10 ns, 1.00 ns
     - sg13g2_buf_1 (the monitor's output inverter is smaller)

Every output carries 10 fF, and the clock has 0.10 ns of setup and 0.05 ns
of hold uncertainty.

4 Corner timing
---------------

The routed netlist (6_final.v) and the flow's SPEF (6_final.spef, OpenRCX
with the platform's rules) are timed in OpenSTA once for each corner, with
only that corner's Liberty loaded, the propagated clock and the derates
above. Each figure is the worse of the setup and the hold slack at that
corner.

5 Results
---------

The figures below come from the flow run of the CI run of commit 9575762,
and the slacks to the outputs from OpenSTA on its routed netlist with the
same scripts and ``report_checks -to [all_outputs]``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - worst setup slack
     - 0.533 ns (interval[15] to the enable of the root gate)
     - 2.537 ns (start to countdown[4])
   * - worst hold slack
     - 0.191 ns (start to fraction[2])
     - 0.071 ns (trip_meta to trip_sync)
   * - setup slack to the outputs
     - 1.603 ns (rd_en_d)
     - 2.782 ns (rd_en_d)
   * - hold slack to the outputs
     - 0.358 ns (rd_row_d[2])
     - 0.126 ns (rd_row_d[2])
   * - row figure
     - slack_slow_ns = 0.1907
     - slack_fast_ns = 0.0714

Detailed routing ended with 0 violations after four iterations (271 in the
first). With two threads the router's intermediate counts can differ from run
to run. The layout holds 800 cells (66 flops, 8 clock gates, 35 clock
buffers, 6 clock inverters and 103 repair buffers) in 10,734 um^2, on a die of
183.2 um square. The worst setup path at slow now ends at the clock-gating
check of the root gate, whose enable gathers the counters' and the monitor's
enables (Controller, section 1). On commit d652ace, before the root gate, the
flow took 233 s of CPU (220 s user, 13 s system) and 3.4 minutes on two
cores, measured with /usr/bin/time -v. The measurement of the interface
registers took 784 s of CPU at ss and 400 s at ff, and is not part of the
bench.

6 Planted fault
---------------

The patch tests/faults/wb_load_any_write.patch leaves out the address compare
in the write-back load, so a write to any row loads WB, and the next slot
can write that word into the row that waits for write-back. Applied to a
copy of the tree, it makes the logic bench report 31,826 failures
(``make -s logic``), and the [[fault]] entry wb_load_any_write expects the
row logic_bench to fail.
