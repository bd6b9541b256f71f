.. ---------------------------------------------------------------------------
.. layout.rst : drawn column, floorplan, checks and extracted loads
.. ---------------------------------------------------------------------------

Column layout
=============

1 Floorplan
-----------

The column is drawn by layout/tg_column.py, a klayout.db script that places
the kit's PCells (nmos, pmos, nmosHV, cmim, ptap1, ntap1 of SG13_dev) and
writes build/gds/tg_column.gds with the top cell tg_column. `make layout`
builds it together with the picture below, and the netlists in cells/ are
read by the script, so every device of the schematic is placed from its own
line.

.. image:: tg_column_layout.png

The sixteen gain cells stand in one array at the top. Below the array lies
the column channel, a band of horizontal Metal3 tracks, and below it four
strips of periphery, stacked. Each strip is a row of pmos above its vdd rail,
a channel of Metal3 tracks, and a row of nmos below its vss rail. Every
signal terminal of a strip has a column of its own: nmos terminals come down
to their track on Metal2 and pmos terminals come up on Metal4, so no two stubs
can meet. A net that leaves a strip rises on Metal4 through a port column at
the left, past the strips above, into the column channel. The device order in
each row is chosen by a seeded annealing run that shortens the tracks, with
the nets of the read path weighted up to eight times.

The line head is drawn as two mirrored halves. The rbl half holds the rbl
precharge, pull-down, keeper, skewed inverter and sense reset and the qb half
of the latch, and the rblb half repeats it mirrored about the centre line, so
each sense output stays inside its own half. The array is centred over that
line, and rbl and rblb come straight down on Metal2 from the array through the
gap of the nmos row into the line head, with no column channel track. Where a
read line would meet a stub, the gap is widened by the same amount on both
halves (1.42 um).

The read lines, the sense outputs, q and qb are split nets in the line head.
Their nmos terminals meet on a track at the top of the channel and their pmos
terminals on a track at its bottom, joined by one Metal2 riser, so no stub of
these nets crosses the whole channel. Each of their tracks has an empty track
on either side.

The strips are listed below, from the array down.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - nmos, pmos
     - ports
     - tracks
     - height (um)
   * - tg_colper_lines
     - precharge and pull-down, keepers, skewed inverters, latch, input
       stages of both flip-flop masters
     - 35, 26
     - 16
     - 35
     - 23.9
   * - tg_colper_flops
     - flip-flop clocks, master outputs, slaves, DOUT driver, write-back
       select
     - 16, 16
     - 14
     - 14
     - 15.1
   * - tg_wdrv
     - write driver
     - 10, 10
     - 6
     - 8
     - 10.5
   * - tg_colper_select
     - mode decode, prediction select and line enables
     - 21, 21
     - 10
     - 11
     - 11.9

The master input nodes dm1 and wd load q through the open pass gates during
a read, so the line head carries each master's input pass gate, inverter and
keeper, and only the driven master output (dm2, wm2) leaves the strip. With
dm1 and wd routed to the flip-flop strip they carried 30 and 32 fF of wire,
against 17 fF each now. For the same reason the flip-flop strip stands
directly under the line head, and the port columns of dm1, wd, wbl and wblb
have an empty column on either side.

2 Gain cell
-----------

The gain cell (tg_cell) is 12.00 um wide and 4.66 um high. The pitch is set
by the storage capacitors: each TopMetal1 top plate (the storage node) reaches
its node through a 1.68 um tab and a TopVia1 at the cell's edge, and TopMetal1
needs 1.64 um of width and space. The Metal5 bottom plates (vss) of both
capacitors form one plate 7.96 um wide, which runs through the array.

The layers of the cell are used as follows.

.. list-table::
   :header-rows: 1

   * - layer
     - nets
   * - Metal1
     - device straps, gate contacts, vss rail at the bottom of each row
   * - Metal2
     - rbl, rblb (0.20 um), wbl, wblb and the vss line (0.24 um), vertical
   * - Metal3
     - rwl and wwl, horizontal
   * - Metal4
     - pads of the via stacks only
   * - Metal5, TopMetal1
     - capacitor plates, sn and snb landing pads

The read line runs over the read device's drain, 2.215 um from the cell's
edge. The write line stands at 4.60 um and the wwl via at 3.60 um, both
clear of the read line, so the wbl strap and the wwl jog no longer run beside
it. A lone cell extracts 0.71 fF of wire on rbl, against 0.83 fF with the
write line at 3.30 um and the wwl via at 2.75 um. Moving the read line itself
did not help: on Metal4 under the capacitor plate it extracted 0.91 fF, and
on Metal2 at 4.65 um or at 0.45 um, reached by a jog, 0.95 and 0.83 fF.

