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

A request is sampled at a rising edge of CLK. A read accepted at edge k is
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

FIGURES_BELOW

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
exceeds the interval by 8 counts. C is 0.72 of the lowest worst-cell
retention at 85 C over ff and fs at both supply ends, so a monitor that never
trips still leaves a safe interval.

CALIBRATION_BELOW

7 Layout
--------

The column (sixteen cells, the read periphery and the write driver) is drawn
by layout/tg_column.py with the kit's PCells and passes the kit's DRC and LVS
in signoff/tg_column.toml. The picture below shows it, with the array above
the periphery strips.

.. image:: tg_column_layout.png
   :width: 60%

The extracted column does not yet read within its window at ss (section 8),
so the macro's runs use the schematic column with estimated wire.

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
     - the extracted column misses the capturing edge at ss after three
       recorded attempts; the periphery must be redrawn under the array's
       pitch with short internal nets (Column layout, section 8)
   * - extracted column in the macro's runs, V_ret on the extracted column
     - follow from column_access
   * - energy_overhead (project row)
     - OVERHEAD_FIGURE against 1.1 pJ; the prescaled state logic, tapered
       pch drivers and lean periphery are not built
   * - second circuit fault on a model row
     - not written, because its run would repeat the model bench with the
       whole-macro energy deck
   * - architecture budgets
     - controller, timing, clock, row decoder and periphery energy, bitline
       capacitance, RWL rise, sense and latch delay, and CPU time of the CI
       run, each with its figure in signoff/pending
