Column strip cco_column
=======================

The column strip holds one current-controlled ring oscillator and its bias source. A long-channel PMOS, whose gate VBP is shared by every column, feeds the ring's supply node VOSC from VDDC. The column's signal current enters the same node through IIN, so the frequency rises with the signal. The ring has 24 pseudo-differential delay cells, each made of two inverters held in antiphase by cross-coupled transmission gates, and its last stage crosses over to make the differential loop inverting.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - VDDC
     - supply
     - column supply, 1.8 V
   * - VSS
     - ground
     - the one ground, and the only net that taps the substrate
   * - VBP
     - in
     - bias gate, shared by all columns
   * - IIN
     - in
     - signal current into VOSC (the ring's supply node and n-well)
   * - P0..P23, N0..N23
     - out
     - the 48 phases, labelled in place on each stage's output metal

Devices
-------

The sizes are those of ``designs/column.toml``, with the reference ratios of PMOS about twice NMOS width and inverter about twice feedforward width.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - fingers
   * - inverter pull-down
     - nfet_01v8
     - 0.84
     - 0.15
     - 1
   * - inverter pull-up
     - pfet_01v8
     - 1.68
     - 0.15
     - 1
   * - feedforward NMOS
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - feedforward PMOS
     - pfet_01v8
     - 0.84
     - 0.15
     - 1
   * - bias source
     - pfet_01v8
     - 16
     - 1
     - 4

The zero-input bias is 24 uA and full scale is 18 uA of IIN. The bias PMOS has an Early voltage near 38 V at 30 uA (tt, ngspice operating points at 0.5 V and 1.0 V across it).

Layout
------

The ring is folded into two columns of 12 stages, stages 0 to 11 going up on the left and 12 to 23 coming down on the right, so that the link from stage 11 to 12 and the crossed-over link from stage 23 to stage 0 stay short. The PMOS of both columns share one n-well on VOSC in the middle of the strip, with an n-tap stripe and the VOSC rail. The NMOS sit outside, with the VSS rails over substrate tap stripes at the outer edges. The bias PMOS sits at the top in an n-well of its own on VDDC, and its guard ring is that well's tap.

The place stage also writes each net's wiring geometry (``build/gds/cco_column.wires.json``), and ``ringsizer.wirecap`` turns it into capacitances with the coefficients of the kit's Magic technology file. The mean phase-node wire capacitance is 4.0 fF with the nominal coefficients, 5.1 fF with the high ones (hrhc) and 3.6 fF with the low ones (lrlc). P11, N11, P23 and N23 carry about 5.4 fF because of the links between the two columns. With the nominal coefficients the estimate lies within 0.55 % of ``signoff extract signoff/core.toml cco_column`` on every phase node, at commit 35043cc. ``tests/test_wirecap.py`` holds it to Magic's extraction of the same strip with each of the three variants, within 2 % on the mean of the phase nodes and 3 % on each.

Delay model
-----------

The ``characterise`` stage sweeps nfet_01v8 and pfet_01v8 in ngspice over W, L, VGS, VDS and VSB at every process and temperature of the tool's corner list, and stores currents, conductances, terminal charges, overlap and junction capacitances in ``build/lut``. The ``predict`` stage takes every coefficient from these tables, the drawn devices and the strip's wiring, and none from a simulation of the ring.

The ring current is I = 2 M f C V_OSC + I_short + I_leak, with M the number of stages. The terms are found as follows.

- C V_OSC is the charge that a phase node takes from VOSC in one cycle. It is the change of the charges on every terminal at the node (channel, overlap and the junctions at the drawn areas and perimeters) between the ring's two static states. The edges of neighbouring stages overlap, so every neighbour is taken as switching with the node, and a coupling to a node that moves the same way carries no charge. Wire couplings are weighted the same way, by ``predict.coupling_factor``.
- The stage delay is C V_OSC / 2 over the inverters' effective current, the mean of the current with the input switched and the output at half swing and with the input at half swing and the whole swing across the device. The feedforward gates add no drive to a travelling edge, because each passes on to the next node what it takes from the previous one. The frequency is 1 / (2 M t_d).
- I_short is the charge that passes from VOSC to VSS while a node's inverter still holds the old level and the feedforward gate from the previous node and the inverter's other device push against it. Each edge ramps linearly over twice the stage delay. At tt and 24 uA it is about 17 % of the ring current.
- I_leak is the off current of the inverters.

For a ring current, the model solves for V_OSC and gives f. KCCO follows from f = (I - I_short - I_leak) / (2 M C V_OSC), with dV_OSC/dI along the ring's own current-voltage curve. ``ringsizer predict`` prints f, KCCO, V_OSC, C and the losses at zero, mid and full scale at every corner, at the corner's supply and at 100 mV less. The frequency at a given ring current does not depend on the supply, so the two supply rows differ only in the voltage left across the bias source, which is printed beside its saturation voltage.

The charge between the static states agrees with an ngspice run of the node's eight devices within 3 % (``tests/test_predict.py``). On ideal currents, the model without wires lies within 5.4 % of ngspice runs of the first-cut ring at tt, at ss and -40 C and at ff and 85 C, at 20 uA and 30 uA, both with the drawn areas and without them (``tests/cases/ring_ideal_current.toml``). The ff and 85 C figures of that case (72.9 MHz and 103.4 MHz without the areas) do not reproduce the probe figures given in the design review (60.7 MHz and 86.0 MHz). The probe figures are five sixths of these at both currents, and the tt and ss figures match the probe within 0.2 %.

The transfer bench compares the model with the extracted column at the bench's corner. signoff extracts the wiring once with the nominal coefficients and simulates that netlist at every corner, so the bench's model takes the nominal wiring too. The design-time prediction of ``ringsizer predict`` takes each corner's own wiring coefficients. At ss_hot with the high coefficients it gives a span of 19.96 MHz (36.71 MHz at zero input and 56.67 MHz at full scale), below the 20 MHz row, while the extracted netlist that signoff simulates at ss_hot carries the nominal wiring and spans 24.2 MHz. The case stands in the pending list as ``ringsizer:miss:span_high_rc_wiring``.

Measured figures
----------------

The figures below come from ``signoff run signoff/core.toml`` in ``make test`` on commit 6ffbe79, on the netlist extracted from the layout. VBP came from a diode-connected PMOS of the bias source's size on a 24 uA sink in the testbench, because the replica loop is not built yet. The ring current is the measured VDDC current of each step.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - span (MHz)
     - 24.28
     - 24.20
     - 24.39
     - 20 or more
   * - deviation from the best-fit line (% of span)
     - 0.89
     - 1.08
     - 0.62
     - 2 or less
   * - column current at mid-scale (uA)
     - 32.8
     - 32.5
     - 33.0
     - 40 or less
   * - frequency at mid-scale (MHz)
     - 52.40
     - 53.09
     - 49.24
     -
   * - predicted frequency at the measured current (MHz)
     - 53.41
     - 51.67
     - 52.56
     -
   * - frequency prediction error (%)
     - 1.9
     - 2.7
     - 6.7
     - 15 or less
   * - KCCO, least-squares slope over the ring current (MHz/uA)
     - 1.352
     - 1.350
     - 1.358
     -
   * - predicted KCCO (MHz/uA)
     - 1.289
     - 1.229
     - 1.329
     -
   * - KCCO prediction error (%)
     - 4.7
     - 9.0
     - 2.1
     - 15 or less

The strip is 11.04 um wide and 57.44 um tall (limit 20 um wide). That signoff run took 915 s of CPU time for the transfer bench at the three corners and the kcco_stages fault, which rebuilds from the size stage and runs the bench again at each corner.

The model reads the slope of frequency against current 2 % to 9 % low, and the frequency is within the 5 % target at tt and ss_hot but not at ff_cold. The rings on ideal currents and the stages relation show KCCO low in the same direction (8 % at tt on the netlist with the drawn areas). The first-cut ring on ideal currents shows one cause. At tt the charge that the simulated ring draws per node and cycle beyond the node's own (I / 2 M f less the model's node charge at the simulated V_OSC) is 1.42 fC at 20 uA and 1.47 fC at 30 uA, while the model's crowbar term rises from 1.28 fC to 1.48 fC. The crowbar term grows with V_OSC faster than the simulated ring's, which flattens the model's frequency against current.

Note that the extracted ring runs at about half the frequency of the LVS netlist, which carries no junction capacitance. At tt and 20 uA the LVS netlist ran at 70.5 MHz, the netlist with the drawn areas at 52.6 MHz, and the extracted one at 34.1 MHz (the last in ``signoff run signoff/core.toml`` on commit 8046c69, with a first cut of 20 uA of bias and 12 uA of full scale, which gave a span of only 16.8 to 17.1 MHz, so both were raised).

Reference relations
-------------------

``ringsizer relations`` emits the ring with 12, 24 and 48 stages, simulates each with the drawn areas at tt on ideal currents from the zero-input to the full-scale current, and compares the ratios of the least-squares KCCO with the model's ratios and with one half, within 5 %. The report is ``reports/relations.md``, a copy of what the stage wrote in ``build/reports`` in ``make test`` on commit 6ffbe79. Both ratios are met. The check is a weak one for this model, whose frequency at a given current is proportional to 1 / M apart from the leakage, and in the simulations f M is constant to 1e-4.
