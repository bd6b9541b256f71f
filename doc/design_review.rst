.. ---------------------------------------------------------------------------
.. design_review.rst : review table of the macro's architecture
.. ---------------------------------------------------------------------------

Design review
=============

1 Faults and fixes
------------------

The architecture was read against the specification by reviewers who worked
concrete cases through it and ran no simulation. Each fault below was fixed in
the plan before design. The table gives the failing case, its severity, the
fix, and the test or run that covers it, with whether that test exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A write refused at a slot edge and accepted at the next edge lands on
       the edge at which WB captures the refresh result, so the old word can
       be written back over the new one.
     - fatal
     - The user word is loaded into WB after the capture and wins, and the
       address compare uses the row just read from the slot edge on.
     - Logic bench case of a held write (exists). Macro run holds a write
       through BUSY to the row being refreshed (exists; the run prints how
       often it happened).
   * - R2
     - In predict-previous, DOUT changes t_cq after the edge, while a
       precharge started by the same edge charges the wrong line.
     - fatal
     - pch and the latch preset start after a replica of the DOUT flop's
       clock-to-output delay.
     - Macro run with alternating checkerboard reads in predict-previous
       columns (exists). Access point with the previous read opposite
       (exists).
   * - R3
     - A refresh read leaves a predict column's lines in a state in which the
       keeper fights the next precharge, so a stored 0 reads as 1.
     - fatal
     - Refresh reads use each column's own mode and prediction, and pch pulls
       the unselected line low.
     - Macro run with refresh slots between predict reads (exists). Logic
       bench case of a mode change between reads (not yet).
   * - R4
     - The budgeted cycle energy outside the bitlines hides the 72% bitline
       saving, so the 20% read-energy row fails.
     - fatal
     - Energy budget per read cycle, hand-written DOUT and WB flops, clock
       gating and prescaled counters in the controller.
     - Energy row of the model and a per-block energy breakdown (not yet).
   * - R5
     - The leakage budget was a thousand times too tight and missed gate
       tunnelling of the storage device, which alone limits a gate-only
       storage node to about 2 us.
     - serious
     - Budget of 1 nA for 2 us, C_SN mostly from the MIM capacitor, small
       storage device, monitor built of the cell's own devices.
     - Retention row at ff with mismatch, monitor row at tt with mismatch,
       and the locked row monitor_trip_corners at every process corner at
       1.08 and 1.32 V (exist and met, with the trip level held by a
       substrate pnp).
   * - R6
     - A monitor that trips at once or never trips sets an interval of one
       cycle or keeps a cold count while the die heats.
     - serious
     - Only a trip between 64 cycles and a watchdog of 2^18 cycles sets the
       interval; otherwise the preset stays.
     - Logic bench cases of early, missing and chattering trips (exist).
   * - R7
     - The row address settles after RWL rises at ss, so the old row's cell
       discharges the precharged line.
     - serious
     - Address clock-to-output plus decode is budgeted below the RWL enable
       time, and RWL rises about 1.0 ns after the edge.
     - Access bench through the real decoder at ss (exists). Address changes
       on every consecutive read of the macro run (exists).
   * - R8
     - The whole-macro run at 7000 PSP devices can exceed its CPU budget and
       fill the CI time.
     - serious
     - CPU time per macro cycle is measured at each corner before the
       benches are fixed, and the macro runs start first.
     - CPU time of each macro and power run printed by make check, and the
       whole CI time printed by .ci/run (exist). A macro run took 41 to 46
       minutes at one corner and the whole CI 49 minutes, both over their
       targets, and the pending list holds the figures.
   * - R9
     - Successive trip counts of a steady die alternate by one count, and
       every fall by one starts a burst of 16 refreshes that blocks reads for
       80 ns.
     - serious
     - A lower count is adopted at once, a higher one only when it exceeds the
       interval by 8 counts, and catch-up slots are two edges apart, so a
       request waits one cycle.
     - Logic bench case of 1601/1600 jitter, judged as the row
       jitter_no_burst of the project's configuration (exists).
   * - R10
     - The first slot after START writes a WB that no refresh read has loaded
       into row 15, over a word that the user may already have written, and a
       second START writes another row's word into the wrong row.
     - serious
     - START clears a write-back-valid flag, the first slot at START's fall
       reads row 0 and writes nothing, and write-back starts at the second
       slot.
     - Logic bench cases of a write right after START and of a second START,
       judged as the row start_writeback of the project's configuration
       (exist).

