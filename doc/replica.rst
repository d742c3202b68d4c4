Replica bias loop
=================

The replica loop sets VBP, the bias gate that every column shares. It holds a replica of the column at zero input, a level shifter from the ring's swing to 1.8 V, a three-state phase-frequency detector against the reference clock FREF, a charge pump with its bias source, a series R-C filter returned to VDD and an nfet source follower that drives the VBP line of the array. The loop locks the replica to FREF, so the zero-input frequency of every column follows FREF over process, supply and temperature. The filter is returned to VDD, so a supply step moves VBP with the columns' sources. The line carries about 95 pF for 1024 columns, far more than any filter capacitor on the strip, so it hangs on the follower's output and stays out of the filter.

Replica strip
-------------

``ringsizer replica`` writes the schematic ``cco_replica`` with its symbol and both netlists into ``build/replica``, together with the lock bench's deck. It runs after ``ringsizer loop``, whose table gives every size of the bias source, the driver and the filter, and it takes the column's own cell and the three loop cells as they are emitted. ``make cells`` copies the LVS netlist to ``cells/cco_replica.spice``, the simulation netlist with the drawn junction areas to ``cells/sim/cco_replica.spice`` and the deck to ``benches/lock.sp``. The strip is not laid out yet.

.. list-table:: Ports of cco_replica
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - VDDR
     - supply
     - the replica's supply, joined to VDDC at the array
   * - VSS
     - ground
     - ground
   * - VBP
     - out
     - the bias gate of every column, driven by the follower
   * - FREF
     - in
     - the reference clock, 1.8 V swing

.. list-table:: Contents of cco_replica
   :header-rows: 1

   * - instance or device
     - what it is
     - nets
   * - xcolumn
     - the column's own cell cco_column, its input IIN left open, so the replica runs at zero input
     - VDDC on VDDR, VBP, phases P0 to N23
   * - xshift
     - level shifter on the phase pair P0 and N0
     - output FB
   * - xpfd
     - phase-frequency detector
     - REF on FREF, FB, UP, DN and their complements
   * - xpump
     - charge pump, UP sinking from CTRL and DN sourcing into it
     - bias input IBN, output CTRL
   * - MB1 to MB5, RB, CB
     - bias source, the gate-source voltage of MB1 across RB, mirrored by MB5 into the pump's IBN, with CB from BX to VSS to keep it from oscillating
     - BY, BX, BP, IBN
   * - MSP, MSN, MK
     - start-up, an inverter on BX that pulls BP down while the source carries no current
     - SU, BP
   * - RF, CF
     - the filter, RF (xhigh_po poly) from CTRL to FLT and the MIM capacitor CF from FLT to VDDR
     - CTRL, FLT
   * - MF
     - nfet source follower, gate on CTRL, drain on VDDR, source on VBP
     - CTRL, VBP
   * - MSK, MSW
     - the follower's current sink, a mirror of the pump's reference through an always-on switch
     - VBP

Level shifter, detector and pump
--------------------------------

The three cells are drawn from nfet_01v8 and pfet_01v8 alone. ``python -m ringsizer.loopcells emit`` sizes them and writes their xschem schematics, symbols and netlists into ``build/loopcells``, with the simulation netlists, which carry the drawn drain and source areas, in ``build/loopcells/sim``. ``python -m ringsizer.loopcells size`` prints the sizes.

.. list-table:: Ports
   :header-rows: 1

   * - cell
     - port
     - direction
     - meaning
   * - level_shifter
     - INP, INN
     - in
     - a phase pair of the replica ring, 0 to VOSC in antiphase
   * - level_shifter
     - OUT, OUTB
     - out
     - OUT follows INP, 0 to VDD
   * - pfd
     - REF, FB
     - in
     - FREF and the shifted replica, 1.8 V clocks
   * - pfd
     - UP, UPB
     - out
     - asserted from a REF edge until the reset, so UP is wider when REF leads (the replica is slow)
   * - pfd
     - DN, DNB
     - out
     - asserted from an FB edge until the reset
   * - charge_pump
     - UP, DNB
     - in
     - UP high sinks the pump current from CTRL, DNB low sources it into CTRL
   * - charge_pump
     - IBN
     - in
     - bias current input, the pump current flowing into the cell
   * - charge_pump
     - CTRL
     - inout
     - the filter node
   * - every cell
     - VDD, VSS
     - supply
     - 1.8 V and ground

