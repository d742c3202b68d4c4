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

Sizing
------

``designs/column.toml`` states targets, and the size stage derives every width, length and current from them with the device tables and the delay model. No device width is typed in the design file.

.. list-table::
   :header-rows: 1

   * - target
     - value
   * - zero-input frequency at tt (the replica loop's FREF)
     - 30 MHz
   * - span at every corner of the tool's list, and its margin
     - 20 MHz, 15 %
   * - deviation from the best-fit line, and its margin
     - 2 % of span, 3 %
   * - mid-scale column current, input included
     - 27 uA or less
   * - column-to-column sigma of the mid-scale frequency at tt, and its margin
     - 2 %, 100 %
   * - column pitch
     - 20 um
   * - greatest column count
     - 1024
   * - feedforward margin to each edge of the latch-free window
     - 100 %

The ring is chosen among the inverters that lie on the device tables' own widths (nfet 0.42 or 0.84 um, pfet 0.42, 0.84 or 1.68 um and no narrower than the nfet, all at 0.15 um), so that no sizing reshapes the tables. Each candidate's feedforward gate starts at the kit's least width with the inverter's P/N ratio. For each candidate and corner the delay model gives the ring current and frequency over VOSC from 0.40 V to 1.60 V in 10 mV steps, with the drain and source diffusions that Magic's generator draws (0.29 um beside the gate) and a wiring allowance on every phase node of 3.5 fF nominal, 4.7 fF high and 3.0 fF low. The allowance is the first-cut strip's wiring rounded up, and the predict stage stops if a placed strip carries more.

- The zero-input current gives f_zero at tt, and the transfer bench holds it at every corner. It must run the slowest corner at 13.2 MHz or more, three counted crossings in a 0.25 us step with 10 % to spare.
- The full-scale current is the least that gives every corner the span with its margin. Each corner's span is taken with its own wiring coefficients, so ss_hot is sized with the high ones.
- The deviation from the best-fit line is taken at nine equally spaced inputs.
- Of the candidates that meet every target, the one of least mid-scale current is drawn.

The latch-up stage then places the feedforward gate (see Feedforward window). The bias source is searched over lengths of 0.5, 1 and 2 um, fingers of 0.84, 1.68 and 4 um and an even count of 2 to 12 fingers. A source is kept if it meets four conditions at every corner of the list.

- It stays saturated with 0.1 V to spare when the supply is 100 mV low and the input at full scale.
- VBP, the corner's supply less the source-gate voltage that carries the zero-input current at mid-scale input, is 0.35 V or more (``size.VBP_MIN_V``). VBP is the drain of the replica loop's nfet transconductor, which must stay saturated with the supply 100 mV low.
- A 100 mV supply step at mid-scale, with the gate held against the supply, moves its current by no more than 0.5 % of the full-scale current, a quarter of the supply-step row.
- The predicted column-to-column sigma at tt meets the mismatch target with its margin.

Of the sources kept, the one of least predicted sigma is drawn, and among equal sigmas the one of least gate area, then of fewest fingers (``size.rank``). The strip's VSS rails run up beside the bias source, so a guarded bias pfet wider than 10 um does not fit above the 11.04 um ring, and the search leaves it out. The floor leaves out the source of 8 um by 2 um in two fingers that the size stage drew at commit 55af775, whose VBP falls below it at ss_cold. The derived source is 24 um by 1 um in six fingers, 9.96 um wide as drawn.

The predicted sigma adds two parts. The bias source's threshold spread moves the zero-input current by gm/ID times sigma VT, which moves the mid-scale frequency by df/dI at mid-scale. Each ring role's threshold shift moves the frequency at the mid-scale current by a slope S that the delay model gives, and the 48 devices of the role shift independently, so the role adds S sigma VT / sqrt(48). sigma VT is A / sqrt(WL), with A of 3.5 mV um for nfet_01v8 and 6.3 mV um for pfet_01v8 (one device against the mean), and with the geometry factor that the kit's nfet_01v8 model applies, which is 2.6 at 0.84 by 0.15 um. The coefficients come from ``python -m ringsizer.vtmismatch``, a Monte Carlo of 200 single devices at 1 by 1 um and 4 by 4 um in the kit's tt_mm section (``tests/cases/vt_mismatch.json``). The two areas agree within 1 % for the pfet and, after the geometry factor, within 1.2 % for the nfet. The kit's own coefficients are 3.356 and 5.856 mV um, so the 200-device draw reads about 5 % high.

``ringsizer size`` prints the derived sizes, each candidate's verdict and each target's predicted figure and margin at every corner (``build/size/column.txt``). The tables below are that output, written by ``make`` at commit 91fe33f, with VBP at each corner from ``build/size/column.json`` of the same run.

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
     - 24
     - 1
     - 6

The zero-input current is 16.13 uA and full scale 20.08 uA of IIN, so the mid-scale column current is 26.17 uA. VBP at tt is 0.6823 V, 1.1177 V below VDDC, and its least value over the list is 0.391 V at ss_cold. The bias source's gm/ID at mid-scale is 12.05 at tt and 10.66 to 14.42 over the list.

.. list-table::
   :header-rows: 1

   * - corner
     - f_zero (MHz)
     - span (MHz)
     - deviation (% of span)
     - VSD - VDSAT of the bias (V)
     - VBP (V)
     - supply-step share (% of full-scale current)
   * - tt
     - 30.00
     - 27.67
     - 1.69
     - 0.570
     - 0.682
     - 0.26
   * - ss_hot
     - 26.51
     - 24.06
     - 1.89
     - 0.376
     - 0.572
     - 0.33
   * - ff_cold
     - 29.78
     - 29.73
     - 1.44
     - 0.747
     - 0.779
     - 0.24
   * - ss_cold
     - 24.50
     - 25.31
     - 1.34
     - 0.262
     - 0.391
     - 0.45
   * - ff_hot
     - 31.01
     - 30.41
     - 1.67
     - 0.495
     - 0.602
     - 0.29
   * - ff_high_rc
     - 25.29
     - 25.42
     - 1.40
     - 0.747
     - 0.779
     - 0.24
   * - ss_low_rc
     - 30.79
     - 27.78
     - 1.92
     - 0.376
     - 0.572
     - 0.33
   * - sf_hot
     - 28.53
     - 26.65
     - 1.62
     - 0.424
     - 0.542
     - 0.31
   * - fs_hot
     - 24.80
     - 28.23
     - 1.35
     - 0.422
     - 0.631
     - 0.32
   * - sf_cold
     - 13.95
     - 23.00
     - 0.28
     - 0.648
     - 0.722
     - 0.26
   * - fs_cold
     - 30.16
     - 28.75
     - 1.61
     - 0.708
     - 0.810
     - 0.24

The predicted sigma at tt is 0.829 %, 0.330 % from the ring and 0.761 % from the bias source (sigma VT 1.286 mV). It meets the target with its margin, and the row itself is judged by the mismatch bench's 30 samples (see Mismatch).

Why the current stays above 20 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The issue's aim was 20 uA at mid-scale. The candidates' verdicts show what stops each ring.

.. list-table::
   :header-rows: 1

   * - inverters n/p (um)
     - least mid-scale current (uA)
     - verdict
   * - 0.42/0.42
     - -
     - the zero-input current for 30 MHz at tt (14.07 uA) runs sf_cold at 7.42 MHz, short of 13.2 MHz
   * - 0.42/0.84
     - 24.38
     - deviation 2.74 % at ss_low_rc, above 1.94 %
   * - 0.42/1.68
     - 31.31
     - deviation 2.69 % at ss_low_rc
   * - 0.84/0.84
     - -
     - sf_cold at 10.83 MHz for 14.14 uA
   * - 0.84/1.68
     - 26.17
     - meets every target

Two targets hold the current up. At sf and -40 C the slow nfet leaves the ring nearly stopped at low currents, so the zero-input current that the bench holds at every corner must stay near 16 uA for sf_cold to count three crossings in a step. The span at ss_hot with the high wiring coefficients and its 15 % margin then needs 20 uA of full scale. With the 0.2 us step of the first cut the same ring needs 28.4 uA, and the model puts the ring of 0.42/0.84 um inverters at 19.2 uA only with a 0.4 us step, where it reads a 2.9 % deviation (``size.judge`` over the cached curves, called from a script outside the tool with the step and f_zero set to the least that the sf_cold floor allows). The model's deviation from the best-fit line reads higher than the bench's. The 0.42/0.84 um ring, simulated on its extracted strip at 14 uA of zero input and 20.2 uA of full scale with 0.25 us steps, read 1.64 %, 1.70 % and 1.40 % at tt, ss_hot and ff_cold, where the model gives 2.3 % to 2.8 % (``signoff sim signoff/core.toml transfer`` in a scratch copy with that ring given). The 0.84/1.68 um ring at 15.5 uA and 20.1 uA read 1.17 %, 1.47 % and 0.72 %. The smaller ring may therefore meet the row in ngspice, but the tool sizes on its own model and keeps the larger ring.

Under the replica loop each corner's zero-input current is the one that gives FREF there. The model puts that at 18.73 uA at ss_hot, 20.19 uA at ss_cold and 30.03 uA at sf_cold for 30 MHz, so sf_cold's mid-scale current would be 40.07 uA, past the 40 uA row. The case is listed as ``ringsizer:miss:loop_current_sf_cold`` until the loop's benches exist.

Layout
------

The ring is folded into two columns of 12 stages, stages 0 to 11 going up on the left and 12 to 23 coming down on the right, so that the link from stage 11 to 12 and the crossed-over link from stage 23 to stage 0 stay short. The PMOS of both columns share one n-well on VOSC in the middle of the strip, with an n-tap stripe and the VOSC rail. The NMOS sit outside, with the VSS rails over substrate tap stripes at the outer edges. The bias PMOS sits at the top in an n-well of its own on VDDC, and its guard ring is that well's tap. Its drains join on met2 and drop to the VOSC strap down the strip's centre, between the two columns' tracks, whatever finger stands there, and its sources join the guard ring on met1.

The place stage also writes each net's wiring geometry (``build/gds/cco_column.wires.json``), and ``ringsizer.wirecap`` turns it into capacitances with the coefficients of the kit's Magic technology file. The mean phase-node wire capacitance is 4.0 fF with the nominal coefficients, 5.1 fF with the high ones (hrhc) and 3.6 fF with the low ones (lrlc). P11, N11, P23 and N23 carry about 5.4 fF because of the links between the two columns. With the nominal coefficients the estimate lies within 0.55 % of ``signoff extract signoff/core.toml cco_column`` on every phase node, at commit 35043cc. ``tests/test_wirecap.py`` holds it to Magic's extraction of the same strip with each of the three variants, within 2 % on the mean of the phase nodes and 3 % on each.

Delay model
-----------

The ``characterise`` stage sweeps nfet_01v8 and pfet_01v8 in ngspice over W, L, VGS, VDS and VSB at every process and temperature of the tool's corner list, and stores currents, conductances, terminal charges, overlap and junction capacitances in ``build/lut``. The ``predict`` stage takes every coefficient from these tables, the drawn devices and the strip's wiring, and none from a simulation of the ring.

The ring current is I = 2 M f C V_OSC + I_short + I_leak, with M the number of stages. The terms are found as follows.

- C V_OSC is the charge that a phase node takes from VOSC in one cycle. It is the change of the charges on every terminal at the node (channel, overlap and the junctions at the drawn areas and perimeters) between the ring's two static states. The edges of neighbouring stages overlap, so every neighbour is taken as switching with the node, and a coupling to a node that moves the same way carries no charge. Wire couplings are weighted the same way, by ``model.coupling_factor``.
- The stage delay is C V_OSC / 2 over the inverters' effective current, the mean of the current with the input switched and the output at half swing and with the input at half swing and the whole swing across the device. The feedforward gates add no drive to a travelling edge, because each passes on to the next node what it takes from the previous one. The frequency is 1 / (2 M t_d).
- I_short is the charge that passes from VOSC to VSS while a node's inverter still holds the old level and the feedforward gate from the previous node and the inverter's other device push against it. Each edge ramps linearly over twice the stage delay. At tt and 24 uA it is about 17 % of the ring current.
- I_leak is the off current of the inverters.

For a ring current, the model solves for V_OSC and gives f. KCCO follows from f = (I - I_short - I_leak) / (2 M C V_OSC), with dV_OSC/dI along the ring's own current-voltage curve. ``ringsizer predict`` prints f, KCCO, V_OSC, C and the losses at zero, mid and full scale at every corner, at the corner's supply and at 100 mV less. The frequency at a given ring current does not depend on the supply, so the two supply rows differ only in the voltage left across the bias source, which is printed beside its saturation voltage.

The charge between the static states agrees with an ngspice run of the node's eight devices within 3 % (``tests/test_predict.py``). On ideal currents, the model without wires lies within 5.4 % of ngspice runs of the first-cut ring at tt, at ss and -40 C and at ff and 85 C, at 20 uA and 30 uA, both with the drawn areas and without them (``tests/cases/ring_ideal_current.toml``). The ff and 85 C figures of that case (72.9 MHz and 103.4 MHz without the areas) do not reproduce the probe figures given in the design review (60.7 MHz and 86.0 MHz). The probe figures are five sixths of these at both currents, and the tt and ss figures match the probe within 0.2 %.

The transfer bench compares the model with the extracted column at the bench's corner. signoff extracts the wiring once with the nominal coefficients and simulates that netlist at every corner, so the bench's model takes the nominal wiring too. The predict stage writes that model's f, KCCO and VOSC against the ring current at every corner (``build/predict/bench.json``), over VOSC in 0.5 mV steps from the VOSC of 0.75 times the zero-input current to that of 1.25 times the full-scale ring current, and the post script interpolates it at the measured currents without importing the model. The design-time prediction of ``ringsizer predict`` takes each corner's own wiring coefficients, and the size stage sizes ss_hot with the high ones, so the span there is 24.06 MHz in the sizing table against the 20 MHz row. The first cut, whose devices and currents were given in its design file, had given 19.96 MHz there, and that case is mended.

Feedforward window
------------------

The ``latchup`` stage solves the ring's DC equations from the device tables for its static states, with VOSC set by the ring current and held at the supply where a state draws less than that current, because the bias source cannot lift it higher. The solver starts from the midpoint and from the rail patterns that the ring's symmetry allows (common-mode, differential with one, three and five walls, and alternating stages), and steps by a pseudo-transient Newton's method, because plain Newton's method stalls on the kinks of the piecewise-linear tables. Each state is classified by its pattern and tested for stability by the eigenvalues of its Jacobian with the node capacitances of the tables, VOSC being held. The lower edge of the window is the largest feedforward width with a stable common-mode state, and the upper edge the smallest width with a stable differential state, each bisected on a log scale between 0.001 and 8 inverter widths. The midpoint's fastest-growing eigenvalue is reported as the start-up condition, which needs a growing complex pair. The stage writes ``build/latchup/column.json`` and never stops the build.

At the zero-input and full-scale currents of every corner of the tool's list (16.13 uA and 36.21 uA), the lower edge lies between 0.004 um (sf_cold, zero input) and 0.087 um (ss_hot and ss_low_rc, full scale), no stable differential state exists up to 6.72 um, the drawn width holds no stable static state, and the midpoint grows as a complex pair (``ringsizer latchup`` at commit 55af775). The least margin is 382 % to the lower edge, at ss_hot and full scale. At the first cut's 24 uA and 42 uA the edges lay between 0.005 um and 0.094 um (commit f5f8b4e). The common-mode latch is lost at so small a width because the ring is fed by a current: the fights through the gates pull VOSC down until the inverters lose their gain.

The feedforward window relation holds these edges to ngspice at tt, ss_hot and ff_cold at the zero-input current, with runs 25 % inside and outside each edge, started from equal nodes and from the edge's latched pattern forced on two stages, and a bisection for the simulated edge, which must lie within 20 % of the predicted one (``reports/relations.md``, made by ``ringsizer relations`` at commit 55af775, at 16.13 uA). The misses at ss_hot and ff_cold stand in the pending list. The equal start oscillated outside the lower edge too, so the oscillation and the common-mode latch coexist there.

.. list-table::
   :header-rows: 1

   * - corner
     - lower edge, predicted (um)
     - lower edge, simulated (um)
     - relation
   * - tt
     - 0.0484
     - 0.0491
     - met
   * - ss_hot
     - 0.0699
     - 0.0895
     - missed, 22 % apart
   * - ff_cold
     - 0.0133
     - 0.0102
     - missed, 30 % apart

At the first cut's 24 uA the same relation gave 0.0521 against 0.051 um at tt, 0.0801 against 0.0965 um at ss_hot and 0.0154 against 0.0126 um at ff_cold (commit f5f8b4e). The simulated edges sit at a few percent of the placed 0.42 um in every case.

The plan expects a differential latch past an upper edge. Neither the tables nor ngspice show one. Runs from a forced differential pattern oscillated up to three inverter widths at the three corners, and from the transfer bench's kick the ring still carried a travelling edge at 20 inverter widths at every CI corner (about 1.3 to 1.5 MHz, too slow to count in the run) and at 100 inverter widths at tt. The wider gates slow the ring instead of stopping it. The over-sized feedforward fault (``tests/faults/ff_oversize.patch``) therefore cannot be a width that stops the ring. It draws the gate at twice the inverter's width, four times the placed width, after every other size is derived. In its run within ``signoff run signoff/core.toml`` at commit 55af775 the extracted ring still oscillated and spanned 12.5, 12.1 and 13.2 MHz at tt, ss_hot and ff_cold, and the predict stage put sf_cold at 5.68 MHz at zero input, too slow for the bench's step, so the span was read as 0 and the span row failed. The inverter's width alone, which the first cut's fault drew, would leave the derived design's span at 20.8 to 22.7 MHz in the model at the CI corners, and would not fail the row.

At the four sf and fs crossings, the extracted strip oscillated with one travelling edge from a forced differential pattern, a forced common-mode pattern and equal nodes, at 24 uA and 42 uA on an ideal current (``python -m ringsizer.ffratio crossings`` on the netlist of ``signoff extract signoff/core.toml cco_column``, with the first cut's strip of commit f5f8b4e). It was not run again for the derived design, whose ring devices are the same and whose bias source (24 um by 1 um in six fingers) is wider than the first cut's (16 um by 1 um in four).

Measured figures
----------------

The figures below come from ``signoff run signoff/core.toml`` on the netlist extracted from the layout, run by ``make test`` at commit 91fe33f with the bias source of 24 um by 1 um. VBP came from a diode-connected PMOS of the bias source's size on a 16.13 uA sink in the testbench, because the replica loop is not built yet. The ring current is the measured VDDC current of each step.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - span (MHz)
     - 28.35
     - 28.56
     - 27.96
     - 20 or more
   * - deviation from the best-fit line (% of span)
     - 1.21
     - 1.45
     - 0.80
     - 2 or less
   * - column current at mid-scale (uA)
     - 26.05
     - 25.89
     - 26.28
     - 40 or less
   * - frequency at zero input (MHz)
     - 28.35
     - 28.87
     - 25.50
     -
   * - frequency at mid-scale (MHz)
     - 43.08
     - 43.83
     - 39.86
     -
   * - predicted frequency at the measured current (MHz)
     - 44.52
     - 43.22
     - 43.34
     -
   * - frequency prediction error (%)
     - 3.3
     - 1.4
     - 8.7
     - 15 or less
   * - KCCO, least-squares slope over the ring current (MHz/uA)
     - 1.414
     - 1.425
     - 1.395
     -
   * - predicted KCCO (MHz/uA)
     - 1.385
     - 1.328
     - 1.417
     -
   * - KCCO prediction error (%)
     - 2.0
     - 6.8
     - 1.5
     - 15 or less

At ss_hot the span is 19 % above the sizing table's, because signoff simulates that corner with the nominal wiring while the size stage sizes it with the high coefficients. At tt and ff_cold the two lie within 6 %. The first cut (24 uA of zero input and 18 uA of full scale) drew 32.5 to 33.0 uA at mid-scale and spanned 24.20 to 24.39 MHz (commit 6ffbe79).

The transfer bench holds nine steps of 0.25 us after 0.25 us of settling, and the emit stage writes it with the sizing's currents and bias source (``benches/transfer.sp``). The post script reads the span as 0 when a step holds fewer than three crossings at the lowest zero-input frequency that the tool predicts over its corner list (13.95 MHz at sf_cold, which gives three in the 249 ns counting window), and a step without a frequency also sets the span to 0, so that the span row fails instead of reading a ring too slow for the bench as a larger span.

The transfer and mismatch benches hold ngspice's time step to 100 ps. Up to commit 497c9d2 they held it to 20 ps. Each bench was run once at both steps on the netlist that ``signoff run signoff/core.toml`` extracted in the ``.ci/run`` of that commit, in ngspice with signoff's start-up file, and every figure moved by less than a tenth of its row's limit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 20 / 100 ps
     - ss_hot, 20 / 100 ps
     - ff_cold, 20 / 100 ps
     - a tenth of the limit
   * - span (MHz)
     - 28.455 / 28.380
     - 28.684 / 28.560
     - 28.163 / 28.018
     - 2
   * - deviation from the best-fit line (% of span)
     - 1.148 / 1.210
     - 1.428 / 1.446
     - 0.721 / 0.801
     - 0.2
   * - column current at mid-scale (uA)
     - 26.047 / 26.047
     - 25.961 / 25.961
     - 26.104 / 26.104
     - 4
   * - frequency prediction error (%)
     - 3.248 / 3.347
     - 1.512 / 1.406
     - 8.611 / 8.744
     - 1.5
   * - KCCO prediction error (%)
     - 2.294 / 2.032
     - 7.257 / 6.860
     - 1.121 / 1.642
     - 1.5

The 30 mismatch samples gave a sigma over mean of 0.013755 at 20 ps and 0.013744 at 100 ps (a tenth of the limit is 0.002), and no sample's frequency moved by more than 0.11 %. The three transfer runs took 452 to 467 s of CPU time each at 20 ps and 93 to 116 s at 100 ps, run three at a time, and the 30 mismatch samples took 352 s at 100 ps, eight at a time. The 20 ps samples were not run again beside them, and took 49 to 54 s each in the ``.ci/run``, where they shared the cores with the transfer runs. A 200 ps run at tt with 0.14 us steps and without signoff's start-up file moved the deviation by 0.17 points and the KCCO error by 1.3 points from a 20 ps run in the same set-up, too close to a tenth of those limits, so 200 ps was not taken. At 100 ps, steps of 0.14 us and 0.25 us gave the same figures to four digits. The table of measured figures above holds figures measured at 100 ps.

The strip is 11.04 um wide and 57.44 um tall (limit 20 um wide). The signoff run of the measured figures took 1996 s of CPU time and 398 s elapsed for the transfer, lock and supply-step benches at the three corners, the mismatch bench's 30 samples and both faults, each of which rebuilds from the size stage and runs the transfer bench again at each corner. The run of the earlier figures at commit 55af775, without the lock and supply-step benches, took 4141 s of CPU time and 941 s elapsed, sharing the machine with a run of the relations stage. In the ``make test`` of ``.ci/run`` on a fresh clone of commit 3c150aa, with the figures of commit 55af775, it took 3967 s of CPU time and 745 s elapsed, after the relations stage's 4650 s and 1255 s, and the whole of ``.ci/run`` took 2646 s. At commit 7ef0c38, whose ``make test`` ran the unit tests, the relations in short form and signoff side by side on the 8 cores, the same figures came out, but ``signoff run signoff/core.toml`` took 8762 s of CPU time and 2123 s elapsed and the relations 4144 s and 1158 s, and the transfer runs of the spec check took 1335 s each where the runs of its fault checks, sharing the cores with fewer runs, took about half of that. ``make test`` therefore runs its parts one after another.

With the 100 ps step, ``.ci/run`` on a fresh clone of commit 1762058 with an empty HOME took 1048 s, against 2421 s at commit 497c9d2 with the 20 ps step. Both ran on the same 8-core machine, and its parts took the times below.

.. list-table::
   :header-rows: 1

   * - part of ``make test``
     - 497c9d2, CPU / elapsed (s)
     - 1762058, CPU / elapsed (s)
   * - build (``make``), with the latch-up, emit and draw stages side by side at 1762058
     - 2724 / 478
     - 2628 / 427
   * - unit tests
     - 812 / 142
     - 768 / 118
   * - relations in short form
     - 3193 / 468
     - 850 / 127
   * - ``signoff run signoff/core.toml``
     - 6997 / 1296
     - 2046 / 347
   * - ``signoff run signoff/pixel.toml``
     - 2 / 2
     - 2 / 1

In the run of 1762058 the spec check took 128 s and the fault checks 218 s.

The model reads the slope of frequency against current 2.0 % and 6.8 % low at tt and ss_hot and 1.5 % high at ff_cold, and the frequency is within 5 % at tt and ss_hot and 8.7 % high at ff_cold (the first cut gave 2 % to 9 % low slopes). The rings on ideal currents and the stages relation show KCCO low in the same direction (8 % at tt on the netlist with the drawn areas). The first-cut ring on ideal currents shows one cause. At tt the charge that the simulated ring draws per node and cycle beyond the node's own (I / 2 M f less the model's node charge at the simulated V_OSC) is 1.42 fC at 20 uA and 1.47 fC at 30 uA, while the model's crowbar term rises from 1.28 fC to 1.48 fC. The crowbar term grows with V_OSC faster than the simulated ring's, which flattens the model's frequency against current.

Note that the extracted ring runs at about half the frequency of the LVS netlist, which carries no junction capacitance. At tt and 20 uA the LVS netlist ran at 70.5 MHz, the netlist with the drawn areas at 52.6 MHz, and the extracted one at 34.1 MHz (the last in ``signoff run signoff/core.toml`` on commit 8046c69, with a first cut of 20 uA of bias and 12 uA of full scale, which gave a span of only 16.8 to 17.1 MHz, so both were raised).

At the crossings of the operating range, ``make crossings`` at commit 55af775 ran the transfer bench on the extracted strip and met the span, linearity, current and prediction rows at every one. The high and low wiring crossings give the figures of ff_cold and ss_hot, because signoff extracts the wiring with the nominal coefficients. sf at 1.98 V and -40 C is the slowest at zero input, 15.87 MHz against the 13.95 MHz that the size stage predicts, and spans 23.60 MHz. The run took 3084 s of CPU time and 635 s elapsed. Its verdict is FAIL, because the six rows whose benches or cells are not built have no pending rows under the name core-crossings. These crossing figures are those of the earlier bias source of 8 um by 2 um, and the transfer bench has not been run at the crossings with the present source.

.. list-table::
   :header-rows: 1

   * - crossing
     - corner
     - span (MHz)
     - deviation (% of span)
     - current at mid-scale (uA)
     - frequency at zero input (MHz)
   * - ss, 1.62 V, -40 C
     - ss_cold
     - 25.40
     - 0.78
     - 25.87
     - 22.30
   * - ff, 1.62 V, 85 C
     - ff_hot
     - 31.94
     - 1.22
     - 26.05
     - 30.49
   * - ff, 1.98 V, -40 C, high R and C
     - ff_high_rc
     - 28.16
     - 0.72
     - 26.10
     - 25.25
   * - ss, 1.62 V, 85 C, low R and C
     - ss_low_rc
     - 28.68
     - 1.43
     - 25.96
     - 28.96
   * - sf, 1.62 V, 85 C
     - sf_hot
     - 27.59
     - 0.91
     - 25.91
     - 25.57
   * - fs, 1.62 V, 85 C
     - fs_hot
     - 29.40
     - 0.78
     - 26.09
     - 25.62
   * - sf, 1.98 V, -40 C
     - sf_cold
     - 23.60
     - 0.49
     - 25.93
     - 15.87
   * - fs, 1.98 V, -40 C
     - fs_cold
     - 29.38
     - 1.05
     - 26.19
     - 28.03

Mismatch
--------

The mismatch bench (``benches/mismatch.sp``, written by the emit stage) holds VBP 1.1177 V below VDDC, the size stage's value for tt, feeds the mid-scale 10.04 uA into IIN, and kicks the ring as the transfer bench does. It runs 0.2 us, and the post script counts the rising crossings of P0 at half of VOSC after the first three. signoff runs it at tt with 30 seeds.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted by the size stage
     - measured (30 samples)
   * - sigma over mean of the mid-scale frequency (%)
     - 0.829
     - 1.505
   * - bias source's share: sigma of the column current over the zero-input current (%)
     - 1.55
     - 1.31
   * - ring's share, the frequency's sigma left after the column current is regressed out (%)
     - 0.330
     - 1.189

The measured sigma is the mismatch row of ``signoff run signoff/core.toml`` under ``make test`` at commit 91fe33f. The two shares are taken from the frequency and column current that the post script prints for each of its 30 samples, with sample sigmas (n - 1) and the frequency regressed on the column current by least squares. The predicted share of the bias source is its gm/ID at tt times sigma VT (12.05 times 1.286 mV). With the earlier source of 8 um by 2 um, at commit 55af775, the size stage predicted 0.544 % and the bench measured 1.375 %, with shares of 0.88 % predicted and 0.91 % measured for the bias source and 0.330 % and 1.140 % for the ring.

The row's limit is 2 %, so it is met with 25 % to spare, but the prediction is 1.8 times low. The bias source's share is predicted 18 % high. The ring's part is low because the delay model's slopes of frequency against the ring devices' thresholds are low. A probe of the tt deck with mismatch off and a 10 mV offset in series with the gate of every device of one role gave the slopes below (ngspice on the deck and netlist of sample 1, from a script outside the tool). With ngspice's slopes the ring's part would be 1.03 %, and the whole 1.12 % with the earlier bias source and 1.28 % with the present one.

.. list-table::
   :header-rows: 1

   * - role
     - sigma VT (mV)
     - slope in ngspice (1/V)
     - slope in the delay model (1/V)
   * - inverter NMOS
     - 25.4
     - -0.93
     - 0.23
   * - inverter PMOS
     - 12.6
     - -1.47
     - 1.23
   * - feedforward NMOS
     - 57.8
     - +1.11
     - 0.27
   * - feedforward PMOS
     - 17.8
     - +0.37
     - 0.12

The size stage's magnitudes are listed (it takes the slope's size alone). The case stands as ``ringsizer:miss:mismatch_prediction``, a strict xfail in ``tests/test_mismatch.py`` that compares the prediction with the committed samples (``tests/fixtures/mismatch_tt.csv``) within 30 %. The design file asked for a mismatch margin of 200 %, so that the under-predicted ring still left the row met. The bias source that holds VBP at its floor puts the prediction at 0.829 %, above the 0.667 % that such a margin allows, so the margin is 100 % and the row rests on the bench's 30 samples. The 30 samples took 1263 s of CPU time, 42 s a sample, in a run that shared the machine's 8 cores with other work, and 754 s, 25 s a sample, in the ``make test`` of ``.ci/run`` on a fresh clone of commit 3c150aa, against a budget of about 30 s.

