.. ---------------------------------------------------------------------------
.. design_failures.rst : design failures met and their fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each failure met while designing is kept here with its cause and fix.

1 Level shifter too slow at sf
------------------------------

The first level shifter (2 um pull-downs, 0.3 um cross-coupled pull-ups) took
1.18 ns to raise WWL at sf, 1.08 V, 3.63 V, 0 C, against a budget of 0.5 ns.
The thick-oxide pull-downs see only 1.08 V of gate drive against pull-ups at
3.63 V. Widening the pull-ups to 0.6 um doubled the delay, because contention
sets it. The fix was 4 um pull-downs with minimum pull-ups and a small output
inverter, which gave 0.47 ns rising and 0.71 ns falling at sf (schematic,
signoff sim of the level-shifter bench). The falling edge ends the write window
inside the cycle, while WBL is still driven, so it has no budget of its own.

2 Whole macro dead in simulation
--------------------------------

The first whole-macro run read 0000 from every word, and the supply current of
the power run was exactly zero. The macro was a subcircuit with 109 ports, and
ngspice leaves every port of a subcircuit unconnected, without a message, once
it has more than 101 of them. A two-device test with the same port list gave a
dead clock buffer at 102 ports and a working one at 101. The top level is now a
netlist fragment whose port nets are top-level nodes named as the ports, and
the decks include it in place of an instance.

3 Whole-macro run too slow
--------------------------

The first whole-macro run took over 1 s of CPU for each Newton iteration. The
default sparse solver (Sparse 1.3) scales badly on the macro's matrix, and the
device evaluation was only a small part of that time. With KLU and tolerances
of reltol=1e-3, abstol=1e-10 and vntol=1e-4 the same window ran more than ten
times faster. A controller run with these tolerances gave the same logic levels
at every quarter nanosecond as one at reltol=1e-4, after START had reset it.

4 Monitor trip at the lower limit
---------------------------------

The monitor was first scaled with V_ret held at 0.70 V, and its trip fell at
0.49 to 0.53 of worst-cell retention at ff, 85 C. When V_ret was set to 0.66 V
from the access bench, the worst cell held longer and the ratio fell to 0.40,
exactly the specification's lower limit, because the monitor's reference does
not move with V_ret. The replica now carries the leakage of 15 cells instead of
22 on the same capacitance.

5 Reads one word late in the macro run
--------------------------------------

In the first whole-macro runs the checker found each word where the previous
read belonged, and one read was never checked. The waveforms showed the macro
correct: DOUT held each word from the edge after its read. The adc_bridge
that feeds CLK to the d_cosim driver gives an unknown level while the clock
is between its thresholds, and Verilog counts 0 to x and x to 1 as two rising
edges whenever a time point falls inside the crossing, so the driver's
pipeline advanced twice. The drivers now act only on a change between clean
levels.

6 No operating point at ss
--------------------------

The macro run at ss, 1.08 V and 0 C stopped before its first time point with a
singular matrix at the storage nodes. At that corner the leakage into a
storage node is a few femtoamperes, so the node floats at DC, and gmin and
source stepping both failed. The macro and power runs now set rshunt to
1 TOhm, which adds 1 pA/V to every node and moves a storage node by about
0.1 mV over the 385 ns run.

7 Reads missed under mismatch at the retention level
----------------------------------------------------

The retention level V_ret of 0.66 V was found on nominal devices. A
fixed-seed mismatch run of the access bench at ss, 1.08 V and 0 C then failed
in three of four samples: the discharging line ended the 3.2 ns evaluation
window at 0.46 to 0.56 V, at or above the trip point of the skewed inverter,
so the latch never flipped (schematic, ``signoff sim signoff/telltale.toml
access --corner ss --at temp=0 --samples 4``). The storage device holds
V_ret only 0.15 to 0.2 V above its threshold at ss and 0 C, so a few tens of
millivolts of threshold mismatch change the cell current by tens of percent.
V_ret is now 0.70 V, at which every mismatch sample reads within the window
(2.59 ns at worst), and the replica of the monitor carries the leakage of 22
storage nodes instead of 15, so that the trip keeps its place against the
shorter worst-cell retention (0.50 to 0.70 over the five corners at 85 C).

