# ringsizer

ringsizer sizes a column ring-oscillator quantizer on SKY130 at 1.8 V, predicts its frequency and KCCO at every corner, and emits its views. Each image-sensor column turns its pixel signal into a current, and that current speeds up a 24-stage pseudo-differential ring oscillator with 48 phases. The tool characterises the kit's nfet_01v8 and pfet_01v8 in ngspice, derives the delay cell (two inverters with cross-coupled transmission-gate feedforward), its currents and its bias PMOS from the targets of the design file, placing the feedforward width inside the window where the ring neither latches nor fails to start, writes xschem schematics and netlists, draws every transistor with Magic's generator for that device, places and wires the column strip with klayout.db, and predicts the ring from the device tables and the strip's wiring.

## Setting up and running

Two commands do all the set-up on a fresh machine with the SKY130 PDK under `$PDK_ROOT`. The kit is the folder `$PDK_ROOT/$PDK`, where `PDK` is sky130A when it is unset.

| command | what it does |
|---|---|
| `make` | makes the Python environment in `.venv`, then runs every stage on the default design (`designs/column.toml`), the loop and replica stages among them; a stage runs again only when its inputs, its own module or a floor below it changed, so a second `make` on an unchanged tree does nothing |
| `make test` | `make`, reusing what it built, then the unit tests (a process for each test file, as many at once as there are cores), the relations in short form and `signoff run` on every configuration in `signoff/`, and then prints `signoff/pending`, with the CPU time of each part |
| `make relations` | the relations in full, with the bisections that give each simulated figure, outside CI; it copies the report to `reports/relations.md`, which names the commit it was made at |
| `make crossings` | `signoff run` of the transfer, lock and supply-step benches at the crossing corners (`signoff/crossings.toml`), which is not part of `make test` |
| `signoff sim signoff/crossings.toml lock --corner sf_hot` | the lock bench alone at one crossing, on the replica's schematic, outside CI; runs of one configuration share its folder, so they go one at a time |
| `.venv/bin/python -m ringsizer.vtmismatch` | the Monte Carlo of single nfet_01v8 and pfet_01v8 devices at two gate areas that gives the threshold-mismatch coefficients of the size stage (`tests/cases/vt_mismatch.json`) |
| `.venv/bin/python -m ringsizer.ffratio crossings NETLIST` | the extracted ring (such as `build/signoff/core/netlists/cco_column.spice`) at the four sf and fs crossings, started from forced latched patterns and from equal nodes, at the zero-input and full-scale currents (`build/reports/ffratio_crossings.md`), outside CI |
| `.venv/bin/python -m ringsizer.loopcells check` | the replica loop's level shifter, phase-frequency detector and charge pump, sized and emitted into `build/loopcells` with the acquisition window and the second pump, then the first three run in ngspice at tt, ss_hot, ff_cold and the four sf and fs crossings (`build/loopcheck/report.rst`), outside CI |

The stages can also be run one at a time, as `.venv/bin/ringsizer STAGE [DESIGN]`. Everything they write goes under `build/`. Each stage sizes the design first, and the size stage keeps its result in `build/size/derived.json` while the design file, the device tables and the code it rests on are unchanged.

