Second review of the plan
=========================

These cases were raised by reading the plan and the specification. Each one that held for the plan is entered here with the rule that the project now keeps and the state of the part it concerns. Figures come from ngspice runs of the first-cut ring at schematic level (inverter nfet 0.84/0.15 um, pfet 1.68/0.15 um, feedforward nfet 0.42/0.15 um, pfet 0.84/0.15 um, 24 stages, an ideal 20 uA into VOSC), made while the column strip was built.

Array load on VBP
-----------------

VBP drives the gate of the bias PMOS in every column, so the replica loop sees the gate, decoupling and wire capacitance of the whole array. A lock bench with the replica alone, or with one column, passes while the real array slews for tens of microseconds or rings.

Rule: the design file states the greatest column count. The lock, transfer and supply-step benches load VBP with that many columns' capacitance, and the pump and filter are sized for it.

State: the replica loop is not built. The case stands in the pending list as ``ringsizer:miss:vbp_array_load``.

Crossings judged by a bench that cannot miss
--------------------------------------------

The plan runs the shortest bench of each block at the corner crossings. That bench is the mismatch bench, whose only row is a sigma over 30 samples at tt, so one run at a crossing has no limit to miss. It also holds VBP fixed and leaves out the loop and the pixel.

Rule: at each crossing the transfer bench of both blocks and the core lock bench are run and held to the locked limits.

State: no crossing has been run. The rule is in the reason of the ``ringsizer:crossings`` row.

Skewed process corners
----------------------

The range covers every process corner of the kit, but the CI corners and the crossings all move NMOS and PMOS together. A level shifter in the replica loop whose NMOS must overpower PMOS devices on VDD can fail to toggle at sf, and the loop then never locks.

Rule: sf and fs at the supply and temperature extremes join the crossings, with the lock and transfer benches.

State: not run. The rule is in the reason of the ``ringsizer:crossings`` row.

Window edges from the midpoint eigenvalue
-----------------------------------------

A linearisation at the midpoint cannot see a latched state with nodes near the rails, so it places the upper edge of the feedforward window far above any ratio that latches, and it cannot find the lower edge either.

Rule: the latch-up stage finds the window edges from the ring's large-signal static states, solved from the device tables at each corner and tested for stability, and allows no stable static state inside the window. The midpoint eigenvalue is kept only as the start-up condition.

State: the latch-up stage is not built. With the differential kick at tt, the first-cut ring oscillated at 49.3 MHz with feedforward equal to the inverter width, and still at 29.2 MHz with full swing with feedforward twice the inverter width. The plan's statement that twice the inverter width latched was not reproduced, and the over-sized feedforward fault must be chosen from the window that the stage finds. The rule is in the reason of the ``ringsizer:latchup`` row.
