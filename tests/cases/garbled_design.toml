# the column design with a value that is no TOML
name = "column"
stages = 24

[supply]
vdd = 1.8

[targets]
# zero-input frequency at tt, the replica loop's FREF; the transfer bench's 0.25 us step still counts
# three crossings at the slowest corner of the tool's list
f_zero_mhz = 30.0
span_mhz = 20.0 MHz
span_margin = 0.15
linearity_pct = 2.0
linearity_margin = 0.03
# mid-scale column current, input included
i_mid_ua = 27.0
mismatch_pct = 2.0
mismatch_margin = 2.0
pitch_um = 20.0
columns = 1024

# gate width placed inside the latch-free window, each edge at least a factor of 1 + margin away at every corner
[feedforward]
margin = 1.0