The level shifter is the differential shifter of Time-Based Analog Signal Processing, section 4.3, turned over for a ring whose phases swing from ground up to VOSC. The inputs drive an nfet pair, a cross-coupled pfet pair on VDD holds the result, and a pfet in series with each latch pfet has its gate on the input of the same side. That series pfet cannot turn off while its input is at VOSC, but it weakens the pull-up that the input nfet must overpower. An inverter on each latch node gives OUT and OUTB. No static current flows. The input nfet is sized so that at the lowest VOSC (0.77 V) it sinks twice the current of a series pfet held at a gate-source voltage of VDD - VOSC, at every corner of the check. The skewed corner fs at 1.98 V and -40 C needs the most, which takes it to 3.8 um with series pfets of 0.3 um length. With the series pfets at 0.15 um length that corner needs 12.2 um, which would load the replica's phases far more than a column's.

The detector holds two rising-edge flip-flops with D tied high, each made of six NAND gates, and an active-low clear. The NAND of the two flip-flop outputs, delayed by four inverters of 0.5 um length, clears both. The reset path keeps both outputs high for 0.77 ns to 1.67 ns at zero phase error, so the detector has no dead zone. UP and DN come out through two inverters and UPB and DNB through one.

The pump takes its current into IBN, where an nfet diode sets the gate of the sink. A second nfet of the same size draws the current from a pfet diode, whose gate sets the source. Both mirrors switch at their sources, so that CTRL sees only the drains of long devices. The reference branches carry an always-on copy of the switch, so the switch drop is matched. The mirror devices are sized from the device tables at tt for the pump current, the nfets at a gm/ID of 16 and 2 um length and the pfets at a gm/ID of 10 and 1 um length. The sink and the source are trimmed to match their diodes with CTRL 0.55 V below VDD, where the follower holds it when the loop has locked at tt (1.25 V). The switches are sized for a 20 mV drop at ss, 1.62 V and 85 C. Every width scales with the pump current.

.. list-table:: Device sizes at the loop stage's pump current of 5.868 uA
   :header-rows: 1

   * - cell
     - role
     - devices
     - model
     - W (um)
     - L (um)
     - fingers
   * - level_shifter
     - input_n
     - 2
     - nfet_01v8
     - 3.8
     - 0.15
     - 1
   * - level_shifter
     - latch_p
     - 2
     - pfet_01v8
     - 0.42
     - 0.15
     - 1
   * - level_shifter
     - series_p
     - 2
     - pfet_01v8
     - 0.42
     - 0.3
     - 1
   * - level_shifter
     - output_n
     - 2
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - level_shifter
     - output_p
     - 2
     - pfet_01v8
     - 0.84
     - 0.15
     - 1
   * - pfd
     - inverter_n
     - 4
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - pfd
     - inverter_p
     - 4
     - pfet_01v8
     - 0.84
     - 0.15
     - 1
   * - pfd
     - nand2_n
     - 14
     - nfet_01v8
     - 0.84
     - 0.15
     - 1
   * - pfd
     - nand2_p
     - 14
     - pfet_01v8
     - 0.84
     - 0.15
     - 1
   * - pfd
     - nand3_n
     - 18
     - nfet_01v8
     - 1.26
     - 0.15
     - 1
   * - pfd
     - nand3_p
     - 18
     - pfet_01v8
     - 0.84
     - 0.15
     - 1
   * - pfd
     - delay_n
     - 4
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
   * - pfd
     - delay_p
     - 4
     - pfet_01v8
     - 0.84
     - 0.5
     - 1
   * - charge_pump
     - reference_n
     - 2
     - nfet_01v8
     - 8.7
     - 2
     - 3
   * - charge_pump
     - sink_n
     - 1
     - nfet_01v8
     - 8.31
     - 2
     - 3
   * - charge_pump
     - reference_p
     - 1
     - pfet_01v8
     - 5
     - 1
     - 2
   * - charge_pump
     - source_p
     - 1
     - pfet_01v8
     - 5.12
     - 1
     - 2
   * - charge_pump
     - switch_n
     - 3
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - charge_pump
     - switch_p
     - 2
     - pfet_01v8
     - 1.27
     - 0.15
     - 1

Design-time check
~~~~~~~~~~~~~~~~~

``.venv/bin/python -m ringsizer.loopcells check`` emits the cells and runs one ngspice deck for each cell and corner on the simulation netlists, each in its own folder under ``build/loopcheck`` on one thread, three at a time. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V, -40 C) and the four skewed crossings, sf and fs at 1.62 V and 85 C (sf_hot, fs_hot) and at 1.98 V and -40 C (sf_cold, fs_cold). The command prints the tables below, writes them to ``build/loopcheck/report.rst`` and exits with status 1 when a figure misses its limit.

The shifter's deck holds four copies, driven by ideal antiphase trapezoids of 0.77 V and 1.14 V at 10 MHz and 70 MHz, with edges of 5 % of a period, and each output loaded with 5 fF. Both ends of the VOSC range run at every corner, which is harsher than the ring gives, because the lowest VOSC belongs to ff at 1.62 V and 85 C. A shifter toggles when OUT crosses VDD/2 once each way for every input period and swings past 10 % and 90 % of VDD, and its duty ratio, taken at VDD/2, must lie between 45 % and 55 %. The delays run from INP crossing VOSC/2 to OUT crossing VDD/2.

