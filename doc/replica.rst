Replica bias loop
=================

The replica loop sets VBP, the bias gate that every column shares. It holds a replica of the column ring and its bias source at zero input, a level shifter from the ring's swing to 1.8 V, a three-state phase-frequency detector against the reference clock FREF, a charge pump, a series R-C filter returned to VDD and a unity buffer that drives the VBP line of the array. The loop locks the replica to FREF, so the zero-input frequency of every column follows FREF over process, supply and temperature. The filter is returned to VDD, so a supply step moves VBP with the columns' sources. The line carries about 95 pF for 1024 columns, far more than any filter capacitor on the strip, so it hangs on the buffer's output and stays out of the filter.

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

``tests/test_loop.py`` holds the crossover and the phase margin to the loop gain's magnitude and phase worked by hand, the crossover to I_cp R K_V between the zero and the pole, the settling time to a step-by-step integration of the same circuit equations, the slew to its closed form, and K_V to the bias source's current step in the tables. It has cases just past each target, a corner order reversed, and missing and garbled inputs.

The loop's circuits are not built, so no transient holds the model's lock time yet. A probe of a unity buffer, a PMOS pair on an NMOS mirror with a 600 uA tail in an ngspice deck outside the tool, reached a -3 dB bandwidth of 2.7 to 4.7 MHz on 95 pF at tt over inputs from 0.15 V to 0.65 V, below the 7.7 MHz pole that the model takes, so the buffer will need more current or the loop a lower crossover.
