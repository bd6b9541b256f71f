.. ---------------------------------------------------------------------------
.. datasheet.rst : telltale-gain datasheet
.. ---------------------------------------------------------------------------

telltale-gain: 16 x 16 gain-cell eDRAM with predicted reads
===========================================================

1 Description
-------------

telltale-gain is a 16-word by 16-bit two-port gain-cell eDRAM macro on IHP
SG13G2 that holds the tap coefficients of the feed-forward equalizer of an
optical receiver. It reads one word in every cycle at 200 MHz. Each column
predicts its next read value, from a constant pin or from its last read, and
spends a read-line swing only when the prediction is wrong. A replica of the
cell's leakage measures retention at power-up, and the controller sets the
refresh interval from that measurement.

Every cell is a differential 3T+3T gain cell with thick-oxide write devices,
thin-oxide storage and read devices of 1.0/0.13 um, and a 2.6 x 2.6 um MIM
capacitor on each storage node. A stored one decays towards zero, and the cell
is read correctly while its stored-high node stays above the retention level
V_ret of 0.70 V.

2 Block diagram
---------------

The macro contains the blocks below. The analog blocks are hand-written SPICE
subcircuits, and the controller is synthesised to the kit's standard cells.

.. code-block:: text

            ADDR WDATA REN WEN START                  MODE PCONST
                 |                                        |
   CLK --+-> [ tg_ctrl ] --rd_row,wr_row-->[ tg_rowdec ]   |
         |     |   ^  |                     | RWL  | WWL (VWWL, tg_lvlshift)
         |     |   |  +--wr_en,wr_sel,      v      v
         |     |   |     wdata_q,       +----------------------+
         |     |   |     clk_dout,clk_wb| 16 x tg_column       |
         +-> [ tg_timing ] --pch,rwl_en,|  16 tg_cell          |--> DOUT
               |   |         wwl_en --> |  tg_colper, tg_wdrv  |
               |   |                    +----------------------+
               | [ tg_monitor ] trip
               |   ^ arm, clear
              BUSY CAL_DONE INTERVAL

3 Ports and timing
------------------

The macro has the ports below. MODE and PCONST are configuration pins that
may change between reads.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 62

   * - port
     - width
     - direction
     - function
   * - CLK
     - 1
     - in
     - 200 MHz, duty 45 to 55%
   * - ADDR
     - 4
     - in
     - word address of a read or a write
   * - WDATA
     - 16
     - in
     - write data
   * - REN, WEN
     - 1 each
     - in
     - read and write request; with both high only the write is done
   * - START
     - 1
     - in
     - start-up request, synchronous, high for at least 2 cycles
   * - MODE
     - 32
     - in
     - two bits a column: 00 precharge-every-read, 01 predict-constant, 10
       predict-previous, 11 taken as 00
   * - PCONST
     - 16
     - in
     - predicted value of each predict-constant column
   * - DOUT
     - 16
     - out
     - read data, valid t_cq after the edge that follows the read
   * - CAL_DONE
     - 1
     - out
     - high once the first calibration has ended
   * - BUSY
     - 1
     - out
     - high in the cycle before a refresh edge; a request at that edge is
       not accepted and must be held one cycle
   * - INTERVAL
     - 16
     - out
     - refresh interval in clock cycles
   * - VDD, VWWL, VSS
     -
     - supply
     - core supply, write-wordline supply, ground

A request is sampled at a rising edge of CLK. ADDR, WDATA, REN, WEN and START
should change 1.0 ns after a rising edge at the CLK pin, the largest input
delay that the controller's timing constraints allow. A WDATA change earlier
than that can be taken a cycle early, as one 0.3 ns after the edge was at ss,
1.08 V, 0 C in a schematic simulation of the top level outside the project's
testbenches, because the master latches of the gated write-data register
close only as its clock gate's output rises. A read accepted at edge k is
evaluated in cycle k, and its word appears on DOUT t_cq after edge k+1. A
write accepted at edge k is written from edge k to edge k+1. Refresh slots
are spread evenly over the interval, and each slot reads one row and writes
back the row read in the slot before.

4 Operating conditions
----------------------

The macro is specified over the ranges below. The corners of section 5
combine their ends.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter
     - minimum
     - typical
     - maximum
   * - VDD (V)
     - 1.08
     - 1.20
     - 1.32
   * - VWWL (V)
     - 2.97
     - 3.30
     - 3.63
   * - junction temperature (C)
     - 0
     - 27
     - 85
   * - CLK frequency (MHz)
     -
     - 200
     - 200