| stage | what it writes |
|---|---|
| `size` | every width, length and current, derived from the design file's targets by the delay model and the device tables, with the feedforward width placed inside the latch-free window; it prints the sizing table with each target's predicted figure and margin at every corner (`build/size`) |
| `characterise` | ngspice tables of nfet_01v8 and pfet_01v8 over W, L, VGS, VDS and VSB at every process and temperature of the tool's corner list (`build/lut`), made once and reused while the kit and the grid are unchanged |
| `latchup` | the ring's static states from the device tables, their patterns and stability, the start-up condition at the midpoint, and the edges of the feedforward window with their margins, at every corner at the zero-input and full-scale currents (`build/latchup`); it reports and never stops the build |
| `emit` | xschem schematics, symbols and the LVS netlist (`build/cells`), the simulation netlist with the drawn drain and source areas (`build/cells/sim`), and the transfer and mismatch bench decks with the sizing's currents and bias (`build/benches`) |
| `draw` | one Magic layout for each distinct device shape (`build/devices`) |
| `place` | the column strip and its wiring geometry by net and layer (`build/gds`) |
| `predict` | f, KCCO, VOSC, node capacitance, crowbar and leakage current at zero, mid and full scale for every corner, at its supply and at 100 mV less (`build/predict/column.txt` and `column.json`), and for the transfer bench f, KCCO and VOSC against the ring current at every corner with the nominal wiring that signoff extracts (`build/predict/bench.json`) |
| `grid` | each column's VBP capacitance split into its shares to VDDC, VOSC and VSS, alone and as the line of the greatest column count, the VDDC bus's largest drop for a dark and a full-scale image and the zero-input frequency spread that it causes, at every corner, and the largest group of columns that holds the spread, fed at its own points or with VBP regenerated against its local VDDC (`build/grid/column.txt` and `column.json`); it reports and never stops the build |
| `loop` | the replica loop's pump current and the resistor that sets it, the series R-C filter returned to VSS, and the VBP line's master diode with the nfet transconductor that feeds it, sized from the loop's linear model so that phase margin, reference ratio and modelled lock time hold at every corner on that corner's VBP line, with VBP, the transconductor's room and the pump reference's drain-source voltages at every corner, and the largest column count at which the targets still hold (`build/loop/column.txt` and `column.json`). It is not part of `all`, because a design that gives its devices has no VBP of its own to size the loop from. |
| `replica` | the replica strip's schematic `cco_replica` (the column's own cell at zero input, the loop cells with the second pump and its acquisition window, the pumps' reference resistor, the filter, the master and the transconductor), its netlists, and the lock and supply-step bench decks, in `build/replica`. It runs after `loop` and, like it, is not part of `all`. |
| `relations` | the reference relations against ngspice (`build/reports`): KCCO by stage count, the PMOS-to-NMOS width ratio, and the feedforward window's edges. Its short form runs only the ends of each tolerance band, which decide the verdict, and `--full` adds the bisections. It is not part of `all`. |

Every stage checks the kit and sizes the design before it writes anything. A bad input stops the stage with one line, `ringsizer: ...`, that names the file and the key or the cause, and with exit status 2. Bad inputs include a missing or garbled design file, a key out of its range, an odd stage count, an unset `PDK_ROOT`, a kit that is not under it, a missing tool and the missing output of an earlier stage. A traceback is printed only for a fault in the tool itself.

A stage writes its views into a folder beside their own (such as `build/cells.PID.partial`) and puts that folder in place of the old one only when it has finished, so a stage that fails leaves its views as they were. The folder of a failed stage is kept for the logs that its error names, and the next run of the stage removes it. The size and latch-up stages share their folders with caches, so they replace each of their files whole instead. `ringsizer all` keeps every view that it replaced until the last stage has finished, and puts them all back when a stage fails, so a failed `all` leaves the last good build whole.

Under `make` each stage is a run of its own. A bad input stops the size stage, which runs first, so no view is written. A later stage that fails for another cause (a tool that crashes, for instance) leaves its own views and those of the stages after it as they were, while the stages before it have put their new views in place, and the next `make` carries on from the stage that failed. Use `ringsizer all` where the views must change together or not at all.

A design file states targets, and the size stage derives every device from them. A missing, garbled or unreachable target stops the size stage with one line that names its key. The `[grid]` table states the array's VDDC bus, which the size stage checks in the same way and passes on to the grid stage without deriving anything from it.

| key | meaning |
|---|---|
| `name` | the design's name, which names its files under `build/size` (letters, digits, `_` and `-`), by default the file's name without its extension |
| `stages` | delay stages of the ring, even, because the strip is folded |
| `supply.vdd` | nominal supply (V) |
| `targets.f_zero_mhz` | zero-input frequency at tt, the replica loop's reference |
| `targets.span_mhz`, `span_margin` | least span at every corner, and the share by which the prediction must pass it |
| `targets.linearity_pct`, `linearity_margin` | largest deviation from the least-squares line, and its margin |
| `targets.i_mid_ua` | largest mid-scale column current, input included |
| `targets.mismatch_pct`, `mismatch_margin` | column-to-column sigma of the mid-scale frequency at tt, and its margin |
| `targets.pitch_um` | column pitch, which bounds the strip's width |
| `targets.columns` | greatest column count of the array |
| `grid.layer` | metal layer of the array's VDDC bus, `met1` to `met5` |
| `grid.width_um` | drawn width of the bus (um) |
| `grid.feeds` | column boundaries at which the pad ring's VDDC feeds the bus, from 0 to `targets.columns`, the bus's two ends |
| `grid.spread_pct` | largest zero-input frequency spread that the bus's drop may cause, as a share of the mid-scale frequency |
| `loop.reference_ratio` | least FREF over the loop's crossover, at the corner of greatest VCO gain (default 8) |
| `loop.phase_margin_deg` | least phase margin at every corner (default 50) |
| `loop.filter_cap_pf` | the loop filter's capacitor (default 10 pF) |
| `loop.lock_time_us`, `loop.lock_margin` | lock time, and the share by which the linear model must beat it (defaults 5 us and 1) |
| `feedforward.margin` | least distance from the feedforward width to each edge of the latch-free window, as a share of the width |

