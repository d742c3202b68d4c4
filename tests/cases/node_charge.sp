charge of one phase node between the ring's static states, every neighbour switching with it

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param v={vosc}

* rails, then the node X, the previous stage's pair and the next stage's pair, stepped together in 1 ps
VOSC VOSC 0 {v}
VSS VSS 0 0
VX X 0 PWL(0 0 1n 0 1.001n {v})
VP4 P4 0 PWL(0 0 1n 0 1.001n {v})
VN4 N4 0 PWL(0 {v} 1n {v} 1.001n 0)
VN6 N6 0 PWL(0 {v} 1n {v} 1.001n 0)
VP6 P6 0 PWL(0 0 1n 0 1.001n {v})

* driving inverter and feedforward gate of stage 5, inverter and feedforward gate of stage 6, as drawn
XMPB X N4 VOSC VOSC sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNB X N4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC X VSS P4 VOSC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC X VOSC P4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA N6 X VOSC VOSC sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNA N6 X VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC6 P6 VSS X VOSC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC6 P6 VOSC X VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.tran 0.1p 1.1n 0.99n 0.1p

.control
run
let charge = integ(-i(vx))
meas tran before find charge at=0.9999n
meas tran after find charge at=1.0015n
let node_charge = after - before
print node_charge
.endc

.end
