.. ---------------------------------------------------------------------------
.. model.rst : real-number model of the macro and its block runs
.. ---------------------------------------------------------------------------

Model
=====

1 Design
--------

The real-number model (model/tg_model.sv) is a SystemVerilog module with the
ports of the macro: clk, addr, wdata, ren, wen, start, mode, pconst, dout,
cal_done, busy and interval. It runs in Icarus Verilog (``iverilog -g2012``)
and is not meant for synthesis. The controller's RTL runs inside it
(tg_ctrl_with_ifreg, the controller and the behavioural interface
registers), so every request, refresh slot, write-back and calibration step
is the controller's own. The model replaces the array, the read periphery,
DOUT and the monitor by the equations of section 2, with parameters taken
from short block runs of the schematic at each corner.

The logic testbenches drive the macro through the model (Controller,
section 8), and the model bench of signoff/telltale.toml derives the
parameters, runs the transistor access deck, and runs the model through the
power-up calibration at every corner.

2 Equations
-----------

A read accepted at edge k is resolved at the falling edge of cycle k. Its
access time is

    t_acc = t_wl / 2 + C_BL (VDD - V_trip) / I_read + t_sl

where t_wl is the rise of RWL from 50% to 90% of VDD, of which half counts
because the cell conducts while RWL is still rising, C_BL is the read line
with its wire, V_trip is the trip point of the skewed sense inverter, I_read
is the cell current at V_ret averaged over the swing from VDD to V_trip
(the swing divided by the integral of dV / I), and t_sl is the delay from the
line at V_trip to the latch at 50%. If t_rwl + t_acc exceeds the clock
period, the word read is X and the read counts as an access failure. DOUT
takes the word t_cq after the edge that follows the read.

Every row keeps its word and the time of its last write or write-back. Its
stored-high level falls linearly from V_write and reaches V_ret after the
worst-cell retention t_ret. A read of a row below V_ret, or of a row never
written, discharges neither line, so each column returns its prediction
(0, PCONST or DOUT) and the read counts as a retention failure. The model
also records, at every restore, the row's age and its gap against the
interval.

The monitor reads tripped while cleared and untripped while armed. When the
arm ends without a clear, trip rises t_trip later. Each change of trip
reaches the controller 1 ns after its cause. A testbench can set clear, arm
and stuck-low faults and force trip.

Every user read is a read cycle. Its energy is the shared energy plus, for
each column, the energy of its mode and outcome: held or changed DOUT in
precharge-every-read, hit or miss against PCONST in predict-constant, and
hit or miss against DOUT in predict-previous. Mode 11 is taken as 00. Refresh
slots and writes add nothing.

The parameters are listed below. Each is read from a file of ``name = value``
lines given with ``+model_params=FILE``, which must hold every name exactly
once.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - parameter
     - unit
     - source
   * - vdd
     - V
     - corner
   * - c_bl
     - fF
     - AC run of tg_column, rbl at 0.8 VDD, with the 10 fF wire of the access
       deck
   * - i_read
     - uA
     - DC sweep of rbl on one tg_cell, sn forced to V_ret, RWL at VDD
   * - v_trip
     - V
     - DC sweep of rbl on tg_colper, srbl at VDD/2
   * - t_sense_latch
     - ns
     - transient of three tg_colper (precharge-every-read data 1,
       predict-constant PCONST 1 data 0, PCONST 0 data 1), line driven by the
       discharge curve of c_bl and the swept cell current; the worst
   * - t_wordline
     - ns
     - transient of tg_rowdec with the wordline loads of the access deck
   * - t_cq
     - ns
     - same transient as t_sense_latch, CLK through sg13g2_lgcp_1 to DOUT,
       the slowest DOUT change
   * - t_rwl
     - ns
     - edge to RWL at 50%, from the transistor access run of the same corner
   * - v_write
     - V
     - transient of a write through tg_lvlshift, sn after WWL falls
   * - v_ret
     - V
     - vret of the access deck
   * - t_ret
     - us
     - C_SN (AC) over the hold leakage of sn (DC sweep, every port idle),
       integrated from v_write to v_ret, divided by the worst-cell factor
   * - t_trip
     - us
     - the same integral on the monitor's rep node, from its level after the
       release to the level where trip rises
   * - e_*
     - pJ
     - energy file (section 5)