The corners are the following.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - VWWL (V)
     - temperature (C)
     - resistors, capacitors
   * - tt
     - tt
     - 1.20
     - 3.30
     - 27
     - typical
   * - ss
     - ss
     - 1.08
     - 2.97
     - 0
     - wcs
   * - ff
     - ff
     - 1.32
     - 3.63
     - 85
     - bcs
   * - sf
     - sf
     - 1.08
     - 3.63
     - 0
     - typical
   * - fs
     - fs
     - 1.08
     - 2.97
     - 85
     - typical

5 Electrical characteristics
----------------------------

The tables below give each limit of the specification with the figure of
this design. Each figure names the run that made it and whether it comes
from the schematic (with estimated wire on every read, write and word line),
from the extracted column, or from the real-number model.

5.1 Read access
~~~~~~~~~~~~~~~

Read access is counted from RWL at 50% to the latched data, with the
stored-high node at the retention level V_ret of 0.70 V. The access
testbench reads, in every mode, a 0 and a 1 after a correctly and after a
wrongly predicted read (in predict-constant with PCONST at both values), and
a run of hits with the other fifteen cells of the line holding the opposite
value. It compares every read with the stored word and gives the worst
access over all reads only when every read is right. The figures below come
from that testbench on the schematic with the floorplan's wire and from the
model bench at each corner, which runs the same deck next to the model, all
in the CI run of commit 17d399a.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors (ns)
     - model (ns)
     - model error
     - limit
   * - ss, 0 C
     - 1.51 (1.45 to 1.59 in four mismatch samples)
     - 1.53
     - 1.5%
     - 3.5 ns, stretch 2.5 ns
   * - ss, 85 C
     - 1.21
     -
     -
     - 3.5 ns
   * - tt
     - 0.78
     - 0.80
     - 2.8%
     - model error 10%
   * - ff
     - 0.45
     - 0.47
     - 4.3%
     - model error 10%
   * - sf
     - 1.05
     - 1.05
     - 0.3%
     - model error 10%
   * - fs
     - 0.75
     - 0.74
     - 0.8%
     - model error 10%

Every read is right at ss (0 and 85 C), ff and fs, 85 C. The line enables
settle 0.128 to 0.141 ns before pch starts at ss and 0.019 ns before it at
ff, against the project's 0.1 ns at ss and a positive margin at ff. At ss,
0 C pch starts 1.54 ns after the clock edge and RWL rises 2.25 ns after it,
after pch has ended, which leaves an evaluation window of 2.75 ns.

Access rises steeply as the stored level falls. At ss, 0 C it is 0.82 ns at
0.90 V, 1.51 ns at 0.70 V and 2.12 ns at 0.65 V, and at 0.60 V the read does
not resolve within the window (schematic, ``signoff sim
signoff/telltale.toml access --corner ss --at temp=0 --at
vret=0.60,0.65,0.70,0.80,0.90 --samples 0`` on commit 17d399a).

.. image:: access_level.png
   :width: 50%

5.2 Retention and monitor
~~~~~~~~~~~~~~~~~~~~~~~~~

Retention is the time from a write until the stored-high node of the worst
of 256 cells falls to V_ret, untrimmed. The monitor's trip ratio is its trip
time over that retention. The figures come from the retention testbench on
the schematic at 85 C with the floorplan's wire on the wordlines and lines,
two fixed-seed mismatch samples at each point, in the CI run of commit
17d399a (rows retention, monitor_trip, monitor_trip_corners and
cap_below_retention).

.. list-table::
   :header-rows: 1

   * - corner at 85 C
     - worst-cell retention (us)
     - monitor trip (us)
     - trip ratio
   * - ff, 1.32 V
     - 188.9 to 192.3
     - 106.3 to 111.3
     - 0.553 to 0.589
   * - fs, 1.08 V
     - 377.4 to 382.8
     - 247.7 to 260.5
     - 0.647 to 0.690
   * - tt, 1.20 V
     - 842.0 to 857.9
     - 501.7 to 528.5
     - 0.585 to 0.628
   * - sf, 1.08 V
     - 1630 to 1667
     - 1057 to 1118
     - 0.634 to 0.686
   * - ss, 1.08 V
     - 3552 to 3590
     - 2347 to 2485
     - 0.654 to 0.700

The specification asks for at least 2 us of worst-cell retention (10 us
stretch) at ff, 1.32 V, 85 C, and a trip ratio of 0.4 to 0.8 at every
process and supply corner. At ff with 1.08 V the worst cell holds 167.9 to
171.1 us, the lowest of the four points of the cap rule. The other supply end
of each corner gives the figures below (same run).