A design file may instead give every device and the bias currents in `[device]` and `[bias]` tables, as the test cases do, and the size stage then keeps them. It checks that the strip can hold them: an nfet_01v8 in each role that ends in `_n` and a pfet_01v8 in each that ends in `_p`, every ring device drawn as one finger at the length of `inverter_n`, and a bias pfet of an even finger count that is at most 10 um wide as drawn.

`make cells` copies the emitted schematics and netlists into `cells/` and the bench decks into `benches/`, where they are committed, and the rebuilt check holds the committed copies equal to the ones just built. `make reports` copies the relations report into `reports/`.

The relations stage fails on a missed relation unless its row (`ringsizer:relation:NAME`) stands in `signoff/pending`, and on a met relation whose row is still there.

## Sign-off

The project is judged by `signoff`, a sign-off command that this project needs on the machine and does not contain. `signoff run signoff/core.toml` runs DRC, LVS and extraction of the drawn cells, then every bench on the extracted netlists at the corners tt, ss_hot and ff_cold, and plants the faults of `tests/faults` in a copy of the project. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that all stand in `signoff/pending`, the list of rows not yet met, each with its reason.

The limits in `signoff/core.limits.toml` and `signoff/pixel.limits.toml` are copies of the locked specification and are never edited here.

## Decks and the kit

The committed decks (`benches/transfer.sp`, and the cases in `tests/cases`) name the device library as `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, which ngspice 45 expands, so that a deck reads the same on every machine and the rebuilt check holds. `signoff` puts its corner's models in place of that line. The project's own runs take the library of the kit that `PDK_ROOT` and `PDK` name: the decks that the stages and the relations write name it directly, and the tests point a committed deck's line at it before they run the deck. An unset `PDK_ROOT` stops every one of them with one error.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | device tables, benches (run by `signoff`), the start-up test and the relations |
| xschem | schematics and their netlists |
| Magic 8.3 | device layouts from the PDK's generators, and its technology file's wiring capacitances and sheet resistances |
| KLayout (Python module `klayout`) | placement, wiring and the wiring geometry |
| Netgen | LVS, run by `signoff` |
| OpenVAF | the Verilog-A hand-over model, which is not written yet |

`.ci/run` checks that each of these answers, then calls `make test`.

## Repository

| folder | holds |
|---|---|
| `ringsizer/` | the tool, one module a stage |
| `designs/` | design files, which state targets |
| `cells/` | schematics and netlists written by the tool |
| `benches/` | ngspice decks, written by the emit stage |
| `signoff/` | the configurations, the copies of the locked limits, and the pending list |
| `tests/` | unit tests, with inputs in `tests/cases` and patches in `tests/faults` |
| `doc/` | the design notes of the column strip and of the replica loop, and the review table of the plan's findings |
| `reports/` | the relations report, generated by `make relations` |
| `build/` | everything generated, never committed |

The modules stand in floors, and none imports one above it or closes a circle with another. `tests/test_floors.py` reads the imports of every module and holds them to this table. A bench's post script reads what the predict stage wrote under `build/`, and never the model or the device tables.

| floor | modules |
|---|---|
| ground | `kit` (the kit's location, model names, least sizes and threshold mismatch, the ngspice runner and the wrdata reader), `corners`, `designfile` (the design file and its errors), `waves` (crossings and means of simulated waveforms), `aside` (views written aside and put in place) |
| devices and benches | `characterise` (device tables), `wirecap` (wiring capacitance), `draw` (device layouts), `passive` (the kit's xhigh_po poly resistor and MIM capacitor, sized and evaluated at a corner by the kit's model equations), and the benches' decks and post scripts: `transfer`, `mismatch`, `startup`, `lock`, `supplystep` |
| model | `device` (one transistor from its table, with its drawn diffusions), `model` (ring delay and current), `latchup` (static states and the feedforward window) |
| size | `size`, `predict`, `grid` (the array's VDDC bus and VBP line), `loop` (the replica loop's linear model) |
| views | `emit` (schematics, netlists, bench decks), `place` (the strip), `loopcells` (the replica loop's level shifter, detector and pump, their sizing, views and check), `replica` (the replica strip's schematic and the lock and supply-step benches) |
| studies and command line | `ringsim` (ring runs), `pnratio` and `ffratio` (the relations' ngspice sides), `relations`, `vtmismatch` (threshold-mismatch coefficients), `cli` |
