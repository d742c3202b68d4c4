Design review
=============

Each finding of the design review of the plan (DR1 to DR25) is listed with the rule that the project keeps, the test or run that covers it, and the part that is not built yet. Where the part that carries the test is missing, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 18 27 35 20

   * - finding
     - fix in the design
     - covered by
     - not built yet
   * - DR1 counting crossings cannot resolve the 2 % rows
     - frequency from interpolated rising crossings, (n - 1) / (t_last - t_first), with fewer than three crossings read as 0 MHz
     - ``tests/test_transfer.py``, the frequency routine on waveforms of known frequency and on windows of two and three crossings
     - the mismatch bench, which must show different values across samples
   * - DR2 the column's current cannot be told from the replica's
     - separate supplies, VDDC for the column and VDDR for the replica
     - the transfer bench measures the VDDC current of cco_column alone, with the bench's bias on a supply of its own. ``tests/test_predict.py`` checks one model point against I = 2 M f C V + I_short + I_leak, and the prediction rows hold the model to the measured current and frequency of the extracted column
     - the replica strip
   * - DR3 a supply step moves every bias
     - loop filter and decoupling returned to VDD, long-channel bias PMOS, predictions at the corner's supply less 100 mV
     - ``ringsizer predict`` gives every corner at its supply and at 100 mV less, with the voltage left across the bias source and its saturation voltage (the ring's frequency at a given current does not depend on the supply)
     - the supply-step bench and the replica loop
   * - DR4 the pixel V-to-I stage
     - NMOS input degenerated to VSS, PMOS mirror to VDD
     - none yet
     - the pixel column
   * - DR5 an nfet reset leaves no room for the swing
     - pfet reset to VDD, headroom check at ss_hot
     - none yet
     - the pixel column
   * - DR6 CI time
     - short windows, one transient staircase, stretch rows at tt, fault builds that reuse the device tables
     - ``make test`` prints the CPU time of every ``signoff run`` and of the relations stage
     - nothing
   * - DR7 the rebuilt check compared committed views with themselves
     - every generated view under ``build/``, schematic path rewritten relative to the project root
     - ``tests/test_paths.py``, and the rebuilt check of ``cells/*.spice`` against ``build/cells/*.spice``
     - nothing
   * - DR8 a symmetric ring may never start
     - differential .ic on P0 and N0 in every bench, windows opened after a set number of crossings
     - the transfer bench at zero input at ss_hot and ff_cold, and ``tests/test_startup.py``, which starts the ring from equal nodes at the probe's stopped points (5 uA at tt, 10 uA at ss and -40 C) and counts one travelling edge
     - the same kick on the replica ring
   * - DR9 the planted faults might not be caught
     - post scripts print finite failing figures, the latch-up stage never stops the build
     - ``tests/test_transfer.py`` (spans of zero and below, and prediction errors where the measured frequency or KCCO is zero, negative or not a number), and the kcco_stages fault entry of ``signoff/core.toml``, whose build runs every stage from the size stage on and reuses the device tables
     - the ff_oversize fault and the latch-up stage
   * - DR10 the pending list hid regressions
     - one locked row for each specification item, removed when met
     - signoff's lock check and its check that every pending row still fails, on every run
     - nothing
   * - DR11 the delay model misses current that charges no node
     - crowbar current of the inverters and the opposing feedforward gates, and the inverters' leakage, from the device tables, with dV_OSC/dI in KCCO
     - ``tests/test_predict.py``, the model without wires against ngspice runs of the first-cut ring on ideal currents at tt, ss and -40 C, and ff and 85 C, with and without the drawn areas (``tests/cases/ring_ideal_current.toml``), and the prediction rows on the extracted column
     - the crossings
   * - DR12 routing the phases to the strip edge
     - phases labelled in place on each stage's output metal
     - the i_column row on the extracted column
     - nothing
   * - DR13 a cold lock start has stopped rings
     - differential kick on the replica ring, lock bench from VBP at VDD
     - none yet
     - the replica loop

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 27 35 20

   * - finding
     - fix in the design
     - covered by
     - not built yet
   * - DR14 a midpoint eigenvalue cannot find the feedforward window
     - the window edges from the ring's static states, solved from the device tables and tested for stability, with the midpoint eigenvalue kept as the start-up condition
     - none yet
     - the latch-up stage, whose rule is in the reason of the ``ringsizer:latchup`` row
   * - DR15 VBP carries the array's load
     - the design file states the greatest column count, and the lock, transfer and supply-step benches load VBP with it
     - none yet, listed as ``ringsizer:miss:vbp_array_load``
     - the replica loop
   * - DR16 every bench hides start-up with .ic
     - none needed for the column ring, and a cold lock bench with no .ic
     - ``tests/test_startup.py``
     - the lock bench
   * - DR17 the crossings were judged by a bench that cannot miss
     - the transfer benches of both blocks and the core lock bench at each crossing, held to the locked limits
     - none yet, the rule is in the reason of the ``ringsizer:crossings`` row
     - the crossings
   * - DR18 the skewed corners are never simulated
     - sf and fs at the supply and temperature extremes join the crossings
     - none yet
     - the crossings
   * - DR19 a schematic netlist has no junction capacitance
     - design-time simulations use a netlist with the drawn devices' areas and perimeters, and the delay model counts the junctions at the drawn geometry
     - the emit stage writes the simulation netlist ``build/cells/sim/cco_column.spice`` with the drawn areas, and ``tests/test_predict.py`` holds the model to ngspice on both netlists
     - nothing
   * - DR20 VBP is set against the replica's supply across the array
     - the design file states the VDDC grid, and the tool computes the drop and the spread it causes
     - none yet
     - the replica loop and the array model
   * - DR21 the loop's benches would not carry the VBP line
     - the split line of the greatest column count on VBP in the transfer, supply-step and lock benches
     - none yet
     - the replica loop
   * - DR22 a frequency-locked loop on the VBP line cannot lock in time
     - phase-frequency detector, charge pump and series R-C filter behind a buffer that drives the line
     - none yet
     - the replica loop
   * - DR23 the upper window edge would catch the common-mode latch
     - static states classified by pattern
     - none yet
     - the latch-up stage
   * - DR24 the skewed crossings start into the oscillation
     - the latch-up stage and a transient from a forced latched pattern at the four sf and fs crossings
     - none yet
     - the crossings
   * - DR25 the transfer bench cannot read a slow ring, and a stopped step raises the span
     - every step holds three counted crossings at the lowest predicted frequency, and a step without a frequency fails the span
     - ``tests/test_transfer.py``, the span with a stopped step
     - the crossings

Cases of the second review
--------------------------

These cases were raised by reading the plan and the specification. Figures come from ngspice runs of the first-cut ring at schematic level (inverter nfet 0.84/0.15 um, pfet 1.68/0.15 um, feedforward nfet 0.42/0.15 um, pfet 0.84/0.15 um, 24 stages, an ideal 20 uA into VOSC), made while the column strip was built.

Array load on VBP
~~~~~~~~~~~~~~~~~

VBP drives the gate of the bias PMOS in every column, so the replica loop sees the gate, decoupling and wire capacitance of the whole array. A lock bench with the replica alone, or with one column, passes while the real array slews for tens of microseconds or rings.

Rule: the design file states the greatest column count. The lock, transfer and supply-step benches load VBP with that many columns' capacitance, and the pump and filter are sized for it.

State: the replica loop is not built. The case stands in the pending list as ``ringsizer:miss:vbp_array_load``.

Crossings judged by a bench that cannot miss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan runs the shortest bench of each block at the corner crossings. That bench is the mismatch bench, whose only row is a sigma over 30 samples at tt, so one run at a crossing has no limit to miss. It also holds VBP fixed and leaves out the loop and the pixel.

Rule: at each crossing the transfer bench of both blocks and the core lock bench are run and held to the locked limits.

State: no crossing has been run. The rule is in the reason of the ``ringsizer:crossings`` row.

Skewed process corners
~~~~~~~~~~~~~~~~~~~~~~

The range covers every process corner of the kit, but the CI corners and the crossings all move NMOS and PMOS together. A level shifter in the replica loop whose NMOS must overpower PMOS devices on VDD can fail to toggle at sf, and the loop then never locks.

Rule: sf and fs at the supply and temperature extremes join the crossings, with the lock and transfer benches.

State: not run. The rule is in the reason of the ``ringsizer:crossings`` row.

Window edges from the midpoint eigenvalue
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A linearisation at the midpoint cannot see a latched state with nodes near the rails, so it places the upper edge of the feedforward window far above any ratio that latches, and it cannot find the lower edge either.

Rule: the latch-up stage finds the window edges from the ring's large-signal static states, solved from the device tables at each corner and tested for stability, and allows no stable static state inside the window. The midpoint eigenvalue is kept only as the start-up condition.

State: the latch-up stage is not built. With the differential kick at tt, the first-cut ring oscillated at 49.3 MHz with feedforward equal to the inverter width, and still at 29.2 MHz with full swing with feedforward twice the inverter width. The plan's statement that twice the inverter width latched was not reproduced, and the over-sized feedforward fault must be chosen from the window that the stage finds. The rule is in the reason of the ``ringsizer:latchup`` row.
