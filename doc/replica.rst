Replica bias loop
=================

The replica loop sets VBP, the bias gate that every column shares. The replica strip cco_replica holds a copy of the column at zero input, a level shifter from the ring's swing to 1.8 V, a three-state phase-frequency detector against the reference clock FREF, a charge pump and a series R-C filter returned to VSS. The filter node CTRL drives the gate of the nfet transconductor MT, which draws the current of the VBP master MM. MM is a pfet diode on VDDR made of the column's bias device repeated master_ratio times (48 at commit 91fe33f). The bias source of every column, that of the replica included, mirrors MM. The loop sets the master's current so that the replica runs at FREF, and the zero-input frequency of every column then follows FREF over process, supply and temperature. VBP sits one source-gate voltage below the supply, so a supply step moves VBP with VDD at a gain of one and leaves the bias current of the columns in place.

A second pump, switched by an acquisition window, charges the filter capacitor directly while the detector's pulses are long. It lifts CTRL from a cold start and speeds the frequency acquisition. The detector's pulses in lock are shorter than the window's delay, so the second pump takes no part in the linear loop.

Replica strip
-------------

``ringsizer replica`` writes the schematic cco_replica with its symbol, both netlists and the decks of the lock and supply-step benches into ``build/replica``. It runs after ``ringsizer loop``, whose table gives the master, the transconductor, the filter and the pumps' reference resistor, and it takes the column cell and the loop cells as they are emitted. ``make cells`` copies the LVS netlist to ``cells/cco_replica.spice``, the simulation netlist with the drawn junction areas to ``cells/sim/cco_replica.spice``, and the decks to ``benches/lock.sp`` and ``benches/supply_step.sp``. The strip is not laid out yet.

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
     - the bias gate of every column, the gate and drain of MM
   * - FREF
     - in
     - the reference clock, 0 V to VDD

.. list-table:: Contents of cco_replica
   :header-rows: 1

   * - instance or device
     - what it is
     - nets
   * - xcolumn
     - the column cell cco_column with its input IIN left open on VOSC, so the replica runs at zero input
     - VDDC on VDDR, VBP, phases P0 to N23
   * - xshift
     - level shifter on the phase pair P0 and N0
     - output FB
   * - xpfd
     - phase-frequency detector
     - REF on FREF, FB, UP, DN and their complements
   * - xpump
     - charge pump, sourcing into CTRL while UPB is low and sinking from it while DN is high
     - UPB, DN, IBN, CTRL
   * - xwindow
     - acquisition window
     - UP, DN, UPBF, DNF
   * - xfast
     - second pump, switched by the window
     - UPBF, DNF, IBN, output on FLT
   * - MM
     - VBP master, a pfet diode
     - gate and drain on VBP, source and body on VDDR
   * - MT
     - transconductor
     - gate on CTRL, drain on VBP, source on VSS
   * - RB
     - the pumps' reference resistor, xhigh_po
     - VDDR to IBN
   * - RF, CF
     - the filter, RF (xhigh_po) from CTRL to FLT and the MIM capacitor CF from FLT to VSS
     - CTRL, FLT

.. list-table:: Devices sized by the loop stage (``make`` at commit 91fe33f)
   :header-rows: 1

   * - device
     - role
     - model
     - W (um)
     - L (um)
     - fingers or multiplier
   * - RB
     - bias_resistor
     - sky130_fd_pr__res_xhigh_po
     - 0.35
     - 5.95
     - 1
   * - MM
     - master_p
     - sky130_fd_pr__pfet_01v8
     - 1152
     - 1
     - 288
   * - MT
     - transconductor_n
     - sky130_fd_pr__nfet_01v8
     - 110.04
     - 1
     - 28
   * - RF
     - filter_resistor
     - sky130_fd_pr__res_xhigh_po
     - 0.69
     - 5.23
     - 1
   * - CF
     - filter_capacitor
     - sky130_fd_pr__cap_mim_m3_1
     - 16
     - 29.81
     - 31

MM is the column's bias pfet (24 um by 1 um in 6 fingers) repeated 48 times. MT is 1 um long and sized at a gm/ID of 8 at tt, so that its VDSAT leaves room at the lowest VBP and its gate on CTRL keeps its pole clear of the crossover. RF is 16.40 kohm and CF 30 pF at tt, and ``ringsizer.passive`` puts RB at 43.46 kohm at tt at commit 91fe33f.

Loop cells
----------

The five loop cells are drawn from nfet_01v8 and pfet_01v8 alone. ``ringsizer replica`` emits them with the strip. ``python -m ringsizer.loopcells emit`` writes them alone into ``build/loopcells`` for the loop table's pump current, with the pump trimmed at a CTRL of 0.8 V where the strip's pump is trimmed at the loop table's CTRL at tt, and ``python -m ringsizer.loopcells size`` prints the sizes.