Array and VDDC grid
-------------------

The array places its columns side by side at the column pitch along one VDDC bus, 1024 columns at 20 um and so 20.48 mm in the default design. The design file states the bus in its ``[grid]`` table: a 10 um wide met5 bus, fed from the chip's VDDC at every 64th column boundary (17 feeds, the array's two ends among them), which may cause a zero-input frequency spread of at most 2 % of the mid-scale frequency. Every column draws its whole ring current from the bus, the zero-input current (16.13 uA) for a dark image and the full-scale ring current (36.21 uA) for a full-scale image. The ``grid`` stage computes the bus's largest drop for both images and the spread that it causes at every corner of the tool's list, and splits each column's VBP capacitance into its shares to VDDC, VOSC and VSS. It takes the ring's currents, frequencies and KCCO from the predict stage's table, writes ``build/grid/column.txt`` and ``column.json`` in about 10 s, and reports without stopping the build. The figures of the bus fed at its two ends alone come from ``ringsizer grid`` at commit e3df5ff, run by ``make`` from a build folder that held only the device tables, with the earlier bias source of 8 um by 2 um. They were not made again for the present source. The VBP capacitance and the figures of the design's 17 feeds come from ``make`` at commit 91fe33f (``build/grid/column.txt``).

VBP line
~~~~~~~~