The worst-cell factor is 1.41 at every corner. It is the nominal cell's
retention at ff, 1.32 V, 85 C from the block runs (567 us) over the worst
cell of the retention bench's fixed-seed mismatch run of 256 cells there
(402 us, schematic). The monitor's 22 leak paths average their mismatch, so
t_trip is taken from nominal devices.

3 Model bench
-------------

The bench is ``python3 scripts/model_bench.py``, a command bench that lists
tg_cell, tg_lvlshift, tg_colper, tg_wdrv, tg_timing and tg_monitor. At each
corner it works in $SIGNOFF_DIR and does the following.

1. Five block decks run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each
   one ngspice thread: the DC sweeps, the AC run, the sense and DOUT
   transient (under 8 ns), the wordline transient (2.5 ns) and the write and
   monitor transient (70 ns, clear, arm and release). The bench fails if the
   cleared monitor does not read tripped or the armed one untripped.
2. The access deck benches/access.sp is rebuilt on the corner's header and
   netlist. Its .include lines of listed cells are dropped, tg_rowdec and
   tg_column are included from cells/, and the kit cells that the netlist
   lacks are copied from the kit. scripts/access.py measures it.
3. The parameters are written to model_params.txt (and
   model_params_CORNER.txt), and tb/tg_model_cal_tb.sv runs the model from
   START, with all rows written, through the first calibration and 20
   refresh slots after CAL_DONE, reading every row now and then. It fails
   on a wrong word, a clear or arm check that does not behave as the
   transistor monitor does, a read outside its window or a row older than
   the interval. A read of a row past t_ret is counted in
   retention_failures instead, and the data check stops there, because
   refresh writes the lost word back.
4. It prints the parameters, interval_cycles, cal_time_us, access_ns,
   access_transistor_ns and access_error_pct, which is |model -
   transistor| / transistor in percent (row model_access, at most 10% at
   every corner), retention_failures (rows model_retention_hot at ff and
   fs, and model_retention at tt, ss and sf, none allowed) and
   retention_margin_us, t_ret less the oldest row age seen.
5. At tt it replays the trace (section 5) for saving_pct.

The CPU time of each part is printed as cpu_blocks_s, cpu_access_s and
cpu_model_s.

4 Figures at tt and ss
----------------------

The figures below were made by ``signoff sim signoff/telltale.toml model
--corner tt -j 1 --out /tmp/runs/model-tt`` and the same command with
``--corner ss``. Figures marked schematic come from the block runs or the
access deck on transistors, and those marked model come from the model in
Icarus.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - figure
     - tt
     - ss
     - from
   * - C_BL (fF)
     - 22.7
     - 23.6
     - schematic
   * - I_read at V_ret, over the swing (uA)
     - 18.6
     - 8.99
     - schematic
   * - V_trip (V)
     - 0.700
     - 0.571
     - schematic
   * - t_wl (ns)
     - 0.10
     - 0.16
     - schematic
   * - t_sl (ns)
     - 0.44
     - 0.81
     - schematic
   * - t_cq, CLK to DOUT (ns)
     - 0.55
     - 0.92
     - schematic
   * - access, model (ns)
     - 1.151
     - 2.298
     - model
   * - access, transistor deck (ns)
     - 1.140
     - 2.276
     - schematic
   * - access error (%)
     - 1.0
     - 0.95
     - model against schematic
   * - V_write (V)
     - 1.138
     - 1.033
     - schematic
   * - C_SN (fF)
     - 11.7
     - 12.7
     - schematic
   * - nominal retention (us)
     - 3769
     - 19192
     - schematic
   * - worst-cell retention t_ret (us)
     - 2673
     - 13612
     - schematic, with the worst-cell factor
   * - monitor trip time t_trip (us)
     - 1099
     - 4431
     - schematic
   * - interval (cycles)
     - 50000
     - 50000
     - model (no trip by C)
   * - calibration, START to CAL_DONE (us)
     - 250.0
     - 250.0
     - model
   * - oldest row at a restore (us)
     - 250.0
     - 250.0
     - model
   * - CPU time, blocks / access deck / model (s)
     - 33 / 185 / 3
     - 42 / 218 / 3
     - measured on a loaded machine

