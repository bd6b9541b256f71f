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

The run of ``make crossings`` on the schematic ended in SIGNOFF PASS, with
the figures below. Its three macro runs took 3242 to 3332 s of analysis time
each on a loaded machine.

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
     - 0.84 ns
     - 0.75 ns
     - 1.03 ns
     - 0.52 ns
   * - ss_bcs
     - 0 bits
     - 2.12 ns
     - 1.64 ns
     - 1.70 ns
     - 0.89 ns
   * - ff_wcs
     - 0 bits
     - 0.77 ns
     - 0.69 ns
     - 0.76 ns
     - 0.39 ns

The retention bench at 85 C gave the figures below, each the range over the
two samples. cap_ratio is the cap C of 250 us over the worst cell.

.. list-table::
   :header-rows: 1

   * - crossing
     - worst_us
     - trip_us
     - trip_ratio
     - cap_ratio
   * - ff_low
     - 359.6 to 369.0
     - 261.8 to 262.0
     - 0.710 to 0.728
     - 0.678 to 0.695
   * - ss_bcs
     - 6152 to 6163
     - 2600.9 to 2601.5
     - 0.422 to 0.423
     - 0.041
   * - ff_wcs
     - 479.5 to 497.3
     - 311.8 to 312.4
     - 0.627 to 0.652
     - 0.503 to 0.521

No block stopped working and no row was missed at a crossing. The closest
figures are the trip ratio at ss_bcs, 0.42 against the lower limit of 0.4,
where the low passives lower the reference current of the monitor, and the
cap ratio at ff_low, 0.70 against 0.8. At ss_bcs the monitor trips after
2601 us, beyond the cap, so the refresh interval there is C and the trip
ratio does not set it.
