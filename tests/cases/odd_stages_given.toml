# the first cut with an odd stage count, every device given
name = "column"
stages = 23

[supply]
vdd = 1.8

[bias]
i_zero_ua = 24.0
i_full_scale_ua = 18.0

# pfet about twice nfet
[device.inverter_n]
model = "sky130_fd_pr__nfet_01v8"
w = 0.84
l = 0.15

[device.inverter_p]
model = "sky130_fd_pr__pfet_01v8"
w = 1.68
l = 0.15

# gate width placed inside the latch-free window, each edge at least a factor of 1 + margin away at every corner
[feedforward]
margin = 1.0
p_to_n = 2.0

[device.feedforward_n]
model = "sky130_fd_pr__nfet_01v8"
l = 0.15

[device.feedforward_p]
model = "sky130_fd_pr__pfet_01v8"
l = 0.15

# long channel for an Early voltage well above 12 V
[device.bias_p]
model = "sky130_fd_pr__pfet_01v8"
w = 16.0
l = 1.0
nf = 4
