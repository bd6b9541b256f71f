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
the column channel, a band of horizontal Metal3 tracks, and below it six
strips of periphery, stacked, each one stage of the read or write path. Each
strip is a row of pmos above its vdd rail, a channel of Metal3 tracks, and a
row of nmos below its vss rail. Every signal terminal of a strip has a column
of its own: nmos terminals come down to their track on Metal2 and pmos
terminals come up on Metal4, so no two stubs can meet. A net shared by strips
runs on one Metal4 port column at the left, straight from the highest strip
that it reaches to the lowest; only column ports and the write lines go on up
into the column channel. Port columns of nets that switch during a read keep
an empty column on either side, and the nets that reach the read path come
nearest the devices. The device order in each row is chosen by a seeded
annealing run that shortens the tracks, with the nets of the read path
weighted up to eight times.

The line head is drawn as two mirrored halves. The rbl half holds the rbl
precharge, pull-down, keeper, skewed inverter and sense reset and the qb half
of the latch, and the rblb half repeats it mirrored about the centre line, so
each sense output stays inside its own half. The array is centred over that
line, and rbl and rblb come straight down on Metal2 from the array through the
gap of the nmos row into the line head, with no column channel track. Where a
read line would meet a stub, the gap is widened by the same amount on both
halves (1.42 um).

The read lines, the sense outputs, q and qb are split nets in the line head,
and so are the line enables in their strip and the slave and clock nets of
the DOUT flip-flop in its strip. Their nmos terminals meet on a track at the
top of the channel and their pmos terminals on a track at its bottom, joined
by one Metal2 riser, so no stub of these nets crosses the whole channel. The
tracks of the read lines, sense outputs, q and qb, the line enables and the
slave nets have an empty track on either side.

The strips are listed below, from the array down.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - nmos, pmos
     - height (um)
   * - tg_colper_lines
     - precharge and pull-down, keepers, skewed inverters, sense reset,
       latch and its output buffer qbuf
     - 26, 17
     - 22.1
   * - tg_colper_enable
     - line-enable gates and their inverters
     - 10, 10
     - 15.9
   * - tg_colper_dout
     - DOUT flip-flop with its clock inverters, DOUT driver
     - 12, 12
     - 17.3
   * - tg_colper_select
     - mode decode and the pconst inverter
     - 11, 11
     - 10.1
   * - tg_colper_wback
     - write-back select and flip-flop
     - 14, 14
     - 10.4
   * - tg_wdrv
     - write driver
     - 10, 10
     - 11.8

Each flip-flop has a strip of its own, so its clock, master and slave nets
never leave it, and the enable strip stands between the line head and the
DOUT flip-flop, whose slave nets dq and dqb drive the enables. The previous
drawing put both flip-flops in one strip and the enables with the mode
decode in the lowest strip, so that dck, dckb, dq, dqb and the enables ran
through port columns past three strips (section 8). A drawing with the latch
in a strip of its own was also tried: it was 2,700 um^2 smaller, but srbl
and srblb then reached the latch through port columns at the left and
srblb carried 18.2 fF against 13.1 fF on srbl, so the latch stays in the
mirrored line head.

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
rbl and rblb differ by 4% and those of srbl and srblb by 1% (section 6).
qb carries the output buffer qbuf as well, so its load is not matched to q.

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

The column measures 75.3 um by 170.0 um (12,803 um^2, the tg_column.area_um2
figure of `signoff run signoff/tg_column.toml`), against 15,593 um^2 for the
drawing of section 8 in the same run on commit e2ac990. The array takes 12.0
um by 74.6 um (895 um^2). The line head, 75 um wide with 43 devices in two
rows, sets the width; the other strips use 30 to 40 um of it. The column is
6.3 times the cell's width, so the periphery must still be folded under the
array before sixteen columns can be placed at the cell's pitch.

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
net in build/signoff/tg_column/netlists/tg_column.spice, written by `signoff
run signoff/tg_column.toml`, couplings to other nets included. The column
carries 782.6 fF of wire in all, against 1,210 fF before. The previous
drawing is that of section 8, extracted by the same command on commit
e2ac990.

.. list-table::
   :header-rows: 1

   * - net
     - wire now (fF)
     - previous drawing (fF)
   * - rbl, rblb
     - 25.7, 24.7
     - 26.4, 26.1
   * - srbl, srblb
     - 9.1, 9.2
     - 10.4, 9.1
   * - q, qb, qbuf
     - 14.0, 18.4, 20.7
     - 16.2, 20.2, 20.0
   * - dm1, dm2 (DOUT master)
     - 12.9, 12.5
     - 19.8, 71.4
   * - dck, dckb (DOUT clock)
     - 9.0, 12.6
     - 59.5, 69.7
   * - dq, dqb (DOUT slave)
     - 16.4, 17.7
     - 77.7, 82.7
   * - en_rbl, en_rblb, en_rbl_b, en_rblb_b
     - 32.4, 34.5, 28.7, 24.9
     - 63.6, 63.3, 73.7, 70.5
   * - spcb, sppb (mode decode)
     - 25.2, 24.4
     - 10.3, 10.6
   * - pch, pchb
     - 26.1, 12.3
     - 26.3, 19.2
   * - wbl, wblb
     - 41.3, 45.8
     - 36.9, 38.9