The same runs showed DOUT, which the access script sampled 1.0 ns after the
capturing edge, crossing half the supply 0.95 ns after it in one sample. That
instant had no basis in the macro's timing, which presents DOUT to the user
for the cycle after the edge. The script now samples DOUT at the falling
clock edge, where the macro's own checker samples it, and prints its
clock-to-output time as a figure of the datasheet.

8 Controller in Icarus refused or hung in the function run
----------------------------------------------------------

The first function run with the controller's state logic in Icarus gave the
controller a d_cosim instance of its own in the macro top, beside the bench
driver's. ngspice stopped before the first time point with "This VVP
simulation has already run and can not be reused" and a driver with no ports,
because its Icarus library runs one simulation per process. The driver and the
controller were then built into one image (tb/tg_macro_cosim.v), which the
deck's single d_cosim instance runs, and the macro top holds only the bridges
and kit buffers around the controller's digital nets.

That image had one output port of 57 bits, and the run then made no progress:
ngspice spun inside the Icarus bridge at the first time point while Icarus
waited for it. A deck of a few bridges showed the cause. A pass-through module
with a 30-bit output ran in a second, and the same module with 34 bits hung,
whatever the logic behind it. The image now has five ports of at most 23 bits,
which the bridge takes in declaration order, each most significant bit first.

9 Interface registers that never fell
-------------------------------------

In the first function run with tg_ifreg every read returned FFFF. The
waveforms showed rd_en, the read rows and the write rows held high from the
operating point on, while their D inputs toggled. In the slave of each
flip-flop the holding inverter (0.15/0.30 um) kept the slave node at 0.51 V
at tt against the minimum pass gate and the master inverter, below the trip
point of the output stage, so a stored 1 was never overwritten. The holding
inverters of master and slave now have 1.0 um channels. A deck of tg_ifreg
alone then loaded 0 and 1 into rd_en and rd_row0 at tt, ss, ff, sf and fs.

10 Column schematic not comparable with its layout
--------------------------------------------------

The column's schematic carried the estimated wire of its read and write lines
as four kit parasitic capacitors, so LVS of the drawn column failed with
"the schematic holds ideal elements". Removing them would have left the
function, access and power runs of the schematic with no wire on the lines.
rbl, rblb, wbl and wblb are now ports of the column. The macro top and the
access bench place the estimate on those nets, the access bench through the
parameter line_wire, which the row on the extracted column sets to 0, and the
benches probe the lines by the same names in the schematic and the extracted
column.

11 Planted monitor fault no longer caught
----------------------------------------

With the replica at 22 leaking nodes, the planted fault that gave it seven
cell capacitors instead of three moved the trip ratio at tt, 85 C only to
0.74 to 0.76, inside the 0.8 limit, so the CI run reported that no item of
monitor_trip went from pass to fail. The fault now gives the replica ten
capacitors, a count a designer could take from the other nodes of the block,
and moves the ratio to 0.96 to 0.98 against 0.51 to 0.52 on the design
(schematic, the fault's own retention runs at tt, 85 C).

12 Extracted column too slow to read
------------------------------------

The first drawn column missed the capturing edge at ss: q of a
precharge-every-read read of a 1 reached 50% 4.29 ns after RWL at 0 C against
an evaluation window of 3.0 ns. Each read line carried about 38 fF (24.5 fF
of extracted wire and 13.4 fF of devices) against 23.4 fF on the schematic,
and the periphery's internal nets carried 15 to 80 fF of wire, because the
periphery is drawn as long single-row strips with a routing channel.
The storage and read devices of the cell are now 1.0 um wide, which halves
the line's fall to the sense trip point (1.01 ns after RWL on the extracted
column at ss, 0 C). That left 1.9 ns from the trip point to q, of which the
three-high pull-up stack of the latch took 1.0 ns into the 25 fF of wire on q
that leads to both flip-flop inputs. q now drives only the latch and a
buffer, and the buffer drives the flip-flop inputs. The monitor's replica
storage devices follow the cell's width, so the trip ratio still tracks the
cell's gate leakage.

13 Monitor trip ratio at its limit after the cell was widened
-------------------------------------------------------------

With the storage devices at 1.0 um the worst cell at ff, 1.32 V, 85 C held
for 189 us instead of 402 us, and the replica of 22 nodes tripped at 0.788 to
0.797 of the worst cell at fs, 1.08 V, 85 C against the 0.8 limit (0.825 at
ff, 1.08 V). The replica sums the leakage of cell-sized write and storage
devices, so its ratio to the cell moved with the larger gate leakage. The
replica now carries 25 nodes, which gives 0.658 to 0.736 at fs and 0.457 to
0.508 at ss, the two ends of the range (schematic, ``signoff sim
signoff/telltale.toml retention --corner C --at temp=85 --samples 2``). The
cap C moved from 50,000 to 24,000 cycles, 0.72 of the 167 us worst cell at
ff, 1.08 V.