Each column loads VBP with the gate of its bias source and with the strip's VBP wiring. The gate's share is taken from the device tables at the zero-input current with the corner's supply less the zero-input VOSC across the device. Its channel capacitances to the source and the n-well and its source overlap return to VDDC, and its channel capacitance to the drain and its drain overlap to VOSC. The wiring's share comes from the place stage's wiring geometry with the coefficients of the corner's wiring corner, as the predict stage takes it. The substrate returns to VSS, and so do the couplings to the phase nodes, which the ring drives between VOSC and VSS. The loop's benches are to load VBP with the line of the greatest column count, 1024 times one column.

.. list-table::
   :header-rows: 1

   * - corner
     - column to VDDC (fF)
     - column to VOSC (fF)
     - column to VSS (fF)
     - line to VDDC (pF)
     - line to VOSC (pF)
     - line to VSS (pF)
   * - tt
     - 122.16
     - 3.43
     - 0.75
     - 125.09
     - 3.513
     - 0.765
   * - ss_hot
     - 119.58
     - 4.21
     - 0.77
     - 122.45
     - 4.309
     - 0.790
   * - ff_cold
     - 127.20
     - 3.03
     - 0.71
     - 130.26
     - 3.105
     - 0.723

Each column carries 121.2 to 134.3 fF over the tool's corner list (126.34 fF at tt), and the line of 1024 columns 124.1 to 137.5 pF. Of each column's capacitance, 3.7 to 5.0 fF do not return to VDDC. At tt that is 4.18 fF, of which the gate gives 1.79 fF to VOSC and the wiring 1.64 fF to VOSC and 0.75 fF to the substrate, VSS and the phase nodes.