The detector's deck holds three copies, clocked at 30 MHz with 100 ps edges, with REF leading FB by 0, 2 ns and -2 ns, and each output loaded with 5 fF. Each UP and DN pulse is taken at VDD/2 in the periods that each start 0.5 ns before the earlier clock edge, over the last two periods of five. Every pulse must be at least 0.25 ns wide, so that a missing pulse in any period fails, and UP less DN must equal the lead within 0.25 ns.

The pump's deck holds CTRL with a source at 0.65 V, 0.55 V and 0.45 V below VDD in turn, which spans the levels that the follower needs over the corner list (see Loop model), and a source of the pump current feeds IBN. At each level UP is on alone for 60 ns and then DN alone, and the current is averaged over the last 20 ns of each. The mismatch is the difference of the up and down currents over their mean, and must stay within 10 %. At 0.55 V below VDD the bench then gives UP and DNB together 0.5 ns pulses once a 33.3 ns cycle, as the detector does at zero phase error, and the charge that reaches CTRL over a cycle, and the largest running charge inside it, must stay below the pump's charge in one cycle (196 fC at 5.868 uA).

The tables below were made by ``.venv/bin/python -m ringsizer.loopcells check`` at commit da08c63, with the pump at the loop stage's 5.868 uA. Every figure met its limit at every corner.

.. list-table:: Level shifter
   :header-rows: 1

   * - corner
     - VOSC (V)
     - f (MHz)
     - toggles
     - duty (%)
     - rise delay (ns)
     - fall delay (ns)
     - verdict
   * - tt
     - 0.77
     - 10
     - yes
     - 50.4
     - 2.221
     - 2.579
     - pass
   * - tt
     - 0.77
     - 70
     - yes
     - 52.3
     - 0.501
     - 0.836
     - pass
   * - tt
     - 1.14
     - 10
     - yes
     - 50.5
     - 0.785
     - 1.242
     - pass
   * - tt
     - 1.14
     - 70
     - yes
     - 52.5
     - 0.238
     - 0.591
     - pass
   * - ss_hot
     - 0.77
     - 10
     - yes
     - 50.5
     - 2.226
     - 2.776
     - pass
   * - ss_hot
     - 0.77
     - 70
     - yes
     - 53.7
     - 0.549
     - 1.081
     - pass
   * - ss_hot
     - 1.14
     - 10
     - yes
     - 50.7
     - 0.810
     - 1.560
     - pass
   * - ss_hot
     - 1.14
     - 70
     - yes
     - 53.9
     - 0.271
     - 0.829
     - pass
   * - ff_cold
     - 0.77
     - 10
     - yes
     - 50.2
     - 2.201
     - 2.445
     - pass
   * - ff_cold
     - 0.77
     - 70
     - yes
     - 51.5
     - 0.451
     - 0.671
     - pass
   * - ff_cold
     - 1.14
     - 10
     - yes
     - 50.3
     - 0.750
     - 1.041
     - pass
   * - ff_cold
     - 1.14
     - 70
     - yes
     - 51.6
     - 0.211
     - 0.446
     - pass
   * - sf_hot
     - 0.77
     - 10
     - yes
     - 50.4
     - 1.677
     - 2.126
     - pass
   * - sf_hot
     - 0.77
     - 70
     - yes
     - 52.9
     - 0.406
     - 0.817
     - pass
   * - sf_hot
     - 1.14
     - 10
     - yes
     - 50.8
     - 0.431
     - 1.217
     - pass
   * - sf_hot
     - 1.14
     - 70
     - yes
     - 53.2
     - 0.212
     - 0.668
     - pass
   * - fs_hot
     - 0.77
     - 10
     - yes
     - 50.4
     - 2.250
     - 2.698
     - pass
   * - fs_hot
     - 0.77
     - 70
     - yes
     - 53.0
     - 0.531
     - 0.957
     - pass
   * - fs_hot
     - 1.14
     - 10
     - yes
     - 50.6
     - 0.813
     - 1.369
     - pass
   * - fs_hot
     - 1.14
     - 70
     - yes
     - 53.0
     - 0.252
     - 0.685
     - pass
   * - sf_cold
     - 0.77
     - 10
     - yes
     - 50.3
     - 2.215
     - 2.524
     - pass
   * - sf_cold
     - 0.77
     - 70
     - yes
     - 52.0
     - 0.485
     - 0.770
     - pass
   * - sf_cold
     - 1.14
     - 10
     - yes
     - 50.4
     - 0.774
     - 1.177
     - pass
   * - sf_cold
     - 1.14
     - 70
     - yes
     - 52.2
     - 0.228
     - 0.540
     - pass
   * - fs_cold
     - 0.77
     - 10
     - yes
     - 50.4
     - 2.922
     - 3.359
     - pass
   * - fs_cold
     - 0.77
     - 70
     - yes
     - 53.1
     - 0.947
     - 1.394
     - pass
   * - fs_cold
     - 1.14
     - 10
     - yes
     - 50.3
     - 1.157
     - 1.489
     - pass
   * - fs_cold
     - 1.14
     - 70
     - yes
     - 52.0
     - 0.274
     - 0.557
     - pass