The array carries 11.4 fF of each read line (sixteen cells at 0.71 fF), so
the periphery adds about 13 fF: the split tracks, the riser across the
channel, the drop through the column channel and the stubs. With the 13.4 fF
of devices, C_BL is about 38 fF, against the budget of 20 fF (telltale-gain
architecture, section 4.1). The nets of the flip-flops and the line enables
carry a third to a sixth of their earlier wire. The mode-decode outputs grew,
because the mode decode now sits two strips below the enables that it drives,
and the write lines grew, because the write driver stands lowest.

7 Read access on the first drawing
----------------------------------

This section describes the first drawing of the column, before the changes of
sections 8 and 9. The row column_access runs the access testbench at ss, 1.08
V, 0 and 85 C on the extracted column. In `signoff run signoff/tg_column.toml`
it has no value at either temperature, because q of the first read (precharge
every read, data 1) does not reach 50% before the capturing edge, and the
later reads start from that wrong state. The times below were read from the
same runs' access.dat, counted from RWL at 50%, for the reads whose nodes
flip.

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
short internal nets; section 9 describes the fourth attempt, which redraws
the periphery as six strips.

9 Read access on the present drawing
------------------------------------

The six strips of section 1 are the fourth attempt on the row. In `signoff
run signoff/tg_column.toml` on the present drawing the row still has no
value at either temperature, but the first two reads are now read and
captured: the post script stops at the third read. The times below were
read from the same runs' access.dat, counted from RWL at 50%.

.. list-table::
   :header-rows: 1

   * - read
     - line at the trip point (0.57 V), 0 C, 85 C (ns)
     - latch node at 50%, 0 C, 85 C (ns)
     - result
   * - per_1 (q rises)
     - 1.03, 0.80
     - 2.47, 2.05
     - DOUT captured
   * - per_0 (srblb rises)
     - 1.05, 0.82
     - 1.57, 1.21
     - DOUT captured
   * - pc1_0 (q falls from its preset)
     - 1.00, 0.80
     - q is still low at RWL
     - no value

In pc1_0 the column has just been switched to predict-constant with pconst 1,
so q must be preset high while pch is high. The preset pulls qb down through
two 0.6 um nmos in series (pch and en_rbl_b) and then lifts q through the
three pmos of its pull-up stack. On the extracted column at ss, 0 C, qb fell
only to 0.67 V within the pulse of about 0.5 ns, and q stayed low (read from a
hand rerun of the signoff run folder with qb saved). The following changes to
the periphery were run by hand with ngspice on the extracted netlist of the
drawing with the latch in a strip of its own (section 1), each on top of the
one before, and none is in the design.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - change
     - first read that fails, and why
   * - preset nmos (xqb, xqe) 0.6 to 1.2 um
     - pc1_0: qb falls to 0.07 V in the pulse, but q crosses 50% 0.2 ns after
       RWL
   * - instead a direct preset, two 1.0 um pmos from vdd to q gated by pchb
       and en_rbl, and the mirror on qb
     - pp1_0: the preset fights the reset path, because srblb is still high
       from the line held low in the cycles before, until rblb is precharged
   * - and the sense-reset nmos (xsr) 0.6 to 1.2 um
     - pp0_1: rbl is not precharged at RWL, because in predict-previous the
       new DOUT must reach en_rbl_b within pch: dckb falls 0.45 ns after
       clk_dout, dq takes 1.0 ns, and en_rbl_b falls only as pch ends
   * - and the DOUT slave pass gates three times, its master drivers twice as
       wide
     - pp0_1: dq now falls in 0.4 ns, but en_rbl_b (26 fF, two 0.6 um nmos
       in series) still falls 0.7 ns after dqb, as RWL rises

The preset and the predict-previous path from clk_dout through the DOUT
slave and the line enables to the precharge devices both have to finish
within the precharge pulse. The timing block times that pulse from a replica
of the DOUT path loaded as the schematic is, so on the drawn column the real
path ends after the replica. Either the replica carries the drawn loads,
which delays pch and shortens the evaluation window (budget_rwl_rise), or the
path must shrink with a periphery folded under the array. The changes above
add load to pch, pchb or the DOUT clock of every column while the row is
still missed and the energy row is open, so they were not kept. The row
stays open in signoff/pending with these attempts.

A fifth attempt, recorded in the design failures (note 19), met the row on a
redrawn column: mode decode sized for its wire, a buffered DOUT clock gate,
a direct preset of q and qb, wider latch, precharge and pch drivers, and a
replica that carries the drawn wire of the DOUT path. Read access at ss was
2.78 ns at 0 C and 2.36 ns at 85 C, and `signoff run
signoff/tg_column.toml` ended in SIGNOFF PASS on commit afa6190. The extra
load on pch, pchb and clk_dout then failed the macro's power row (1.257 mW)
and model_access at ff, so that drawing is not the present one.


A sixth attempt (note 20) kept only the column's own part of the fifth on
the present pch drivers and DOUT path. It met the first read in
predict-constant, but the new DOUT of predict-previous reached the line
enables 2.0 to 2.25 ns after the edge at ss, after the 0.30 ns pulse had
ended, and a pulse long enough for them left too little of the cycle for
the read of a 1 at 0 C. The preset's gate load alone raised the macro's
power to 1.036 mW, so that drawing is not the present one either.
