v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VOSC}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -240 0 0 {name=p3 lab=P0}
C {opin.sym} -600 -210 0 0 {name=p4 lab=P1}
C {opin.sym} -600 -180 0 0 {name=p5 lab=P2}
C {opin.sym} -600 -150 0 0 {name=p6 lab=P3}
C {opin.sym} -600 -120 0 0 {name=p7 lab=P4}
C {opin.sym} -600 -90 0 0 {name=p8 lab=P5}
C {opin.sym} -600 -60 0 0 {name=p9 lab=P6}
C {opin.sym} -600 -30 0 0 {name=p10 lab=P7}
C {opin.sym} -600 0 0 0 {name=p11 lab=P8}
C {opin.sym} -600 30 0 0 {name=p12 lab=P9}
C {opin.sym} -600 60 0 0 {name=p13 lab=P10}
C {opin.sym} -600 90 0 0 {name=p14 lab=P11}
C {opin.sym} -600 120 0 0 {name=p15 lab=P12}
C {opin.sym} -600 150 0 0 {name=p16 lab=P13}
C {opin.sym} -600 180 0 0 {name=p17 lab=P14}
C {opin.sym} -600 210 0 0 {name=p18 lab=P15}
C {opin.sym} -600 240 0 0 {name=p19 lab=P16}
C {opin.sym} -600 270 0 0 {name=p20 lab=P17}
C {opin.sym} -600 300 0 0 {name=p21 lab=P18}
C {opin.sym} -600 330 0 0 {name=p22 lab=P19}
C {opin.sym} -600 360 0 0 {name=p23 lab=P20}
C {opin.sym} -600 390 0 0 {name=p24 lab=P21}
C {opin.sym} -600 420 0 0 {name=p25 lab=P22}
C {opin.sym} -600 450 0 0 {name=p26 lab=P23}
C {opin.sym} -600 480 0 0 {name=p27 lab=N0}
C {opin.sym} -600 510 0 0 {name=p28 lab=N1}
C {opin.sym} -600 540 0 0 {name=p29 lab=N2}
C {opin.sym} -600 570 0 0 {name=p30 lab=N3}
C {opin.sym} -600 600 0 0 {name=p31 lab=N4}
C {opin.sym} -600 630 0 0 {name=p32 lab=N5}
C {opin.sym} -600 660 0 0 {name=p33 lab=N6}
C {opin.sym} -600 690 0 0 {name=p34 lab=N7}
C {opin.sym} -600 720 0 0 {name=p35 lab=N8}
C {opin.sym} -600 750 0 0 {name=p36 lab=N9}
C {opin.sym} -600 780 0 0 {name=p37 lab=N10}
C {opin.sym} -600 810 0 0 {name=p38 lab=N11}
C {opin.sym} -600 840 0 0 {name=p39 lab=N12}
C {opin.sym} -600 870 0 0 {name=p40 lab=N13}
C {opin.sym} -600 900 0 0 {name=p41 lab=N14}
C {opin.sym} -600 930 0 0 {name=p42 lab=N15}
C {opin.sym} -600 960 0 0 {name=p43 lab=N16}
C {opin.sym} -600 990 0 0 {name=p44 lab=N17}
C {opin.sym} -600 1020 0 0 {name=p45 lab=N18}
C {opin.sym} -600 1050 0 0 {name=p46 lab=N19}
C {opin.sym} -600 1080 0 0 {name=p47 lab=N20}
C {opin.sym} -600 1110 0 0 {name=p48 lab=N21}
C {opin.sym} -600 1140 0 0 {name=p49 lab=N22}
C {opin.sym} -600 1170 0 0 {name=p50 lab=N23}
C {delay_cell.sym} 0 -200 0 0 {name=x0}
C {lab_pin.sym} -120 -220 0 0 {name=l1 lab=N23}
C {lab_pin.sym} -120 -180 0 0 {name=l2 lab=P23}
C {lab_pin.sym} 120 -220 0 1 {name=l3 lab=P0}
C {lab_pin.sym} 120 -180 0 1 {name=l4 lab=N0}
C {lab_pin.sym} 0 -280 1 0 {name=l5 lab=VOSC}
C {lab_pin.sym} 0 -120 3 0 {name=l6 lab=VSS}
C {delay_cell.sym} 400 -200 0 0 {name=x1}
C {lab_pin.sym} 280 -220 0 0 {name=l7 lab=P0}
C {lab_pin.sym} 280 -180 0 0 {name=l8 lab=N0}
C {lab_pin.sym} 520 -220 0 1 {name=l9 lab=P1}
C {lab_pin.sym} 520 -180 0 1 {name=l10 lab=N1}
C {lab_pin.sym} 400 -280 1 0 {name=l11 lab=VOSC}
C {lab_pin.sym} 400 -120 3 0 {name=l12 lab=VSS}
C {delay_cell.sym} 800 -200 0 0 {name=x2}
C {lab_pin.sym} 680 -220 0 0 {name=l13 lab=P1}
C {lab_pin.sym} 680 -180 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 920 -220 0 1 {name=l15 lab=P2}
C {lab_pin.sym} 920 -180 0 1 {name=l16 lab=N2}
C {lab_pin.sym} 800 -280 1 0 {name=l17 lab=VOSC}
C {lab_pin.sym} 800 -120 3 0 {name=l18 lab=VSS}
C {delay_cell.sym} 1200 -200 0 0 {name=x3}
C {lab_pin.sym} 1080 -220 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 1080 -180 0 0 {name=l20 lab=N2}
C {lab_pin.sym} 1320 -220 0 1 {name=l21 lab=P3}
C {lab_pin.sym} 1320 -180 0 1 {name=l22 lab=N3}
C {lab_pin.sym} 1200 -280 1 0 {name=l23 lab=VOSC}
C {lab_pin.sym} 1200 -120 3 0 {name=l24 lab=VSS}
C {delay_cell.sym} 1600 -200 0 0 {name=x4}
C {lab_pin.sym} 1480 -220 0 0 {name=l25 lab=P3}
C {lab_pin.sym} 1480 -180 0 0 {name=l26 lab=N3}
C {lab_pin.sym} 1720 -220 0 1 {name=l27 lab=P4}
C {lab_pin.sym} 1720 -180 0 1 {name=l28 lab=N4}
C {lab_pin.sym} 1600 -280 1 0 {name=l29 lab=VOSC}
C {lab_pin.sym} 1600 -120 3 0 {name=l30 lab=VSS}
C {delay_cell.sym} 2000 -200 0 0 {name=x5}
C {lab_pin.sym} 1880 -220 0 0 {name=l31 lab=P4}
C {lab_pin.sym} 1880 -180 0 0 {name=l32 lab=N4}
C {lab_pin.sym} 2120 -220 0 1 {name=l33 lab=P5}
C {lab_pin.sym} 2120 -180 0 1 {name=l34 lab=N5}
C {lab_pin.sym} 2000 -280 1 0 {name=l35 lab=VOSC}
C {lab_pin.sym} 2000 -120 3 0 {name=l36 lab=VSS}
C {delay_cell.sym} 0 100 0 0 {name=x6}
C {lab_pin.sym} -120 80 0 0 {name=l37 lab=P5}
C {lab_pin.sym} -120 120 0 0 {name=l38 lab=N5}
C {lab_pin.sym} 120 80 0 1 {name=l39 lab=P6}
C {lab_pin.sym} 120 120 0 1 {name=l40 lab=N6}
C {lab_pin.sym} 0 20 1 0 {name=l41 lab=VOSC}
C {lab_pin.sym} 0 180 3 0 {name=l42 lab=VSS}
C {delay_cell.sym} 400 100 0 0 {name=x7}
C {lab_pin.sym} 280 80 0 0 {name=l43 lab=P6}
C {lab_pin.sym} 280 120 0 0 {name=l44 lab=N6}
C {lab_pin.sym} 520 80 0 1 {name=l45 lab=P7}
C {lab_pin.sym} 520 120 0 1 {name=l46 lab=N7}
C {lab_pin.sym} 400 20 1 0 {name=l47 lab=VOSC}
C {lab_pin.sym} 400 180 3 0 {name=l48 lab=VSS}
C {delay_cell.sym} 800 100 0 0 {name=x8}
C {lab_pin.sym} 680 80 0 0 {name=l49 lab=P7}
C {lab_pin.sym} 680 120 0 0 {name=l50 lab=N7}
C {lab_pin.sym} 920 80 0 1 {name=l51 lab=P8}
C {lab_pin.sym} 920 120 0 1 {name=l52 lab=N8}
C {lab_pin.sym} 800 20 1 0 {name=l53 lab=VOSC}
C {lab_pin.sym} 800 180 3 0 {name=l54 lab=VSS}
C {delay_cell.sym} 1200 100 0 0 {name=x9}
C {lab_pin.sym} 1080 80 0 0 {name=l55 lab=P8}
C {lab_pin.sym} 1080 120 0 0 {name=l56 lab=N8}
C {lab_pin.sym} 1320 80 0 1 {name=l57 lab=P9}
C {lab_pin.sym} 1320 120 0 1 {name=l58 lab=N9}
C {lab_pin.sym} 1200 20 1 0 {name=l59 lab=VOSC}
C {lab_pin.sym} 1200 180 3 0 {name=l60 lab=VSS}
C {delay_cell.sym} 1600 100 0 0 {name=x10}
C {lab_pin.sym} 1480 80 0 0 {name=l61 lab=P9}
C {lab_pin.sym} 1480 120 0 0 {name=l62 lab=N9}
C {lab_pin.sym} 1720 80 0 1 {name=l63 lab=P10}
C {lab_pin.sym} 1720 120 0 1 {name=l64 lab=N10}
C {lab_pin.sym} 1600 20 1 0 {name=l65 lab=VOSC}
C {lab_pin.sym} 1600 180 3 0 {name=l66 lab=VSS}
C {delay_cell.sym} 2000 100 0 0 {name=x11}
C {lab_pin.sym} 1880 80 0 0 {name=l67 lab=P10}
C {lab_pin.sym} 1880 120 0 0 {name=l68 lab=N10}
C {lab_pin.sym} 2120 80 0 1 {name=l69 lab=P11}
C {lab_pin.sym} 2120 120 0 1 {name=l70 lab=N11}
C {lab_pin.sym} 2000 20 1 0 {name=l71 lab=VOSC}
C {lab_pin.sym} 2000 180 3 0 {name=l72 lab=VSS}
C {delay_cell.sym} 0 400 0 0 {name=x12}
C {lab_pin.sym} -120 380 0 0 {name=l73 lab=P11}
C {lab_pin.sym} -120 420 0 0 {name=l74 lab=N11}
C {lab_pin.sym} 120 380 0 1 {name=l75 lab=P12}
C {lab_pin.sym} 120 420 0 1 {name=l76 lab=N12}
C {lab_pin.sym} 0 320 1 0 {name=l77 lab=VOSC}
C {lab_pin.sym} 0 480 3 0 {name=l78 lab=VSS}
C {delay_cell.sym} 400 400 0 0 {name=x13}
C {lab_pin.sym} 280 380 0 0 {name=l79 lab=P12}
C {lab_pin.sym} 280 420 0 0 {name=l80 lab=N12}
C {lab_pin.sym} 520 380 0 1 {name=l81 lab=P13}
C {lab_pin.sym} 520 420 0 1 {name=l82 lab=N13}
C {lab_pin.sym} 400 320 1 0 {name=l83 lab=VOSC}
C {lab_pin.sym} 400 480 3 0 {name=l84 lab=VSS}
C {delay_cell.sym} 800 400 0 0 {name=x14}
C {lab_pin.sym} 680 380 0 0 {name=l85 lab=P13}
C {lab_pin.sym} 680 420 0 0 {name=l86 lab=N13}
C {lab_pin.sym} 920 380 0 1 {name=l87 lab=P14}
C {lab_pin.sym} 920 420 0 1 {name=l88 lab=N14}
C {lab_pin.sym} 800 320 1 0 {name=l89 lab=VOSC}
C {lab_pin.sym} 800 480 3 0 {name=l90 lab=VSS}
C {delay_cell.sym} 1200 400 0 0 {name=x15}
C {lab_pin.sym} 1080 380 0 0 {name=l91 lab=P14}
C {lab_pin.sym} 1080 420 0 0 {name=l92 lab=N14}
C {lab_pin.sym} 1320 380 0 1 {name=l93 lab=P15}
C {lab_pin.sym} 1320 420 0 1 {name=l94 lab=N15}
C {lab_pin.sym} 1200 320 1 0 {name=l95 lab=VOSC}
C {lab_pin.sym} 1200 480 3 0 {name=l96 lab=VSS}
C {delay_cell.sym} 1600 400 0 0 {name=x16}
C {lab_pin.sym} 1480 380 0 0 {name=l97 lab=P15}
C {lab_pin.sym} 1480 420 0 0 {name=l98 lab=N15}
C {lab_pin.sym} 1720 380 0 1 {name=l99 lab=P16}
C {lab_pin.sym} 1720 420 0 1 {name=l100 lab=N16}
C {lab_pin.sym} 1600 320 1 0 {name=l101 lab=VOSC}
C {lab_pin.sym} 1600 480 3 0 {name=l102 lab=VSS}
C {delay_cell.sym} 2000 400 0 0 {name=x17}
C {lab_pin.sym} 1880 380 0 0 {name=l103 lab=P16}
C {lab_pin.sym} 1880 420 0 0 {name=l104 lab=N16}
C {lab_pin.sym} 2120 380 0 1 {name=l105 lab=P17}
C {lab_pin.sym} 2120 420 0 1 {name=l106 lab=N17}
C {lab_pin.sym} 2000 320 1 0 {name=l107 lab=VOSC}
C {lab_pin.sym} 2000 480 3 0 {name=l108 lab=VSS}
C {delay_cell.sym} 0 700 0 0 {name=x18}
C {lab_pin.sym} -120 680 0 0 {name=l109 lab=P17}
C {lab_pin.sym} -120 720 0 0 {name=l110 lab=N17}
C {lab_pin.sym} 120 680 0 1 {name=l111 lab=P18}
C {lab_pin.sym} 120 720 0 1 {name=l112 lab=N18}
C {lab_pin.sym} 0 620 1 0 {name=l113 lab=VOSC}
C {lab_pin.sym} 0 780 3 0 {name=l114 lab=VSS}
C {delay_cell.sym} 400 700 0 0 {name=x19}
C {lab_pin.sym} 280 680 0 0 {name=l115 lab=P18}
C {lab_pin.sym} 280 720 0 0 {name=l116 lab=N18}
C {lab_pin.sym} 520 680 0 1 {name=l117 lab=P19}
C {lab_pin.sym} 520 720 0 1 {name=l118 lab=N19}
C {lab_pin.sym} 400 620 1 0 {name=l119 lab=VOSC}
C {lab_pin.sym} 400 780 3 0 {name=l120 lab=VSS}
C {delay_cell.sym} 800 700 0 0 {name=x20}
C {lab_pin.sym} 680 680 0 0 {name=l121 lab=P19}
C {lab_pin.sym} 680 720 0 0 {name=l122 lab=N19}
C {lab_pin.sym} 920 680 0 1 {name=l123 lab=P20}
C {lab_pin.sym} 920 720 0 1 {name=l124 lab=N20}
C {lab_pin.sym} 800 620 1 0 {name=l125 lab=VOSC}
C {lab_pin.sym} 800 780 3 0 {name=l126 lab=VSS}
C {delay_cell.sym} 1200 700 0 0 {name=x21}
C {lab_pin.sym} 1080 680 0 0 {name=l127 lab=P20}
C {lab_pin.sym} 1080 720 0 0 {name=l128 lab=N20}
C {lab_pin.sym} 1320 680 0 1 {name=l129 lab=P21}
C {lab_pin.sym} 1320 720 0 1 {name=l130 lab=N21}
C {lab_pin.sym} 1200 620 1 0 {name=l131 lab=VOSC}
C {lab_pin.sym} 1200 780 3 0 {name=l132 lab=VSS}
C {delay_cell.sym} 1600 700 0 0 {name=x22}
C {lab_pin.sym} 1480 680 0 0 {name=l133 lab=P21}
C {lab_pin.sym} 1480 720 0 0 {name=l134 lab=N21}
C {lab_pin.sym} 1720 680 0 1 {name=l135 lab=P22}
C {lab_pin.sym} 1720 720 0 1 {name=l136 lab=N22}
C {lab_pin.sym} 1600 620 1 0 {name=l137 lab=VOSC}
C {lab_pin.sym} 1600 780 3 0 {name=l138 lab=VSS}
C {delay_cell.sym} 2000 700 0 0 {name=x23}
C {lab_pin.sym} 1880 680 0 0 {name=l139 lab=P22}
C {lab_pin.sym} 1880 720 0 0 {name=l140 lab=N22}
C {lab_pin.sym} 2120 680 0 1 {name=l141 lab=P23}
C {lab_pin.sym} 2120 720 0 1 {name=l142 lab=N23}
C {lab_pin.sym} 2000 620 1 0 {name=l143 lab=VOSC}
C {lab_pin.sym} 2000 780 3 0 {name=l144 lab=VSS}
T {stage 23 drives stage 0 crossed over, P23 to INN and N23 to INP} -200 -420 0 0 0.4 0.4 {}