14 Precharge and model access after the cell was widened
--------------------------------------------------------

With the 1.0 um read stack the model bench failed at ff, because the read
line of a predict-previous read that follows a read of 0 reached only 1.162 V
(0.88 of VDD) when RWL rose, and the access bench requires 0.9. The wider
drains of sixteen read devices and the short pch pulse at ff left too little
time. The two series precharge devices of each line are now 3.0 um wide
instead of 2.0 um, and the model bench at ff passes. At tt the model's access
time was 10.2% above the transistor figure (0.796 ns against 0.722 ns),
because the model added the whole rise of RWL from 50% to 90% before the
line starts to fall. The cell conducts while RWL rises, so the model now
counts half of that rise, and its error is 0.6 to 4.1% at the five corners
(``signoff sim signoff/telltale.toml model --corner C``).

15 Operating point lost at tt and fs
------------------------------------

With the widened cell and the buffered latch, the function runs at tt and fs
found no operating point: gmin and source stepping both failed, and the last
iteration held NaN on clk, clk_mid and clk_core, the clock buffer's nodes
(CI run of commit 202120b). A nodeset of 0 V on those three nodes, the level
that CLK holds at time 0, let dynamic gmin stepping finish at once at tt. A
shunt of 1e10 ohm on every node did as well, but it would drain the storage
nodes by about 10 mV over the run, so the nodeset was kept.

16 Operating point lost at fs with a looser tolerance
-----------------------------------------------------

Over the first 150 ns of the function run at ff and ss, reltol=2e-3 took 15%
fewer Newton iterations than 1e-3 (13,486 against 15,853 at ff and 14,003
against 16,242 at ss), gave the same seven reads and moved no DOUT edge by
more than 9 ps. The whole run at fs then found no operating point: gmin and
source stepping failed with a singular matrix at a storage node, and the
timing block's nodes went to NaN (``signoff sim signoff/telltale.toml macro
--corner fs``). The operating point takes the same tolerance as the
transient, so the function, power and energy runs keep reltol=1e-3. At
5e-3 the run at ss stopped on a time step too small at 4.65 ns.

17 Latch preset too slow on the compact drawing
-----------------------------------------------

With the periphery redrawn as six strips, the flip-flop and enable nets
carry a third to a sixth of their earlier wire, and the first two reads of
the access bench on the extracted column at ss are captured. The third read,
the first in predict-constant after a mode change, fails: the preset of q
through qb does not finish within the precharge pulse, and q is still low
when RWL rises (`signoff run signoff/tg_column.toml`, 0 and 85 C). A faster
preset moved the failure on to the predict-previous reads, whose new DOUT
must reach the line enables within the same pulse. The cause is that the
timing block's replica of that path carries the schematic's loads, not the
drawn ones; the fix is a replica loaded as drawn, or a periphery folded under
the array with shorter nets (Column layout, section 9).

18 Monitor trips early at the high supply
-----------------------------------------

The row monitor_trip holds mismatch samples at the typical corner only, so a
row of the project's configuration now runs the retention testbench at every
process corner at 1.08 and 1.32 V. At ss and sf with 1.32 V the trip ratio
falls to 0.344 and 0.363, below the specification's 0.4 (``signoff sim
signoff/telltale.toml retention --samples 2``). The cause is the monitor's
reference: its current flows through a resistor from VDD, so the trip level
rises by 36 to 40 mV with the supply, while the cells fail at a fixed 0.70 V.
A self-biased reference of Vgs over R removed most of the supply shift in an
operating point but nearly tripled the shift over process, in the direction
that lowers the ratio at ss, so it was not kept. Feeding the resistor from
VWWL instead of VDD left one miss, at sf with 0.371, but moved the trip level
by 23 to 26 mV over VWWL's range, so the dependence only moved to the other
supply; it was not kept either.

