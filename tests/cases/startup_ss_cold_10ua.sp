column ring from equal nodes, 10 uA at ss and -40 C, no initial condition

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/cco_column.spice
.temp -40

* bias source off, so the whole ring current comes from IIN
VDDC VDDC 0 1.8
VSS VSS 0 0
IRING VDDC IIN 10u

xdut VDDC VSS VDDC IIN
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23
+ N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23
+ cco_column

.tran 50p 400n 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(iin)
+ v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11)
+ v(p12) v(p13) v(p14) v(p15) v(p16) v(p17) v(p18) v(p19) v(p20) v(p21) v(p22) v(p23)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11)
+ v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23)
.endc

.end