.. list-table:: Phase-frequency detector
   :header-rows: 1

   * - corner
     - REF lead (ns)
     - UP (ns)
     - DN (ns)
     - UP - DN (ns)
     - least pulse (ns)
     - verdict
   * - tt
     - +0
     - 1.135
     - 1.134
     - 0.001
     - 1.134
     - pass
   * - tt
     - +2
     - 3.133
     - 1.128
     - 2.005
     - 1.128
     - pass
   * - tt
     - -2
     - 1.127
     - 3.126
     - -1.999
     - 1.127
     - pass
   * - ss_hot
     - +0
     - 1.669
     - 1.668
     - 0.002
     - 1.668
     - pass
   * - ss_hot
     - +2
     - 3.668
     - 1.659
     - 2.009
     - 1.659
     - pass
   * - ss_hot
     - -2
     - 1.655
     - 3.655
     - -2.000
     - 1.655
     - pass
   * - ff_cold
     - +0
     - 0.768
     - 0.767
     - 0.001
     - 0.767
     - pass
   * - ff_cold
     - +2
     - 2.772
     - 0.763
     - 2.009
     - 0.763
     - pass
   * - ff_cold
     - -2
     - 0.759
     - 2.754
     - -1.995
     - 0.759
     - pass
   * - sf_hot
     - +0
     - 1.464
     - 1.463
     - 0.002
     - 1.463
     - pass
   * - sf_hot
     - +2
     - 3.457
     - 1.450
     - 2.007
     - 1.450
     - pass
   * - sf_hot
     - -2
     - 1.450
     - 3.449
     - -1.999
     - 1.450
     - pass
   * - fs_hot
     - +0
     - 1.427
     - 1.426
     - 0.001
     - 1.426
     - pass
   * - fs_hot
     - +2
     - 3.424
     - 1.417
     - 2.007
     - 1.417
     - pass
   * - fs_hot
     - -2
     - 1.412
     - 3.411
     - -1.999
     - 1.412
     - pass
   * - sf_cold
     - +0
     - 0.901
     - 0.900
     - 0.001
     - 0.900
     - pass
   * - sf_cold
     - +2
     - 2.889
     - 0.885
     - 2.004
     - 0.885
     - pass
   * - sf_cold
     - -2
     - 0.889
     - 2.889
     - -2.000
     - 0.889
     - pass
   * - fs_cold
     - +0
     - 0.866
     - 0.865
     - 0.001
     - 0.865
     - pass
   * - fs_cold
     - +2
     - 2.863
     - 0.857
     - 2.005
     - 0.857
     - pass
   * - fs_cold
     - -2
     - 0.859
     - 2.859
     - -2.000
     - 0.859
     - pass

.. list-table:: Charge pump at 5.8684 uA
   :header-rows: 1

   * - corner
     - up / down at VDD - 0.65 V (uA)
     - up / down at VDD - 0.55 V (uA)
     - up / down at VDD - 0.45 V (uA)
     - zero-error charge (fC)
     - largest running charge (fC)
     - verdict
   * - tt
     - 5.82 / 5.84 (-0.2 %)
     - 5.85 / 5.82 (+0.7 %)
     - 5.89 / 5.79 (+1.7 %)
     - -3.11
     - 3.11
     - pass
   * - ss_hot
     - 5.77 / 5.81 (-0.8 %)
     - 5.79 / 5.79 (+0.0 %)
     - 5.82 / 5.76 (+1.0 %)
     - -3.07
     - 3.23
     - pass
   * - ff_cold
     - 5.91 / 5.87 (+0.8 %)
     - 5.95 / 5.84 (+1.8 %)
     - 5.99 / 5.82 (+3.0 %)
     - -2.96
     - 2.96
     - pass
   * - sf_hot
     - 5.78 / 5.81 (-0.4 %)
     - 5.81 / 5.78 (+0.4 %)
     - 5.84 / 5.75 (+1.4 %)
     - -3.35
     - 3.35
     - pass
   * - fs_hot
     - 5.76 / 5.83 (-1.2 %)
     - 5.79 / 5.81 (-0.3 %)
     - 5.81 / 5.78 (+0.6 %)
     - -3.22
     - 3.29
     - pass
   * - sf_cold
     - 5.91 / 5.84 (+1.2 %)
     - 5.95 / 5.82 (+2.2 %)
     - 5.99 / 5.79 (+3.3 %)
     - -2.91
     - 2.91
     - pass
   * - fs_cold
     - 5.88 / 5.86 (+0.3 %)
     - 5.92 / 5.84 (+1.3 %)
     - 5.95 / 5.81 (+2.4 %)
     - -2.92
     - 2.92
     - pass