.. list-table:: Ports of the loop cells
   :header-rows: 1

   * - cell
     - inputs
     - outputs
     - meaning
   * - level_shifter
     - INP, INN
     - OUT, OUTB
     - INP and INN are a phase pair of the ring, 0 to VOSC in antiphase. OUT follows INP, 0 to VDD.
   * - pfd
     - REF, FB
     - UP, UPB, DN, DNB
     - UP is asserted from a REF edge and DN from an FB edge until the reset, so UP is wider when the replica is slow.
   * - charge_pump
     - UPB, DN, IBN
     - CTRL
     - UPB low sources the pump current into CTRL, and DN high sinks it. The bias current flows into IBN.
   * - window
     - UP, DN
     - UPBF, DNF
     - UPBF is low while UP has been high for longer than the window's delay, and DNF is high while DN has.
   * - fast_pump
     - UPB, DN, IBN
     - CTRL
     - the charge pump repeated FAST_RATIO = 8 times, its CTRL pin on FLT

Every cell also has VDD and VSS.

The level shifter is the differential shifter of Time-Based Analog Signal Processing, section 4.3, turned over for a ring whose phases swing from ground up to VOSC. The inputs drive an nfet pair, a cross-coupled pfet pair on VDD holds the result, and a pfet of 0.3 um length in series with each latch pfet has its gate on the input of the same side. That series pfet weakens the pull-up that the input nfet must overpower. The input nfets (3.8 um by 0.15 um) sink twice the current of a series pfet held at a gate-source voltage of VDD - VOSC at the lowest VOSC (0.77 V), at every corner of the design-time check. An inverter on each latch node gives OUT and OUTB, and no static current flows.

The detector holds two rising-edge flip-flops with D tied high, each made of six NAND gates, and an active-low clear. The NAND of the two flip-flop outputs, delayed by four inverters of 0.5 um length, clears both, so both outputs are high for a short while at zero phase error and the detector has no dead zone. UP and DN come out through two inverters and UPB and DNB through one. The gates of the shifter and the detector are drawn at 0.15 um length unless stated, with inverters of a 0.42 um nfet and a 0.84 um pfet, and NAND gates of 0.84 um pfets whose series nfets are widened by the stack height (0.84 um for two inputs, 1.26 um for three).

The pump takes its bias current into IBN, where an nfet diode sets the gate of the sink. A second nfet of the same size draws the current from a pfet diode, whose gate sets the source. Both mirrors switch at their sources, and CTRL sees only the drains of long devices. Each reference branch carries an always-on copy of its switch to match the switch drop. The nfets are sized at a gm/ID of 16 and 2 um length and the pfets at a gm/ID of 10 and 1 um length, at tt for the pump current. The sink and the source are trimmed to match their diodes at the loop table's CTRL at tt (0.822 V at commit 91fe33f). The switches drop 20 mV at ss_hot (ss, 1.62 V, 85 C). Every width scales with the pump current.

The window passes UP and DN each through a chain of four inverters of 2 um length and takes the NAND of each signal with its delayed copy. UPBF therefore falls, and DNF rises, only once UP or DN has lasted longer than the chain. In the ngspice run of the window at tt in ``tests/test_loopcells.py`` at commit 91fe33f, UPBF follows a 20 ns UP pulse by 6.14 ns and DNF follows a 20 ns DN pulse by 6.18 ns, and a 2 ns pulse leaves both outputs idle. The second pump drives FLT, the capacitor's node of the filter, so its current gives CTRL no step through RF.

The second pump answers the slow start of the loop. The first pump alone, whose current the phase margin sets near 2.9 uA, needs about 8 us to lift 30 pF by 0.8 V. An earlier boost pfet into the filter was switched off when a copy of the bias device on VBP flipped. The 137 pF line lagged CTRL so far that the boost lifted CTRL well past its locked level, and on the lock bench at tt the replica ran at about 50 MHz before the pump brought it back and did not lock in 3 us. No commit can be named for that run, because it was made on a version of the strip that was not committed. The window senses nothing on the line. It passes UP or DN only while a pulse outlasts its chain of about 6 ns, and the second pump lets go once the phase error falls below that delay, whatever the line does.

