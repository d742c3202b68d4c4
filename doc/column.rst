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

The inverters are those of ``designs/column.toml``, with the PMOS twice the NMOS width. The feedforward gate is placed by the size stage inside the latch-free window (see Feedforward window) with the design file's margin of 100 %, so that each edge lies at least a factor of two from the drawn width at every corner of the tool's list. The least width that keeps that margin is 0.19 um, below the kit's least width, so the gate is drawn at 0.42 um and the inverter is twice the feedforward width, as in the reference.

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

Feedforward window
------------------

The ``latchup`` stage solves the ring's DC equations from the device tables for its static states, with VOSC set by the ring current and held at the supply where a state draws less than that current, because the bias source cannot lift it higher. The solver starts from the midpoint and from the rail patterns that the ring's symmetry allows (common-mode, differential with one, three and five walls, and alternating stages), and steps by a pseudo-transient Newton's method, because plain Newton's method stalls on the kinks of the piecewise-linear tables. Each state is classified by its pattern and tested for stability by the eigenvalues of its Jacobian with the node capacitances of the tables, VOSC being held. The lower edge of the window is the largest feedforward width with a stable common-mode state, and the upper edge the smallest width with a stable differential state, each bisected on a log scale between 0.001 and 8 inverter widths. The midpoint's fastest-growing eigenvalue is reported as the start-up condition, which needs a growing complex pair. The stage writes ``build/latchup/column.json`` and never stops the build.

At the zero-input and full-scale currents of every corner of the tool's list, the lower edge lies between 0.005 um (sf_cold, zero input) and 0.094 um (ss_hot and ss_low_rc, full scale), no stable differential state exists up to 6.72 um, the drawn width holds no stable static state, and the midpoint grows as a complex pair (``ringsizer latchup`` at commit f5f8b4e). The least margin is 346 % to the lower edge, at ss_hot and full scale. The common-mode latch is lost at so small a width because the ring is fed by a current: the fights through the gates pull VOSC down until the inverters lose their gain.

The feedforward window relation holds these edges to ngspice at tt, ss_hot and ff_cold at the zero-input current, with runs 25 % inside and outside each edge, started from equal nodes and from the edge's latched pattern forced on two stages, and a bisection for the simulated edge, which must lie within 20 % of the predicted one (``reports/relations.md``, made by ``ringsizer relations`` on commit f5f8b4e). The miss at ff_cold stands in the pending list. The equal start oscillated outside the lower edge too, so the oscillation and the common-mode latch coexist there.

.. list-table::
   :header-rows: 1

   * - corner
     - lower edge, predicted (um)
     - lower edge, simulated (um)
     - relation
   * - tt
     - 0.0521
     - 0.051
     - met
   * - ss_hot
     - 0.0801
     - 0.0965
     - met, 17 % apart
   * - ff_cold
     - 0.0154
     - 0.0126
     - missed, 22 % apart

The plan expects a differential latch past an upper edge. Neither the tables nor ngspice show one. Runs from a forced differential pattern oscillated up to three inverter widths at the three corners, and from the transfer bench's kick the ring still carried a travelling edge at 20 inverter widths at every CI corner (about 1.3 to 1.5 MHz, too slow to count in the run) and at 100 inverter widths at tt. The wider gates slow the ring instead of stopping it. The over-sized feedforward fault (``tests/faults/ff_oversize.patch``) therefore cannot be a width that stops the ring. It draws the gate at the inverter's width, twice the placed width, which the delay model puts at spans of 15.8 to 19.9 MHz at the CI corners, and the span row must fail.

At the four sf and fs crossings, the extracted strip oscillated with one travelling edge from a forced differential pattern, a forced common-mode pattern and equal nodes, at 24 uA and 42 uA on an ideal current (``python -m ringsizer.ffratio crossings`` on the netlist of ``signoff extract signoff/core.toml cco_column``, with the strip of commit f5f8b4e).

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

The transfer bench holds nine steps of 0.2 us after 0.2 us of settling. The post script refuses a step that holds fewer than three crossings at the lowest zero-input frequency that the tool predicts over its corner list (23.13 MHz at sf_cold, which gives four in the 199 ns counting window), and a step without a frequency sets the span to 0, so that the span row fails instead of reading the stopped step as a larger span. With these steps, ``signoff run signoff/core.toml`` on commit f5f8b4e gives every figure of the table within 0.01 MHz and 0.05 percentage points.

At the crossings of the operating range, ``make crossings`` on commit f5f8b4e ran the transfer bench on the extracted strip and met the span, linearity, current and prediction rows at every one. The high and low wiring crossings give the figures of ff_cold and ss_hot, because signoff extracts the wiring with the nominal coefficients. At sf, 1.98 V and -40 C, the case of the design review whose zero-input step read 0 MHz with 0.1 us steps now reads 24.78 MHz, and the span is 20.67 MHz.

