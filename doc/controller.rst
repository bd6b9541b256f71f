.. ---------------------------------------------------------------------------
.. controller.rst : registers and behaviour of the refresh controller
.. ---------------------------------------------------------------------------

Controller
==========

1 Design
--------

The controller registers the user's requests, places the refresh slots, runs
the retention monitor and holds the refresh interval. It is written in
SystemVerilog (rtl/tg_ctrl.sv), mapped onto the kit's standard cells with the
typical Liberty by ``make ctrl``, and simulated at transistor level inside the
macro as the subcircuit tg_ctrl (build/ctrl/tg_ctrl.sp). Every input except
trip is synchronous to the rising edge of CLK. Trip comes from the monitor's
comparator and passes two synchronizer flops.

All outputs are registered except the gated clocks clk_dout and clk_wb and the
select wb_sel. Registers that a read does not change are clocked through
clock gates (sg13g2_lgcp_1), and the upper bits of the two counters step only
on a carry or a borrow of their lower bits. Only the read port, the trip
synchronizer and the two lowest bits of each counter are clocked at every
edge.

2 Ports
-------

The subcircuit has the ports below in this order, with buses flattened LSB
first (addr0 to addr3), followed by vdd and vss.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - port
     - width
     - dir
     - function
   * - clk
     - 1
     - in
     - 200 MHz clock, the macro's buffered CLK
   * - start
     - 1
     - in
     - synchronous reset, high for at least 2 cycles
   * - ren, wen
     - 1 each
     - in
     - read and write request; with both high only the write is done
   * - addr
     - 4
     - in
     - word address of a request
   * - wdata
     - 16
     - in
     - write data
   * - trip
     - 1
     - in
     - monitor comparator, asynchronous
   * - busy
     - 1
     - out
     - high in the cycle before every slot edge and during START
   * - cal_done
     - 1
     - out
     - high from the end of the first calibration round
   * - interval
     - 16
     - out
     - refresh interval in force, in cycles (bits 13 to 15 are 0)
   * - rd_row, rd_en
     - 4, 1
     - out
     - read row and read enable of the current cycle
   * - wr_row, wr_en
     - 4, 1
     - out
     - write row and write enable of the current cycle
   * - wr_sel
     - 1
     - out
     - write data from the columns' WB registers (1) or from wdata_q (0)
   * - wdata_q
     - 16
     - out
     - registered write data, loaded only by writes and during START
   * - clk_dout
     - 1
     - out
     - gated clock of the DOUT flops, pulses at the edge after a user read
   * - clk_wb
     - 1
     - out
     - gated clock of the WB flops, pulses after a slot and for a merge
   * - wb_sel
     - 1
     - out
     - WB takes wdata_q (1) or the sense latch (0), changes in the low phase
   * - mon_clear, mon_arm
     - 1 each
     - out
     - monitor clear and arm

3 Operation
-----------

3.1 Requests
~~~~~~~~~~~~

Edge k is the edge at which a request is sampled. The registered outputs then
describe the operation of the cycle from edge k to edge k+1, as the following
table gives. A request is accepted when busy was low in the cycle before edge
k and START is low.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - sampled at edge k
     - read port
     - write port
     - at edge k+1
   * - START high
     - rd_en = 0
     - wr_en = 0, wdata_q loads WDATA
     - nothing
   * - slot j
     - rd_en = 1, rd_row = j mod 16
     - wr_en = flag, wr_row = j-1 mod 16, wr_sel = 1
     - clk_wb with wb_sel = 0, flag set
   * - WEN
     - rd_en = 0
     - wr_en = 1, wr_row = ADDR, wr_sel = 0, wdata_q = WDATA
     - clk_wb with wb_sel = 1 when ADDR is the row pending write-back
   * - REN without WEN
     - rd_en = 1, rd_row = ADDR
     - wr_en = 0
     - clk_dout
   * - no request
     - rd_en = 0
     - wr_en = 0
     - nothing

A request presented at a slot edge is not accepted. The user sees busy high
during the cycle before that edge and holds the request for one more cycle.

3.2 Refresh slots
~~~~~~~~~~~~~~~~~