.. list-table:: Pump and window devices at the loop stage's pump current of 2.894 uA (``make`` at commit 91fe33f)
   :header-rows: 1

   * - role
     - devices
     - model
     - L (um)
     - W (um), fingers
     - W (um), fingers in fast_pump
   * - reference_n (MNR, MNL)
     - 2
     - nfet_01v8
     - 2
     - 4.12, 2
     - 32.96, 16
   * - sink_n (MNK)
     - 1
     - nfet_01v8
     - 2
     - 4.06, 2
     - 32.48, 16
   * - reference_p (MPR)
     - 1
     - pfet_01v8
     - 1
     - 2.47, 1
     - 19.76, 8
   * - source_p (MPK)
     - 1
     - pfet_01v8
     - 1
     - 2.48, 1
     - 19.84, 8
   * - switch_n (MNRS, MNLS, MNS)
     - 3
     - nfet_01v8
     - 0.15
     - 0.42, 1
     - 3.36, 8
   * - switch_p (MPRS, MPS)
     - 2
     - pfet_01v8
     - 0.15
     - 0.63, 1
     - 5.04, 8
   * - window_n (chains)
     - 8
     - nfet_01v8
     - 2
     - 0.42, 1
     -
   * - window_p (chains)
     - 8
     - pfet_01v8
     - 2
     - 0.84, 1
     -

The first width column holds the charge pump and the window. The window's two NAND gates and the inverter on DNF take the detector's sizes.

Pump reference
--------------

RB carries the reference current from VDDR into IBN, where the nfet diodes MNR of both pumps take it in the ratio 1 to 8. The current is the supply less the diode's gate-source voltage and its switch drop, over RB, and the loop stage sizes RB for nine times the pump current at tt. RB is of the filter's kind, so the pump current times the filter's resistance keeps only the spread of the supply less the diode's voltage. The first pump carries 2.894 uA at tt, and from 1.987 uA at ss_cold to 3.311 uA at ff_cold over the corner list (see Loop model).

At every corner the loop stage reads the voltage across RB, the nfet diode, the mirror nfet MNL and the pfet diode MPR from the device tables, and stops when any of them is below 0.1 V. The least is 0.370 V, across MNL at ss_cold. The always-on switches copy the pump's switches and run in triode by design, and the loop table of commit 91fe33f puts them at 4 mV to 26 mV.

The kit gives the body of RB as an equation, and ngspice leaves out the tc1 and tc2 of such a resistor. At -40 C and 85 C the simulated body therefore differs from the tool's by more than 10 %, and ``ringsizer.passive`` at commit 91fe33f puts RB at 51.14 kohm at ss_cold with the cards and 43.67 kohm without them. The loop is sized with the temperature cards, as the silicon is to behave. The loop table also holds each corner's pump current with RB as ngspice computes it, which the lock bench prints beside its measurement.

VBP and the column's bias source
--------------------------------

VBP is the drain of MT and must leave it room to stay saturated. The size stage holds VBP at 0.35 V or more at every corner (``size.VBP_MIN_V``), which leaves MT 0.25 V of drain-source voltage with the supply 100 mV low. That took the column's bias pfet from 8 um by 2 um in 2 fingers to 24 um by 1 um in 6 fingers, 9.96 um wide as drawn, at a gm/ID of 12.05 at tt (``make`` at commit 91fe33f). Its predicted column-to-column sigma is 0.829 % at tt. With the design's mismatch margin now 1, the prediction is held to 1 %, and the 30 samples of the mismatch bench judge the 2 % row. The larger gate puts 124.10 pF to 137.53 pF on the VBP line of 1024 columns, and the VDDC bus needs a feed every 64 columns (see Column strip cco_column, section Array and VDDC grid).

Loop model
----------

``ringsizer loop`` sizes the master ratio, the pump current with its reference resistor, the filter and the transconductor from the loop's linear model, and writes ``build/loop/column.txt`` and ``column.json``. It runs after the grid stage, whose VBP capacitance per column gives each corner's line. It is not part of ``ringsizer all``, because a design that gives its devices has no VBP of its own to size the loop from.

The loop gain is

   L(s) = I_cp K e^(-s / (2 FREF)) Z(s) / (s (1 + s / omega_b))

with I_cp the first pump's current and Z(s) the impedance from CTRL to VSS, which is RF in series with CF and the gate capacitance of MT across both. K is the frequency per volt of CTRL, K_V A. K_V is the model's KCCO times the column's bias gm at the corner's VBP, and A = g_m,T / (g_m,M + g_ds,M + g_ds,T) is the move of VBP per volt of CTRL, with M the master and T the transconductor. omega_b is the conductance on VBP, g_m,M + g_ds,M + g_ds,T, over the line's capacitance. The exponential is the detector's sampling delay of half a FREF period.

Each corner has its own plant. The pump current is the reference current at that corner, the filter's R and C take the corner's share of their nominal values from the kit's parameter files (``ringsizer.passive``), and the master and the transconductor are read from the device tables at the VBP that the size stage gives the corner.