The 21 runs took 314 s of ngspice CPU time and 119 s elapsed, most of it in reading the kit's device library.

At zero phase error the pump leaves -2.9 fC to -3.4 fC on CTRL a cycle, below 2 % of the bound. The source node of the sink, which its switch holds at ground, recharges through the sink after each pulse and draws that charge from CTRL. A locked loop therefore settles with a static phase error of about 0.5 ns (3.1 fC over 5.868 uA at tt) that cancels it. With CTRL near VDD the source's pfet has the least room, so the up and down currents part most at 0.45 V below VDD (+3.3 % at sf_cold).

The shifter's input nfets load the replica ring's phases with about 3.8 um of gate, which the column ring's phases do not carry. On the lock bench a column on the locked VBP runs about 3 % above FREF (see Lock bench), which stands as ``ringsizer:miss:replica_phase_load``.

The unit tests (``tests/test_loopcells.py``) hold the readers to synthetic waveforms, with a case just past each limit, check the schematic netlists against the sizing, and run each cell once at tt. In those runs the shifter's delays and duty ratio are compared with ngspice's own measures of the same edges, the pump's zero-error charge with ngspice's integral of the CTRL current, the detector's UP less DN with the 2 ns lead, and the pump's currents 0.55 V below VDD with the 7.8 uA bias.

Loop model
----------

``ringsizer loop`` sizes the pump current, its bias resistor, the filter and the follower's current from the loop's linear model, and writes ``build/loop/column.txt`` and ``column.json``. It runs after the grid stage, whose VBP capacitance per column gives each corner's line, and it is not part of ``ringsizer all``, because a design that gives its devices has no VBP of its own to size the loop from.

The loop gain is

   L(s) = I_cp K_V A (1 + s R C) / (s^2 C (1 + s / omega_b))

with I_cp the pump current, R and C the filter, K_V the frequency per volt of VBP at the zero-input point, A the follower's gain from CTRL to VBP and omega_b its pole on the line. K_V is the model's KCCO times the column's bias gm from the device tables, at the source-gate voltage that the size stage gives each corner and the source-drain voltage of the predict stage's zero-input row. The follower's conductance on its source is g = g_m + g_mb + g_ds of the follower plus the output conductance of its sink, so that A = g_m / g and omega_b = g / C_line, each read from the tables at the corner's VBP.

Each corner has its own plant. The pump current is the bias source's current at that corner, the lower nfet's gate-source voltage across the resistor at the corner's sheet resistance, so the pump and the follower's sink, which mirrors the pump's reference, follow the bias source from corner to corner. The filter's R and C take the corner's share of their nominal values from the kit's parameter files (``ringsizer.passive``). The filter's locked level is CTRL = VBP plus the follower's gate-source voltage.

The crossover of the corner with the greatest loop gain is put at FREF over ``loop.reference_ratio``. The filter's zero and the follower's pole at the corner of least pole are searched as ratios of that crossover, and the loop of least follower current is taken among those that meet the phase margin, the reference ratio and the lock time at every corner of the tool's list; among equal currents the faster lock is taken. The pump current sets the bias resistor, whose corner shares set the plants, so the sizing is repeated until the pump current agrees with the one the resistor was sized for within 1e-4.

The lock time of the model is a slew and a settling time. In the slew the pump runs fully on and takes the filter from VDD to the corner's CTRL, C (VDD - CTRL - I_cp R) / I_cp, or the line falls from VDD to VBP at the sink's current, C_line (VDD - VBP) / I_sink, whichever is longer. The settling time is that of the linear loop from a phase error of one cycle with the pump fully on, until the frequency error stays within 1 % of FREF. A detector that slips cycles in the slew delivers less than the full pump current, so the slew is the least that the circuit can take, and ``loop.lock_margin`` asks the model to beat the specification's 5 us by that share.

.. list-table::
   :header-rows: 1

   * - key of ``[loop]``
     - default design
     - meaning
   * - ``reference_ratio``
     - 8
     - least FREF over the crossover, at the corner of greatest loop gain
   * - ``phase_margin_deg``
     - 50
     - least phase margin at every corner
   * - ``filter_cap_pf``
     - 10
     - the filter's capacitor
   * - ``lock_time_us``, ``lock_margin``
     - 5, 1
     - the lock time, and the share by which the model must beat it

