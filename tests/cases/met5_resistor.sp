the kit's met5 resistor, 10 um wide and 1000 um long, at 85 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85

V1 A 0 1
R1 A 0 sky130_fd_pr__res_generic_m5 w=10 l=1000

.control
op
let resistance = -1 / i(v1)
print resistance
.endc
.end