The write devices (sg13_hv_nmos 0.30/0.70 um) lie in ThickGateOx, with their
gate contacts 0.32 um clear of the active. The storage and read devices share
the xr diffusion. Each cell has its own ptap1 at its centre.

3 Matching
----------

Both halves of the cell are one drawing mirrored about the cell's centre
line, so rbl and rblb, wbl and wblb, sn and snb have the same length, width
and neighbours in the array. The vss line runs between rbl and rblb.

In the line head each device of the rbl half has a twin in the rblb half,
placed at the mirrored position and drawn mirrored (PCell flipped, gate
column on the other side). The rows are shifted so that the centre lines of
the nmos and pmos halves meet under the array's centre. The skewed inverters
and the two latch halves are therefore mirror images. Their tracks are
assigned by the channel packing, which is not symmetric, so the wire loads of
rbl and rblb differ by 5% and those of srbl and srblb by 0.2% (section 6).
q carries the flip-flop inputs as well, so its load is not matched to qb.

4 Ties, wells and wide rails
----------------------------

The tie rules are met as follows.

.. list-table::
   :header-rows: 1

   * - rule
     - how it is met
   * - LU.b, N+ within 20 um of a tie
     - a ptap1 in every cell (4.16 um apart) and one every 6 um on the vss
       rail of every strip
   * - NBL.a, buried layer width
     - ntap1 1 um wide; the strip's well reaches 1.3 um past each tap, so the
       tap's buried layer lies inside the one derived from the wide well
   * - M1.e, Metal1 beside a line wider than 0.3 um
     - strap ends stop at least 0.3 um from the 1.0 um rails
   * - Mn.e and Mn.f, Metal2 to Metal5 beside wide lines
     - the Metal5 plate is 7.96 um wide, under the 10 um of Mn.f, and the
       storage node pads stand 0.26 um from it; the 0.80 um Metal2 supply
       straps are 0.50 um apart

The vdd and vss rails of the strips are joined by two Metal2 straps at the
right edge. The array's vss line lands on the line head's vss rail.

5 Area
------

The column measures 98.5 um by 145.8 um (14,368 um^2, the tg_column.area_um2
figure of `signoff run signoff/tg_column.toml`). The array takes 12.0 um by
66.6 um (799 um^2). The line head grew from 54 um to 96 um of row and from 19
to 35 tracks, because it now holds the master input stages and the split
tracks with their empty neighbours, so the column is 31% larger than the
first cut (10,959 um^2). The column is 8.2 times the cell's width, so the
periphery must be folded further before sixteen columns can be placed at the
cell's pitch.

6 Checks and extraction
-----------------------

The checks below come from `signoff run signoff/tg_column.toml`. The
schematic of the column holds only what is drawn, because LVS refuses ideal
elements. Its read and write lines are ports, labelled on Metal2 at the top of
the line head and on their channel tracks, so the benches of the schematic
place the estimated wire of 10 fF on each line from outside the column, and
the access bench sets that estimate to 0 in the row on the extracted column.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's KLayout deck
     - 0 errors (density is not run on a block, antennas are not run)
   * - LVS, Magic and netgen
     - matched
   * - planted fault strip_ties_once
     - fails DRC (faults check passed)

The wire capacitance of each net below is the sum of every capacitor on the
net in build/extracted/tg_column.spice, written by `signoff extract
signoff/tg_column.toml`, couplings to other nets included. The first cut is
the layout of the previous revision of this page.

.. list-table::
   :header-rows: 1

   * - net
     - wire now (fF)
     - first cut (fF)
   * - rbl, rblb
     - 24.5, 23.2
     - 28.6, 29.5
   * - srbl, srblb
     - 8.1, 8.1
     - 16.4, 20.3
   * - q, qb
     - 25.2, 14.6
     - 30.9, 16.6
   * - dm1, wd, wm1 (q through pass gates)
     - 17.3, 16.9, 20.2
     - not recorded
   * - wbl, wblb
     - 35.9, 38.0
     - 28.0, 34.0

The array carries 11.4 fF of each read line (sixteen cells at 0.71 fF), so
the periphery adds about 13 fF: the split tracks of about 12 um each, the
riser across the 16 um channel, the drop through the column channel and the
stubs. With the 13.4 fF of devices, C_BL is about 38 fF, against the budget
of 20 fF (telltale-gain architecture, section 4.1). The write lines grew
because the write driver now stands third, below the flip-flop strip.

7 Read access on the extracted column
-------------------------------------

