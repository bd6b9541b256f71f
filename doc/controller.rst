.. ---------------------------------------------------------------------------
.. controller.rst : registers and behaviour of the refresh controller
.. ---------------------------------------------------------------------------

Controller
==========

1 Design
--------

The controller places the refresh slots, keeps the write-back pointer, runs
the retention monitor and holds the refresh interval. It is written in
SystemVerilog (rtl/tg_ctrl.sv) and mapped onto the kit's standard cells with
the typical Liberty by ``make ctrl``. Every input except trip is synchronous to
the rising edge of CLK. Trip comes from the monitor's comparator and passes two
synchronizer flops.

The registers that time the array are not in this block. The read and write
ports, the write-data register, the DOUT and WB clock gates and the wb_sel
latch form the interface registers (tg_ifreg, section 6), a hand-written
subcircuit in the macro top that is clocked from the same buffer as the timing
block. The controller reaches them only through their D and clock-gate enable
inputs, so the insertion delay of its own clock tree never moves the decoded
address, DOUT or the write-back capture against pch and RWL.

Registers that a read does not change are clocked through clock gates
(sg13g2_lgcp_1). One 3-bit phase counter in Gray code is the only counter
clocked at every edge. The refresh countdown and the cycle counter count
groups of eight cycles, each at a phase of its own, and take the cycle within
a group from the phase counter, so both stay exact to the cycle. Only the
phase counter and the trip synchronizer are clocked at every edge, 5 flops in
all. The gates of the two counters and of the monitor sequence hang from one
root gate, which opens only at an edge that one of them passes, so in a run of
reads three clock gates see CLK at every edge and the other five only at the
counters' group edges.

2 Ports
-------

The subcircuit has the ports below in this order, with buses flattened LSB
first (addr0 to addr3), followed by vdd and vss. The outputs named with _d and
the three loads are the D and enable inputs of tg_ifreg. They are
combinational from the requests and the controller's registers, and settle
within the cycle before the edge that loads them.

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
     - refresh interval in force, in cycles
   * - rd_row_d, rd_en_d
     - 4, 1
     - out
     - read row and read enable for the next cycle
   * - wr_row_d, wr_en_d
     - 4, 1
     - out
     - write row and write enable for the next cycle
   * - wr_sel_d
     - 1
     - out
     - write data from the columns' WB registers (1) or from wdata_q (0) in the next cycle
   * - row_load
     - 1
     - out
     - enable of the write-row clock gate, high at slots, writes and START
   * - data_load
     - 1
     - out
     - enable of the write-data clock gate, high at writes and START
   * - wb_load
     - 1
     - out
     - registered, enable of the WB clock gate and the data of the wb_sel latch
   * - mon_clear, mon_arm
     - 1 each
     - out
     - monitor clear and arm

3 Operation
-----------

3.1 Requests
~~~~~~~~~~~~

Edge k is the edge at which a request is sampled. The interface registers
then hold the operation of the cycle from edge k to edge k+1, as the following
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
change between them. It comes from a latch of tg_ifreg (sg13g2_dllrq_1) that
is transparent while CLK is low, and therefore never moves near a clk_wb edge.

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
and the controller counts cycles until the synchronized trip rises or the
count reaches the cap C of 24,000 cycles (120 us at 200 MHz). The sequence
repeats for as long as the macro runs, as the following table shows.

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
     - trip must read 1, else the round fails and clear repeats
   * - arm
     - 0
     - 1
     - 4 cycles
     - trip must read 0, else the round fails and clear follows
   * - measure
     - 0
     - 0
     - until trip or C
     - the count c is judged, then clear follows

The count c runs from the edge that releases the monitor to the edge at which
the synchronized trip is seen, so it contains the two synchronizer cycles. A
measurement with no trip ends at the edge at which c reaches C and is judged
as c = C. At slow, hot silicon (ss, 1.08 V, 85 C) every round ends at C, and
the monitor's clear response can then outlast the clear check's window
through the two synchronizer flops, so the clear check that follows a round
ended at C can fail. The interval then falls to the preset of 200 cycles,
with a catch-up burst, for one round before it returns to C. The data stay
refreshed, but INTERVAL does not show C during that round. The two check
windows are the only watchdog, so a comparator stuck
low fails every clear check and is never released. The trip counter counts
single cycles, so C, the floor of 64 cycles and the step of 8 need no
rounding, and interval shows the count itself. The table below gives the
interval that follows a round, where I is the interval in force.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - result
     - new interval
     - catch-up burst
   * - 64 <= c <= C, c < I
     - c
     - yes
   * - 64 <= c <= C, c >= I + 8
     - c
     - no
   * - 64 <= c <= C, otherwise
     - I
     - no
   * - c < 64, or a failed check
     - 200
     - when I > 200