Drop and spread
~~~~~~~~~~~~~~~

The bus's sheet resistance is the one that the kit's Magic technology file gives for the layer in the variant of the corner's wiring corner (met5: 29, 36 and 21 mohm per square, nominal, high and low). Magic's figure holds no temperature, so it is scaled to the corner's temperature by the tc1 and tc2 of the kit's resistor card for the layer, about the card's reference of 30 C. 
Between two feeds, which hold the bus at the pad ring's voltage, a column that draws I at s lowers the bus at x by r I (min(x, s) - a)(b - max(x, s)) / (b - a), with r the bus's resistance per length and a and b the feeds. Beyond the outermost feed the bus is an open end. For equal columns fed at both ends the largest drop is the array's current times the bus's resistance over 8, at the centre.

A column at the centre sees VDDC low by the drop while VBP stays, so the source-gate and source-drain voltages of its bias source both fall by the drop and its current by (gm + gds) times the drop. Its frequency moves by KCCO at the image's level times that current, 0.185 to 0.389 MHz per mV over the corners and images with the present bias source, whose gm/ID is about 12 at tt, against 0.087 to 0.175 MHz per mV with the earlier source of 8 um by 2 um. The spread is this shift as a share of the corner's mid-scale frequency.

.. list-table::
   :header-rows: 1

   * - corner
     - bus (ohm/mm)
     - dark drop (mV)
     - dark spread (%)
     - full-scale drop (mV)
     - full-scale spread (%)
   * - tt
     - 2.870
     - 121.3
     - 38.2
     - 272.4
     - 68.2
   * - ss_hot
     - 4.285
     - 181.2
     - 50.4
     - 406.7
     - 89.8
   * - ff_cold
     - 1.578
     - 66.7
     - 25.6
     - 149.8
     - 46.8
   * - ss_cold
     - 2.179
     - 92.1
     - 33.9
     - 206.8
     - 65.2
   * - ff_hot
     - 3.452
     - 145.9
     - 42.8
     - 327.6
     - 77.7
   * - ff_high_rc
     - 2.705
     - 114.4
     - 44.0
     - 256.7
     - 80.8
   * - ss_low_rc
     - 2.499
     - 105.7
     - 29.3
     - 237.2
     - 52.0
   * - sf_hot
     - 3.452
     - 145.9
     - 42.0
     - 327.6
     - 74.8
   * - fs_hot
     - 3.452
     - 145.9
     - 46.1
     - 327.6
     - 87.4
   * - sf_cold
     - 2.179
     - 92.1
     - 42.5
     - 206.8
     - 93.1
   * - fs_cold
     - 2.179
     - 92.1
     - 34.1
     - 206.8
     - 61.7