2 Review of the first macro
---------------------------

The first whole macro at transistor level was read in full (netlists,
benches, the controller and its testbench, the sign-off configuration and the
open items), with the access bench run at ss, a power run repeated at tt with
its read lines and storage nodes saved, and a retention run tried at tt,
27 C. The faults below were fixed in the plan, and none eases a requirement.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - The power run read an array that was never written. Both storage
       nodes of every cell sat near 0 V, no read line fell below 1.18 V in
       twelve cycles, and the 0.56 mW reported held no bitline energy.
     - serious
     - The power run writes a random word into every row in its first
       cycles and averages only the read cycles after the last write.
     - Power row on the fixed run, and its post script, which fails when a
       column's line does not fall in a read of the averaged window
       (exists).
   * - R12
     - Below 85 C and at the slow corners the monitor trips after more than
       2^18 cycles, which the first controller took as a fault, so the macro
       refreshed at the 1 us preset wherever it was cool or slow.
     - serious
     - No trip by the cap C sets C, and a watchdog guards only the clear and
       arm checks.
     - Logic bench cases of a trip just below C, no trip by C and a
       comparator stuck low (exist).
   * - R13
     - A replica whose leak path is open never trips, and the interval
       becomes C. A cap above the worst-cell retention then lets a row go
       unrefreshed past its retention.
     - serious
     - C is at most 0.8 of the lowest worst-cell retention at 85 C over ff
       and fs at 1.08 V and 1.32 V, and is stated in the trip counter's
       units.
     - Row cap_below_retention of the project's configuration, which
       compares C with the retention measured at those four points
       (exists).
   * - R14
     - A read cycle at tt drew 2.4 to 3.0 pJ with no bitline swing, against
       about 0.35 pJ that tree-chosen modes save on the bitlines, so the
       saving was near 11% against the 20% row.
     - fatal
     - Overhead budget of 0.98 pJ a read cycle, every-cycle request bits as
       hand-written latches, everything else in the state logic clocked at a
       slot or a prescaled rate, precharge devices and drivers sized for
       their load.
     - Energy run at tt, now inside the model bench, that prints the energy
       of a read cycle by block and mode with the estimated saving (exists).
       The model's saving on the trace is 22.3%, so the row is met, but the
       overhead is still 2.57 pJ against 1.1 pJ (see the open items).
   * - R15
     - The DOUT latches and address registers were clocked through the
       controller's clock gates, so clock-tree insertion delay after
       synthesis would move the address past the RWL enable and DOUT into
       the pch pulse.
     - serious
     - Every register that times the array becomes an interface register in
       the macro top, clocked from the buffer that clocks the timing block.
     - Function runs at every corner with the interface registers at
       transistor level (exist).
   * - R16
     - A function run took 41 to 46 minutes of CPU at one corner and the
       whole CI about 6 hours of CPU, which cannot finish inside 2 hours on a
       2-core machine.
     - serious
     - The function runs simulate the state logic in Icarus through
       d_cosim, each further lever is measured before it is adopted, and CI
       prints each run's CPU time and the sum.
     - CPU time of every run and their sum, printed by make check, and the
       function runs with the state logic in Icarus (exist). A function run
       still takes about 48 minutes of CPU against 15 on a loaded machine.
       Levers measured on the first 150 ns at ff and ss: a step limit of
       2 ns gained nothing, vntol=1e-3 with abstol=1e-9 gained nothing,
       reltol=2e-3 saved 15% of the iterations but lost the operating
       point at fs, and 5e-3 stopped at ss, so none was kept (Design
       failures, item 16). Kept elsewhere: the retention runs stop at the
       worst cell (about 5 times less CPU) and the access runs use
       reltol=1e-3 (2.7 times less, t_acc within 1 ps). The leaner column
       periphery is not built (see the open items).
   * - R17
     - On a fresh machine with an empty HOME, ``make check`` stopped at once
       because only .ci/run installed pytest.
     - minor
     - The test target installs the Python packages that the tests import.
     - CI runs the commands of the README as written (exists).
   * - R18
     - The macro top carried no wire on RWL and WWL, so the function and
       power runs saw only the gates of the wordlines.
     - minor
     - The macro top carries an estimated 16 fF of wire on every RWL and WWL
       until the row decoder is drawn.
     - Function and power runs (exist).