.. list-table::
   :header-rows: 1

   * - corner at 85 C
     - worst-cell retention (us)
     - monitor trip (us)
     - trip ratio
   * - ff, 1.08 V
     - 167.9 to 171.1
     - 109.8 to 115.6
     - 0.642 to 0.689
   * - fs, 1.32 V
     - 418.0 to 423.7
     - 237.5 to 248.9
     - 0.561 to 0.595
   * - tt, 1.08 V
     - 783.6 to 799.1
     - 509.3 to 537.0
     - 0.637 to 0.685
   * - tt, 1.32 V
     - 870.9 to 887.1
     - 490.9 to 516.1
     - 0.553 to 0.593
   * - sf, 1.32 V
     - 1816 to 1855
     - 1021 to 1075
     - 0.550 to 0.592
   * - ss, 1.32 V
     - 3928 to 3970
     - 2260 to 2385
     - 0.569 to 0.607

A second testbench writes the 256 cells with a checkerboard through the
interface registers, the timing block, the row decoder and sixteen write
drivers, from a CLK with a 45% duty and about 42 fF of drawn wordline on each
WWL, the load of the drawn cell. At ss, 1.08 V, 85 C the weakest stored-high
node holds 1.032 to 1.033 V 2 ns after its WWL falls, the worst cell holds
for 3758 to 3802 us and the trip ratio is 0.604 to 0.658 (schematic, two
fixed-seed mismatch samples, row monitor_trip_write, ``signoff sim
signoff/telltale.toml retention_write`` on commit 854c93e). The write window
opens about 1.6 ns after the rising edge of CLK at ss, 85 C and lasts about
1.6 ns at any duty. WWL is above 50% from 2.8 to 5.2 ns after the edge, and
below 10% by 5.8 ns, before the next write's row and data arrive about
0.9 ns after the next edge (nominal devices, same bench at 45% and 55%).

The trip level of the monitor is the emitter-base voltage of a substrate pnp
plus about 15 mV, compared through two thick-oxide devices of the same kind.
It stays within 0.644 to 0.670 V over process, resistor corner and supply at
85 C, while the cells' retention level stays at 0.70 V.

.. image:: retention_corners.png
   :width: 80%

5.3 Power and read energy
~~~~~~~~~~~~~~~~~~~~~~~~~

