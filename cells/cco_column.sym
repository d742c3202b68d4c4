v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -980 100 -980 {}
L 4 100 -980 100 980 {}
L 4 100 980 -100 980 {}
L 4 -100 980 -100 -980 {}
L 4 0 -1000 0 -980 {}
T {VDDC} 0 -975 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -1002.5 2.5 -997.5 {name=VDDC dir=inout}
L 4 0 980 0 1000 {}
T {VSS} 0 963 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 997.5 2.5 1002.5 {name=VSS dir=inout}
L 4 -120 -20 -100 -20 {}
T {VBP} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBP dir=in}
L 4 -120 20 -100 20 {}
T {IIN} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=IIN dir=inout}
L 4 100 -940 120 -940 {}
T {P0} 95 -946 0 1 0.2 0.2 {}
B 5 117.5 -942.5 122.5 -937.5 {name=P0 dir=out}
L 4 100 -900 120 -900 {}
T {P1} 95 -906 0 1 0.2 0.2 {}
B 5 117.5 -902.5 122.5 -897.5 {name=P1 dir=out}
L 4 100 -860 120 -860 {}
T {P2} 95 -866 0 1 0.2 0.2 {}
B 5 117.5 -862.5 122.5 -857.5 {name=P2 dir=out}
L 4 100 -820 120 -820 {}
T {P3} 95 -826 0 1 0.2 0.2 {}
B 5 117.5 -822.5 122.5 -817.5 {name=P3 dir=out}
L 4 100 -780 120 -780 {}
T {P4} 95 -786 0 1 0.2 0.2 {}
B 5 117.5 -782.5 122.5 -777.5 {name=P4 dir=out}
L 4 100 -740 120 -740 {}
T {P5} 95 -746 0 1 0.2 0.2 {}
B 5 117.5 -742.5 122.5 -737.5 {name=P5 dir=out}
L 4 100 -700 120 -700 {}
T {P6} 95 -706 0 1 0.2 0.2 {}
B 5 117.5 -702.5 122.5 -697.5 {name=P6 dir=out}
L 4 100 -660 120 -660 {}
T {P7} 95 -666 0 1 0.2 0.2 {}
B 5 117.5 -662.5 122.5 -657.5 {name=P7 dir=out}
L 4 100 -620 120 -620 {}
T {P8} 95 -626 0 1 0.2 0.2 {}
B 5 117.5 -622.5 122.5 -617.5 {name=P8 dir=out}
L 4 100 -580 120 -580 {}
T {P9} 95 -586 0 1 0.2 0.2 {}
B 5 117.5 -582.5 122.5 -577.5 {name=P9 dir=out}
L 4 100 -540 120 -540 {}
T {P10} 95 -546 0 1 0.2 0.2 {}
B 5 117.5 -542.5 122.5 -537.5 {name=P10 dir=out}
L 4 100 -500 120 -500 {}
T {P11} 95 -506 0 1 0.2 0.2 {}
B 5 117.5 -502.5 122.5 -497.5 {name=P11 dir=out}
L 4 100 -460 120 -460 {}
T {P12} 95 -466 0 1 0.2 0.2 {}
B 5 117.5 -462.5 122.5 -457.5 {name=P12 dir=out}
L 4 100 -420 120 -420 {}
T {P13} 95 -426 0 1 0.2 0.2 {}
B 5 117.5 -422.5 122.5 -417.5 {name=P13 dir=out}
L 4 100 -380 120 -380 {}
T {P14} 95 -386 0 1 0.2 0.2 {}
B 5 117.5 -382.5 122.5 -377.5 {name=P14 dir=out}
L 4 100 -340 120 -340 {}
T {P15} 95 -346 0 1 0.2 0.2 {}
B 5 117.5 -342.5 122.5 -337.5 {name=P15 dir=out}
L 4 100 -300 120 -300 {}
T {P16} 95 -306 0 1 0.2 0.2 {}
B 5 117.5 -302.5 122.5 -297.5 {name=P16 dir=out}
L 4 100 -260 120 -260 {}
T {P17} 95 -266 0 1 0.2 0.2 {}
B 5 117.5 -262.5 122.5 -257.5 {name=P17 dir=out}
L 4 100 -220 120 -220 {}
T {P18} 95 -226 0 1 0.2 0.2 {}
B 5 117.5 -222.5 122.5 -217.5 {name=P18 dir=out}
L 4 100 -180 120 -180 {}
T {P19} 95 -186 0 1 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=P19 dir=out}
L 4 100 -140 120 -140 {}
T {P20} 95 -146 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=P20 dir=out}
L 4 100 -100 120 -100 {}
T {P21} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=P21 dir=out}
L 4 100 -60 120 -60 {}
T {P22} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=P22 dir=out}
L 4 100 -20 120 -20 {}
T {P23} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=P23 dir=out}
L 4 100 20 120 20 {}
T {N0} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=N0 dir=out}
L 4 100 60 120 60 {}
T {N1} 95 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=N1 dir=out}
L 4 100 100 120 100 {}
T {N2} 95 94 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=N2 dir=out}
L 4 100 140 120 140 {}
T {N3} 95 134 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=N3 dir=out}
L 4 100 180 120 180 {}
T {N4} 95 174 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=N4 dir=out}
L 4 100 220 120 220 {}
T {N5} 95 214 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=N5 dir=out}
L 4 100 260 120 260 {}
T {N6} 95 254 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=N6 dir=out}
L 4 100 300 120 300 {}
T {N7} 95 294 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=N7 dir=out}
L 4 100 340 120 340 {}
T {N8} 95 334 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=N8 dir=out}
L 4 100 380 120 380 {}
T {N9} 95 374 0 1 0.2 0.2 {}
B 5 117.5 377.5 122.5 382.5 {name=N9 dir=out}
L 4 100 420 120 420 {}
T {N10} 95 414 0 1 0.2 0.2 {}
B 5 117.5 417.5 122.5 422.5 {name=N10 dir=out}
L 4 100 460 120 460 {}
T {N11} 95 454 0 1 0.2 0.2 {}
B 5 117.5 457.5 122.5 462.5 {name=N11 dir=out}
L 4 100 500 120 500 {}
T {N12} 95 494 0 1 0.2 0.2 {}
B 5 117.5 497.5 122.5 502.5 {name=N12 dir=out}
L 4 100 540 120 540 {}
T {N13} 95 534 0 1 0.2 0.2 {}
B 5 117.5 537.5 122.5 542.5 {name=N13 dir=out}
L 4 100 580 120 580 {}
T {N14} 95 574 0 1 0.2 0.2 {}
B 5 117.5 577.5 122.5 582.5 {name=N14 dir=out}
L 4 100 620 120 620 {}
T {N15} 95 614 0 1 0.2 0.2 {}
B 5 117.5 617.5 122.5 622.5 {name=N15 dir=out}
L 4 100 660 120 660 {}
T {N16} 95 654 0 1 0.2 0.2 {}
B 5 117.5 657.5 122.5 662.5 {name=N16 dir=out}
L 4 100 700 120 700 {}
T {N17} 95 694 0 1 0.2 0.2 {}
B 5 117.5 697.5 122.5 702.5 {name=N17 dir=out}
L 4 100 740 120 740 {}
T {N18} 95 734 0 1 0.2 0.2 {}
B 5 117.5 737.5 122.5 742.5 {name=N18 dir=out}
L 4 100 780 120 780 {}
T {N19} 95 774 0 1 0.2 0.2 {}
B 5 117.5 777.5 122.5 782.5 {name=N19 dir=out}
L 4 100 820 120 820 {}
T {N20} 95 814 0 1 0.2 0.2 {}
B 5 117.5 817.5 122.5 822.5 {name=N20 dir=out}
L 4 100 860 120 860 {}
T {N21} 95 854 0 1 0.2 0.2 {}
B 5 117.5 857.5 122.5 862.5 {name=N21 dir=out}
L 4 100 900 120 900 {}
T {N22} 95 894 0 1 0.2 0.2 {}
B 5 117.5 897.5 122.5 902.5 {name=N22 dir=out}
L 4 100 940 120 940 {}
T {N23} 95 934 0 1 0.2 0.2 {}
B 5 117.5 937.5 122.5 942.5 {name=N23 dir=out}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 95 -1000 0 1 0.2 0.2 {}