The fix keeps the resistor from VDD but feeds it into a substrate pnp, whose
emitter-base voltage holds the gate of a copy of the input device that is no
longer diode-connected. The threshold of the thick-oxide devices then cancels
between the copy and the input, and the pnp's voltage follows its current by
the logarithm only, so the trip level moves by about 13 mV over VDD and by
about 13 mV over the resistor corners (0.644 to 0.670 V at 85 C). The trip
ratio is 0.544 to 0.692 over the ten points of monitor_trip_supply, and
0.625 to 0.677 at ss with bcs passives. A first sizing halved the input
device to save current and gave 0.441 to 0.585, because the input's gate is
part of the replica's capacitance and rep fell faster without it. The input
kept its size.


19 Drawn column met at the cost of the power row
-----------------------------------------------

Hand reruns of the access testbench on the extracted netlist at ss, 0 C
showed three causes behind the misses of note 17. In the idle cycle of a
mode change, the mode decode, drawn with minimum devices and 25 fF of wire
on spcb and sppb, changed the line enables only as pch ended, so the newly
unselected line was not pulled low and its keeper discharged the other line.
In predict-previous the DOUT clock gate drove sixteen columns alone and gave
clk_dout a 0.5 ns edge, so the new DOUT reached en_rbl_b 0.4 ns after pch
had ended. In predict-constant the preset of q waited for srblb to clear and
then lost the race with qb's pull-up. A fifth attempt sized the mode decode
for its wire, put a sg13g2_buf_8 after the DOUT clock gate, doubled the DOUT
flip-flop and the line-enable gates, lifted q and qb directly during pch,
widened the preset nmos, the latch stacks and the precharge pmos, drove pch
and pchb with 12 um stages from a pulse gate twice as wide, and gave the
timing block's replica the drawn wire of the DOUT path. The extracted column
then met column_access (2.78 ns at 0 C, 2.36 ns at 85 C, `signoff run
signoff/tg_column.toml` on commit afa6190). In the whole macro, however, the
timing block drew 1.61 pJ a read cycle instead of 0.87 pJ and a swing 0.174
pJ instead of 0.089 pJ, so the power row failed at 1.257 mW against 1.0 mW,
and model_access failed at ff with 11.6% (CI run of commit 2ec966a). The
attempt was not kept. The same DOUT path must close with shorter nets, in a
periphery folded under the array, rather than with more load on pch, pchb
and clk_dout.

20 Longer precharge pulse too late for predict-previous
-------------------------------------------------------

A sixth attempt kept only the column's own part of note 19: the direct
preset of q and qb, the 2.0 um preset nmos, the wider latch stacks and the
mode decode, with the pch drivers, the DOUT clock gate and the DOUT
flip-flop at their earlier sizes. The first read in predict-constant was
then met, and the first in predict-previous failed because rblb was not
precharged when RWL rose (`signoff run signoff/tg_column.toml` on commit
c70e850, 0 and 85 C). At ss the new DOUT reaches dq 1.47 ns after the edge and the line
enables 2.0 to 2.25 ns after it, while the 0.30 ns pulse ends 1.62 ns after
it. The replica in the timing block toggles 0.89 ns after the edge, so it
runs about 1.2 ns ahead of the drawn path that it stands for. Of that path,
clk_dout takes 0.41 ns, the flip-flop's clock inverters 0.75 ns, the slave
0.30 ns and the enable gates 0.5 to 0.7 ns.

The pulse was then lengthened by four long-channel stages in each delay
chain, with four copies in the pending path so that RWL still rises as pch
ends. Five of the six reads were met, with a worst access of 2.63 ns at 0 C
and 2.22 ns at 85 C (commit 53b092f), but in the second predict-previous read en_rbl_b fell
only as the 0.82 ns pulse ended, and rbl was not precharged. Eight stages
gave a 1.18 ns pulse and RWL 2.49 ns after the edge, which left too little
of the cycle for the reads of a 1, which need 2.63 ns at 0 C. The enables
moved out as well, because the later read also delays the next DOUT.
Doubling the enable gates made them only 0.1 ns faster. The line needs
about 0.4 ns of pulse after its enable settles, so the pulse must end about
2.6 ns after the edge, and a read of a 1 then ends after the next edge at
0 C. A longer pulse cannot close the row. The DOUT path itself must reach
the enables before pch starts, as the replica assumes.

The column's own part is not affordable either. It adds 9.0 fF of gate on
pch and 4.3 fF on pchb in every column, and with the earlier pulse the
macro drew 1.036 mW against 1.0 mW at tt (0.910 mW before, `signoff sim
signoff/telltale.toml power --corner tt` on commit c70e850). A preset for
the drawn column must therefore add almost no gate on pch and pchb. The
attempt was not kept.