The table above is the bus fed at its two ends alone, with the earlier bias source. That grid misses the 2 % at every corner, and most at sf_cold with a full-scale image (93.1 %). Its met5 bus would have had to be about 465 um wide. The drops hold for the present source, which draws the same currents, but its slopes are about twice as steep, so the same bus would miss the limit by about twice as far. The spread is the slopes times the drop, so figures far above the limit only say how far the grid lies from it.

Fed at every 64th column boundary, as the design file states, each stretch of 64 columns between two feeds drops by its own current times its own resistance over 8, 1/256 of the drop of the bus fed at its ends, and the grid holds the spread at every corner. A feed every 128 columns held it with the earlier source, at most 1.45 % at sf_cold with a full-scale image (``make`` at commit 55fab5b). A stretch of 128 columns carries twice the current over twice the resistance, so its drop is four times that of 64 columns, and with the present source's slopes the spread would reach 3.23 % there, past the 2 %. The bus is therefore fed every 64 columns.

.. list-table::
   :header-rows: 1

   * - corner
     - dark drop (mV)
     - dark spread (%)
     - full-scale drop (mV)
     - full-scale spread (%)
   * - tt
     - 0.47
     - 0.321
     - 1.06
     - 0.574
   * - ss_hot
     - 0.71
     - 0.418
     - 1.59
     - 0.746
   * - ff_cold
     - 0.26
     - 0.223
     - 0.58
     - 0.406
   * - ss_cold
     - 0.36
     - 0.295
     - 0.81
     - 0.566
   * - ff_hot
     - 0.57
     - 0.352
     - 1.28
     - 0.640
   * - ff_high_rc
     - 0.45
     - 0.383
     - 1.00
     - 0.702
   * - ss_low_rc
     - 0.41
     - 0.243
     - 0.93
     - 0.432
   * - sf_hot
     - 0.57
     - 0.348
     - 1.28
     - 0.622
   * - fs_hot
     - 0.57
     - 0.379
     - 1.28
     - 0.719
   * - sf_cold
     - 0.36
     - 0.370
     - 0.81
     - 0.808
   * - fs_cold
     - 0.36
     - 0.295
     - 0.81
     - 0.533


