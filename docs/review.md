# Review table

Each finding of the design review of the plan is listed with the test or run that covers it in this project. Where the part that carries the test is not built yet, the row says so.

| finding | fix in the design | covered by | not built yet |
|---|---|---|---|
| DR1 counting crossings cannot resolve the 2 % rows | frequency from interpolated rising crossings, (n - 1) / (t_last - t_first), with fewer than three crossings read as 0 MHz | `tests/test_transfer.py`, the frequency routine on waveforms of known frequency and on windows of two and three crossings | the mismatch bench, which must show different values across samples |
| DR2 the column's current cannot be told from the replica's | separate supplies, VDDC for the column and VDDR for the replica | the transfer bench measures the VDDC current of cco_column alone, with the bench's bias on a supply of its own | the replica strip, and the check of one point against I = 2 M f C V, which comes with the delay model |
| DR3 a supply step moves every bias | loop filter and decoupling returned to VDD, long-channel bias PMOS | none yet | the supply-step bench, the replica loop and the headroom check at 1.52 V |
| DR4 the pixel V-to-I stage | NMOS input degenerated to VSS, PMOS mirror to VDD | none yet | the pixel column |
| DR5 an nfet reset leaves no room for the swing | pfet reset to VDD, headroom check at ss_hot | none yet | the pixel column |
| DR6 CI time | short windows, one transient staircase, stretch rows at tt | `make test` prints the CPU time of every `signoff run` | nothing |
| DR7 the rebuilt check compared committed views with themselves | every generated view under `build/`, schematic path rewritten relative to the project root | `tests/test_paths.py`, and the rebuilt check of `cells/*.spice` against `build/cells/*.spice` | nothing |
| DR8 a symmetric ring may never start | differential .ic on P0 and N0 in every bench, windows opened after a set number of crossings | the transfer bench at zero input at ss_hot and ff_cold, and `tests/test_startup.py`, which starts the ring from equal nodes at the probe's stopped points (5 uA at tt, 10 uA at ss and -40 C) and counts one travelling edge | the same kick on the replica ring |
| DR9 the planted faults might not be caught | post scripts print finite failing figures, and the latch-up stage never stops the build | `tests/test_transfer.py`, spans of zero and below | the two fault entries and the latch-up stage |
| DR10 the pending list hid regressions | one locked row for each specification item, removed when met | signoff's lock check and its check that every pending row still fails, on every run | nothing |
| DR11 the delay model misses current that charges no node | crowbar and leakage currents from the device tables, dV_OSC/dI in KCCO | none yet | the device tables and the delay model |
| DR12 routing the phases to the strip edge | phases labelled in place on each stage's output metal | the i_column row on the extracted column | nothing |
| DR13 a cold lock start has stopped rings | differential kick on the replica ring, lock bench from VBP at VDD | none yet | the replica loop |