21 Controller energy deck as slow as the macro's share
------------------------------------------------------

The first deck of the controller alone held the whole timing block as the
load of clk_core, beside tg_ifreg and the monitor. It took 654 s of analysis
at tt, about as long as the macro's energy deck with the state logic in
Icarus (700 s), so the model bench's energy part took 1355 s of CPU against
1373 s for the single deck with the controller at transistor level
(``signoff sim signoff/telltale.toml model --corner tt -j 1`` on commit
c826568, and the same command on commit 074ca63). Trial runs of the first
40 ns took 178 s of analysis with the whole timing block and the monitor,
186 s with the monitor replaced by a latch of two kit gates, and 137 s with
neither, so the timing block held the time. Looser tolerances (reltol=5e-3,
abstol=1e-9, vntol=1e-3) stopped on a time step too small at 34 ns. The fix
copies only the timing block's clock gate and the four transistors whose
gates take CLK, with their other terminals at the rails. The deck then took
519 s of analysis and gave 0.5419 pJ for the controller, against 0.5456 pJ
with the whole timing block and 0.5518 pJ in the macro, and the energy part
took 1208 s of CPU (the same command on commit 9a8d982).

22 Ripple prescaler saves almost nothing
----------------------------------------

The prescaler of the architecture's energy levers was tried as a ripple
counter of three kit flops (sg13g2_dfrbp_1) in place of the Gray phase
counter. Its first stage stays on the late clock, the second and third are
clocked by the inverted output of the stage before, START clears the first
stage at an edge and holds the others, and the trip synchronizer became two
kit flops on the late clock, so that every synthesized register is clocked at
a slot or at a group edge. The logic testbenches passed on the RTL and on the
netlist (failures, unknown_outputs, jitter_failures, start_failures and
mode_change_failures all 0), but the controller drew 0.5412 pJ a read cycle
against 0.5456 pJ with the Gray counter, 0.8% less, on the controller's own
deck of commit f9dfd90 over the nine read cycles of the macro's energy run
(RTL of commit f4480b1, hand runs of ngspice with the kit's tt models as
the model bench includes them, integrated by ``energy.py ENERGY_RUN
CONTROLLER_RUN --controller``). That is less than the 1.1% by which that
deck and the whole macro differ on the same netlist.

A run with every kit cell on its own 0 V source showed why. The prescaler's
flops drew 127 fJ a read cycle against 92 fJ for the Gray counter's, because
the first stage changes its output at every edge, and a change costs more
than a clock pin: the Gray counter changes one flop a cycle and the ripple
counter 1.75 on average. The late gate fell from 55 to 44 fJ with two clock
pins fewer, and the combinational cells from 251 to 221 fJ without the Gray
decode. The trip synchronizer (38 fJ), the root and control gates (43 fJ) and
the cells that follow the phase and the address stay, so a prescaler of this
kind cannot reach the 0.2 pJ that the lever was estimated at. The Gray
counter was kept, and the flow and the function run were not repeated on
the trial.
23 Line enables settled only 0.06 ns before pch
-----------------------------------------------