Groups of columns
~~~~~~~~~~~~~~~~~

The stage reports the largest group of columns that divides the column count and holds the spread at every corner for both images, in two arrangements:

- each group fed at its own points, with the bus fed at every group boundary: 64 columns, whose largest drop gives 0.808 % at sf_cold with a full-scale image, while 128 columns would give 3.23 %;
- VBP regenerated for each group against its local VDDC, sensed at the group's centre, on the design's own bus of 17 feeds: 1024 columns, so the one line shared by the array already holds.

On the bus fed at its two ends alone, with the earlier bias source, the regenerated groups were 4 columns, which gave 1.09 %, while 8 would have given 2.52 % (commit e3df5ff). That figure was not made again for the present source.

For regenerated groups the range over the array of each column's VDDC against its group's centre is taken, about twice the largest difference, because columns on either side of a centre differ in sign. The steepest group is the one beside a feed.

Choice
~~~~~~

The default design feeds the bus every 64 columns, so one grid holds the spread, at most 0.808 % at sf_cold with a full-scale image, and VBP stays one line shared by all 1024 columns, which the replica loop drives. Fifteen feeds inside the array take fifteen straps from the chip's supply grid. VBP regenerated against the local VDDC would instead take a regenerator for every few columns (256 of 4 columns on the bus fed at its ends with the earlier source, and smaller groups with the steeper slopes of the present one), a distributed current to them, and their group-to-group mismatch in the mismatch figure. The feeds are taken as ideal, and the straps' own resistance is not modelled. The lock and supply-step benches carry the split VBP line on the replica's schematic. The transfer bench does not carry it yet, and the transfer case with VDDC offset by the computed drop is not built.

