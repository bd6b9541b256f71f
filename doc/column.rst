.. ---------------------------------------------------------------------------
.. column.rst : read column, write driver and timing datasheet notes
.. ---------------------------------------------------------------------------

Column and read timing
======================

1 Design
--------

A column contains sixteen differential gain cells on one pair of read lines
(rbl, rblb) and one pair of write lines (wbl, wblb), the read periphery, and
the write driver. The four lines are ports of the column, so that the
benches that simulate its schematic place an estimated wire load of 10 fF on
each (65 um of minimum-width line at 0.15 fF/um), and the schematic itself
holds only what is drawn. The extracted wire of the drawn column is given in
Column layout, section 6. The read periphery applies
prediction-based conditional precharge as described in "Energy Efficient
Reconfigurable SRAM Using Data-Dependency" (C. Duan, MIT, 2015), chapter 3,
sections 3.2 and 3.4.2, here on a differential gain cell. The column holds
247 transistors: 96 in the cells, 131 in the read periphery and 20 in the
write driver. The mode decode is built from NAND gates of minimum devices,
since its pins are static, and the write-back slave's loop inverter drives
wb directly.

During the precharge pulse pch each line is driven to its enable. A
precharged line is pulled to VDD through two series PMOS devices, and the
unselected line is pulled to ground through a shared NMOS foot. Every read
therefore starts from the same line states, whatever the previous read,
refresh or mode change left. In the predict modes the unselected line is then
held low by a cross-coupled NMOS keeper whose enable device is off in
precharge-every-read.

Each line is sensed by a skewed inverter with a strong PMOS and two long NMOS
devices in series. An AOI set-reset latch is set by the rbl inverter (data 1)
and reset by the rblb inverter (data 0), and each input is gated by the enable
of its line. pch presets the latch to the prediction and clears the inverter
output of each precharged line. The weak inverter NMOS alone would clear it too
slowly for the next read.

The DOUT flip-flop captures the latch's value at the rising edge of
clk_dout. It takes qbuf, an inverter of qb, so that q drives only the latch
and the flip-flop inputs' wire delays neither latch node. Its slave holds both
rails, so the line enables follow the new prediction one pass gate and one
gate after the clock. The write-back flip-flop captures qbuf, or wdata when
wb_sel is high, at the rising edge of clk_wb.

The timing block derives pch from a replica of the DOUT path. The replica
copies the NAND and output stage of the DOUT clock gate (sg13g2_lgcp_1) at a
quarter of their width into a quarter of the clk_dout load (11.5 fF), so its
clock edge matches that of the bus at a quarter of the charge. A toggling copy
of the DOUT flip-flop follows, with the DOUT driver's gates on its !Q rail,
and each slave rail drives a two-high stack loaded like a column's
line-enable gate. The pulse gate then drives pch and pchb through a taper of
three stages, so pch starts about three gate delays after the replica's
enables, and the line enables of the columns settle before it. Two matched
delay chains set the pulse width. RWL is enabled from the end of the replica
toggle, with four added stages, so that RWL reaches 50% as pch ends. It
closes at the next rising edge of CLK. WWL is enabled from the same point
without the added stages, for the delay of thirteen stages of the pulse
chain's size (about 1.6 ns at ss, 85 C) whatever the CLK duty, so that the
wordline is back at ground before the next write's row and data arrive.
The window ends sooner only when the replica's master changes first after a
short high phase.

2 Modes
-------

The mode pins select the prediction and the lines that are precharged.

.. list-table::
   :header-rows: 1

   * - mode1, mode0
     - mode
     - prediction p
     - line precharged
     - latch preset
   * - 00, 11
     - precharge-every-read
     - none
     - both, keepers off
     - 0
   * - 01
     - predict-constant
     - pconst
     - rblb if p = 1, rbl if p = 0
     - p
   * - 10
     - predict-previous
     - dout
     - rblb if p = 1, rbl if p = 0
     - p

3 Ports
-------

