Replica bias loop
=================

The replica loop sets VBP, the bias gate that every column shares. It holds a replica of the column ring and its bias source at zero input, a level shifter from the ring's swing to 1.8 V, a three-state phase-frequency detector against the reference clock FREF, a charge pump, a series R-C filter returned to VDD and a unity buffer that drives the VBP line of the array. The loop locks the replica to FREF, so the zero-input frequency of every column follows FREF over process, supply and temperature. The filter is returned to VDD, so a supply step moves VBP with the columns' sources. The line carries about 95 pF for 1024 columns, far more than any filter capacitor on the strip, so it hangs on the buffer's output and stays out of the filter.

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

The pump takes its current into IBN, where an nfet diode sets the gate of the sink. A second nfet of the same size draws the current from a pfet diode, whose gate sets the source. Both mirrors switch at their sources, so that CTRL sees only the drains of long devices. The reference branches carry an always-on copy of the switch, so the switch drop is matched. The mirror devices are sized from the device tables at tt for the pump current, the nfets at a gm/ID of 16 and 2 um length and the pfets at a gm/ID of 10 and 1 um length. The sink is trimmed to match its diode at a CTRL of 0.35 V, and the source at the same CTRL, because the sink's current falls faster towards 0.15 V than it rises towards 0.8 V. The switches are sized for a 20 mV drop at ss, 1.62 V and 85 C. Every width scales with the pump current.

.. list-table:: Device sizes at a pump current of 7.8 uA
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
     - 10.68
     - 2
     - 3
   * - charge_pump
     - sink_n
     - 1
     - nfet_01v8
     - 11.01
     - 2
     - 3
   * - charge_pump
     - reference_p
     - 1
     - pfet_01v8
     - 6.64
     - 1
     - 2
   * - charge_pump
     - source_p
     - 1
     - pfet_01v8
     - 6.6
     - 1
     - 2
   * - charge_pump
     - switch_n
     - 3
     - nfet_01v8
     - 0.44
     - 0.15
     - 1
   * - charge_pump
     - switch_p
     - 2
     - pfet_01v8
     - 1.68
     - 0.15
     - 1

Design-time check
~~~~~~~~~~~~~~~~~

``.venv/bin/python -m ringsizer.loopcells check`` emits the cells and runs one ngspice deck for each cell and corner on the simulation netlists, each in its own folder under ``build/loopcheck`` on one thread, three at a time. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V, -40 C) and the four skewed crossings, sf and fs at 1.62 V and 85 C (sf_hot, fs_hot) and at 1.98 V and -40 C (sf_cold, fs_cold). The command prints the tables below, writes them to ``build/loopcheck/report.rst`` and exits with status 1 when a figure misses its limit.

The shifter's deck holds four copies, driven by ideal antiphase trapezoids of 0.77 V and 1.14 V at 10 MHz and 70 MHz, with edges of 5 % of a period, and each output loaded with 5 fF. Both ends of the VOSC range run at every corner, which is harsher than the ring gives, because the lowest VOSC belongs to ff at 1.62 V and 85 C. A shifter toggles when OUT crosses VDD/2 once each way for every input period and swings past 10 % and 90 % of VDD, and its duty ratio, taken at VDD/2, must lie between 45 % and 55 %. The delays run from INP crossing VOSC/2 to OUT crossing VDD/2.

The detector's deck holds three copies, clocked at 30 MHz with 100 ps edges, with REF leading FB by 0, 2 ns and -2 ns, and each output loaded with 5 fF. Each UP and DN pulse is taken at VDD/2 in the periods that each start 0.5 ns before the earlier clock edge, over the last two periods of five. Every pulse must be at least 0.25 ns wide, so that a missing pulse in any period fails, and UP less DN must equal the lead within 0.25 ns.

The pump's deck holds CTRL with a source at 0.15 V, 0.4 V and 0.8 V in turn, and a 7.8 uA source feeds IBN. At each level UP is on alone for 60 ns and then DN alone, and the current is averaged over the last 20 ns of each. The mismatch is the difference of the up and down currents over their mean, and must stay within 10 %. At 0.4 V the bench then gives UP and DNB together 0.5 ns pulses once a 33.3 ns cycle, as the detector does at zero phase error, and the charge that reaches CTRL over a cycle, and the largest running charge inside it, must stay below the pump's charge in one cycle (260 fC at 7.8 uA).