Sixteen slots are spread over every interval I. A countdown is loaded with
floor(I/16) at each slot, and a 4-bit fraction accumulates I mod 16 from slot
to slot. A carry out of the fraction lengthens the next spacing by one cycle,
so the spacings are floor(I/16) or one more and any 16 consecutive spacings add
up to exactly I. At the preset of 200 cycles the spacings alternate between 12
and 13 cycles.

Slot j reads row j mod 16 with every column in its own mode, and the columns'
WB registers capture the result at the next edge. In the same slot the write
port writes WB back into row j-1 when the write-back-valid flag is set. The
row read by the latest slot is the row pending write-back from the slot edge
on. Every row is therefore written back once per interval, one slot after its
refresh read.

3.3 Write merge
~~~~~~~~~~~~~~~

A user write to the row pending write-back also loads the new word into WB
at the next edge (clk_wb with wb_sel = 1), so that the next slot writes back
the new word. A write refused at slot edge s and accepted at s+1 lands on the
edge at which WB captures the refresh result. The capture at s+1 then comes
first and the merge at s+2 wins, before the next slot, which is at least two
edges later.

The capture and the merge can fall on consecutive edges, so wb_sel must
change between them. It comes from a latch (sg13g2_dllrq_1) that is
transparent while CLK is low, and therefore never moves near a clk_wb edge.

3.4 Start-up
~~~~~~~~~~~~

START is a synchronous reset. Every edge at which it is sampled high loads
the preset interval of 200 cycles, points the next slot at row 0, clears the
write-back-valid flag and cal_done, restarts the monitor sequence and blocks
requests. Busy is high during every START cycle, because the first slot falls
at the first edge at which START is sampled low. That slot reads row 0 and
writes nothing, so no stale WB word reaches the array after a second START.

3.5 Calibration
~~~~~~~~~~~~~~~

After START falls the monitor is cleared, checked, armed, checked and released,
and the controller counts cycles until the synchronized trip rises. The
sequence repeats for as long as the macro runs, as the following table
shows.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - phase
     - mon_clear
     - mon_arm
     - length
     - at the end
   * - clear
     - 1
     - 0
     - 4 cycles
     - trip must read 1, else the round fails
   * - arm
     - 0
     - 1
     - 4 cycles
     - trip must read 0, else the round fails
   * - measure
     - 0
     - 0
     - until trip
     - the count c is judged, then clear follows

The count c runs from the edge that releases the monitor to the edge at which
the synchronized trip is seen, so it contains the two synchronizer cycles. A
count from 64 to 2^18 - 1 is accepted. A trip before 64 cycles, no trip after
2^18 - 1 cycles, or a failed check fails the round. The table below gives the
interval that follows a round, where C = min(c, 4096) and I is the interval in
force.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - result
     - new interval
     - catch-up burst
   * - accepted, C < I
     - C
     - yes
   * - accepted, C >= I + 8
     - C
     - no
   * - accepted, otherwise
     - I
     - no
   * - failed
     - 200
     - when I > 200

The margin of 8 counts keeps trip jitter of a count or two from moving the
interval. A catch-up burst places 16 slots two edges apart, so busy is then
high in every other cycle. cal_done rises at the end of the first round,
whether it was accepted or failed, and stays high until START.

4 Registers
-----------

The controller holds the registers below. A gated clock runs only at the
edges named in the clock column.

.. list-table::
   :header-rows: 1
   :widths: 24 8 30 14 24

   * - register
     - bits
     - clock
     - START
     - contents
   * - rd_en, rd_row
     - 5
     - every edge
     - 0, row 0
     - read port
   * - busy, wr_en, wr_sel, wb load
     - 4
     - near a slot or a write
     - 1, 0, 0, 0
     - slot and write flags
   * - wr_row
     - 4
     - slots and writes
     - row 15
     - write port
   * - wdata_q
     - 16
     - writes
     - WDATA
     - write data
   * - pending row, flag
     - 5
     - slots
     - row 15, 0
     - row pending write-back
   * - fraction, long spacing, burst
     - 6
     - slots and burst starts
     - 0
     - slot spacing and burst count
   * - countdown
     - 9
     - bits 0 to 1 every edge (late), upper bits on a borrow or a load
     - not reset
     - cycles to the next slot
   * - interval
     - 13
     - loads
     - 200
     - interval in force
   * - trip synchronizer
     - 2
     - every edge, late
     - not reset
     - trip
   * - cycle count
     - 18
     - bits 0 to 1 every edge (late), 2 to 5 and 6 to 17 on a carry or a restart
     - 0
     - phase length and trip count
   * - sequence, match flags, cal_done
     - 5
     - phase ends and matches
     - clear, 0, 0
     - monitor phase, count against I and I + 8

