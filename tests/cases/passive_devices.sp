the kit's xhigh_po resistors and MIM capacitor, library section {section} at {temp} C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {section}
.temp {temp}

* resistors with 0.1 V across them and the body at the low end
V1 small 0 0.1
X1 0 small 0 sky130_fd_pr__res_xhigh_po W={small_w} L={small_l} mult={small_mult} m={small_mult}
V2 large 0 0.1
X2 0 large 0 sky130_fd_pr__res_xhigh_po W={large_w} L={large_l} mult={large_mult} m={large_mult}
V3 short 0 0.1
X3 0 short 0 sky130_fd_pr__res_xhigh_po W={short_w} L={short_l} mult={short_mult} m={short_mult}

* capacitor driven at 1 MHz
V4 top 0 dc 0 ac 1
X4 top 0 sky130_fd_pr__cap_mim_m3_1 W={capacitor_w} L={capacitor_l} MF={capacitor_mult} m={capacitor_mult}

.end