The subcircuits have the following ports.

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports
   * - tg_colper
     - rbl rblb pch pchb mode0 mode1 pconst clk_dout clk_wb wb_sel wdata dout wb vdd vss
   * - tg_wdrv
     - wdata wb wr_sel wr_en wbl wblb vdd vss
   * - tg_timing
     - clk rd_en wr_en pch pchb rwl_en wwl_en vdd vss
   * - tg_column
     - rwl0 .. rwl15 wwl0 .. wwl15 pch pchb mode0 mode1 pconst clk_dout clk_wb
       wb_sel wdata wr_sel wr_en dout vdd vss

The write driver selects wb when wr_sel is high and wdata otherwise. Both
write lines are low while wr_en is low.

4 Read access
-------------

4.1 Method
~~~~~~~~~~

The access testbench holds one column, the row decoder with its drivers and
level shifters, and the timing block. The loads of the other fifteen columns
and of the wires are placed on pch, pchb, clk_dout, clk_wb and every wordline.
CLK is buffered by an sg13g2_buf_8, and clk_dout and clk_wb come from
sg13g2_lgcp_1 clock gates. The controller outputs change 0.3 ns after each
edge through 1 kOhm with 80 ps edges. The cells that are read hold their
stored-high node at vret.

Row 3 holds a 1 and row 12 a 0, each at vret, and the other fourteen rows
hold a full 1, so that every address bit toggles between a read of each row.
Twenty-six reads are made in the cycles below. Two idle cycles separate the
groups, and the mode and pconst pins change at the start of the second, after
DOUT has captured the last read and before a pch in the new mode. Every read
of a group follows the one before it at the next edge, so that a read in
predict-previous meets the DOUT change of the read before it.

.. list-table::
   :header-rows: 1

   * - cycles
     - mode
     - data read
     - cases
   * - 1 to 5
     - precharge-every-read
     - 0 0 1 1 0
     - a 0 and a 1 after a read of the same and of the other value
   * - 8 to 12
     - predict-constant, pconst = 1
     - 0 1 1 0 0
     - a 0 and a 1 after a correct and after a wrong prediction
   * - 15 to 19
     - predict-constant, pconst = 0
     - 1 0 0 1 1
     - a 0 and a 1 after a correct and after a wrong prediction
   * - 22 to 26
     - predict-previous
     - 0 0 1 1 0
     - a 0 and a 1 after a correct and after a wrong prediction
   * - 29 to 34
     - predict-constant, pconst = 0
     - 0 0 0 0 0 0
     - a run of correct predictions, with the other fifteen cells on rbl
       holding a 1

t_acc is taken from RWL at 50% to q at 50% for every read that flips the
latch. A precharge-every-read column is preset to 0, so its data 0 reads are
timed to the reset input srblb instead. A correctly predicted read must leave
q at its preset from RWL to the next edge of CLK. A read is counted in
read_errors when its precharged line was below 90% of VDD when RWL rose, when
its node does not behave as stated, when the latch holds other data than the
stored word at the next edge of CLK, or when DOUT does at the falling edge
after it, where the macro's checker samples it. The worst timed read is
printed as t_acc_ns only when every read is right, since the access of a
wrong read is not defined.

The enable margin of a read is the time from the last of en_rbl_b, en_rblb_b,
en_rbl and en_rblb to settle until pch reaches 50%. An enable has settled
when it enters, for the last time in the cycle, the band within 10% of VDD of
the rail that it holds at the next edge. Reads in which no enable moves give
no margin, and enable_margin_ns is the smallest over the others. An enable
that is off its rail at the next edge fails the run.

4.2 Retention level
~~~~~~~~~~~~~~~~~~~

V_ret is the stored-high level at which every read of the testbench must
still end within 3.5 ns at ss, the worse of 0 C and 85 C, in each of four
fixed-seed mismatch samples of the column. 0 C is the worse temperature. On
the nominal schematic the level was first found by stepping vret down from
0.70 V at ss and 0 C, as the following table shows (schematic, access
testbench).