The access testbench now reads a 0 and a 1 after a correct and after a wrong
prediction in every mode, and prints the time from the last line enable
settling to the start of pch. On the schematic of commit 074ca63 every read
was right, but the enables settled only 0.058 ns before pch at ss, 0 C,
0.062 ns at ss, 85 C and 0.024 ns at tt, against 0.1 ns at ss (commit
123ae67, the access deck run by hand with signoff's corner lines). The
replica's DOUT flip-flop toggled within 0.02 ns of the column's, but its
stand-in for a line-enable gate was an inverter, while the column's gate is
a two-high stack that drives the 3 um precharge pmos, and it settled about
0.1 ns later. The replica now drives a two-high stack with the gate load of
a precharge device on each rail, and pch follows the pulse gate through
three tapered stages instead of one. The RWL enable takes two more stages to
stay behind the end of pch.

24 Preset through nmos alone loses to the latch's own pull-up
-------------------------------------------------------------

With the pmos of the preset stacks removed, the pch gate of a column fell
from 9.3 to 6.6 fC at tt. The nmos preset must then overpower the pull-up of
the old state, which stays on until the other latch node follows, and in
precharge-every-read that node waits for the sense reset of a line that is
still being precharged. At ss, 0 C sixteen of the access testbench's
twenty-six reads were wrong, most because q was not preset when RWL rose, and
DOUT was wrong in seven of them (commit da5ba66 with the change applied and
not committed, the access deck run by hand at ss). At tt, where the preset still won, the
column drew 0.007 pJ more a precharge-every-read cycle while the timing
block drew 0.053 pJ less for all sixteen columns, so sixteen columns would
spend about 0.06 pJ more than the lever saves. The preset pmos were kept.

25 DOUT clock gate in every column costs more than half its saving
------------------------------------------------------------------

Each column's DOUT flip-flop was clocked through a NAND of clk_dout and an
enable latched while clk_dout is low, the enable being the latch's value
compared with DOUT by two pass gates on the master's outputs, and the
replica's clock inverter became a copy of the NAND. A DOUT clock pulse with
unchanged data costs 10.1 fC of a column's own supply at tt, and the gate
saved about 7 fC of it. It added 14 devices to each column and raised a
column's load on clk_dout from 1.2 to 2.8 fF, so the bus and the replica's
dummy drew 0.05 pJ more a cycle. Over sixteen columns the lever would save
about 0.05 pJ a cycle at the 4.4 DOUT changes of the specification's trace
and 0.02 pJ in precharge-every-read with random data. The slower clk_dout
and the NAND delayed DOUT by 0.2 ns at ss, 0 C, and RWL with it (2.24 ns
after the edge, a window of 2.76 ns), which would raise V_ret on the
extracted column. The access testbench at ss, 0 C also read one word wrong,
the capture of the last predict-previous read, because the mode pins changed
early in the idle cycle after it (note 26). The gate was not kept (commit
da5ba66 with the change applied and not committed, the access deck run by
hand at tt and ss).

26 Mode change in the cycle of a DOUT capture
---------------------------------------------

The access testbench first changed MODE and PCONST 0.3 ns after the edge of
each idle cycle. At that edge DOUT captures the read before it, and the new
mode raises the enable of a line that the read left low, whose sense output
then sets the latch. On commit da5ba66 the DOUT master closed about 0.2 ns
before the latch flipped at ss, 0 C, and with the later clock of note 25 it
closed after it. Moved to 2.8 ns into the idle cycle, the change left no pch
in the new mode before the next read, and at ss, 0 C the first
predict-previous read found rblb below 0.9 VDD when RWL rose (``signoff sim
signoff/telltale.toml access --corner ss --samples 0`` on commit ca390b5).
The likely cause, not checked in the waveforms, is the keeper of rblb, held
on by the rbl that the idle cycle had precharged until the pull-down clears
it. In the macro MODE and PCONST are configuration pins, and a change of
prediction after a correct prediction comes only with them. The testbench
now leaves two idle cycles between the groups and changes the pins at the
start of the second.

27 Tapered drivers shortened the precharge pulse
------------------------------------------------

With the three-stage taper of note 23 the pulse at ss, 0 C became 0.39 to
0.40 ns wide instead of 0.47 ns, while RWL, timed from the replica, still
rose 0.53 ns after pch started. In the cycles where the replica's toggle gives the earlier
pulse, the predict-previous read after a miss found rblb at 0.89 VDD when
RWL rose (``signoff sim signoff/telltale.toml access --corner ss --samples
0`` on commit 2d0fc73). The long-channel stages of both delay chains are now
0.34 um long instead of 0.28 um, so the pulse is 0.49 to 0.50 ns wide at
ss, 0 C and the line stands at 0.98 VDD when RWL rises. These stages scale
less with the corner than the RWL path, and at ff, 85 C RWL now rises about
0.09 ns before pch ends, where the lines reach 0.90 to 0.95 VDD at RWL (the
access deck of commit 39499d8 run by hand at ss and ff).

28 Extracted column reads most words wrong with the new testbench
-----------------------------------------------------------------

On the extracted column of the fourth attempt (six strips), the access
testbench of commit 2d0fc73 read 21 of its 26 reads wrong at ss, 0 and 85 C.
The line enables settled 2.4 to 3.5 ns after the edge, up to 2.07 ns after pch
started, so lines were left unprecharged and the latch was set through them,
as in the review's case of the predict-previous read (``signoff run
signoff/tg_column.toml`` on commit c7f2747). The testbench then still printed
a t_acc of 2.48 ns over the five reads that were right, and signoff took the
row column_access as met. t_acc_ns is now printed only when every read is
right, and rows on the read errors and the enable margin of the extracted
column stand open in the pending list. The schematic reads every word with
the same timing block, so the fix is the pitch-matched periphery of the
floorplan, which keeps every net of the read path under about 15 um of wire,
where the six strips give en_rbl and en_rblb 32 to 35 fF.

