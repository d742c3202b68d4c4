# Review table

Each finding of the design review of the plan is listed with the test or run that covers it in this project. A finding whose part is not built yet says so, and names the part that will carry its test.

| finding | fix in the design | covered by | state |
|---|---|---|---|
| DR1 counting crossings cannot resolve the 2 % rows | frequency from interpolated rising crossings, (n - 1) / (t_last - t_first), fewer than three crossings read 0 MHz | `tests/test_transfer.py` (frequency routine on waveforms of known frequency, two and three crossings) | the transfer bench uses it; the mismatch bench, which must show different values across samples, is not built yet |
| DR2 the column's current cannot be told from the replica's | separate supplies, VDDC for the column and VDDR for the replica | the transfer bench measures the VDDC current of cco_column alone | the replica strip and the hand check of I = 2 M f C V (device tables and delay model) are not built yet |
| DR3 a supply step moves every bias | loop filter and decoupling returned to VDD, long-channel bias PMOS | none yet | the supply-step bench, the replica loop and the tool's headroom check at 1.52 V are not built yet |
| DR4 the pixel V-to-I stage | NMOS input degenerated to VSS, PMOS mirror to VDD | none yet | the pixel column is not built yet |
| DR5 an nfet reset leaves no room for the swing | pfet reset to VDD, headroom check at ss_hot | none yet | the pixel column is not built yet |
| DR6 CI time | short windows, one transient staircase, stretch rows at tt | `make test` prints the CPU time of every `signoff run` | held under the budgets at each review |
| DR7 the rebuilt check compared committed views with themselves | every generated view under build/, schematic path rewritten relative to the project root | `tests/test_paths.py`, and the rebuilt check of `cells/*.spice` against `build/cells/*.spice` | built |
| DR8 a symmetric ring may never start | differential .ic on P0 and N0 in every bench, windows opened after a set number of crossings | the transfer bench at zero input at ss_hot and ff_cold, and `tests/test_startup.py` at the probe's stopped points | built |
| DR9 the planted faults might not be caught | post scripts print finite failing figures, the latch-up stage never stops the build | `tests/test_transfer.py` (span of zero and below) | the two fault entries are not built yet |
| DR10 the pending list hid regressions | one locked row a specification item, removed when met | signoff's lock check on every run, and the pending list read at each review | built |
| DR11 the delay model misses current that charges no node | crowbar and leakage currents from the device tables, dV_OSC/dI in KCCO | none yet | the device tables and delay model are not built yet |
| DR12 routing the phases to the strip edge | phases labelled in place on each stage's output metal | the i_column row on the extracted column | built |
| DR13 a cold lock start has stopped rings | differential kick on the replica ring, lock bench from VBP at VDD | none yet | the replica loop is not built yet |