The stage tries the master ratios from 8 to 128, least first. For each ratio it puts the crossover of the corner with the greatest loop gain at FREF over 8 to 32, no lower than ``loop.reference_ratio``, and the filter's zero at 1/1.5 to 1/12 of that crossover, and the pump current follows from the crossover. It takes the least master ratio at which some loop meets the phase margin, the reference ratio and the lock time at every corner, and at that ratio the loop of fastest worst-case lock. The pump current sets RB, whose current at each corner sets the plants, so the sizing is repeated until the pump current agrees with the one RB was sized for within 1e-4. The stage then stops if MT has less than 0.1 V above its VDSAT with the supply 100 mV low at any corner.

The model's lock time is a slew and a settling time. In the slew both pumps run fully on and lift the filter capacitor from 0 V to the corner's CTRL, C CTRL / (9 I_cp), and MT pulls the line from VDD to VBP at the master's current, C_line (VDD - VBP) / I_M. The two times are added. The settling time is the response of the linear loop with five states (the phase error, a first-order Pade state of the sampling delay, CTRL, the capacitor's node and VBP) to one cycle of phase error, until the frequency error stays within 1 % of FREF.

The filter capacitor is 30 pF because the gate of MT sits across the filter, about 0.6 pF at a master ratio of 48, and a smaller capacitor put the pole that this gate forms with RF too close to the crossover.

.. list-table:: Loop keys of the design file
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
     - 30
     - the filter's capacitor
   * - ``lock_time_us``, ``lock_margin``
     - 5, 1
     - the lock time, and the share by which the model must beat it, so the model must lock within 2.5 us

The tables below come from ``make`` at commit 91fe33f (``build/loop/column.txt``), with FREF at 30 MHz and 1024 columns on the line. The loop takes a master ratio of 48, a pump of 2.894 uA at tt, and 16.40 kohm in series with 30 pF. The crossover at the corner of greatest loop gain, ff_cold, is FREF/14, with the zero at 1/6.625 of it. In the first table, room is the drain-source voltage of MT above its VDSAT with the supply 100 mV low, step is what a 100 mV supply step leaves on VDD less VBP before the loop acts, and ref is the least drain-source voltage of the pump reference.

.. list-table:: Loop operating point by corner
   :header-rows: 1

   * - corner
     - line (pF)
     - K_V (MHz/V)
     - A
     - pump (uA)
     - CTRL (V)
     - VBP (V)
     - room (V)
     - step (mV)
     - ref (V)
   * - tt
     - 129.37
     - 302.1
     - 0.66
     - 2.894
     - 0.822
     - 0.682
     - 0.379
     - 0.659
     - 0.621
   * - ss_hot
     - 127.54
     - 232.2
     - 0.65
     - 2.519
     - 0.832
     - 0.572
     - 0.231
     - 0.929
     - 0.516
   * - ff_cold
     - 134.08
     - 388.6
     - 0.66
     - 3.311
     - 0.817
     - 0.779
     - 0.519
     - 0.525
     - 0.689
   * - ss_cold
     - 136.01
     - 308.9
     - 0.64
     - 1.987
     - 0.860
     - 0.391
     - 0.123
     - 1.125
     - 0.370
   * - ff_hot
     - 124.80
     - 290.6
     - 0.66
     - 2.954
     - 0.793
     - 0.602
     - 0.267
     - 0.851
     - 0.536
   * - ff_high_rc
     - 137.53
     - 330.3
     - 0.66
     - 2.441
     - 0.817
     - 0.779
     - 0.519
     - 0.525
     - 0.673
   * - ss_low_rc
     - 124.10
     - 269.3
     - 0.65
     - 3.261
     - 0.832
     - 0.572
     - 0.231
     - 0.929
     - 0.477
   * - sf_hot
     - 125.10
     - 260.2
     - 0.65
     - 2.982
     - 0.783
     - 0.542
     - 0.204
     - 0.998
     - 0.464
   * - fs_hot
     - 125.07
     - 262.5
     - 0.65
     - 2.809
     - 0.842
     - 0.631
     - 0.294
     - 0.806
     - 0.570
   * - sf_cold
     - 135.46
     - 262.3
     - 0.67
     - 2.837
     - 0.807
     - 0.722
     - 0.459
     - 0.559
     - 0.667
   * - fs_cold
     - 135.53
     - 371.3
     - 0.66
     - 2.707
     - 0.864
     - 0.810
     - 0.549
     - 0.511
     - 0.728