The figures below come from ``make`` at commit da08c63, with FREF at 30 MHz and 1024 columns on the line. The loop takes a pump of 5.868 uA at tt, 28.12 kohm in series with 10 pF, and a follower of 227.0 uA at tt. The filter's zero sits at 1/6.625 of the fastest corner's crossover and the follower's pole at 1.5 times it or more. In the table A is the follower's gain and room the drain-source voltage of the bias source's upper nfet (see Bias source and VBP driver).

.. list-table::
   :header-rows: 1

   * - corner
     - line (pF)
     - K_V (MHz/V)
     - A
     - pump (uA)
     - CTRL (V)
     - crossover (MHz)
     - phase margin (degrees)
     - pole (MHz)
     - slew (us)
     - lock (us)
     - room (V)
   * - tt
     - 94.91
     - 140.2
     - 0.838
     - 5.868
     - 1.254
     - 2.863
     - 54.4
     - 6.302
     - 0.649
     - 1.007
     - 0.231
   * - ss_hot
     - 94.50
     - 108.9
     - 0.827
     - 5.716
     - 1.089
     - 2.176
     - 55.7
     - 5.625
     - 0.734
     - 1.217
     - 0.165
   * - ff_cold
     - 96.02
     - 174.6
     - 0.847
     - 6.267
     - 1.422
     - 3.750
     - 54.2
     - 7.689
     - 0.558
     - 0.829
     - 0.268
   * - ss_cold
     - 96.97
     - 138.5
     - 0.810
     - 5.515
     - 0.992
     - 3.020
     - 57.3
     - 6.883
     - 0.809
     - 1.125
     - -0.148
   * - ff_hot
     - 93.40
     - 137.6
     - 0.829
     - 6.164
     - 1.090
     - 2.589
     - 52.8
     - 6.102
     - 0.617
     - 1.042
     - 0.228
   * - ff_high_rc
     - 97.52
     - 148.4
     - 0.846
     - 4.443
     - 1.401
     - 3.046
     - 55.8
     - 5.893
     - 1.034
     - 1.321
     - 0.301
   * - ss_low_rc
     - 93.00
     - 126.4
     - 0.826
     - 7.816
     - 1.115
     - 2.668
     - 51.3
     - 7.021
     - 0.403
     - 0.840
     - 0.124
   * - sf_hot
     - 93.52
     - 122.1
     - 0.825
     - 6.027
     - 1.009
     - 2.287
     - 53.2
     - 6.008
     - 0.770
     - 1.262
     - 0.169
   * - fs_hot
     - 93.48
     - 124.5
     - 0.831
     - 6.747
     - 1.181
     - 2.584
     - 53.7
     - 6.354
     - 0.449
     - 0.883
     - 0.204
   * - sf_cold
     - 96.63
     - 117.9
     - 0.845
     - 5.104
     - 1.333
     - 2.542
     - 58.2
     - 6.601
     - 0.936
     - 1.334
     - 0.229
   * - fs_cold
     - 96.63
     - 167.8
     - 0.848
     - 5.614
     - 1.500
     - 3.733
     - 54.4
     - 6.959
     - 0.614
     - 0.860
     - 0.269

The slowest lock is 1.334 us at sf_cold, against the 2.5 us that the margin leaves, and every corner of the list has a phase margin of 51.3 to 58.2 degrees. The pump current spreads from 4.44 uA at ff_high_rc to 7.82 uA at ss_low_rc, because the bias resistor follows the poly's corner and the lower nfet's gate-source voltage follows the process and the temperature. The product I_cp R, which sets the crossover between the zero and the pole, keeps only the spread of that gate-source voltage. The loop meets its targets up to 1094 columns. At 1095 the line's capacitance brings the follower's pole close enough to ss_low_rc's crossover to take its phase margin to 49.99 degrees.

``tests/test_loop.py`` holds the crossover and the phase margin to the loop gain's magnitude and phase in closed form, the crossover to I_cp R K_V A between the zero and the pole, the settling time to a step-by-step integration of the same circuit equations, the slew to its closed form, K_V to the bias source's current step in the tables, the bias current to the lower nfet's gate-source voltage over the resistor, and the follower's gain and pole to its conductances in the tables. It has cases just past each target, a corner order reversed, and missing and garbled inputs. ``tests/test_replica.py`` runs the built strip's bias source, pump reference and follower in an ngspice operating point at tt, with CTRL held at the table's level, and holds the pump's reference current to the table within 10 %, VBP to the table within 30 mV and the room within 50 mV, and every device of the source and the driver in saturation.

