Design review
=============

Every case of the "Design review of the column quantizer plan" (DR1 to DR45) has one row. The severity is rated here by reading each case: high where a block that misses its specification could be signed off, or one that meets it could not; medium where a check, a budget or a start-up margin is weakened; low where only cost or convenience suffers. Where the part that carries the test is not built, the row says so and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR1 counting crossings cannot resolve the 2 % rows
     - high
     - frequency from interpolated rising crossings, (n - 1) / (t_last - t_first), with fewer than three crossings read as 0 MHz
     - ``tests/test_transfer.py`` and ``tests/test_mismatch.py``, the frequency routine on waveforms of known frequency and on windows of two and three crossings, and the mismatch bench, whose 30 samples differ (core spec row mismatch)
   * - DR2 the column's current cannot be told from the replica's
     - high
     - separate supplies, VDDC for the column and VDDR for the replica
     - the transfer bench measures the VDDC current of cco_column alone, with its bias on a supply of its own. ``tests/test_predict.py`` checks one model point against I = 2 M f C V + I_short + I_leak. The replica strip is not drawn.
   * - DR3 a supply step moves every bias
     - high
     - loop filter and decoupling returned to VDD, long-channel bias PMOS, predictions at the corner's supply less 100 mV
     - ``ringsizer predict`` gives every corner at its supply and 100 mV below, with the voltage left across the bias source and its saturation voltage. The supply-step bench runs on the replica's schematic (DR35).
   * - DR4 the pixel V-to-I stage cannot meet polarity, supply step and 40 uA together
     - high
     - NMOS input degenerated to VSS, mirrored into VOSC by a PMOS mirror referred to VDD
     - none yet, the pixel column is not built
   * - DR5 an nfet reset leaves no room for the swing
     - high
     - pfet reset to VDD, with a headroom check at ss_hot
     - none yet, the pixel column is not built
   * - DR6 CI time
     - medium
     - one transient staircase, short windows, stretch rows at tt, fault builds that reuse the device tables and the latch-up edges
     - ``make test`` prints the CPU time of every ``signoff run`` and of the relations stage
   * - DR7 the rebuilt check compared committed views with themselves
     - medium
     - every generated view under ``build/``, with the schematic path rewritten relative to the project root
     - ``tests/test_paths.py``, and the rebuilt check of ``cells/*.spice`` against ``build/cells/*.spice``
   * - DR8 a symmetric ring may never start
     - high
     - a differential .ic on P0 and N0 in every bench, with windows opened after a set number of crossings
     - the transfer bench at zero input at every corner, and ``tests/test_startup.py``, which starts the ring from equal nodes at 5 uA at tt and at 10 uA at ss and -40 C and counts one travelling edge. These are the points the plan names for the probe's stopped runs, but the probe set no temperature, so its ss point ran at 27 C, as the correction to DR8 records. The replica ring is not drawn.
   * - DR9 the planted faults might not be caught
     - medium
     - post scripts print finite failing figures, and the latch-up stage reports without stopping the build
     - ``tests/test_transfer.py`` (zero and negative spans, stopped steps, a latched run), and the faults check of ``signoff/core.toml`` with the kcco_stages and ff_oversize entries, whose builds run every stage from the size stage on and reuse the device tables and the latch-up edges
   * - DR10 the pending list hid regressions and failed on empty rows
     - medium
     - one locked row for each item, removed when met
     - signoff's lock check and its check that every pending row still fails, and the relations stage, which fails on a missed relation without a row and on a met relation that still has one (``tests/test_relations.py``)
   * - DR11 the delay model misses current that charges no node
     - high
     - crowbar current of the inverters against the feedforward gates, and the inverters' leakage, from the device tables, with dV_OSC/dI in KCCO
     - ``tests/test_predict.py``, against ngspice runs of the first-cut ring on ideal currents (``tests/cases/ring_ideal_current.toml``), and the prediction rows on the extracted column
   * - DR12 routing the phases to the strip edge would blow the current budget
     - high
     - phases labelled in place on each stage's output metal
     - the i_column row on the extracted column
   * - DR13 a cold lock start has stopped rings
     - high
     - the replica ring is the column's own cell, which starts by itself from equal nodes (DR16), so it has no kick of its own. The lock bench starts with VBP, CTRL and the filter at VDD, every ring stopped, and no ring node set. The bias source has a start-up inverter that pulls its mirror's gate down while it carries no current, and a capacitor on its high-impedance node that keeps it from oscillating.
     - the lock bench in ``signoff run signoff/core.toml`` at tt, ss_hot and ff_cold, on the replica's schematic, and outside CI at the four sf and fs crossings: every run locks within 2.02 us ("Replica bias loop", Lock bench). ``tests/test_replica.py`` ramps the bias source's supply from zero at tt, ss_hot and ff_cold and holds its current to the operating point. The bench solves the bias source's operating point before the run, so its start-up from zero current is held by that test alone. The lock rows stand in ``signoff/pending`` until the replica strip is drawn.
   * - DR14 a midpoint eigenvalue cannot find the feedforward window
     - high
     - the window edges come from the ring's static states, solved from the device tables and tested for stability, and the midpoint eigenvalue is kept as the start-up condition. A linearisation at the midpoint cannot see a latched state with nodes near the rails. The size stage places the feedforward width inside the window with the design file's margin.
     - ``ringsizer latchup`` at every corner of the tool's list at the zero-input and full-scale currents, ``tests/test_latchup.py``, and the ff_ratio relation, which runs ngspice on both sides of each edge from equal nodes and from a forced latched pattern
   * - DR15 VBP carries the array's load
     - high
     - the design file states the greatest column count, and the lock, transfer and supply-step benches load VBP with that many columns' capacitance, with the pump and filter sized for it
     - ``ringsizer loop`` sizes the pumps, their reference resistor, the series R-C filter, the VBP master and its transconductor for each corner's line of 1024 columns, which ``ringsizer grid`` gives, and reports the largest column count at which the linear model still meets its targets (1105 at 91fe33f). ``tests/test_loop.py`` holds the model to closed forms and a step-by-step integration. The lock and supply-step benches carry the line of 1024 columns and lock at the CI corners and the eight crossings. The transfer bench still biases VBP from a diode with one column on it, so the case stands, narrowed to that bench, as ``ringsizer:miss:vbp_array_load``.
   * - DR16 every bench hides start-up with .ic
     - medium
     - none needed for the column ring, which started by itself in the one-edge mode from equal nodes, and a cold lock bench with no .ic
     - ``tests/test_startup.py``, and the lock bench, which sets no ring node and sets VBP, CTRL and the filter at VDD (DR13).
   * - DR17 the corner crossings were judged by a bench that cannot miss
     - high
     - at each crossing the transfer benches of both blocks and the core lock bench run and are held to the locked limits
     - ``make crossings`` runs the core transfer and lock benches at the eight crossings against the locked limits (``signoff/crossings.toml``). The transfer bench has run at all eight, and the lock bench at the four sf and fs crossings, where it locked; the lock bench has not run at the other four. The pixel transfer bench is not written.
   * - DR18 the skewed corners sf and fs are never simulated
     - high
     - sf and fs at 1.62 V and 85 C and at 1.98 V and -40 C join the crossings and the tool's corner list
     - ``make crossings`` and the latch-up stage at the four skewed crossings, and ``python -m ringsizer.loopcells check``, which runs the loop's level shifter, detector and pump at the four skewed crossings beside the CI corners ("Replica bias loop", Design-time check). In the kit's device tables the weak nfet belongs to fs, which sizes the shifter's input pair at 1.98 V and -40 C. The lock bench ran once at the four skewed crossings outside CI and locked at each in 1.15 us to 1.98 us with an error of 0.16 % or less ("Replica bias loop", Lock bench).
   * - DR19 a schematic netlist has no junction capacitance
     - high
     - design-time simulations use a netlist with the drawn devices' areas and perimeters, and the delay model counts the junctions at the drawn geometry
     - the emit stage writes ``build/cells/sim/cco_column.spice`` with the drawn areas, and ``tests/test_predict.py`` holds the model to ngspice on both netlists
   * - DR20 VBP is set against the replica's supply across the array
     - high
     - the design file states the VDDC grid, and the tool computes the drop and the spread it causes. Fed at its two ends alone, the one grid misses the 2 % at every corner, so the default design feeds the 10 um met5 bus every 64 columns, where it holds the spread with the present bias source (at most 0.808 %, where a feed every 128 columns would give 3.23 %), and VBP stays one line (``make`` at commit 91fe33f).
     - ``ringsizer grid`` gives the bus's largest drop for dark and full-scale images and the spread at every corner, with the largest groups that hold it. ``tests/test_grid.py`` holds the drop to a hand calculation, the bus's resistance to the kit's met5 resistor in ngspice and the source's slope to an ngspice AC run, with cases just inside and just past the limit. The lock bench runs the replica loop with the line of 1024 columns. The transfer case with VDDC offset by the computed drop is not built.
   * - DR21 the loop's benches would not carry the VBP line
     - high
     - the split line of the greatest column count on VBP in the transfer, supply-step and lock benches
     - ``ringsizer grid`` gives each column's VBP capacitance and the line of 1024 columns split into their shares to VDDC, VOSC and VSS at every corner (4.18 fF of 126.34 fF per column not returned to VDDC at tt, ``make`` at commit 91fe33f). ``tests/test_grid.py`` holds the gate's shares to an ngspice AC run and the wiring's to Magic's extraction of the strip. The lock and supply-step benches carry the split line, its VOSC share on a copy of the column's VOSC. The transfer bench does not carry it yet (``ringsizer:miss:vbp_array_load``).
   * - DR22 a frequency-locked loop on the VBP line cannot lock in time
     - high
     - phase-frequency detector, charge pump and series R-C filter, whose CTRL drives the VBP master through an nfet transconductor (DR35), with a second pump behind an acquisition window for the slew from a cold start
     - the linear model of ``ringsizer loop`` carries the transconductor's gain, the master's pole on the line, the transconductor's gate across the filter and the detector's sampling delay, and its sizing meets a phase margin of 50 degrees and a modelled lock of 2.5 us at every corner ("Replica bias loop", Loop model). The lock bench locks 1.02 to 1.20 times the model at the CI corners and 0.71 to 1.27 times at the crossings, and ``make signoff`` fails if the ratio at tt leaves 0.9 to 1.8.
   * - DR23 the upper window edge would catch the common-mode latch
     - high
     - static states are classified by pattern, the lower edge is the largest width with a stable common-mode state and the upper edge the smallest width with a stable differential state
     - ``tests/test_latchup.py`` at zero width (a stable common-mode state) and at twice the inverter width
   * - DR24 the skewed crossings start into the oscillation
     - high
     - the latch-up stage and a transient from a forced latched pattern at the four sf and fs crossings, on the extracted ring at the zero-input and full-scale currents
     - ``ringsizer latchup`` at the four skewed crossings, and ``python -m ringsizer.ffratio crossings`` on the extracted netlist, outside CI
   * - DR25 the transfer bench cannot read a slow ring, and a stopped step raises the span
     - high
     - every step holds three counted crossings at the lowest frequency that the tool predicts over its corner list, and a step without a frequency fails the span. The size stage holds the zero-input current high enough for the bench's step at every corner of the list
     - ``tests/test_transfer.py`` (stopped first, middle and last steps, and step lengths just short of and past the rule), and ``make crossings`` at sf, 1.98 V and -40 C
   * - DR26 the P/N relation compared two different quantities
     - medium
     - both sides measure one quantity, equal effective on-resistance over an edge, which ngspice gives as equal 10 to 90 % rise and fall times of a phase node in the running ring. The delay-balance ratio of a chain is printed as a design figure only, and the tolerance stays 20 %.
     - none yet, the like-for-like relation is not built. The pn_ratio relation still holds the tables' ratio for equal on-resistance at V_GS = V_OSC against ngspice's ratio for equal rise and fall delay in a chain, and its miss stands as ``ringsizer:relation:pn_ratio``. ``tests/test_pnratio.py`` tests that relation's delay reader, bisection and tolerance.
   * - DR27 a sizing with one zero-input current is not the one the loop runs
     - high
     - the size stage sizes each corner at the zero-input current that gives FREF there, chooses FREF, and minimises the largest mid-scale current over the corners and crossings
     - none yet, the replica loop is not built, and the size stage still holds the zero-input current that gives FREF at tt at every corner, as the transfer bench's diode does. The case stands as ``ringsizer:miss:loop_current_sf_cold``, a strict xfail in ``tests/test_size.py`` that takes each corner of the tool's list at its own current for FREF from the delay model and holds its mid-scale current to 40 uA. The lock bench at the sf and fs crossings and the transfer bench on cco_core are not written.
   * - DR28 CI outgrows its hour as the blocks arrive
     - medium
     - in CI each relation runs in short form, and the runs at the two ends of its tolerance band decide the verdict. The bisections run outside CI in ``make relations``, whose report (``reports/relations.md``) names its commit. ``make test`` reuses what ``make`` built. The modules of ringsizer stand in floors, so that each block adds its own modules without an import that runs up a floor. CI is held to 30 minutes on 8 cores.
     - ``.ci/run``, which prints the CPU time of the build, the unit tests, the relations and each signoff run for each review to read, and ``tests/test_floors.py``, which reads every module's imports and fails on one that runs up a floor or closes a circle. The times of a run are read at each review, and the figures of the runs at commits 3c150aa, 7ef0c38, 497c9d2 and 1762058 stand in "Column strip cco_column" (Measured figures). At 1762058 the whole of ``.ci/run`` took 1048 s on 8 cores.
   * - DR29 the over-sized feedforward fault cannot be a latch
     - medium
     - the patch draws the feedforward gate at twice the inverter width, four times the placed width, after every other size is derived, and the span row catches the slowed ring. No differential latch is claimed.
     - the ff_oversize entry of ``signoff/core.toml`` (``tests/faults/ff_oversize.patch``, fails = "spec:span"), and ``tests/test_faults.py``, which checks that each patch opens by naming itself a deliberate test bug and applies to the sources. In that entry's run within ``signoff run signoff/core.toml`` at commit 55af775 the extracted ring spanned 12.1 to 13.2 MHz at the CI corners, and the span was read as 0 because the predict stage put sf_cold at 5.68 MHz at zero input, too slow for the bench's step ("Column strip cco_column", Feedforward window). ``tests/test_latchup.py`` finds no stable differential state at eight inverter widths at tt.
   * - DR30 the reset level follows VDD, so the V-to-I stage's zero point moves by more than its full scale
     - high
     - the reset drain and the reset pfet's n-well sit on a pin of their own, VRST, at a level that does not follow VDD and keeps the follower saturated with VDD at 1.52 V. The tool sizes the V-to-I stage at that level at every corner, with the follower's gate-source spread over the corners counted.
     - none yet, the pixel column is not built. The pixel transfer bench at the CI corners and at tt with 1.62 V and 1.98 V, and the supply-step case with a reset after the step, are not written. The case stands in ``pixel:spec:span``, ``pixel:spec:i_column`` and ``pixel:spec:supply_step``, and the cells in ``ringsizer:cell:pixel_4t`` and ``ringsizer:cell:vtoi_column``.
   * - DR31 the loop's benches cannot settle from the model's VBP in 0.2 us
     - high
     - the transfer and supply-step benches settle until the loop has locked, for the lock bench's measured time from the tool's VBP with a margin, and check lock when the first window opens. The settle is counted in the CI budget, and no simulated figure feeds the model.
     - the supply-step bench settles for 1.5 us from the tool's CTRL and VBP at tt, and its post script fails the figure unless the replica lies within 1 % of FREF over the window before the step. The column's transfer bench still takes VBP from a diode-connected PMOS on a sink in the testbench, so it has no loop to settle (``ringsizer:miss:vbp_array_load``).
   * - DR32 the bench budget does not hold the core on the loop
     - medium
     - the transfer step is set from FREF, long enough for three counted crossings with 10 % to spare, and the size stage weighs FREF against the step's cost. The bench table is rebuilt from measured costs, simulator tolerances are relaxed only where one run at the default tolerances agrees within a tenth of each row's limit, and each review holds CI to the budget of DR28.
     - the CPU times that ``.ci/run`` prints for the unit tests, the relations and each signoff run, ``tests/test_size.py``, which holds every corner of the tool's list to three counted crossings in the size stage's step, and ``tests/test_transfer.py`` on the post script's rule for a run's step against the lowest prediction, just short of and past three crossings. The transfer step is still the fixed 0.25 us step, which holds three counted crossings at the lowest zero-input frequency that the tool predicts over its corner list, because the loop that guarantees FREF at every corner is not built. The step set from FREF and the bench table rebuilt from measured costs on cco_core wait for the replica loop. The transfer and mismatch benches hold ngspice's time step to 100 ps instead of 20 ps, after one run of each at both steps at the CI corners kept every row within a tenth of its limit, and their runs take about a quarter of the CPU time ("Column strip cco_column", Measured figures). The ring runs of the relations also step by 100 ps, after the short form at both steps gave the same verdicts and KCCO ratios within 0.01 % ("Column strip cco_column", Reference relations). No other tolerance is relaxed.
   * - DR33 the supply step's return is measured against a window still recovering
     - high
     - the low supply is held for 0.4 us, and the return is compared with the settled window from 0.2 to 0.4 us after the step down
     - ``tests/test_supplystep.py``, whose record with equal decaying offsets after both steps gives one step's share, with cases just past and just under the limit, the two shifts in both orders, missing and garbled records, and a second count of the column's edges in the four windows. The supply-step bench at tt, ss_hot and ff_cold (core spec row supply_step, held on the replica's schematic until cco_core is drawn).
   * - DR34 the diffusion's coupling to VDD is set by the reset drain's junction, not by the overlaps
     - high
     - the reset pfet's n-well sits on VRST (DR30), so a VDD step does not reach the diffusion through the reset drain's junction, and the tool's coupling rule counts every junction and overlap on the diffusion
     - none yet, the pixel column is not built. The pixel supply-step bench and the unit test of the coupling ratio against the extracted pixel, with VDD stepped and the diffusion floating, are not written. The case stands in ``pixel:spec:supply_step`` and ``ringsizer:cell:pixel_4t``.
   * - DR35 the follower leaves a sixth of every supply step on the columns' gate-source voltage
     - high
     - VBP is mastered by a pfet_01v8 diode on VDDR, the column's bias device repeated 48 times, fed by a 1 um nfet transconductor from CTRL, with the filter returned to VSS and UP sourcing into CTRL, so VBP follows VDD at a gain of one
     - the supply-step bench on the replica's schematic with one column at mid-scale input and the split line, at tt, ss_hot and ff_cold in CI and at the eight crossings outside it ("Replica bias loop", Supply-step bench). The same bench on the follower design gave 2.09 % of span at tt and 3.41 % at ss_hot. The row is held on the schematic until cco_core is drawn (``core:spec:supply_step``).
   * - DR36 the replica is slower than the columns it sets
     - high
     - every column carries the same pair of buffers on P0 and N0 as the replica
     - none yet, the phase buffers are not built. The lock bench prints the column's zero-input error, 2.3 to 2.9 % above FREF at the CI corners, and the case stands as ``ringsizer:miss:replica_phase_load`` with its strict xfail in ``tests/test_replica.py``.
   * - DR37 the lock figure can pass a loop that slips cycles
     - high
     - lock also needs the delay from each FREF edge to the nearest FB edge to hold within 1 ns of its final value, with the bench's stop and hold of DR43, and the error is the mean over the final 0.5 us
     - none yet. The post script still counts 10 periods within 1 % at the end of the run, and its test still feeds a replica held 0.49 % off FREF. The case stands in ``core:spec:lock_time`` and ``core:spec:lock_error``.
   * - DR38 the cold start is a loop release, not a power-on
     - high
     - the lock bench ramps VDDR and VDDC from 0 V in 0.1 us with no initial condition on any node
     - in part. The lock bench now starts with CTRL and the filter at 0 V and VBP at VDD, so the master, the bias sources and every ring are off, but the supplies stand at their full value from t = 0 and ngspice solves the pump's reference and the detector into their running state. The case stands in ``core:spec:lock_time``.
   * - DR39 the pump's bias source has no room at ss_cold
     - high
     - the VGS-over-R source gives way to a resistor from VDDR into the pumps' nfet diodes, and every device of the reference that must stay saturated keeps 0.1 V or more of drain-source voltage at every corner by the device tables. The always-on switches copy the pumps' and run in triode
     - ``tests/test_loop.py`` at every corner of the tool's list, and the lock bench, which prints the pump current from the resistor's voltage beside the model's at every corner it runs, ss_cold among them ("Replica bias loop", Lock bench)
   * - DR40 the transconductor has only VBP for its drain voltage
     - high
     - the size stage holds VBP at 0.35 V or more at every corner, which takes the column's bias pfet to 24 um by 1 um in six fingers, and the loop stage reports VBP and the transconductor's room above its saturation voltage with the supply 100 mV low at every corner
     - ``tests/test_size.py`` (VBP at every corner, and a floor just above the sizing's least VBP that refuses it) and ``tests/test_loop.py`` (the room at every corner). The supply-step bench at ss_cold in the crossings.
   * - DR41 a pole rule alone leaves the loop with almost no phase margin
     - high
     - the loop model counts the line's pole at the master's conductance, the transconductor's gate across the filter, and the detector's sampling delay of half a FREF period, and the size stage holds the design file's phase margin at every corner of its list
     - ``tests/test_loop.py``, which holds the crossover and each phase term to closed forms and the settling to a step-by-step integration of the same five states, and the lock bench's time against the model's at tt in ``make signoff``
   * - DR42 the phase test of lock wraps at zero error
     - medium
     - the signed delay to the nearest FB edge, wrapped into plus or minus half a period, is compared with its final value
     - none yet, the phase test is not written (DR37)
   * - DR43 the lock bench cannot report the row's range
     - medium
     - the bench stops at 5.5 us with 0.5 us in lock, and the tool's lock prediction counts the slew from CTRL at 0 V
     - in part. The loop stage's lock time counts the slew from CTRL at 0 V with both pumps. The bench still stops at 3 us, so it cannot report a lock later than 2.67 us.
   * - DR44 dummy input devices with fixed drains do not copy the shifter's load
     - medium
     - a pair of minimum inverters on VOSC buffers P0 and N0 in the replica and in every column
     - none yet (DR36)
   * - DR45 the bench table does not add up to the CI budget
     - medium
     - the budget is held by measured costs, read at each review
     - the CPU time of each signoff run that ``.ci/run`` prints. ``make signoff`` also prints each core bench's ngspice analysis time. Under ``make test`` at 91fe33f the lock bench took 568 s over its three corners and the supply-step bench 633 s ("Replica bias loop", Lock bench and Supply-step bench).