The tables below were made by ``.venv/bin/python -m ringsizer.loopcells check`` at commit 8aa604b, with the pump at 7.8 uA. Every figure met its limit at every corner. The check now takes the pump current that the loop stage sizes (see Loop model) unless ``--pump-ua`` gives one. At commit e78a3d9 it ran at the loop stage's 7.758 uA, met every figure at every corner again, and gave pump mismatches within 0.1 point of those below (the worst -6.1 % at fs_hot), in 392 s of CPU time and 149 s elapsed.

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

.. list-table:: Charge pump at 7.8 uA
   :header-rows: 1

   * - corner
     - up / down at 0.15 V (uA)
     - up / down at 0.4 V (uA)
     - up / down at 0.8 V (uA)
     - zero-error charge (fC)
     - largest running charge (fC)
     - verdict
   * - tt
     - 7.46 / 7.80 (-4.4 %)
     - 7.85 / 7.76 (+1.2 %)
     - 8.06 / 7.69 (+4.6 %)
     - -3.70
     - 3.79
     - pass
   * - ss_hot
     - 7.30 / 7.74 (-5.8 %)
     - 7.86 / 7.69 (+2.1 %)
     - 8.03 / 7.62 (+5.2 %)
     - -3.58
     - 4.40
     - pass
   * - ff_cold
     - 7.50 / 7.87 (-4.7 %)
     - 7.82 / 7.82 (-0.1 %)
     - 8.07 / 7.76 (+3.9 %)
     - -3.45
     - 3.45
     - pass
   * - sf_hot
     - 7.37 / 7.74 (-4.9 %)
     - 7.88 / 7.69 (+2.5 %)
     - 8.07 / 7.62 (+5.8 %)
     - -4.04
     - 4.20
     - pass
   * - fs_hot
     - 7.31 / 7.77 (-6.1 %)
     - 7.85 / 7.73 (+1.6 %)
     - 8.03 / 7.65 (+4.8 %)
     - -3.78
     - 4.50
     - pass
   * - sf_cold
     - 7.51 / 7.82 (-4.0 %)
     - 7.83 / 7.78 (+0.6 %)
     - 8.07 / 7.73 (+4.4 %)
     - -3.38
     - 3.38
     - pass
   * - fs_cold
     - 7.49 / 7.86 (-4.8 %)
     - 7.80 / 7.82 (-0.2 %)
     - 8.03 / 7.76 (+3.5 %)
     - -3.39
     - 3.39
     - pass


The 21 runs took 401 s of ngspice CPU time, most of it in reading the kit's device library.

At zero phase error the pump leaves -3.4 fC to -4.0 fC on CTRL a cycle, below 2 % of the bound. At tt, DN delivers 3.8 fC more than UP during the pulses. After them, the source node of the sink, which its switch had held at ground, recharges through the sink and draws 7.4 fC from CTRL over the rest of the cycle. A locked loop will therefore settle with a static phase error of about 0.5 ns (3.7 fC over 7.8 uA at tt) that cancels it. The sink's current falls by 4 % to 7 % from 0.4 V to 0.15 V of CTRL, which sets the largest mismatch (-6.1 % at fs_hot).

The shifter's input nfets load the replica ring's phases with about 3.8 um of gate, which the column ring's phases do not carry, so the replica's loading must be matched where the cells are placed.

The unit tests (``tests/test_loopcells.py``) hold the readers to synthetic waveforms, with a case just past each limit, check the schematic netlists against the sizing, and run each cell once at tt. In those runs the shifter's delays and duty ratio are compared with ngspice's own measures of the same edges, the pump's zero-error charge with ngspice's integral of the CTRL current, the detector's UP less DN with the 2 ns lead, and the pump's currents at 0.4 V with the 7.8 uA bias.

Loop model
----------