.. list-table:: Loop dynamics by corner
   :header-rows: 1

   * - corner
     - crossover (MHz)
     - FREF / crossover
     - phase margin (degrees)
     - line pole (MHz)
     - gate pole (MHz)
     - slew (us)
     - settle (us)
     - lock (us)
   * - tt
     - 1.485
     - 20.21
     - 56.3
     - 11.663
     - 16.171
     - 1.132
     - 0.549
     - 1.681
   * - ss_hot
     - 0.990
     - 30.31
     - 58.9
     - 10.540
     - 16.544
     - 1.410
     - 0.429
     - 1.839
   * - ff_cold
     - 2.143
     - 14.00
     - 50.7
     - 13.409
     - 16.067
     - 0.932
     - 0.366
     - 1.298
   * - ss_cold
     - 1.207
     - 24.86
     - 59.5
     - 13.180
     - 13.367
     - 1.653
     - 0.352
     - 2.006
   * - ff_hot
     - 1.292
     - 23.22
     - 55.4
     - 10.862
     - 18.919
     - 1.058
     - 0.739
     - 1.797
   * - ff_high_rc
     - 1.839
     - 16.32
     - 55.4
     - 13.073
     - 11.627
     - 1.468
     - 0.348
     - 1.816
   * - ss_low_rc
     - 1.162
     - 25.81
     - 50.9
     - 10.832
     - 22.020
     - 0.916
     - 0.882
     - 1.798
   * - sf_hot
     - 1.169
     - 25.66
     - 55.5
     - 10.798
     - 18.868
     - 1.048
     - 0.821
     - 1.869
   * - fs_hot
     - 1.116
     - 26.89
     - 55.5
     - 10.780
     - 18.911
     - 1.157
     - 0.860
     - 2.018
   * - sf_cold
     - 1.496
     - 20.05
     - 57.8
     - 13.102
     - 13.495
     - 1.166
     - 0.267
     - 1.433
   * - fs_cold
     - 1.975
     - 15.19
     - 53.4
     - 13.129
     - 13.511
     - 1.268
     - 0.355
     - 1.623

The slowest lock is 2.018 us at fs_hot, against the 2.5 us that the margin leaves. The phase margin runs from 50.7 degrees at ff_cold to 59.5 degrees at ss_cold. The least room is 0.123 V at ss_cold, where VBP is 0.391 V. A supply step leaves 0.5 mV to 1.1 mV on VDD less VBP before the loop acts, about 1 % of the step. The loop meets its targets up to 1105 columns.

``tests/test_loop.py`` holds the crossover and the phase margin to the loop gain's magnitude and phase in closed form, the filter's impedance to the series R-C across the gate, the settling time to a step-by-step integration of the same equations, the slew to its closed form with both pumps, and K_V to the bias source's current step in the device tables. It has a case just past each target, a corner order reversed, the least master ratio, the room of MT and of the pump reference at every corner, and missing and garbled inputs. ``tests/test_replica.py`` runs the built strip's pumps, window, master, transconductor and filter in an ngspice operating point at tt. It holds the pump current, taken as the voltage across RB over its resistance times the first pump's share, to the table within 10 %, the split between the pumps within 10 %, RB to the resistance that ngspice computes within 1 %, MT in saturation, VBP from MM and MT to the table within 30 mV, and the idle window to keeping the second pump off.

Lock bench
----------

``ringsizer replica`` writes the lock bench's deck beside the strip, and ``make cells`` copies it to ``benches/lock.sp``. The bench runs the replica strip ``xrep`` with FREF as a clock of supply swing at 30 MHz with 100 ps edges. One column ``xcol``, the same cell as in the replica, hangs on VBP at zero input on a supply of its own, VDDC, so that the replica's current is measured alone. The line of the other 1023 columns is split into its shares to VDDC, VSS and VOSC as the grid stage gives one column's VBP capacitance at tt, and the share to VOSC returns to a copy of the column's VOSC, as if every column ran in phase with it. The run starts cold, with CTRL and FLT at 0 V and VBP at VDD, so that MT, the master and every bias source are off, and no ring node has an initial condition. Both supplies stand at their full value from t = 0, because a power-on ramp is not yet in the bench. The run lasts 3 us in steps of 100 ps.

The post script (``python -m ringsizer.lock``) takes the rising edges of FREF and of the replica's shifted phase FB at half the replica's supply. The lock time is the start of the last unbroken run of replica periods within 1 % of the FREF period, which must hold at least 10 periods and reach the end of the run, and the open stretch after the last edge counts as one more period. The locked error is the replica's mean frequency over that run against FREF's. A run that does not lock prints a lock time of 1000 us and an error of 100 %, so that both rows fail. The script also prints the column's frequency and its error against FREF, the replica's mean supply current and the mean VBP over the locked run. It prints the pump current as the mean voltage across RB over its resistance as ngspice computes it, times the first pump's share of 1/9 (pump_ua), beside the model's figure (model_pump_ua), and the model's lock time at the bench's corner with the ratio of the two lock times. ``tests/test_lock.py`` holds the script to synthetic clock waves, with cases just past the 1 % tolerance in both senses, the least number of locked periods, two late periods in both orders, a replica that stops late, the frequency error on both sides of 0.5 %, the pump figures, and missing and garbled inputs, which fail.