Power is taken at tt with back-to-back random reads of random words held in
every row, every column in precharge-every-read, and refresh at the preset
interval: 0.919 mW against the limit of 1.0 mW (schematic with the
floorplan's wire, power testbench, CI run of commit 17d399a). The project
keeps a tenth of the limit as margin for the drawn column's wire, and that
target of 0.9 mW is not yet met. With the present drawn column in all sixteen
places the power row is not met, and words are read wrong, because the drawn
wire on pch, pchb, clk_dout and the read lines loads the shared pulse.

Read energy is every joule drawn from both supplies in a read cycle at tt.
The energy testbench, run inside the model bench at tt with the controller's
state logic in Icarus, gives the energy of one column's read cycle by mode
and outcome, and of the whole macro by block, below. The controller's share
and that of its clock pins come from the controller's own testbench at
transistor level over the same cycles (schematic, model bench at tt in the
CI run of commit 17d399a).

.. list-table::
   :header-rows: 1

   * - column mode
     - hit or DOUT held (pJ)
     - miss or DOUT changed (pJ)
   * - precharge-every-read
     - 0.112
     - 0.148
   * - predict-constant, PCONST 0
     - 0.033
     - 0.153
   * - predict-constant, PCONST 1
     - 0.037
     - 0.151
   * - predict-previous
     - 0.018
     - 0.216

.. list-table::
   :header-rows: 1

   * - block
     - pJ a read cycle
   * - timing block with the pch and pchb lines
     - 0.814
   * - controller state logic
     - 0.547
   * - row decoder and interface registers
     - 0.403
   * - clock buffer, the controller's clock pins included
     - 0.175
   * - monitor
     - 0.019
   * - sixteen columns, this testbench's mix of reads
     - 1.735

On the specification's trace, with the modes that scripts/tree.py picks
(predict-previous on the upper eight columns, predict-constant on the lower
eight), the real-number model gives 2.93 pJ a read cycle against 3.91 pJ with
every column in precharge-every-read, a saving of 25.2% against the limit of
20% (model, model bench at tt in the CI run of commit 17d399a). These are the
schematic column's energies. On the present drawn column's energies a
predict-previous column draws more on a hit than a precharge-every-read
column, so the energy row is not met with that column in place. A bitline
swing costs 0.117 pJ, and the overhead other than the bitline swings is
2.36 pJ against the project's 1.1 pJ.

.. image:: read_energy.png
   :width: 90%

6 Calibration and refresh
-------------------------

START resets the controller, loads the preset interval of 200 cycles (1 us)
and clears the write-back pointer. Refresh runs at the preset while the
monitor is cleared and must read tripped, then armed and must read untripped.
The monitor is then released, and the controller counts cycles until the
comparator trips or the count reaches the cap C. The outcome sets the
interval as the table below shows.

.. list-table::
   :header-rows: 1

   * - outcome of a measurement
     - interval
   * - trip before 64 cycles, or a failed clear or arm check
     - preset, 200 cycles
   * - trip between 64 cycles and C
     - the trip count
   * - no trip by C
     - C, 24,000 cycles (120 us)

CAL_DONE rises when the first measurement ends, so start-up takes at most C
cycles after the two checks. The monitor then measures again under the same
rules. A lower count is adopted at once and starts a burst that refreshes
every row with slots two edges apart. A higher count is adopted only when it
exceeds the interval by 8 counts. At slow, hot silicon (ss, 1.08 V, 85 C)
every measurement ends at C, and the clear check that follows such a round
can fail, because the monitor's clear response is slow there, so the
interval falls to the preset, with a catch-up burst, for one round before it
returns to C. Data stay refreshed, but INTERVAL reads the preset during that
round. C is 0.72 of the lowest worst-cell
retention at 85 C over ff and fs at both supply ends, so a monitor that never
trips still leaves a safe interval.

The model bench runs the real-number model through this sequence at each
corner with that corner's block parameters. It gives the intervals below
(model, ``signoff sim signoff/telltale.toml model --corner C``), and no row
went longer than the interval without refresh at any corner.

.. list-table::
   :header-rows: 1

   * - corner
     - monitor trip (us)
     - interval (cycles)
     - calibration time (us)
   * - ff
     - 111.2
     - 22,250
     - 111.3
   * - fs
     - 253.6
     - 24,000 (C)
     - 120.1
   * - tt
     - 387.1
     - 24,000 (C)
     - 120.1
   * - sf
     - 646.9
     - 24,000 (C)
     - 120.1
   * - ss
     - 1428
     - 24,000 (C)
     - 120.1

7 Layout
--------

The column (sixteen cells, the read periphery and the write driver) is drawn
by layout/tg_column.py with the kit's PCells and passes the kit's DRC and LVS
in signoff/tg_column.toml. The picture below shows it, with the array above
the periphery strips.

.. image:: tg_column_layout.png
   :width: 60%

The column measures 75.3 um by 170.0 um (12,803 um^2) with 783 fF of drawn
wire (extracted, `signoff run signoff/tg_column.toml` on commit c6039e8). The
extracted column reads and captures the first two reads of the access bench
at ss, but not the third, a preset of predict-constant (section 8), so the
macro's runs use the schematic column with estimated wire. A fifth drawing
met the access row on the extracted column but not the macro's power row
(section 8).

8 Sign-off status
-----------------

``signoff run`` on each configuration ends in SIGNOFF OPEN: every item that
fails is listed in signoff/pending with its reason and best figure. The open
items are the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - state
   * - column_access (drawn column)
     - on the present drawing the extracted column captures the first two
       reads at ss and misses the latch preset of the third; a fifth drawing
       with a buffered DOUT clock gate, a direct latch preset and a replica
       loaded as drawn met the row (2.78 ns at 0 C, 2.36 ns at 85 C) but
       raised the macro's power to 1.257 mW, above the 1.0 mW row, so it was
       not kept; a sixth with only the column-local preset missed
       predict-previous and raised the power to 1.036 mW (Column layout,
       section 9)
   * - extracted column in the macro's runs, V_ret on the extracted column
     - follow from column_access; with the fifth drawing in all sixteen
       places the function run at ss found no operating point
   * - energy_overhead (project row)
     - 2.40 pJ against 1.1 pJ after three recorded attempts (interface
       registers, phase counter, root clock gate); the timing block and its
       pch and pchb load, tapered pch drivers and a lean periphery hold the
       rest
   * - architecture budgets
     - controller, timing, clock, row decoder and periphery energy, bitline
       capacitance, RWL rise, sense and latch delay, and CPU time of the CI
       run, each with its figure in signoff/pending