A first probe of a unity buffer, a PMOS pair on an NMOS mirror with a 600 uA tail in an ngspice deck outside the tool, reached a -3 dB bandwidth of 2.7 to 4.7 MHz on 95 pF at tt, below the pole that the loop needs at the fastest corner. An nfet source follower has no inner pole, and its one pole on the line is g / C_line, so it replaced the buffer.

Bias source and VBP driver
--------------------------

The pump's reference current comes from a source that puts the gate-source voltage of the lower nfet MB1 across the poly resistor RB. MB1 (2 um length, gm/ID 20 at tt) has its gate on BY, the top of RB, and the upper nfet MB2 (0.5 um) follows MB1's drain BX onto BY, so RB carries V_GS(MB1) / RB. The pfet diode MB3 takes MB2's current, MB4 returns it to MB1's drain and MB5 feeds it to the pump's reference diode on IBN. The pfets are 0.5 um long at a gm/ID of 16, whose threshold is the lowest of the kit's lengths, so that MB2 has room at 1.62 V. A longer pfet in weak inversion would need millimetres of width. The start-up inverter MSP and MSN on BX drives the kick nfet MK, which pulls BP down while the source carries no current and lets go once BX rises.

MB1 and MB2 close a loop of high gain: MB1's transconductance drives BX, whose impedance is two drains, and MB2 follows BX onto BY, which carries MB1's gate. The next pole sits on BY, at omega_BY = (g_m2 + g_mb2 + 1/RB) / C_gg1. Without a capacitor on BX the source oscillates: in the lock bench at tt, at the sizes of commit da08c63, its current swung from 2 uA to 80 uA at 8.7 MHz, and the pump and the follower's sink, which mirror it, ran at about 2.6 times their sized currents. The MIM capacitor CB from BX to VSS therefore puts the loop's unity gain, g_m1 a / C_B with a = g_m2 / (g_m2 + g_mb2 + 1/RB), four times below omega_BY, at the corner of the list that needs the most. At commit 80c8473 that is 0.73 pF (16 um by 22.48 um).

``tests/test_replica.py`` ramps the supply of the built strip's bias source and driver from zero over 100 ns, with the pump idle and CTRL held at the table's level, and holds the pump's reference current over the last 400 ns of a 1 us run within 2 % of its DC operating point, with a ripple below 2 %, at tt, ss_hot and ff_cold. The same run on a copy of the strip's lines without CB swings from 13.2 uA to 17.9 uA at tt and fails the check, which the test asserts. ``tests/test_loop.py`` holds the capacitor to the same expression worked at tt from the device tables.