``ringsizer loop`` sizes the pump current, the filter and the buffer's transconductance from the loop's linear model, and writes ``build/loop/column.txt`` and ``column.json``. It runs after the grid stage, whose VBP capacitance per column gives each corner's line, and it is not part of ``ringsizer all``, because a design that gives its devices has no VBP of its own to size the loop from.

The loop gain is

   L(s) = I_cp K_V (1 + s R C) / (s^2 C (1 + s / omega_b))

with I_cp the pump current, R and C the filter, omega_b = g_m / C_line the buffer's pole on the line, and K_V the frequency per volt of VBP at the zero-input point. K_V is the model's KCCO times the bias source's g_m from the device tables, at the source-gate voltage that the size stage gives each corner and the source-drain voltage of the predict stage's zero-input row. The crossover of the corner with the greatest K_V is put at FREF over ``loop.reference_ratio``. The filter's zero and the buffer's pole are searched as ratios of that crossover, and the loop of least buffer g_m is taken among those that meet the phase margin, the reference ratio and the lock time at every corner of the tool's list.

The lock time of the model is a slew and a settling time. In the slew the pump runs fully on and takes the filter from VDD to the corner's VBP, C (VDD - VBP - I_cp R) / I_cp. The settling time is that of the linear loop from a phase error of one cycle with the pump fully on, until the frequency error stays within 1 % of FREF. A detector that slips cycles in the slew delivers less than the full pump current, so the slew is the least that the circuit can take, and ``loop.lock_margin`` asks the model to beat the specification's 5 us by that share.

.. list-table::
   :header-rows: 1

   * - key of ``[loop]``
     - default design
     - meaning
   * - ``reference_ratio``
     - 8
     - least FREF over the crossover, at the corner of greatest K_V
   * - ``phase_margin_deg``
     - 50
     - least phase margin at every corner
   * - ``filter_cap_pf``
     - 10
     - the filter's capacitor
   * - ``lock_time_us``, ``lock_margin``
     - 5, 1
     - the lock time, and the share by which the model must beat it

The figures below come from ``make`` at commit 55fab5b, with FREF at 30 MHz and 1024 columns on the line. The loop takes a pump of 7.758 uA, 18.92 kohm in series with 10 pF, and a buffer of 4.595 mS, whose pole sits at twice the fastest corner's crossover and the filter's zero at 1/4.458 of it.

.. list-table::
   :header-rows: 1

   * - corner
     - line (pF)
     - K_V (MHz/V)
     - crossover (MHz)
     - phase margin (degrees)
     - slew (us)
     - lock (us)
   * - tt
     - 94.91
     - 140.2
     - 3.141
     - 52.8
     - 1.559
     - 1.938
   * - ss_hot
     - 94.50
     - 108.9
     - 2.546
     - 53.5
     - 1.501
     - 1.970
   * - ff_cold
     - 96.02
     - 174.6
     - 3.750
     - 51.1
     - 1.627
     - 1.919
   * - sf_cold
     - 96.63
     - 117.9
     - 2.715
     - 53.1
     - 1.698
     - 2.139

The slowest lock is 2.139 us at sf_cold, against the 2.5 us that the margin leaves, and every corner of the list has a phase margin of 51.1 to 53.6 degrees. The loop meets its targets up to 1080 columns. At 1081 the line's capacitance brings the buffer's pole close enough to ff_cold's crossover to take its phase margin to 49.99 degrees.

``tests/test_loop.py`` holds the crossover and the phase margin to the loop gain's magnitude and phase in closed form, the crossover to I_cp R K_V between the zero and the pole, the settling time to a step-by-step integration of the same circuit equations, the slew to its closed form, and K_V to the bias source's current step in the tables. It has cases just past each target, a corner order reversed, and missing and garbled inputs.

The replica, the buffer, the filter's devices and the lock bench are not built, so no transient holds the model's lock time yet. A probe of a unity buffer, a PMOS pair on an NMOS mirror with a 600 uA tail in an ngspice deck outside the tool, reached a -3 dB bandwidth of 2.7 to 4.7 MHz on 95 pF at tt over inputs from 0.15 V to 0.65 V, below the 7.7 MHz pole that the model takes, so the buffer will need more current or the loop a lower crossover.