``make signoff`` holds the lock time at tt to the model's. ``python -m ringsizer.lock compare build/signoff/core/spec/lock/tt --corner tt`` fails unless the simulated lock time lies between 0.9 and 1.8 times the model's, so a model out by a factor of two in either sense falls outside. The linear model leaves out the second pump's part in the frequency acquisition, and the crossings, which are not held to the band, run from 0.71 to 1.27 times the model.

The table below comes from ``signoff sim CONFIG lock --corner CORNER`` at commit 91fe33f on the replica's simulation netlist. The CI corners ran from copies of ``signoff/core.toml`` and the crossings from copies of ``signoff/crossings.toml``, each copy holding one bench under a separate name so that each run had a separate folder, with seven runs side by side on 8 cores. The CPU time is the user time of each whole command. The limits are 5 us for the lock time and 0.5 % for the locked error.

.. list-table:: Lock bench, the CI corners and then the crossings
   :header-rows: 1

   * - corner
     - lock (us)
     - model lock (us)
     - ratio
     - locked error (%)
     - column above FREF (%)
     - pump (uA)
     - model pump (uA)
     - VBP (V)
     - CPU (s)
   * - tt
     - 1.716
     - 1.681
     - 1.02
     - 0.121
     - 2.72
     - 2.875
     - 2.881
     - 0.674
     - 204
   * - ss_hot
     - 2.016
     - 1.839
     - 1.10
     - 0.205
     - 2.33
     - 2.175
     - 2.174
     - 0.567
     - 196
   * - ff_cold
     - 1.553
     - 1.298
     - 1.20
     - 0.107
     - 3.23
     - 3.804
     - 3.816
     - 0.764
     - 281
   * - ss_cold
     - 1.419
     - 2.006
     - 0.71
     - 0.063
     - 2.65
     - 2.308
     - 2.307
     - 0.366
     - 214
   * - ff_hot
     - 1.686
     - 1.797
     - 0.94
     - 0.072
     - 2.94
     - 2.561
     - 2.573
     - 0.600
     - 251
   * - ff_high_rc
     - 1.752
     - 1.816
     - 0.96
     - 0.051
     - 3.16
     - 2.854
     - 2.862
     - 0.764
     - 289
   * - ss_low_rc
     - 2.284
     - 1.798
     - 1.27
     - 0.187
     - 2.41
     - 2.873
     - 2.873
     - 0.567
     - 214
   * - sf_hot
     - 1.488
     - 1.869
     - 0.80
     - 0.168
     - 2.88
     - 2.584
     - 2.600
     - 0.524
     - 175
   * - fs_hot
     - 2.050
     - 2.018
     - 1.02
     - 0.212
     - 2.33
     - 2.454
     - 2.448
     - 0.613
     - 176
   * - sf_cold
     - 1.385
     - 1.433
     - 0.97
     - 0.058
     - 3.07
     - 3.284
     - 3.297
     - 0.676
     - 223
   * - fs_cold
     - 1.819
     - 1.623
     - 1.12
     - 0.119
     - 3.00
     - 3.152
     - 3.148
     - 0.802
     - 187

Every run locks from the cold start, within 1.39 us to 2.28 us against the 5 us limit, with a locked error of 0.051 % to 0.212 % against 0.5 %. The simulated lock is 1.02 times the model's at tt, inside the 0.9 to 1.8 of ``make signoff``, and 0.71 to 1.27 times the model's over the other corners. The measured pump current lies within 0.7 % of the model's at every corner.

The loop model reads every corner at the VBP that the size stage gives for the one zero-input current of the design, 16.13 uA. Under the loop each corner runs the current that gives FREF instead. Where the column runs slow at 16.13 uA, the locked VBP therefore lies below the model's and the master carries more current. The size stage at commit 91fe33f puts the zero-input frequency at 24.50 MHz at ss_cold and 13.95 MHz at sf_cold, and the lock bench puts VBP there at 0.366 V and 0.676 V, against the model's 0.391 V and 0.722 V. At ss_cold this leaves MT less room than the loop table gives. The replica draws from 0.85 mA at ff_hot to 1.52 mA at sf_cold, most of it the master's current.

The column on the locked VBP runs 2.33 % to 3.23 % above FREF. The replica's phases P0 and N0 carry the level shifter's input gates, which no column carries, so the replica runs slower than a column at the same VBP, and the loop sets VBP for the replica. That stands as ``ringsizer:miss:replica_phase_load``.