The resistor is of the filter's own kind, xhigh_po, so I_cp R keeps only the spread of MB1's gate-source voltage. ``ringsizer.passive`` computes both resistors by the kit's equations with the model's temperature cards. The kit gives the body's resistance as an equation, and ngspice leaves such a resistor's tc1 and tc2 out (the SkyWater PDK's issue "ngspice does not apply tc1, tc2 to resistors with equation for r"), so at -40 C and 85 C the simulated body differs from the tool's by more than 10 %. ``tests/test_passive.py`` holds the tool's values without the body's cards to ngspice within 1 % at each corner of its cases, and the loop is sized with the cards, as the silicon is to behave.

MB2's drain sits a pfet's source-gate voltage below VDD and its source a gate-source voltage above ground, so the source has the least room at 1.62 V. The loop stage reports that room, the drain-source voltage of MB2, at every corner. It is 0.124 V to 0.301 V except at ss_cold (1.62 V, -40 C), where the device tables put the pfet diode's drain 0.148 V below MB1's gate, so that the pump current there is not held by the source's feedback. That stands as ``ringsizer:miss:bias_source_ss_cold``.

The follower MF is an nfet of 0.5 um length at a gm/ID of 14 at tt, with its gate on CTRL, its drain on VDDR and its source on the VBP line. Its sink MSK mirrors the pump's reference diode at 2 um length through an always-on switch MSW, so the follower's current follows the pump's from corner to corner, 38.7 times the pump current. When the loop starts with CTRL at VDD, the line falls from VDD to VBP at the sink's current, which is the slew of the line in the loop model.

Lock bench
----------

``ringsizer replica`` writes the lock bench's deck beside the strip, and ``make cells`` copies it to ``benches/lock.sp``. FREF is a 1.8 V clock at the design's zero-input frequency, 30 MHz, with 100 ps edges. The replica strip ``xrep`` drives VBP, and one column ``xcol``, the same cell as the replica's own, hangs on it at zero input on a supply of its own, VDDC, so that the replica's current is measured alone. The line of the other 1023 columns is split into its shares to VDDC, VSS and VOSC as the grid stage gives one column's VBP capacitance at tt, and the share to VOSC returns to a copy of the column's VOSC, as if every column ran in phase with it. The run starts cold: VBP, CTRL and the filter's node are set to VDD, so every ring's bias source is off, and no ring node has an initial condition. The bench runs 3 us in steps of 100 ps.

The post script (``python -m ringsizer.lock``) takes the rising edges of FREF and of the replica's level-shifted phase FB at half the replica's supply. The lock time is the start of the last unbroken run of replica periods within 1 % of the FREF period, which must hold at least 10 periods and reach the end of the run, and the open stretch after the last edge counts as one more period. The locked frequency error is the replica's mean frequency over that run against FREF's. A run that never locks prints a lock time of 1000 us and an error of 100 %, so that both rows fail. The script also prints the column's frequency, from its phase P0 at half its VOSC, its error against FREF, the replica's mean supply current and the mean VBP over the locked run, and the loop model's lock time at the bench's corner with the ratio of the two. ``tests/test_lock.py`` holds it to synthetic clock waves, with cases just past the 1 % tolerance in both senses, the least number of locked periods, two late periods in both orders, a replica that stops late, the frequency error on both sides of 0.5 %, and missing and garbled inputs, which fail.

``make signoff`` holds the lock time at tt to the loop model's: ``python -m ringsizer.lock compare build/signoff/core/spec/lock/tt --corner tt`` fails unless the simulated lock time lies between 0.9 and 2.5 times the model's, which a model out by a factor of two in either sense misses. The model's slew is the least that the circuit can take, so the simulated lock is the slower.

The table below comes from ``signoff sim`` of the lock bench at commit 80c8473, on the replica's simulation netlist, at the three CI corners with a copy of ``signoff/core.toml`` and at the four sf and fs crossings with a copy of ``signoff/crossings.toml``, each copy under a name of its own so that each run had a folder of its own, seven runs side by side on the 8 cores. The CPU time is that of each whole command. The model's figures are those of the loop table (see Loop model).

.. list-table::
   :header-rows: 1

   * - corner
     - lock (us)
     - model lock (us)
     - ratio
     - frequency error (%)
     - column above FREF (%)
     - replica current (uA)
     - VBP (V)
     - CPU (s)
   * - tt
     - 1.450
     - 1.007
     - 1.44
     - 0.114
     - 2.96
     - 285.7
     - 0.426
     - 528
   * - ss_hot
     - 2.018
     - 1.217
     - 1.66
     - 0.251
     - 2.82
     - 239.4
     - 0.297
     - 496
   * - ff_cold
     - 1.050
     - 0.829
     - 1.27
     - 0.061
     - 3.17
     - 356.1
     - 0.536
     - 637
   * - sf_hot
     - 1.983
     - 1.262
     - 1.57
     - 0.113
     - 2.83
     - 243.6
     - 0.241
     - 477
   * - fs_hot
     - 1.417
     - 0.883
     - 1.61
     - 0.127
     - 2.67
     - 283.4
     - 0.327
     - 477
   * - sf_cold
     - 1.718
     - 1.334
     - 1.29
     - 0.158
     - 3.17
     - 303.2
     - 0.411
     - 571
   * - fs_cold
     - 1.151
     - 0.860
     - 1.34
     - 0.114
     - 2.98
     - 334.1
     - 0.581
     - 559

Every run locks within 2.02 us from the cold start, against the specification's 5 us, with a locked error of 0.061 % to 0.251 % against 0.5 %. The simulated lock is 1.27 to 1.66 times the model's at every corner. The model's slew runs the pump fully on, and a detector that slips cycles during the slew delivers less than the full current, which is the likely share of the difference; the runs do not separate it from the settling. The level shifter's NMOS inputs fight the PMOS of its latch at sf and fs, and at both skewed supplies the loop locks as at the CI corners.

The column on the locked VBP runs 2.7 % to 3.2 % above FREF at every corner. The replica's phases P0 and N0 carry the level shifter's input gates, which no column carries, so the replica runs slower than a column at the same VBP, and the loop sets VBP for the replica. That stands as ``ringsizer:miss:replica_phase_load``. The replica's current holds the follower's sink, about 38.7 times the pump current, which the follower needs for its pole on the line.

The bench runs on the replica's schematic. The replica strip is not drawn yet, so ``lock_time`` and ``lock_error`` stand in ``signoff/pending``, met on the schematic at the CI corners. The four other crossings of ``signoff/crossings.toml`` have not run the lock bench.

The first runs of the strip at commit da08c63, before the bias source had its capacitor, locked at tt in 0.65 us, 0.65 times the model, and did not lock at ff_cold or fs_cold: the source oscillated, the pump ran at about 2.6 times its sized current, and at fs_cold the replica's periods alternated 22 % above and below the FREF period. ``lock compare`` at tt would have failed on that ratio.