.. list-table::
   :header-rows: 1

   * - vret
     - t_acc at ss, 0 C, nominal
   * - 0.680 V
     - 2.65 ns
   * - 0.660 V
     - 3.12 ns
   * - 0.658 V
     - 3.17 ns
   * - 0.655 V
     - fails, the predict-constant data 1 read misses the capturing edge

At 0.66 V three of the four mismatch samples failed, because a line still
stood at 0.46 to 0.56 V when the window closed. V_ret is therefore 0.70 V,
where the mismatch samples read within the times below (schematic, ``signoff
sim signoff/telltale.toml access --corner ss --at temp=0,85 --samples 4``,
the row access_mismatch of the project's configuration). Levels between 0.66
and 0.70 V were not run with mismatch.

.. list-table::
   :header-rows: 1

   * - temperature
     - nominal
     - four mismatch samples
     - DOUT clock-to-output
   * - 0 C
     - 2.28 ns
     - 2.23 to 2.59 ns
     - 0.95 to 1.00 ns
   * - 85 C
     - 1.74 ns
     - 1.71 to 1.87 ns
     - 0.94 to 0.99 ns

4.3 Access time per corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the figures of the access testbench on the
schematic of commit 39499d8, at V_ret = 0.70 V, from ``signoff sim
signoff/telltale.toml access --corner ss --samples 0`` (ss at 0 and 85 C),
the same with ``--corner ff,fs`` and with ``--corner tt``. Only the ss rows
hold limits of the specification. The enable margin must be at least 0.1 ns
at ss and positive at ff, and every corner must read without error.

.. list-table::
   :header-rows: 1

   * - corner
     - t_acc
     - read errors
     - enable margin
     - pch start
     - RWL rise
     - window
     - DOUT t_cq
   * - ss, 1.08 V, 0 C
     - 1.502 ns
     - 0
     - 0.141 ns
     - 1.538 ns
     - 2.055 ns
     - 2.945 ns
     - 1.024 ns
   * - ss, 1.08 V, 85 C
     - 1.226 ns
     - 0
     - 0.128 ns
     - 1.524 ns
     - 2.036 ns
     - 2.965 ns
     - 1.008 ns
   * - ff, 1.32 V, 85 C
     - 0.526 ns
     - 0
     - 0.019 ns
     - 0.602 ns
     - 0.809 ns
     - 4.191 ns
     - 0.384 ns
   * - fs, 1.08 V, 85 C
     - 0.775 ns
     - 0
     - 0.075 ns
     - 1.161 ns
     - 1.569 ns
     - 3.431 ns
     - 0.754 ns
   * - tt, 1.20 V, 27 C
     - 0.813 ns
     - 0
     - 0.050 ns
     - 0.895 ns
     - 1.205 ns
     - 3.795 ns
     - 0.589 ns

pch start and RWL rise are the latest over the reads, measured from CLK at
50%, and the window is the shortest from RWL at 50% to the next edge. At ff
and fs the rows were also run at 0 C, with no error and margins of 0.020 and
0.084 ns.

In four fixed-seed mismatch samples at ss, 0 C every read was right, with
t_acc of 1.45 to 1.59 ns and enable margins of 0.137 to 0.161 ns (schematic,
``signoff sim signoff/telltale.toml access --corner ss --at temp=0 --samples
4`` on commit c7f2747, whose circuit is that of commit 39499d8).

The whole macro with this timing block and periphery wrote and read its
pattern at ss with no error, seven refresh slots and two held refresh writes
included (schematic, ``signoff sim signoff/telltale.toml macro --corner ss``
on commit 39499d8, 1,766 s).

4.4 Line and cell
~~~~~~~~~~~~~~~~~

C_BL is 23.4 fF per read line at ss and 22.2 fF at tt, at VDD, from an AC
run of one line with its sixteen cells, the periphery and the wire estimate.
The cell read current at 0.66 V with the line at VDD is 5.9 uA at ss
and 0 C, 9.1 uA at ss and 85 C, and 13.7 uA at tt, from a DC run of the cell's
storage and read devices. Neither run is a signoff bench.

5 Read overhead
---------------

The access testbench feeds the timing block, the column and the rest (clock
buffer, clock gates, decoder and wordlines) from three supplies, and
integrates each over four precharge-every-read cycles (cycles 2 to 5, two
swings) and five correctly predicted cycles (30 to 34, no swing). The loads
of the other fifteen columns on pch, pchb and clk_dout are capacitors, so the
timing block's figure covers all sixteen columns' gate load, while the
column's figure is that of one column. The following table gives the energy
per read cycle at tt for each lever of the read overhead, from the access
deck run by hand at tt with signoff's corner lines, and for commit 39499d8
from ``signoff sim signoff/telltale.toml access --corner tt --samples 0``
(schematic). The hand runs used the testbench of commit 123ae67, whose
correctly predicted cycles were 26 to 30, and the figure for them on the
third row was taken on commit da5ba66.

.. list-table::
   :header-rows: 1

   * - design
     - timing block
     - column
     - rest
     - total, precharge-every-read
     - total, correct predictions
     - kept
   * - commit 123ae67
     - 0.891 pJ
     - 0.124 pJ
     - 0.533 pJ
     - 1.548 pJ
     - 1.410 pJ
     - 
   * - commit 123ae67 with the pch and pchb drivers tapered
     - 0.893 pJ
     - 0.126 pJ
     - 0.533 pJ
     - 1.552 pJ
     - 
     - yes, for the enable margin
   * - commit 4b2e71f, tapered drivers and a quarter-scale replica
     - 0.804 pJ
     - 0.126 pJ
     - 0.525 pJ
     - 1.455 pJ
     - 1.315 pJ
     - yes
   * - commit 39499d8, with the 0.5 ns pulse of design failures note 27
     - 0.814 pJ
     - 0.129 pJ
     - 0.525 pJ
     - 1.468 pJ
     - 1.324 pJ
     - yes
   * - commit 4b2e71f with the preset through nmos only
     - 0.751 pJ
     - 0.133 pJ
     - 0.525 pJ
     - 1.409 pJ
     - 
     - no, design failures note 24
   * - commit da5ba66 with DOUT clocked only on change
     - 0.815 pJ
     - 0.122 pJ
     - 0.564 pJ
     - 1.501 pJ
     - 
     - no, design failures note 25

The lean mode decode and write-back output of commit da5ba66 draw no
measurable energy, since their inputs are static within a read. The
precharge devices stay on in every read and mode and keep their size, and
the sense reset is unchanged.

6 Open items
------------

The following figures miss their budgets or stand close to them.

- C_BL is 23.4 fF against a budget of 20 fF. The wire estimate of 10 fF and
  the sixteen cell drains of 6.7 fF take most of it.
- At ss and 0 C, RWL rises 2.05 ns after the edge against a budget of
  1.8 ns, and the evaluation window is 2.95 ns against 3.2 ns. pch waits for
  a replica of the column's line-enable gates and starts 1.54 ns after the
  edge, and the DOUT clock gate driving clk_dout takes about 0.4 ns of it.
- At ff, 85 C the enables settle only 0.019 ns before pch, and RWL rises
  about 0.09 ns before pch ends, because the long-channel delay chains scale
  less with the corner than the rest of the path.
- One run of the access testbench (36 cycles) takes 170 to 250 s on one
  thread, the wall time of the ``signoff sim`` runs of commit 39499d8 on a
  shared machine, against 2 minutes of CPU for one access point.
- The latch flips about 0.8 ns after its line reaches 50% at ss and 0 C,
  against a budget of 0.5 ns for inverter and latch.
- The pch and pchb gates of one column load 9.0 fF and 6.4 fF. At tt the
  sixteen columns draw about 0.35 pJ per cycle for these gates alone, against
  0.30 pJ for all of the column periphery. The read energy by block is given
  in Read energy, section 3.
