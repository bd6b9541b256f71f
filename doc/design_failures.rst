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