Because the strip is not drawn yet, ``lock_time`` and ``lock_error`` stand in ``signoff/pending``, met on the schematic at the CI corners.

Supply-step bench
-----------------

The supply-step bench (``benches/supply_step.sp``, post script ``python -m ringsizer.supplystep``) runs the replica's schematic with one column at mid-scale input and the split line of the other 1023 columns, as the lock bench does. At every corner the loop starts from the tool's CTRL and VBP at tt and settles for 1.5 us. After 0.2 us at full supply, VDDR and VDDC step down together by 100 mV with a 1 ns edge, stay low for 0.4 us and return, and 0.2 us later the input steps to zero and then to full scale for 0.2 us each, which gives the span of that column.

The shift is the larger of the step down, the 0.2 us before it against the 0.2 us after it, and the return, the last 0.2 us at the low supply against the 0.2 us after the return, as a share of the span. The replica must run within 1 % of FREF in the window before the step, or the figure fails. The script also writes the column's frequency in bins of about 0.1 us from the window before the step to the window after the return into ``bins.txt`` in its run folder. ``tests/test_supplystep.py`` holds the routine to synthetic waves, with equal decaying offsets at both edges giving one step's share, shifts just past and under the limit, both orders of the two shifts, missing and garbled records, and a second count of the edges in each window. The limit is 2 % of the span.

The table below comes from ``signoff sim CONFIG supply_step --corner CORNER`` at commit 91fe33f, run beside those of the lock bench in the same way.

.. list-table:: Supply-step bench, the CI corners and then the crossings
   :header-rows: 1

   * - corner
     - shift (% of span)
     - step down (% of span)
     - return (% of span)
     - span (MHz)
     - replica error before the step (%)
     - CPU (s)
   * - tt
     - 0.51
     - -0.50
     - +0.51
     - 27.96
     - 0.024
     - 216
   * - ss_hot
     - 1.32
     - -0.87
     - +1.32
     - 28.22
     - 0.423
     - 206
   * - ff_cold
     - 0.07
     - -0.07
     - 0.00
     - 27.48
     - 0.008
     - 335
   * - ss_cold
     - 3.17 (missed)
     - -2.20
     - +3.17
     - 24.21
     - 0.349
     - 251
   * - ff_hot
     - 0.75
     - -0.70
     - +0.75
     - 31.76
     - 0.093
     - 237
   * - ff_high_rc
     - 0.10
     - -0.05
     - +0.10
     - 27.48
     - 0.107
     - 311
   * - ss_low_rc
     - 1.34
     - -0.84
     - +1.34
     - 28.20
     - 0.514
     - 214
   * - sf_hot
     - 1.54
     - -1.53
     - +1.54
     - 26.72
     - 0.220
     - 198
   * - fs_hot
     - 1.18
     - -1.06
     - +1.18
     - 28.71
     - 0.245
     - 176
   * - sf_cold
     - 0.50
     - -0.50
     - +0.44
     - 22.41
     - 0.046
     - 227
   * - fs_cold
     - 0.39
     - -0.27
     - +0.39
     - 29.02
     - 0.104
     - 193

The shift meets the limit at every corner but ss_cold. At ss_cold it is 3.17 % of the span, which misses the 2 % limit. The return there moves the column by 3.17 % and the step down by 2.20 %. ss_cold has the least room for MT in the loop table (0.123 V), and its locked VBP lies 25 mV below the model's (see Lock bench). The runs do not separate the cause of the miss, which stands as ``ringsizer:miss:supply_step_ss_cold``. A transconductor at a gm/ID of 10 or 12 would leave it more room, but its gate then sits too close to the crossover for a 2.5 us lock with the 30 pF filter. The loop stage at commit 91fe33f with TRANSCONDUCTOR_GM_ID set to 10 and to 12 found no design, its slowest lock at best 3.40 us and 4.57 us. Because cco_core is not drawn yet, ``supply_step`` stands in ``signoff/pending``.

At the CI corners the column moves most in the first 0.1 us after each edge, and the loop takes it most of the way back within the next 0.1 us.

.. list-table:: Column frequency in 0.1 us bins on the supply-step bench
   :header-rows: 1

   * - bin from (us)
     - supply
     - tt (MHz)
     - ss_hot (MHz)
     - ff_cold (MHz)
   * - 1.5005
     - before the step
     - 45.36
     - 45.41
     - 44.99
   * - 1.6005
     - before the step
     - 45.37
     - 45.43
     - 45.01
   * - 1.7005
     - low
     - 45.05
     - 45.02
     - 44.85
   * - 1.8007
     - low
     - 45.35
     - 45.36
     - 45.06
   * - 1.9010
     - low
     - 45.41
     - 45.44
     - 45.04
   * - 2.0013
     - low
     - 45.39
     - 45.50
     - 45.03
   * - 2.1015
     - after the return
     - 45.70
     - 46.02
     - 45.18
   * - 2.2015
     - after the return
     - 45.39
     - 45.65
     - 44.96