At tt and ss the monitor trips far beyond the cap of 50,000 cycles, so the
interval is the cap and CAL_DONE rises when the first measurement reaches
it. At ff, 1.32 V, 85 C the block runs give t_trip = 209 us and t_ret =
402 us, and the model calibrates to 41,751 cycles (209 us), a trip ratio of
0.52 against 0.51 on the retention bench.

The access error at the other corners, from the same command with
``--corner ff``, ``sf`` and ``fs``, is given below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - model (ns)
     - transistor deck (ns)
     - error (%)
   * - ff
     - 0.656
     - 0.662
     - 0.95
   * - sf
     - 1.507
     - 1.518
     - 0.71
   * - fs
     - 1.056
     - 1.025
     - 2.98

5 Read energy
-------------

At tt the bench replays the trace tests/cases/spec_trace.txt, one read per
line (``ADDR WORD`` in hex). A word that the row does not hold is written
first, and only the reads are counted. The modes come from scripts/tree.py
on the same trace and energies, or from a modes file given with --modes or
$MODEL_MODES. The trace is replayed once in those modes and once with every
column in precharge-every-read, and saving_pct is the drop of the mean read
energy in percent (row energy, at least 20%).

The energies are taken from the lines that scripts/energy.py prints for the
energy deck, given with --energy or $MODEL_ENERGY. scripts/energy_json.py
turns them into the model's energy file. The precharge-every-read cases are
col_precharge_same_pj (held) and col_precharge_change_pj (changed), the
predict cases col_constant0_*, col_constant1_* and col_previous_*, and the
shared energy is read_pj less columns_pj. A missing, repeated, garbled or
swapped line fails. Without energy lines the bench prints no saving_pct, so
the row fails as not measured.

With the per-mode energies of the schematic's energy run at tt, listed after
the table, and the tree's modes on the specification's trace, the model
gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - figure
     - value
     - from
   * - mean read energy, tree modes (pJ)
     - 2.903
     - model
   * - mean read energy, precharge-every-read (pJ)
     - 3.636
     - model
   * - saving_pct (%)
     - 20.16
     - model, energies of the schematic

The energies used were 0.0862 and 0.1219 pJ (precharge-every-read, held and
changed), 0.0278 and 0.1279 pJ (predict-constant, PCONST 0, hit and miss),
0.0386 and 0.1158 pJ (PCONST 1), 0.0152 and 0.1782 pJ (predict-previous) and
2.10 pJ shared, from the CI run of the energy deck.

6 Planted fault
---------------

The patch tests/faults/cell_cap_quarter.patch draws the cell's storage
capacitors at half their side. The monitor's replica keeps its own
capacitors, so at ff the trip time and with it the interval stay near
104 us while t_ret of the block runs falls below it, and the [[fault]]
entry cell_cap_quarter expects model_retention_hot to fail. Its run is the
model bench at ff and fs only.

7 Limits
--------

The worst-cell factor is fixed from one corner, so t_ret at other corners
assumes the same spread. The edge to RWL time (t_rwl) comes from the
transistor access run and is used only for the window check, not for
access_error_pct. The model's parameters other than the monitor's trip time
are read once at time 0.
