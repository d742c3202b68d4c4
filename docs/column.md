# Column strip cco_column

The column strip holds one current-controlled ring oscillator and its bias source. A long-channel PMOS, whose gate VBP is shared by every column, feeds the ring's supply node VOSC from VDDC. The column's signal current enters the same node through IIN, so the frequency rises with the signal. The ring has 24 pseudo-differential delay cells, each made of two inverters held in antiphase by cross-coupled transmission gates, and its last stage crosses over to make the differential loop inverting.

## Ports

| port | direction | meaning |
|---|---|---|
| VDDC | supply | column supply, 1.8 V |
| VSS | ground | the one ground, and the only net that taps the substrate |
| VBP | in | bias gate, shared by all columns |
| IIN | in | signal current into VOSC (the ring's supply node and n-well) |
| P0..P23, N0..N23 | out | the 48 phases, labelled in place on each stage's output metal |

## Devices

The sizes are those of `designs/column.toml`, with the reference ratios of PMOS about twice NMOS width and inverter about twice feedforward width.

| device | model | W (um) | L (um) | fingers |
|---|---|---|---|---|
| inverter pull-down | nfet_01v8 | 0.84 | 0.15 | 1 |
| inverter pull-up | pfet_01v8 | 1.68 | 0.15 | 1 |
| feedforward NMOS | nfet_01v8 | 0.42 | 0.15 | 1 |
| feedforward PMOS | pfet_01v8 | 0.84 | 0.15 | 1 |
| bias source | pfet_01v8 | 16 | 1 | 4 |

The zero-input bias is 24 uA and full scale is 18 uA of IIN. The bias PMOS has an Early voltage near 38 V at 30 uA (tt, ngspice operating points at 0.5 V and 1.0 V across it).

## Layout

The ring is folded into two columns of 12 stages, stages 0 to 11 going up on the left and 12 to 23 coming down on the right, so that the link from stage 11 to 12 and the crossed-over link from stage 23 to stage 0 stay short. The PMOS of both columns share one n-well on VOSC in the middle of the strip, with an n-tap stripe and the VOSC rail. The NMOS sit outside, with the VSS rails over substrate tap stripes at the outer edges. The bias PMOS sits at the top in an n-well of its own on VDDC, and its guard ring is that well's tap. The mean wire capacitance of a phase node is 4.0 fF, and P11, N11, P23 and N23 carry about 5.4 fF because of the links between the two columns.

## Measured figures

The figures below come from `signoff run signoff/core.toml` on commit 6f45f71, on the netlist extracted from the layout. VBP came from a diode-connected PMOS of the bias source's size on a 24 uA sink in the testbench, because the replica loop is not built yet.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| span (MHz) | 24.28 | 24.20 | 24.39 | 20 or more |
| deviation from the best-fit line (% of span) | 0.89 | 1.08 | 0.62 | 2 or less |
| column current at mid-scale (uA) | 32.8 | 32.5 | 33.0 | 40 or less |
| frequency at zero input (MHz) | 39.9 | 40.6 | 36.8 | |
| frequency at full scale (MHz) | 64.2 | 64.8 | 61.2 | |
| KCCO (MHz/uA) | 1.348 | 1.344 | 1.355 | |

The strip is 11.04 um wide and 57.44 um tall (limit 20 um wide). Each transfer run took about 160 s of CPU time on one thread.

Note that the extracted ring runs at about half the frequency of the schematic netlist, which carries no junction capacitance. At tt and 20 uA the schematic netlist ran at 70.1 MHz in a direct ngspice run, and the extracted one at 34.1 MHz in `signoff run signoff/core.toml` on commit 8046c69. That run used a first cut of 20 uA of bias and 12 uA of full scale, which gave a span of only 16.8 to 17.1 MHz, so both were raised.
