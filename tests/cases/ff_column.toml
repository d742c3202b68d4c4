# the first-cut column ring with its feedforward gate given, so that the tests do not depend on its placement
name = "column"
stages = 24

[supply]
vdd = 1.8

[bias]
i_zero_ua = 24.0
i_full_scale_ua = 18.0

[device.inverter_n]
model = "sky130_fd_pr__nfet_01v8"
w = 0.84
l = 0.15

[device.inverter_p]
model = "sky130_fd_pr__pfet_01v8"
w = 1.68
l = 0.15

[device.feedforward_n]
model = "sky130_fd_pr__nfet_01v8"
w = 0.42
l = 0.15

[device.feedforward_p]
model = "sky130_fd_pr__pfet_01v8"
w = 0.84
l = 0.15

[device.bias_p]
model = "sky130_fd_pr__pfet_01v8"
w = 16.0
l = 1.0
nf = 4