29 Wordline rose while the precharge was still on at the fast corners
---------------------------------------------------------------------

With the longer pulse of note 27, RWL reached 50% 0.03 to 0.07 ns before pch
ended at tt and 0.09 to 0.11 ns before it at ff, 85 C (waveforms of the access
deck of commit 39499d8 at tt and ff), because the RWL enable path is built of
short-channel stages and the pulse of long-channel ones, which slow less at
the fast corners. The read device of a cell that stores a 1 then draws on a
line that its precharge pmos still holds. Two of the four stages that delay
the RWL enable are now long-channel stages like those of the pulse chain, so
RWL rises 0.02 to 0.04 ns after pch ends at ff, 0.08 to 0.10 ns after it at tt
and 0.18 to 0.22 ns after it at ss, 0 C (``signoff sim
signoff/telltale.toml access --corner tt``, ``--corner ff`` and ``--corner
ss`` with ``--samples 0``, on the change that follows commit 8140a1e). The
charge of the column in four precharge-every-read cycles at tt fell by 1.3%,
and the evaluation window at ss, 0 C is 0.2 ns shorter.
30 Request-bit hold lost to the clock-gate latches
--------------------------------------------------

The write-row and write-data clock gates and the wb_sel latch were first
rebuilt on the request registers' local clock (rck and rckb) with the clock
inverters left at 0.8/0.4 um and 1.2/0.6 um. The added latch and NOR gates
made rckb fall later, so the request flops' masters closed later, and the
hold of rd_en_d falling at ss grew from 0.085 to 0.092 ns
(``python3 scripts/ifreg_setup.py --corner ss`` on the uncommitted first
version). The controller's flow gives every output a minimum delay of
-0.09 ns, so that hold would have been missed. Widening the inverters to
1.0/0.5 um and 1.4/0.7 um gave 0.084 ns, and the setup of rd_en_d rising
grew from 0.041 to 0.068 ns (the same command on commit f70f995).

31 Hand-written wb_sel latch too slow to load
---------------------------------------------

The hand-written wb_sel latch, which replaced sg13g2_dllrq_1, first had
minimum 0.3 um pass gates. Its node turned too slowly behind the kit's
nor2b gate, and the setup of wb_load at ss grew from 0.269 to 0.287 ns (same
run as note 30). The controller's flow gives every output a maximum delay of
0.27 ns, so that setup would have been missed. Pass gates of 0.6 um gave
0.196 ns (``python3 scripts/ifreg_setup.py --corner ss`` on commit f70f995).

32 Stronger RWL driver not worth its energy
-------------------------------------------