.. list-table::
   :header-rows: 1

   * - crossing
     - corner
     - span (MHz)
     - deviation (% of span)
     - current at mid-scale (uA)
     - frequency at zero input (MHz)
   * - ss_cold
     - ss, 1.62 V, -40 C
     - 21.99
     - 0.67
     - 32.2
     - 31.99
   * - ff_hot
     - ff, 1.62 V, 85 C
     - 27.10
     - 0.98
     - 32.9
     - 43.65
   * - ff_high_rc
     - ff, 1.98 V, -40 C, high R and C
     - 24.39
     - 0.62
     - 33.0
     - 36.79
   * - ss_low_rc
     - ss, 1.62 V, 85 C, low R and C
     - 24.20
     - 1.07
     - 32.5
     - 40.56
   * - sf_hot
     - sf, 1.62 V, 85 C
     - 23.76
     - 0.74
     - 32.3
     - 36.25
   * - fs_hot
     - fs, 1.62 V, 85 C
     - 25.31
     - 0.72
     - 33.1
     - 37.77
   * - sf_cold
     - sf, 1.98 V, -40 C
     - 20.67
     - 0.46
     - 32.3
     - 24.78
   * - fs_cold
     - fs, 1.98 V, -40 C
     - 25.09
     - 0.83
     - 33.3
     - 40.45

The strip is 11.04 um wide and 57.44 um tall (limit 20 um wide). That signoff run took 915 s of CPU time for the transfer bench at the three corners and the kcco_stages fault, which rebuilds from the size stage and runs the bench again at each corner.

The model reads the slope of frequency against current 2 % to 9 % low, and the frequency is within the 5 % target at tt and ss_hot but not at ff_cold. The rings on ideal currents and the stages relation show KCCO low in the same direction (8 % at tt on the netlist with the drawn areas). The first-cut ring on ideal currents shows one cause. At tt the charge that the simulated ring draws per node and cycle beyond the node's own (I / 2 M f less the model's node charge at the simulated V_OSC) is 1.42 fC at 20 uA and 1.47 fC at 30 uA, while the model's crowbar term rises from 1.28 fC to 1.48 fC. The crowbar term grows with V_OSC faster than the simulated ring's, which flattens the model's frequency against current.

Note that the extracted ring runs at about half the frequency of the LVS netlist, which carries no junction capacitance. At tt and 20 uA the LVS netlist ran at 70.5 MHz, the netlist with the drawn areas at 52.6 MHz, and the extracted one at 34.1 MHz (the last in ``signoff run signoff/core.toml`` on commit 8046c69, with a first cut of 20 uA of bias and 12 uA of full scale, which gave a span of only 16.8 to 17.1 MHz, so both were raised).

Reference relations
-------------------

``ringsizer relations`` runs three relations against ngspice and writes one report, ``reports/relations.md``, a copy of what the stage wrote in ``build/reports`` on commit f5f8b4e. A missed relation passes the stage only while its row stands in the pending list.

.. list-table::
   :header-rows: 1

   * - relation
     - what is compared
     - result
   * - stages
     - KCCO(48)/KCCO(24) and KCCO(24)/KCCO(12) from rings of 12, 24 and 48 stages at tt on ideal currents, against the model's ratios and one half, within 5 %
     - met. The check is a weak one for this model, whose frequency at a given current is proportional to 1 / M apart from the leakage.
   * - pn_ratio
     - the PMOS-to-NMOS width ratio for equal on-resistance at V_GS = V_OSC from the tables, against ngspice's ratio for equal rise and fall delay in a chain of the ring's inverters, within 20 %, at tt, ss_hot and ff_cold
     - missed. The tables give 5.06, 3.40 and 10.15, ngspice 1.22, 0.97 and 1.26, and the reference about 2.
   * - ff_ratio
     - the feedforward window's edges, predicted against ngspice (see Feedforward window)
     - missed at ff_cold by 22 % against 20 %, met at tt and ss_hot

The pn_ratio relation compares two different criteria. At V_OSC near 1 V the pfet's threshold lies close to the supply, so its on-resistance at V_DS = 0 is three to ten times the nfet's per unit width. In the chain each stage switches only near the end of its input's swing, so the delays at half the supply hold most of the input's edge and change little with the pfet width. At tt, doubling the pfet from 1.68 um to 3.36 um shortened the 10 to 90 % rise time at stage 4 from 179 ps to 159 ps, while the fall delay grew from 172 ps to 192 ps and the rise delay from 164 ps to 176 ps (ngspice runs of the relation's chain deck with measurements added, which are not part of the stage). The delay-equal ratio is therefore weakly determined, and the on-resistance ratio does not predict it.
