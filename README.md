# ringsizer

ringsizer sizes a column ring-oscillator quantizer on SKY130 at 1.8 V and emits its views. Each image-sensor column turns its pixel signal into a current, and that current speeds up a 24-stage pseudo-differential ring oscillator with 48 phases. The tool sizes the delay cell (two inverters with cross-coupled transmission-gate feedforward) and its bias PMOS from the design file, writes xschem schematics and netlists, draws every transistor with Magic's generator for that device, and places and wires the column strip with klayout.db.

## Setting up and running

Two commands do all the set-up on a fresh machine with the SKY130 PDK under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make` | makes the Python environment in `.venv`, sizes the default design (`designs/column.toml`), emits the schematics and netlists, draws the devices and lays out the column strip under `build/` |
| `make test` | `make`, then the unit tests, then `signoff run` on every configuration in `signoff/`, and then prints `signoff/pending` |

`make cells` copies the emitted schematics and netlists into `cells/`, where they are committed. The rebuilt check holds the committed copies equal to the ones just built.

The stages can also be run one at a time, as `.venv/bin/ringsizer size|emit|draw|place [DESIGN]`.

## Sign-off

The project is judged by `signoff`, a sign-off command that this project needs on the machine and does not contain. `signoff run signoff/core.toml` runs DRC, LVS and extraction of the drawn cells, then every bench on the extracted netlists at the corners tt, ss_hot and ff_cold. Only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that all stand in `signoff/pending`, the list of rows not yet met, each with its reason.

The limits in `signoff/core.limits.toml` and `signoff/pixel.limits.toml` are copies of the locked specification and are never edited here.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | benches, run by `signoff` and by the start-up test |
| xschem | schematics and their netlists |
| Magic 8.3 | device layouts from the PDK's generators |
| KLayout (Python module `klayout`) | placement and wiring |
| Netgen | LVS, run by `signoff` |
| OpenVAF | the Verilog-A hand-over model, which is not written yet |

`.ci/run` checks that each of these answers, then calls `make test`.

## Repository

| folder | holds |
|---|---|
| `ringsizer/` | the tool, one module a stage |
| `designs/` | design files |
| `cells/` | schematics and netlists written by the tool |
| `benches/` | ngspice decks |
| `signoff/` | the configurations, the copies of the locked limits, and the pending list |
| `tests/` | unit tests, with inputs in `tests/cases` and patches in `tests/faults` |
| `docs/` | the design notes and the review table of the plan's findings |
| `doc/` | the cases of the second review of the plan |
| `build/` | everything generated, never committed |