Checks
~~~~~~

``tests/test_grid.py`` holds each kind of figure to a second calculation at one point. The gate's shares and the bias source's slope are compared with an ngspice AC run of the bias pfet at the stage's operating point at tt (``tests/cases/vbp_split.sp``), the wiring's shares with Magic's extraction of ``build/gds/cco_column.gds`` with coupling capacitances, and the bus's resistance with the kit's met5 resistor in ngspice (``tests/cases/met5_resistor.sp``). The drops are compared with the closed forms for a bus fed at both ends (the array's current times the bus's resistance over 8) and at one end (over 2), and with a two-column ladder.

.. list-table::
   :header-rows: 1

   * - figure
     - grid stage
     - second calculation
     - held within
   * - gate to VDDC at tt (fF)
     - 88.81
     - 88.61, ngspice
     - 3 %
   * - gate to VOSC at tt (fF)
     - 0.647
     - 0.647, ngspice
     - 10 %
   * - gm + gds of the bias source at tt (uS)
     - 90.65
     - 90.38, ngspice
     - 3 %
   * - wiring to VDDC, nominal (fF)
     - 1.975
     - 1.975, Magic
     - 10 %
   * - wiring to VOSC, nominal (fF)
     - 0.768
     - 0.768, Magic
     - 10 %
   * - wiring to VSS and the phase nodes, nominal (fF)
     - 0.481
     - 0.465, Magic
     - 10 %
   * - met5, 10 by 1000 um at tt and 85 C (ohm)
     - 3.452
     - 3.331, ngspice
     - 10 %
   * - dark drop at tt, feeds every 128 columns (mV)
     - 1.90
     - 1.90, closed form
     - 1 ppm