The row column_access runs the access testbench at ss, 1.08 V, 0 and 85 C on
the extracted column. In `signoff run signoff/tg_column.toml` it has no
value at either temperature, because q of the first read (precharge every
read, data 1) does not reach 50% before the capturing edge, and the later
reads start from that wrong state. The times below were read from the same
runs' access.dat, counted from RWL at 50%, for the reads whose nodes flip.

.. list-table::
   :header-rows: 1

   * - read
     - rbl or rblb at the trip point (0.57 V), 0 C, 85 C (ns)
     - latch node at 50%, 0 C, 85 C (ns)
   * - per_1 (q rises)
     - 2.01, 1.49
     - 4.29, 3.47
   * - per_0 (srblb rises)
     - 2.03, 1.51
     - 2.81, 2.03
   * - pc0_1 (q rises)
     - 2.04, 1.52
     - 4.18, 3.38

The capturing edge comes 3.0 to 3.1 ns after RWL at 50%, so the evaluation
window is shorter than the 3.5 ns of the row. The first read at 0 C was
split into its stages by running the signoff run folder again by hand with
ngspice, with srbl and qb saved as well: the line falls to the trip point in
2.01 ns, srbl rises in 0.82 ns, qb falls in 0.42 ns and q rises in 1.04 ns,
against a budget of 2.5 ns for the line and 0.5 ns for inverter and latch.

The same hand rerun, with capacitors of the extracted netlist scaled, shows
what the wire costs. Each line below changes only the nets named.

.. list-table::
   :header-rows: 1

   * - change to the extracted netlist
     - t_acc of per_1 at ss, 0 C (ns)
   * - none
     - 4.29
   * - rbl and rblb at 15 fF of wire
     - 3.60
   * - rbl and rblb at 10 fF
     - 3.21
   * - q 8, dm1 5, wd 5, wm1 3 fF
     - 3.63
   * - rbl, rblb 10, srbl, srblb 3, q, qb 8, dm1, wd 5, wm1 3 fF
     - 2.42

The array alone carries 11.4 fF of each read line, so 10 fF of wire cannot
be reached by layout with this cell, and the channel router of the periphery
leaves about 13 fF more. The row cannot be met by layout alone. The
following size changes were tried in the same rerun on the present layout,
with the drain and source areas scaled with the width and the wire left as
extracted.

.. list-table::
   :header-rows: 1

   * - size change
     - t_acc of per_1 at ss, 0 C (ns)
   * - read and storage devices of the cell (xmr, xms and mirrors) 0.5 to
       1.0 um
     - 2.84
   * - pmos of both latch pull-up stacks twice as wide
     - 3.87
   * - skewed inverter pmos 1.2 to 2.4 um
     - 4.12
   * - cell read and storage devices and latch pull-ups together
     - 2.41

Doubling the cell current shortens the line fall from 2.01 to 0.97 ns,
because the line's load is mostly wire that does not grow with the device.
The wider storage device raises the gate tunnelling of the stored node,
which is the leading leak above 1 V, so the retention level and the monitor
must be rerun before such a change. The window of 3.0 ns must also grow
(budget_rwl_rise) before any row of 3.5 ns can be met at the capturing edge.

8 Attempts on the drawn column
------------------------------

Three changes were drawn and run through ``signoff run
signoff/tg_column.toml``. The times below come from the access.dat of those
runs at ss, 1.08 V, counted from RWL at 50%, and each change kept DRC and LVS
clean. The capturing edge comes 3.2 to 3.3 ns after RWL.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - change
     - 0 C (ns)
     - result
   * - 1 cell read and storage devices 1.0 um, cell 4.66 um high
     - line at the trip point 1.01, q 2.90
     - DOUT misses the edge
   * - 2 flip-flop inputs from qbuf, an inverter of qb
     - q 2.45 (2.04 at 85 C), qbuf 2.23, dm2 3.46, the flip-flop's own
       clock dckb 0.7 ns after clk_dout
     - DOUT captures the old word
   * - 3 flip-flop clock inverters four times and master and slave stages
       twice as wide
     - per_1 captured, q 2.49; per_0 dm2 3.65
     - per_0 misses the edge by 0.43 ns

Changes 1 and 2 are in the design. Change 3 adds clock load to every column
and still misses, so it was not kept. The nets inside the periphery carry
far more drawn wire than their devices (dck and dckb 58 to 67 fF, dm2 67 fF,
dq and dqb 77 to 82 fF, the line enables 60 to 77 fF, q 25 fF), because each
strip is one row of devices about 70 um wide with a routing channel. The
row needs a periphery drawn in several rows under the array's pitch, with
short internal nets. It stays open in signoff/pending with these attempts.