The margin of 8 counts keeps trip jitter of a count or two from moving the
interval. A catch-up burst places 16 slots two edges apart, so busy is then
high in every other cycle. A lowering during a burst restarts it with 16 new
slots. cal_done rises at the end of the first round, whether it ended by a
trip, at C or by a failed check, and stays high until START. Start-up
therefore takes at most C cycles after the two checks.

C must not exceed 0.8 of the lowest worst-cell retention at 85 C over ff and
fs at both 1.08 V and 1.32 V, so that a monitor that never trips still leaves
a safe interval. The table below gives that retention (schematic, retention
testbench with V_ret at 0.70 V and the floorplan's wire, at 85 C, two
fixed-seed mismatch samples of 256 cells each, CI run of commit 17d399a).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - process
     - worst_us at 1.08 V
     - worst_us at 1.32 V
   * - ff
     - 167.9 to 171.1
     - 188.9 to 192.3
   * - fs
     - 377.4 to 382.8
     - 418.0 to 423.7

The lowest is 167.9 us (CI run of commit 17d399a, with the floorplan's wire),
so C may be at most 134.3 us (26,861 cycles). C is set to 120 us (24,000
cycles), 0.71 of that retention. The monitor ends the
measurement inside C at ff, 1.32 V, where it trips after about 100 us, and C
ends it at the other corners. The row cap_below_retention of the project's
configuration recomputes the ratio at the four points in every CI run, from
the runs of the locked row monitor_trip_corners.
C is set by the localparam CAP_CYCLES of the RTL, an integer in cycles on
one line, and the end-of-count match is derived from it.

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
   * - busy, wb_load
     - 2
     - near a slot, a write or a burst start (control clock)
     - 1, 0
     - slot flag and write-back load
   * - pending row, flag
     - 5
     - control clock, loaded at slots
     - row 15, 0
     - row pending write-back
   * - fraction, burst
     - 5
     - control clock, loaded at slots and burst starts
     - 0
     - slot spacing and burst count
   * - slot phase
     - 3
     - control clock, loaded at slots and burst starts
     - not reset
     - phase of the cycle before busy rises
   * - phase counter
     - 3
     - every edge, late
     - 0
     - cycle within a group of eight, Gray code
   * - countdown
     - 9
     - bits 0 to 2 at the phase wrap or a load, 3 to 8 on a borrow or a load
     - not reset
     - groups of eight cycles to the slot flag
   * - interval
     - 16
     - monitor clock, loaded at START and at the end of a round
     - 200
     - interval in force
   * - trip synchronizer
     - 2
     - every edge, late
     - not reset
     - trip
   * - cycle phase
     - 3
     - monitor clock, loaded at a restart
     - 0
     - phase at which the count's low three bits are zero
   * - cycle count
     - 13
     - bits 3 to 5 when the low bits wrap or at a restart, 6 to 15 on a carry or a restart
     - 0
     - phase length and trip count, in groups of eight cycles
   * - sequence, match flags, cal_done
     - 5
     - phase ends, the match of I and low matches up to I + 8
     - clear, 0, 0
     - monitor phase, count against I and I + 8

The countdown is loaded at the first slot after START and needs no reset.
Busy must rise floor(I/16) - 1 edges after the load, one edge later after a
fraction carry, and at the next edge in a burst. The load adds the phase that
follows the load edge to the number of cycles from that edge to the cycle
before the rise. Of the sum, the bits above the lowest three go into the
countdown, which steps down at every wrap of the phase, and the lowest three
into the slot phase. Busy rises at the end of the cycle in which the countdown
is zero and the phase equals the slot phase.

The cycle count is 16 bits wide, of which the upper 13 are registers. Each
restart stores the phase at which the low three bits of the new count are
zero, and the low three bits are the phase less that value. The upper bits
step when the low bits wrap. Every restart falls on an edge of the monitor
clock, and so does every load of the interval, so neither needs a gate of its
own.

The comparison against I + 8 uses two flags instead of a subtractor, because
the count passes every value. The first flag is set when the count equals I,
and the second at the next match of the low three bits, which is exactly
I + 8. The end of a measurement at C needs only the bits that are set in C,
because the count rises by one from 1 and reaches all of them first at C.

5 Implementation
----------------

``make ctrl`` runs scripts/synth_ctrl.tcl in Yosys, which reads the RTL with
read_slang, maps it onto the typical Liberty and writes
build/ctrl/tg_ctrl_syn.v and a JSON netlist. scripts/netlist_to_spice.py then
writes the subcircuit, taking each cell's pin order from the kit's SPICE file,
and prints the cell and transistor counts. It stops on any output that is not
driven by a cell, on nets shared by two ports, on constants at cell pins, and
on undriven or doubly driven nets. One tie cell serves every constant input.
The netlist written from the RTL of commit 13bbe35 holds 474 cells with
4680 transistors (``make ctrl``). Of these cells 66 are sg13g2_dfrbpq_1
flops and 8 are sg13g2_lgcp_1 clock gates. Five of the flops are clocked at
every edge (section 4).

Every clock-gate enable is a function of registers and synchronous inputs,
which settle in the high phase, before the gate's latch opens. The enable of
clk_wb is the controller's wb_load register, and the enable of clk_dout is a
gate of two interface registers.

A gated clock arrives later than CLK by the delay of its gate, which is about
as long as the clock-to-output delay of a flop on CLK. The trip synchronizer
and the phase counter feed gated registers, so they are clocked
by the late clock (marked late in section 4), which passes a clock gate that is
always on. Their outputs then change after every gated clock edge. The
counters and the monitor registers pass two gates, the root gate and their
own, so their edge comes one gate delay after the late clock, still ahead of
the clock-to-output delay of the phase flops and the logic after them. The logic
testbenches of section 8 run without cell delays and cannot show this margin,
and static timing of the netlist is left to the flow. The flow constrains
the D and enable outputs with output delays taken from the setup of the
interface registers at ss (Controller flow, section 3).

6 Interface registers
---------------------

tg_ifreg (cells/tg_ifreg.sp) holds every register whose clock sets array
timing. It is clocked from clk_core, the output of the macro's clock buffer,
which also drives the timing block, so the replica of the DOUT path in the
timing block sees the same clock as the DOUT gate. Its registers are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 46

   * - register
     - bits
     - clock
     - circuit
   * - rd_row, rd_en, wr_en, wr_sel
     - 7
     - every edge
     - pass-gate master and slave flip-flops with weak holding inverters,
       sharing one local clock buffer
   * - wr_row
     - 4
     - row_load gate, at slots, writes and START
     - the same flip-flop behind one sg13g2_lgcp_1
   * - wdata_q
     - 16
     - data_load gate, at writes and START
     - the same flip-flop behind one sg13g2_lgcp_1, loaded from WDATA
   * - clk_dout
     - gate
     - CLK, enabled by rd_en and not wr_sel
     - sg13g2_lgcp_1 after sg13g2_nor2b_1, like the replica in tg_timing
   * - clk_wb
     - gate
     - CLK, enabled by wb_load
     - sg13g2_lgcp_1
   * - wb_sel
     - latch
     - open while CLK is low
     - sg13g2_dllrq_1 of wb_load and not wr_sel

The seven request bits load clk_core through one inverter of 0.8/0.4 um, and
each flip-flop has 12 transistors. The block holds 336 transistors of its own
and eight kit cells. Each output stage is sized for the net that it drives,
from 0.6/0.3 um for one column's write data to 3.0/1.5 um for wr_en, which
reaches sixteen write drivers and the timing block. None of the registers is
reset. The request bits load their D inputs at every edge, and the two gated
groups load during START, so every output is known after the START cycles.

7 Function, power and energy runs
---------------------------------

The macro top exists in two forms, both written by scripts/gen_macro.py. The
function runs (benches/macro.sp) and the energy run (benches/energy.sp)
include cells/tg_macro.sp, in which the controller's synthesized netlist runs
in Icarus with the kit's Verilog models, the same image as the gate-level
logic benches. The power run includes cells/tg_macro_power.sp, which holds
the controller as the transistor subcircuit of section 5. Everything else,
tg_ifreg, the wordline loads and the other wire loads included, is the same
in both.

The controller's read energy comes from its own testbench
(benches/ctrl_energy.sp), which holds the transistor subcircuit with a copy of
the macro's clock buffer on its clock pin and tg_ifreg and the monitor on its
outputs, and runs the requests of the energy run (Read energy, section 1.2).
The model bench runs it at tt after the energy run and integrates it over the
same read cycles.

ngspice runs one Icarus simulation per process, so the function run has a
single d_cosim instance that holds the bench driver and the controller side by
side (tb/tg_macro_cosim.v). Its outputs follow an input event by 0.3 ns. The
controller's inputs pass adc bridges that switch at half the supply, with no
unknown band, because the kit's flip-flop models take a clock that passes
through x as an edge. Each of its outputs passes a dac bridge with 50 ps edges
and an sg13g2_buf_1, so every net that enters tg_ifreg, the monitor or a pin
has a transistor driver with the corner's timing. The state logic's own timing
is left to the flow's static timing.

The split leaves 5261 transistors in a function run against 9503 with the
controller on transistors: 4016 in the sixteen columns, 464 in the row
decoder, 448 in tg_ifreg with its kit cells, 136 in the controller's output
buffers, 114 in the timing block and 79 in the monitor. The table below gives
the macro function run before and after the split (schematic, one thread,
``signoff sim signoff/telltale.toml macro --corner C -j 1``, on a machine
shared with other runs). Every run reported 0 errors over its 32 reads, with
7 refresh slots and 2 writes held through BUSY.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - run
     - corner
     - analysis time
     - CPU of the command
     - time points
   * - controller on transistors
     - tt
     - 2854 s
     - 2789 s
     - 7617
   * - state logic in Icarus
     - tt
     - 1276 s
     - 1286 s
     - 7756
   * - state logic in Icarus
     - ss
     - 1297 s
     - 1307 s
     - 7329
   * - state logic in Icarus
     - ff
     - 1248 s
     - 1258 s
     - 7764

The runs at sf and fs, made the same way, also read every word correctly,
with 1303 s and 1166 s of analysis time.

The split takes 2.2 times less CPU, about 21 minutes a run, against the
target of 15 minutes. The number of time points did not change, so the rest
must come from the analog part. The columns hold three quarters of the
remaining transistors, and their periphery and write drivers, not the 256
cells, are the largest share.

8 Verification
--------------

``make logic`` runs two Icarus testbenches, each on the RTL and on the
synthesized netlist with the kit's Verilog models. Icarus cannot parse the
specify blocks of those models, so the run uses a copy without them, in which
flop and latch outputs have 0.1 ns of delay. The interface registers are
transistors in the macro, so a behavioural model of tg_ifreg
(tb/tg_ifreg_model.sv) sits behind the controller, and both testbenches drive
the macro through its real-number model (model/tg_model.sv, Model document),
which holds the controller, the array, DOUT and the monitor. They check the
macro's ports and the controller's outputs inside the model. The target prints
failures, unknown_outputs, jitter_failures, start_failures and
mode_change_failures as the sums of the four runs, and a run that prints no
such line fails the target.

The self-checking testbench (tb/tg_ctrl_tb.sv) drives random reads and writes,
held through busy, into the model, and sets the trip time of the model's
monitor (and its clear, arm and stuck-low faults) from a queue of chosen
rounds before each release. It checks every
read word, every written-back word, the slot rows, busy ahead of every slot,
slot spacing, burst length, the length of every measurement, the interval
and cal_done after every round against a reference rule, and the stability of
wb_sel at every clk_wb edge.
The named cases are the following.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - case
     - sequence
   * - a
     - A write to the row being refreshed, presented while busy is high, is
       accepted at s+1 and read back after the next slot (five times, at
       intervals of 1601, 72 and 59,997 cycles).
   * - b
     - The monitor trips at once, chatters, fails the clear check and fails
       the arm check. A comparator stuck low fails the clear check after
       START and is never released, and one that sticks low during a
       measurement reaches C and then fails the clear check. The interval
       stays at or returns to 200 and cal_done rises, also when the first
       round after START fails.
   * - c
     - Accepted counts set the interval (1601, 500, 5000, 4100, 4095, 8000,
       4087, 4095, 64, 72), counts of 4102 and 71 stay within the margin, and
       63 fails.
   * - g
     - A trip at C - 3 sets the interval to 59,997, both as a raise and as a
       lowering from C. No trip, a trip at C and a trip after C end the
       measurement at C and keep 59,997 within the margin. No trip sets C after an interval of
       1000 and in the first round after START, where cal_done rises exactly
       C cycles after the release.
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
   * - h
     - MODE and PCONST change between two reads (all predict-constant with
       two PCONST words, all predict-previous, all precharge-every-read, then
       mixed modes with 11). Every read returns the stored word, and the hits,
       misses and read energy of each read follow the pins at that read. The
       rest of the run keeps the mixed modes.

The reset testbench (tb/tg_ctrl_reset_tb.sv) starts from an unknown state,
applies START for two cycles and samples every output bit of the controller,
of the model of tg_ifreg and of the macro model (DOUT, trip) in both clock
phases for 66 cycles of requests. DOUT is judged from the capture of a read
of a row written since START, because a row never written holds no word.
Both testbenches passed on the RTL and on the netlist of commit 9575762 (``make logic``: failures = 0,
unknown_outputs = 0, jitter_failures = 0, start_failures = 0,
mode_change_failures = 0). The
controller's testbench runs about 540,000 cycles.