The figures of this table are those of the earlier bias source of 8 um by 2 um and a feed every 128 columns, and were not made again for the present source and feeds.

The kit's ngspice library gives met5 27.5 mohm per square at tt and a width bias of 0.09 um, which put its resistor 4.3 % below Magic's figure. ngspice 45 ignores the card's reference temperature, with a warning, and refers the coefficients to its own nominal 27 C, which raises its figure by 0.9 %.

Reference relations
-------------------

``ringsizer relations`` runs three relations against ngspice. In CI it runs in short form, where each relation takes its verdict from the fewest runs that decide it:

- stages: the rings of 12, 24 and 48 stages at the zero-input and the full-scale ring current, six runs. Each run lasts for its crossings at 0.75 of the model's frequency, instead of the floor frequency, which would run the 48-stage ring at the zero-input current more than twice as long.
- pn_ratio: the chain at the two ends of the 20 % band around the tool's ratio at each corner, where the rise delay minus the fall delay must change sign.
- ff_ratio: at each corner, the runs at the two ends of the 20 % band around each predicted edge, from equal nodes and from the forced pattern at the inner end and from the forced pattern at the outer end, which must oscillate and stay latched. Where no edge is predicted, one run from the forced pattern at the far end of the bracket must oscillate.

``make relations`` runs the relations in full, with the bisections that give each simulated figure, outside CI, and copies its report to ``reports/relations.md``, which names the commit it was made at. The figures below come from its run at commit 25d6b15, which took 3077 s of CPU time and 986 s elapsed. Its ring runs step by 100 ps. At 20 ps, at commit 6b2dc73, the same run took 9721 s and 2509 s, and it gave the same verdicts, the same bisected window edges and KCCO ratios within 0.01 %, while the simulated ring frequencies were 0.1 % to 0.5 % higher. The short form with the ring runs at 100 ps took 829 s of CPU time and 124 s elapsed, against 3193 s and 468 s at 20 ps in the ``.ci/run`` of commit 497c9d2, and gave the same verdicts. A missed relation passes the stage only while its row stands in the pending list, and a met relation fails it while its row still stands there.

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
     - missed. The tables give 5.10, 3.30 and 11.14, ngspice 1.08, 0.88 and 1.07, and the reference about 2.
   * - ff_ratio
     - the feedforward window's edges, predicted against ngspice (see Feedforward window)
     - missed at ss_hot by 22 % and at ff_cold by 30 %, against 20 %, and met at tt. For the first cut at 24 uA it was missed at ff_cold alone (commit f5f8b4e).

The pn_ratio relation compares two different criteria. At V_OSC near 1 V the pfet's threshold lies close to the supply, so its on-resistance at V_DS = 0 is three to ten times the nfet's per unit width. In the chain each stage switches only near the end of its input's swing, so the delays at half the supply hold most of the input's edge and change little with the pfet width. At tt, doubling the pfet from 1.68 um to 3.36 um shortened the 10 to 90 % rise time at stage 4 from 179 ps to 159 ps, while the fall delay grew from 172 ps to 192 ps and the rise delay from 164 ps to 176 ps (ngspice runs of the relation's chain deck with measurements added, which are not part of the stage). The delay-equal ratio is therefore weakly determined, and the on-resistance ratio does not predict it.
