.. ---------------------------------------------------------------------------
.. retention.rst : gain cell, retention monitor and retention figures
.. ---------------------------------------------------------------------------

Retention
=========

1 Design
--------

Each cell holds its data on two storage nodes, sn and snb, of which one is
high. The stored charge sits mostly on a MIM capacitor (cap_cmim), and the
thin-oxide storage device that senses the node is kept small, because its gate
tunnelling is the leading leak above about 1 V. The thick-oxide write device
has a 0.7 um gate, which puts its subthreshold current and the spread of that
current between cells well below the tunnelling current. Both write bitlines
idle low, so a stored high decays towards ground and a stored low stays there.

Retention is the time from the falling edge of WWL at 50% until the
stored-high node falls to the retention level V_ret. V_ret is 0.70 V. At
that level every read of the access testbench ends within 3.5 ns at ss, 0 C
in each of four fixed-seed mismatch samples (Column and read timing, section 4.2).

The cell contains the devices below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 46

   * - device
     - model
     - W / L (um)
     - role
   * - MW, MWB
     - sg13_hv_nmos
     - 0.30 / 0.70
     - write devices, gate on WWL at VWWL
   * - MS, MSB
     - sg13_lv_nmos
     - 1.0 / 0.13
     - storage devices, gate on sn and snb
   * - MR, MRB
     - sg13_lv_nmos
     - 1.0 / 0.13
     - read devices, gate on RWL
   * - CS, CSB
     - cap_cmim
     - 2.6 / 2.6
     - storage capacitors

2 Storage node
--------------

The table below gives the storage-node capacitance and the leakage into the
stored-high node for nominal devices at 85 C. The capacitance comes from an
AC analysis of the node at 1.25 V and the currents from operating points of
the separate devices, all on the schematic. Junction leakage of the write
device is below 6 fA at every corner and is left out. The table was taken
with the earlier 0.5 um storage devices. The present 1.0 um devices carry
twice the gate current, and the worst cell at ff, 1.32 V, 85 C holds for 189
us instead of 402 us (section 4).

.. list-table::
   :header-rows: 1
   :widths: 12 14 20 20 17 17

   * - corner
     - C_SN (fF)
     - MS gate at 1.25 V (pA)
     - MW at 1.25 V (pA)
     - MS gate at V_ret (pA)
     - MW at V_ret (pA)
   * - ff
     - 10.8
     - 83.3
     - 0.60
     - 2.29
     - 0.52
   * - tt
     - 11.8
     - 21.7
     - 0.17
     - 0.52
     - 0.15
   * - ss
     - 12.7
     - 5.39
     - 0.055
     - 0.11
     - 0.047
   * - sf
     - 11.7
     - 10.8
     - 0.097
     - 0.24
     - 0.084
   * - fs
     - 11.8
     - 42.7
     - 0.32
     - 1.10
     - 0.28

The MIM capacitor provides about 90% of C_SN. Gate tunnelling is modelled by
the PDK's PSP card, which gives 4.0 nA/um^2 at 1.3 V, ff, 85 C on a 2 um by
2 um device. Integrating C_SN over the leakage curve of the node at ff, 85 C
predicts 564 us from the written level to V_ret, and the transient of a
nominal cell gives 539 us, so the decay follows the tunnelling current.

When WWL falls from 3.63 V at ff, the stored-high nodes of the retention
testbench drop by 60 to 66 mV (46 to 51 mV at tt, 85 C). The 1.5 ns write
window of that testbench leaves them at 1.304 V of 1.32 V before the fall at
ff, and at 1.053 V of 1.08 V at ss, 85 C. Written through the macro's own
write path at a 45% CLK duty, with the drawn wordline's load, the weakest of
them holds 1.032 to 1.033 V at ss, 85 C 2 ns after its WWL falls (datasheet,
section 5.2).

3 Retention monitor
-------------------

The monitor holds a replica node, rep, that carries the hold leakage of 25
stored-high nodes on about seven times C_SN (75 fF, measured at ff, 85 C with
the earlier 0.5 um storage devices). Its devices are the cell's own: 25 write
devices with gate and far side at ground and 25 storage devices with drain
and source at ground, on three cell capacitors. Two of the write devices also set rep. One connects rep to a
replica WBL for arm, and the other connects it to ground for clear, and both
gates are driven to VWWL by a tg_lvlshift. A thin-oxide clear device would
leak about 700 times as much as a write device at ff, 85 C. The replica WBL
falls after wwl_arm, so rep is isolated at its written level as a cell is.

The comparator compares the current of a thick-oxide input device, whose gate
is rep, with the current of a second thick-oxide device, whose gate is held at
the emitter-base voltage of a substrate pnp (pnpMPA). The pnp is fed from VDD
through a high-resistance poly resistor of 590 kOhm. The current of the second
device is mirrored onto the input, so trip rises when rep falls through the
pnp's voltage plus an offset of about 15 mV. The threshold of the thick-oxide
devices cancels between the two, and the pnp's voltage depends on its current
only by the logarithm, so VDD and the resistor corner each move the trip level
by about 13 mV. VWWL does not reach the comparator. The comparator is open
loop, and its reference is not self-biased, so it needs no start-up circuit.
In a transient from 0 V supplies at ss, 0 C, ref follows VDD and is settled
when the ramp ends.