3 Review of the corners, the drawn column and the model
--------------------------------------------------------

The landed design was read and run again: a clean-clone CI, the drawn
column's GDS and extracted netlist, the extracted access testbench at ss with
its internal nodes saved and with a 0 stored in the read that passed, the
timing block with sixteen column loads at two wire estimates, the energy chain
recomputed by hand, an equalizer trace adapted by LMS read through the
project's own tree and model, and the controller's benches, flow and faults
with mutants. R28 to R31 were found in the changed plan, R32 in a later run of
the write path and R33 in the datasheet's input window. None of the fixes
eases a requirement.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - The drawn periphery is 75.3 um wide under a 12.00 um cell, as six
       single-row strips with 26 Metal4 port columns, so a bank would be
       1.2 mm wide, every wordline and bus would carry 170 to 180 fF, and the
       read path's own nets carry 9 to 35 fF of drawn wire. The script orders
       its devices by an annealing run and assigns channel tracks.
     - fatal
     - The periphery is pitch-matched under the array in hand-planned rows
       with horizontal buses, and the schematic runs take their wire from
       that floorplan (32 fF on each wordline and shared bus).
     - Floorplan wire in the macro, energy and access runs (exists). A row
       on the column's width, three abutted columns through DRC and LVS, and
       the access row on the extracted column (not yet, with the redrawn
       column).
   * - R20
     - On the extracted column at ss, 0 C, en_rbl settled 2.91 ns after the
       edge while pch ended at 1.68 ns, so rbl, held low by the previous
       read, was never precharged and a stored 0 read as 1. The access
       testbench stored a 1 there and passed.
     - fatal
     - The line enables settle before pch starts, the timing block's replica
       carries the loads of the DOUT path, and the access testbench reads a
       0 and a 1 after a correct and after a wrong prediction in every mode.
     - Read errors and enable margin printed by the access testbench and
       held by rows of the project's configuration (see the results table
       of the README for their state).
   * - R21
     - The energy row's saving takes every energy from the schematic energy
       deck with half-pitch wire, while the row asks for the extracted
       column's energies.
     - serious
     - The energy deck simulates the extracted column with the other runs,
       and until then the row stands in the open items with that reason.
     - Open item energy in signoff/pending (exists). The energy deck on the
       extracted column (not yet).
   * - R22
     - The power run gives 0.902 mW with control wires estimated for a 6 um
       column. The pitch-matched floorplan adds 3 to 16 fF a net, so the
       extracted macro would draw about 0.93 to 0.95 mW.
     - serious
     - The read overhead comes down by about 0.2 pJ a cycle (prescaled state
       logic, smaller replica and tapered drivers, DOUT clocked only on
       change, preset through nmos only), so that power at tt stays at most
       0.9 mW with the extracted column.
     - Power row and the project's row power_margin on the floorplan wire,
       and the energy run's breakdown (see the README and the open items).
   * - R23
     - The specification's trace repeats the upper bits from one read to the
       next, while an equalizer reads its taps in turn. On an LMS-adapted
       trace the saving was 15.8% in two's complement and 21.6% in
       sign-magnitude, and modes chosen on the specification's trace gave
       5.9%.
     - serious
     - A second trace from an LMS-adapted equalizer on a PAM4 link, modes
       chosen on one seed and scored on another, both codings printed, and
       a row on the recommended coding.
     - Model bench on both traces (not yet).
   * - R24
     - The flow times its own synthesis after clock-tree synthesis, while the
       benches and transistor runs use the project's Yosys netlist, whose
       hold margin nothing times.
     - serious
     - One netlist is both simulated and timed.
     - Flow slack rows on the simulated netlist (not yet).
   * - R25
     - The model's worst cell is a typed factor of 1.41 from a superseded
       run, while today's runs give 1.32 at ff.
     - serious
     - The model bench finds the worst cell in its own run at the same
       corner.
     - Model retention rows (not yet).
   * - R26
     - The calibration testbench can wait without a limit for slots after
       CAL_DONE, passes a row that is never restored again, and counts the
       X-to-0 edge at START as an arm check.
     - minor
     - A cycle limit, a closing check of the age of all sixteen rows, and
       only 1-to-0 edges counted.
     - Calibration run of the model bench with a planted scheduler that
       stops (not yet).
   * - R27
     - The locked monitor row held only the typical corner, because a row
       with samples and no corners list samples at tt alone.
     - minor
     - The lock gains monitor_trip_corners at every process corner and both
       supply ends at 85 C.
     - Locked row monitor_trip_corners (exists).
   * - R28
     - Leaving the precharge off in a correctly predicted column leaves the
       line undriven. With fifteen cells holding the opposite value, a line
       leaks 4 to 7 nA at fs, 85 C and crosses the sense trip within 600 to
       1,000 cycles, so a stored 0 reads as 1.
     - fatal if built
     - The precharge devices stay on in every read and every mode.
     - Access testbench read of a hit with the other fifteen cells opposite
       at ff and fs, 85 C (see the README for its state).
   * - R29
     - CI printed 11,265 s of CPU while the runs' own logs add up to about
       12,900 s, because the children of the command benches were not all
       counted.
     - serious
     - CI counts every descendant of every run and checks the sum against
       the analysis times of the logs. The energy deck runs the state logic
       in Icarus with the controller's energy from its own deck.
     - CPU sum printed by make check, every child counted and checked
       against the logs (exists). Energy deck with the state logic in
       Icarus (see the open items).
   * - R30
     - A pair of abutted columns proves only one of the bank's two seams.
     - moderate
     - Three abutted columns (plain, mirrored, plain) are a cell of the
       column's configuration, checked by DRC and LVS.
     - That cell (not yet, with the redrawn column).
   * - R31
     - pch at 0.45 ns and RWL at 1.0 ns after the edge leave 0.35 ns for the
       clock gate, the DOUT flip-flop and two enable stages at ss, and a
       fixed 0.1 ns margin at ff would pad ss by 0.25 ns.
     - moderate
     - RWL may rise up to 1.8 ns after the edge with a 3.2 ns window, the
       0.1 ns margin is held at ss, and at ff the enables need only settle
       before pch.
     - Enable-margin rows at ss and ff (see the README for their state).
   * - R32
     - At ss, 1.08 V, 85 C and a 45% CLK duty, WWL reached 2.18 V and cells
       held 0.725 V after the write, a trip ratio of 2.70.
     - serious
     - Self-timed write window, 2 um WWL pmos.
     - Row monitor_trip_write (exists).
   * - R33
     - WDATA changed 0.3 ns after the CLK edge, as the datasheet allowed,
       is written a cycle early at ss, 1.08 V, 0 C.
     - moderate
     - Inputs change 1.0 ns after the edge.
     - Datasheet section 3 (no run yet).