With the floorplan's wordline load of about 59 fF, RWL rises 1.90 ns after
the edge at ss, 0 C, against a budget of 1.8 ns (``signoff sim
signoff/telltale.toml access --corner ss -j 1`` on commit f70f995, whose
read path through the decoder is that of commit f3802b9). The decoder takes
about 0.46 ns of it from rwl_en, and the timing block about 1.4 ns to raise
rwl_en. A 3.0/1.5 um driver with 0.8 um NAND pull-downs gained only 0.035 ns,
because rwl_en then carried more gate, and cost 0.011 pJ a read at tt (own
deck of the two blocks with the macro's loads, schematic). The attempt was
not kept, so the time must come from the timing block's rwl_en.

33 Hand-written clock gates lose the macro's operating point
------------------------------------------------------------

The write-row, write-data and WB clock gates and the wb_sel latch were
rebuilt on the request registers' local clock, each as a pass-gate latch
with a weak keeper and a NOR (or, for clk_wb, a NAND and inverter of the kit
gate's sizes). They cut the row decoder's source from 0.407 to 0.351 pJ a
read cycle and the clock buffer from 0.183 to 0.158 pJ, so the overhead fell
from 2.457 to 2.374 pJ (model bench at tt, ``signoff sim
signoff/telltale.toml model --corner tt -j 1``, commits f3802b9 and
7296521). The function run at ss then found no operating point: dynamic and
true gmin stepping and source stepping failed, with NaN on clk, clk_mid and
clk_core (``signoff sim signoff/telltale.toml macro --corner ss -j 1`` on
commit 7296521). Operating points of that deck with the registers swapped
showed that the wider local clock and the smaller address stages converge,
alone and together, while either half of the new gates (row and data, or
WB and wb_sel) fails, and a 1 Mohm resistor on each stack node between two
off devices did not help. The cause was not found in the time, so the kit
gates were restored (commit 37cf340) and the address stages alone were
kept.

34 Row decoder and interface registers above their energy budget
-----------------------------------------------------------------

The row decoder, wordlines and interface registers draw 0.407 pJ a read
cycle at tt against a budget of 0.20 pJ (model bench, commit f3802b9). A
deck of the two blocks alone, with the macro's clock buffer, timing block,
wire estimates and column gate loads, on one source per group of devices and
random read rows, gave 0.378 pJ (schematic, tt, ngspice, same commit). The
RWL drivers drew 0.111 pJ, nearly all of it the charge of the wordline, and
the DOUT clock gate 0.103 pJ, most of it the charge of clk_dout. Together
they exceed the budget. The request bits took 0.033 pJ and their local clock
0.029 pJ, the three closed kit clock gates 0.015 pJ each, the wb_sel latch
0.014 pJ, the predecode 0.026 pJ and the wordline NAND gates 0.018 pJ, while
the write decoder and level shifters drew nothing in a read. Halving the
read-address output stages and narrowing the predecode pull-ups brought the
deck to 0.366 pJ (commit 37cf340). The model bench gave 0.396 pJ and an
overhead of 2.447 pJ on that commit (``signoff sim signoff/telltale.toml
model --corner tt -j 1``). The budget can be met only with a DOUT clock gate that does not pulse in every read, which the timing block's
replica must follow, and with the clock gates of note 33 once the operating
point is understood.

35 Write window too short at a 45% CLK duty
-------------------------------------------

The write wordline was enabled from the timing block's settled replica until
the falling edge of CLK. At ss, 1.08 V, 85 C with a 45% duty that left about
1.1 ns of wwl_en, while the level shifter took about 1.3 ns to raise a
wordline loaded as drawn (about 42 fF of wire and 32 write gates), so WWL
reached only 2.18 V of 2.97 V. Written through the macro's own write path
with a checkerboard, the weakest stored-high node held 0.725 V 2 ns after its
WWL fell, the worst cell reached V_ret 899 us later and the monitor's trip
ratio was 2.70 (nominal devices, ``signoff sim signoff/telltale.toml
retention_write --corner ss --at temp=85 --samples 0`` on the design of commit
df0bee7). The retention testbench had not shown it, because it writes through
an ideal 1.5 ns window into one level shifter a row, with the floorplan's
32 fF on each wordline.

Holding the window until the replica's master changes after the falling edge
raised the written level to 1.018 V, and with a WWL pmos of 2 um instead of
1 um to 1.038 V (trip ratio 0.489). The wordline then fell to 10% only 1.1 to
1.3 ns after the next edge, as late as the next write's row and data arrive
at ss, because the level shifter also takes about 1.3 ns to lower it. The
window is therefore self-timed. It opens as the replica settles and lasts
thirteen stages of the pulse chain's size (0.30/0.15 um, 0.34 um long), about
1.6 ns at ss, 85 C, at any duty, and the 2 um WWL pmos stays. A chain of
three stages 0.8 or 0.9 um long gave the same window in a deck of the timing
block alone, but in the write-path bench its operating point took five
minutes instead of under one and the run did not end within 30 minutes.

The first run of that bench changed the controller's outputs and WDATA 0.3 ns
after the CLK edge at the source, and the gated write-data register took each
word a cycle early. The bench now changes them 1.0 ns after the edge. Its
operating point failed in gmin and source stepping until the write bitlines
were held at their idle 0 V while it is found.

With the self-timed window in place, the function runs at ss and sf found no
operating point (gmin and source stepping failed, then the first time point
at the monitor's pnp), and the one at tt stopped 174 ns in on a time step too
small, while ff and fs passed (CI run of commit db4faea). A nodeset on the
timing block's write-enable chain at the levels of a low CLK let the
operating point converge at ss and sf, and the run at tt went past 174 ns
(signoff sim of the macro bench at ss, sf and tt, outside CI).