The trip level below is the level of rep at which the comparator output
crosses VDD/2, from operating points of the comparator alone on the schematic
with nominal devices at 85 C. Each process corner carries its own passives,
and the last two rows swap them.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - process
     - passives
     - VDD 1.08 V
     - VDD 1.32 V
     - pnp at 1.08 V
   * - tt
     - typical
     - 0.649 V
     - 0.662 V
     - 0.635 V
   * - ss
     - wcs
     - 0.644 V
     - 0.657 V
     - 0.629 V
   * - ff
     - bcs
     - 0.656 V
     - 0.669 V
     - 0.642 V
   * - sf
     - typical
     - 0.650 V
     - 0.663 V
     - 0.635 V
   * - fs
     - typical
     - 0.649 V
     - 0.662 V
     - 0.635 V
   * - ss
     - bcs
     - 0.657 V
     - 0.670 V
     - 0.642 V
   * - ff
     - wcs
     - 0.643 V
     - 0.656 V
     - 0.629 V

The monitor has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - port
     - dir
     - function
   * - arm
     - in
     - VDD level, writes rep to VDD while high
   * - clear
     - in
     - VDD level, pulls rep to ground while high
   * - trip
     - out
     - 1 while rep is below the trip level
   * - vdd, vwwl, vss
     - supply
     - core and write-wordline supplies, ground

The following timing and current were taken from transients of the monitor
alone on the schematic, with both inputs fed through 500 Ohm, at the five
corners of the specification, each at its own supply and temperature (ss and
sf at 0 C, ff and fs at 85 C, tt at 27 C). Slow silicon at 85 C is not among
them, and there the clear response is slower (Controller, section 3.5).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - quantity
     - worst
     - where
   * - arm rising to trip falling
     - 4.4 ns
     - ss, 0 C
   * - clear rising to trip rising, after an arm
     - 6.2 ns
     - ss, 0 C
   * - wwl_arm below 0.3 V ahead of the replica WBL fall
     - 1.8 ns
     - ff, 85 C
   * - supply current while rep is high
     - 3.16 uA
     - tt, 27 C
   * - supply current while rep is high
     - 4.48 uA
     - ff, 1.32 V, 85 C

At tt, 27 C the monitor draws 19 fJ from VDD in each 5 ns cycle.

4 Results
---------

With V_ret at 0.70 V and the replica at 22 cells, two fixed-seed mismatch
samples at each point gave the figures below. They come from the retention
testbench (256 separately instanced cells, half storing 1 and half storing 0,
and the monitor) on the schematic, run with ``signoff sim
signoff/telltale.toml retention --corner C --at temp=85 --at vdd=1.08,1.32
--samples 2``. Each entry gives the range over both samples, and cap_ratio is
the controller's cap C of 50,000 cycles (250 us) over the worst cell.

.. list-table::
   :header-rows: 1
   :widths: 14 8 20 20 20 18

   * - corner
     - VDD (V)
     - worst_us
     - trip_us
     - trip_ratio
     - cap_ratio
   * - ff
     - 1.32
     - 402.3 to 417.1
     - 213.4 to 213.6
     - 0.512 to 0.530
     - 0.599 to 0.621
   * - ff
     - 1.08
     - 352.2 to 360.8
     - 261.2 to 262.3
     - 0.724 to 0.745
     - 0.693 to 0.710
   * - fs
     - 1.32
     - 889.1 to 917.4
     - 466.3 to 466.4
     - 0.508 to 0.525
     - 0.273 to 0.281
   * - fs
     - 1.08
     - 796.7 to 813.3
     - 557.2 to 558.4
     - 0.685 to 0.701
     - 0.307 to 0.314
   * - tt
     - 1.20
     - 1737 to 1773
     - 901.1 to 901.7
     - 0.508 to 0.519
     - 0.141 to 0.144
   * - ss
     - 1.08
     - 7329 to 7342
     - 3652 to 3667
     - 0.497 to 0.500
     - 0.034
   * - sf
     - 1.08
     - 3267 to 3277
     - 1765 to 1767
     - 0.539 to 0.541
     - 0.076 to 0.077

The worst cell at ff, 1.32 V, 85 C holds for 402 us, against the
specification's 2 us and its stretch goal of 10 us. The lowest retention of
the four points of the cap rule is 352.2 us at ff, 1.08 V, so C is 0.71 of it.

5 Limitations
-------------

The trip ratio falls by about 0.09 from 1.08 to 1.32 V at every corner. The
worst cell holds 10 to 13% longer at the higher supply, while the monitor
trips about 4% earlier because its trip level rises by 13 mV.

At tt, ss and sf, 85 C, the monitor trips after more than the cap C
(250 us), so the controller ends each measurement at C and refreshes at that
interval, which is at most 0.14 of the retention there. The trip ratio was
not measured below 85 C. The pnp's voltage rises by about 1.4 mV/K as the die
cools, so at ss, 0 C the trip level is about 0.77 V (model bench) and the
monitor trips earlier than at 85 C, which only shortens the interval.

Each run stops at the first stored-high node to reach V_ret, which is the
worst cell, or at the monitor's trip if that comes later. A sample at ff,
85 C then takes 40 to 100 s of CPU instead of 180 to 300 s, and the worst
cell moves by 0.02% (188.883 us against 188.852 us, signoff sim of the
retention bench at ff, 85 C, two samples at each supply). The stop time of
20 ms stays as the limit. The worst cell of the slow corner at 85 C reaches
V_ret well before it, and the last cell did after 15.7 ms in the runs that
went to the stop. A lower V_ret needs a longer stop time, because the decay
slows as the node falls.