The countdown is loaded at the first slot after START and needs no reset.
The comparison against I + 8 uses two flags instead of a subtractor, because
the count passes every value. The first flag is set when the count equals I,
and the second at the next match of the low three bits, which is exactly
I + 8.

5 Implementation
----------------

``make ctrl`` runs scripts/synth_ctrl.tcl in Yosys, which reads the RTL with
read_slang, maps it onto the typical Liberty and writes
build/ctrl/tg_ctrl_syn.v and a JSON netlist. scripts/netlist_to_spice.py then
writes the subcircuit, taking each cell's pin order from the kit's SPICE file,
and prints the cell and transistor counts. It stops on any output that is not
driven by a cell, on nets shared by two ports, on constants at cell pins, and
on undriven or doubly driven nets. One tie cell serves every constant input,
and the three constant interval bits get a buffer each. The netlist written
from the RTL of this revision holds 379 cells with 4686 transistors. Of these
cells 87 are sg13g2_dfrbpq_1 flops, 12 are sg13g2_lgcp_1 clock gates and one
is the sg13g2_dllrq_1 latch of wb_sel.

Every clock-gate enable is a function of registers and synchronous inputs,
which settle in the high phase, before the gate's latch opens. The enables of
clk_dout and clk_wb are a register and a gate of two registers.

A gated clock arrives later than CLK by the delay of its gate, which is about
as long as the clock-to-output delay of a flop on CLK. The trip synchronizer
and the lowest bits of both counters feed gated registers, so they are clocked
by the late clock (marked late in section 4), which passes a clock gate that is
always on. Their outputs then change after every gated clock edge. The read
port stays on CLK, because it feeds only a clock-gate enable and the row
decoder, whose budget starts at the edge. The logic testbenches of section 6
run without cell delays and cannot show this margin, and static timing of the
netlist is left to the flow.

6 Verification
--------------

``make logic`` runs two Icarus testbenches, each on the RTL and on the
synthesized netlist with the kit's Verilog models. Icarus cannot parse the
specify blocks of those models, so the run uses a copy without them, in which
flop and latch outputs have 0.1 ns of delay. It prints failures and
unknown_outputs as the sums of the four runs.

The self-checking testbench (tb/tg_ctrl_tb.sv) drives random reads and writes,
held through busy, into a behavioural array with WB registers and DOUT, and a
monitor stand-in whose trip follows a queue of chosen rounds. It checks every
read word, every written-back word, the slot rows, busy ahead of every slot,
slot spacing, burst length, the interval and cal_done after every round
against a reference rule, and the stability of wb_sel at every clk_wb edge.
The named cases are the following.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - case
     - sequence
   * - a
     - A write to the row being refreshed, presented while busy is high, is
       accepted at s+1 and read back after the next slot (four times).
   * - b
     - The monitor trips at once, never trips (the full 2^18 watchdog), chatters,
       fails the clear check and fails the arm check. The interval stays at or
       returns to 200 and cal_done rises, also when the first round after START
       fails.
   * - c
     - Accepted counts set the interval (1601, 500, 4095, 4087, 64, 72), counts
       above 4096 are capped, and 63 fails.
   * - d
     - Counts of 1600, 1601 and 1600 after 1601 start one burst, at the first
       lowering, and no further burst.
   * - e
     - The first slot after START reads row 0 and writes nothing, a write to
       row 15 right after START survives, and a second START on a loaded array
       writes no stale WB word.
   * - f
     - No row goes longer than the interval in force without a write, or
       longer than the earlier interval plus one burst across a lowering.
       Tracking restarts at START's fall.

The reset testbench (tb/tg_ctrl_reset_tb.sv) starts from an unknown state,
applies START for two cycles and samples every output bit in both clock
phases for 66 cycles of requests. Both testbenches passed on the RTL and on
the netlist of this revision (``make logic``: failures = 0,
unknown_outputs = 0).