The bins were read from ``bins.txt`` of the runs above at commit 91fe33f. The step down lies at 1.70 us and the return at 2.10 us.

Design-time check of the loop cells
-----------------------------------

``.venv/bin/python -m ringsizer.loopcells check`` emits the loop cells and runs one ngspice deck for each cell and corner on the simulation netlists, each in a folder of its own under ``build/loopcheck``, three at a time. It emits the window and the second pump too, but runs only the level shifter, the detector and the first pump. The corners are tt, ss_hot, ff_cold and the four sf and fs crossings. The command prints its tables, writes them to ``build/loopcheck/report.rst`` and exits with status 1 when a figure misses its limit.

The shifter's deck drives four copies with antiphase trapezoids of 0.77 V and 1.14 V at 10 MHz and 70 MHz, each output loaded with 5 fF. A shifter passes when it toggles once each way for every input period with a full swing and its duty ratio lies between 45 % and 55 %. The detector's deck clocks three copies at 30 MHz with REF leading FB by 0, 2 ns and -2 ns. Every UP and DN pulse must be at least 0.25 ns wide, and UP less DN must equal the lead within 0.25 ns. The pump's deck holds CTRL at three levels and turns UP and then DN on alone at each, and the up and down currents must agree within 10 %. It then pulses UP and DN together for 0.5 ns once a FREF cycle, and the charge that reaches CTRL over a cycle, and the largest running charge inside it, must stay below the pump's charge in one cycle.

The last figures were made by the same command at commit da08c63, on the cells of that commit with the pump at 5.868 uA and its CTRL levels at 0.65 V, 0.55 V and 0.45 V below VDD, where the deck now holds CTRL at 0.65 V, 0.8 V and 0.95 V. The check has not run on the cells of commit 91fe33f. Every figure met its limit at every corner, and the 21 runs took 314 s of ngspice CPU time and 119 s elapsed.

.. list-table:: Design-time check at commit da08c63, range over the seven corners
   :header-rows: 1

   * - cell
     - figure
     - range
     - limit
   * - level_shifter
     - duty ratio
     - 50.2 % to 53.9 %
     - 45 % to 55 %
   * - level_shifter
     - rise and fall delay
     - 0.211 ns to 3.359 ns
     -
   * - pfd
     - least pulse
     - 0.759 ns to 1.668 ns
     - 0.25 ns or more
   * - pfd
     - UP less DN against the lead
     - within 0.009 ns
     - within 0.25 ns
   * - charge_pump
     - up against down current
     - -1.2 % to +3.3 %
     - within 10 %
   * - charge_pump
     - charge at zero phase error
     - -2.91 fC to -3.35 fC
     - 196 fC or less in size

``tests/test_loopcells.py`` holds the readers to synthetic waveforms with a case just past each limit, checks the schematic netlists against the sizing, and runs each cell once at tt in ngspice, the window included.

Earlier driver
--------------

Up to commit 9b8e408 an nfet source follower drove VBP from a filter returned to VDD. Its current sink mirrored the pump's reference, which a bias source fed by putting the gate-source voltage of an nfet across a poly resistor. That source needed a start-up circuit and a MIM capacitor to keep its inner loop from oscillating, and it had no room for its upper nfet at ss_cold. The supply-step bench above, run by ``signoff sim`` on the replica's schematic with the netlists of commit 9b8e408 and the deck of commit 91fe33f, gave 2.09 % of the span at tt and 3.41 % at ss_hot, both past the 2 % limit. The master on VDDR replaced the follower so that VBP moves with the supply, and the resistor into the pumps' diodes replaced the bias source.

Open items
----------

- The column runs 2.3 % to 3.2 % above FREF on the locked VBP, because the level shifter loads only the replica's phases (``ringsizer:miss:replica_phase_load``).
- The lock figure still counts 10 periods within 1 % of FREF at the end of a 3 us run. A test of the phase error in lock and a run of 5.5 us, which would show the lock holding past the 5 us limit, are not built.
- The lock bench has no power-on ramp. Its supplies stand at full value from t = 0.
- The supply-step figure misses the 2 % limit at ss_cold (3.17 %, ``ringsizer:miss:supply_step_ss_cold``).
- The loop model reads each corner at the VBP of the size stage's zero-input current, not at the current that gives FREF (see Lock bench).
- The design-time check of the loop cells has not run on the cells of commit 91fe33f, and it does not run the window or the second pump.
- The replica strip is not laid out, and every figure on this page comes from its schematic.
