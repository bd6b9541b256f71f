.. ---------------------------------------------------------------------------
.. crossings.rst : benches at the crossings of the operating ranges
.. ---------------------------------------------------------------------------

Crossings
=========

1 Corners
---------

The locked corners put slow transistors with a low supply and cold, and fast
transistors with a high supply and hot, with the kit's resistors and
capacitors at the matching extreme. The crossings below pair the other ends.
Slow and cold is the locked ss corner itself (ss, 1.08 V, 0 C, wcs passives),
which the macro's own configuration judges in every CI run, so it is not
repeated here.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - VDD, VWWL
     - temperature
     - resistors and capacitors
   * - ff_low
     - ff
     - 1.08 V, 2.97 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V, 2.97 V
     - 0 C, and 85 C for retention
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V, 3.63 V
     - 85 C, and 0 C for access
     - wcs

2 Runs
------

``make crossings`` runs crossings/telltale_crossings.toml through ``signoff
run`` outside CI. Its rows hold the specification's limits: the whole macro
(function), the access bench, and the retention bench with two fixed-seed
mismatch samples for retention, monitor trip ratio and the refresh cap. The
whole macro is the shortest bench of the row decoder, level shifters, write
driver and controller, the access bench that of the column and timing block,
and the retention bench that of the cell and monitor.

3 Results
---------

The run of ``make crossings`` on the schematic of commit 68a3f3c ended in
SIGNOFF FAIL on one row, crossing_monitor_trip at ss_bcs, with the figures
below. Its three macro runs took 1615 to 1724 s of analysis time each. The
earlier run, before the cell was widened and the cap lowered to 120 us,
ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - crossing
     - function
     - t_acc at 0 C
     - t_acc at 85 C
     - RWL rise, worst
     - DOUT clock-to-output, worst
   * - ff_low
     - 0 bits
     - 0.59 ns
     - 0.55 ns
     - 1.04 ns
     - 0.53 ns
   * - ss_bcs
     - 0 bits
     - 1.31 ns
     - 1.08 ns
     - 1.71 ns
     - 0.89 ns
   * - ff_wcs
     - 0 bits
     - 0.52 ns
     - 0.49 ns
     - 0.77 ns
     - 0.40 ns

The retention bench at 85 C gave the figures below, each the range over the
two samples. cap_ratio is the cap C of 120 us over the worst cell.

.. list-table::
   :header-rows: 1

   * - crossing
     - worst_us
     - trip_us
     - trip_ratio
     - cap_ratio
   * - ff_low
     - 170.0 to 173.0
     - 114.8 to 130.4
     - 0.676 to 0.753
     - 0.693 to 0.706
   * - ss_bcs
     - 3147 to 3226
     - 1193 to 1359
     - 0.379 to 0.421, missed
     - 0.037 to 0.038
   * - ff_wcs
     - 222.2 to 226.1
     - 135.4 to 152.8
     - 0.610 to 0.676
     - 0.531 to 0.540

No block stopped working. The trip ratio at ss_bcs, 0.379 in one sample
against the lower limit of 0.4, is missed: the monitor's reference current
flows through a resistor from VDD, and the low resistors of bcs raise it and
with it the trip level, so the monitor trips early. The same cause lowers the
ratio at ss and sf with 1.32 V in the macro's own configuration (row
monitor_trip_supply). At ss_bcs the monitor trips after 1193 us, far beyond
the cap C of 120 us, so the refresh interval there is C and the early trip
changes nothing in operation; the row was listed in signoff/pending. The
next closest figure is the cap ratio at ff_low, 0.71 against 0.8.

The monitor's reference was then changed to a substrate pnp (Retention,
section 3), and the retention bench alone was run again at the three
crossings on the schematic (``signoff sim crossings/telltale_crossings.toml
retention --at temp=85 --samples 2``). The trip ratio is 0.637 to 0.682 at
ff_low, 0.625 to 0.677 at ss_bcs and 0.545 to 0.582 at ff_wcs, so
crossing_monitor_trip is met. The whole macro and the access bench were not
run again.
