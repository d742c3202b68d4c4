v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=VBP}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=IIN}
C {opin.sym} -600 -180 0 0 {name=p5 lab=P0}
C {opin.sym} -600 -150 0 0 {name=p6 lab=P1}
C {opin.sym} -600 -120 0 0 {name=p7 lab=P2}
C {opin.sym} -600 -90 0 0 {name=p8 lab=P3}
C {opin.sym} -600 -60 0 0 {name=p9 lab=P4}
C {opin.sym} -600 -30 0 0 {name=p10 lab=P5}
C {opin.sym} -600 0 0 0 {name=p11 lab=P6}
C {opin.sym} -600 30 0 0 {name=p12 lab=P7}
C {opin.sym} -600 60 0 0 {name=p13 lab=P8}
C {opin.sym} -600 90 0 0 {name=p14 lab=P9}
C {opin.sym} -600 120 0 0 {name=p15 lab=P10}
C {opin.sym} -600 150 0 0 {name=p16 lab=P11}
C {opin.sym} -600 180 0 0 {name=p17 lab=P12}
C {opin.sym} -600 210 0 0 {name=p18 lab=P13}
C {opin.sym} -600 240 0 0 {name=p19 lab=P14}
C {opin.sym} -600 270 0 0 {name=p20 lab=P15}
C {opin.sym} -600 300 0 0 {name=p21 lab=P16}
C {opin.sym} -600 330 0 0 {name=p22 lab=P17}
C {opin.sym} -600 360 0 0 {name=p23 lab=P18}
C {opin.sym} -600 390 0 0 {name=p24 lab=P19}
C {opin.sym} -600 420 0 0 {name=p25 lab=P20}
C {opin.sym} -600 450 0 0 {name=p26 lab=P21}
C {opin.sym} -600 480 0 0 {name=p27 lab=P22}
C {opin.sym} -600 510 0 0 {name=p28 lab=P23}
C {opin.sym} -600 540 0 0 {name=p29 lab=N0}
C {opin.sym} -600 570 0 0 {name=p30 lab=N1}
C {opin.sym} -600 600 0 0 {name=p31 lab=N2}
C {opin.sym} -600 630 0 0 {name=p32 lab=N3}
C {opin.sym} -600 660 0 0 {name=p33 lab=N4}
C {opin.sym} -600 690 0 0 {name=p34 lab=N5}
C {opin.sym} -600 720 0 0 {name=p35 lab=N6}
C {opin.sym} -600 750 0 0 {name=p36 lab=N7}
C {opin.sym} -600 780 0 0 {name=p37 lab=N8}
C {opin.sym} -600 810 0 0 {name=p38 lab=N9}
C {opin.sym} -600 840 0 0 {name=p39 lab=N10}
C {opin.sym} -600 870 0 0 {name=p40 lab=N11}
C {opin.sym} -600 900 0 0 {name=p41 lab=N12}
C {opin.sym} -600 930 0 0 {name=p42 lab=N13}
C {opin.sym} -600 960 0 0 {name=p43 lab=N14}
C {opin.sym} -600 990 0 0 {name=p44 lab=N15}
C {opin.sym} -600 1020 0 0 {name=p45 lab=N16}
C {opin.sym} -600 1050 0 0 {name=p46 lab=N17}
C {opin.sym} -600 1080 0 0 {name=p47 lab=N18}
C {opin.sym} -600 1110 0 0 {name=p48 lab=N19}
C {opin.sym} -600 1140 0 0 {name=p49 lab=N20}
C {opin.sym} -600 1170 0 0 {name=p50 lab=N21}
C {opin.sym} -600 1200 0 0 {name=p51 lab=N22}
C {opin.sym} -600 1230 0 0 {name=p52 lab=N23}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MBIAS
W=24
L=1
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
N -220 -300 -260 -300 {lab=VBP}
C {lab_pin.sym} -260 -300 0 0 {name=l1 lab=VBP}
N -180 -330 -180 -360 {lab=VDDC}
C {lab_pin.sym} -180 -360 1 0 {name=l2 lab=VDDC}
N -180 -270 -180 -240 {lab=IIN}
C {lab_pin.sym} -180 -240 3 0 {name=l3 lab=IIN}
N -180 -300 -140 -300 {lab=VDDC}
C {lab_pin.sym} -140 -300 0 1 {name=l4 lab=VDDC}
C {ring.sym} 200 0 0 0 {name=xring}
C {lab_pin.sym} 200 -1000 1 0 {name=l5 lab=IIN}
C {lab_pin.sym} 200 1000 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -940 0 1 {name=l7 lab=P0}
C {lab_pin.sym} 320 -900 0 1 {name=l8 lab=P1}
C {lab_pin.sym} 320 -860 0 1 {name=l9 lab=P2}
C {lab_pin.sym} 320 -820 0 1 {name=l10 lab=P3}
C {lab_pin.sym} 320 -780 0 1 {name=l11 lab=P4}
C {lab_pin.sym} 320 -740 0 1 {name=l12 lab=P5}
C {lab_pin.sym} 320 -700 0 1 {name=l13 lab=P6}
C {lab_pin.sym} 320 -660 0 1 {name=l14 lab=P7}
C {lab_pin.sym} 320 -620 0 1 {name=l15 lab=P8}
C {lab_pin.sym} 320 -580 0 1 {name=l16 lab=P9}
C {lab_pin.sym} 320 -540 0 1 {name=l17 lab=P10}
C {lab_pin.sym} 320 -500 0 1 {name=l18 lab=P11}
C {lab_pin.sym} 320 -460 0 1 {name=l19 lab=P12}
C {lab_pin.sym} 320 -420 0 1 {name=l20 lab=P13}
C {lab_pin.sym} 320 -380 0 1 {name=l21 lab=P14}
C {lab_pin.sym} 320 -340 0 1 {name=l22 lab=P15}
C {lab_pin.sym} 320 -300 0 1 {name=l23 lab=P16}
C {lab_pin.sym} 320 -260 0 1 {name=l24 lab=P17}
C {lab_pin.sym} 320 -220 0 1 {name=l25 lab=P18}
C {lab_pin.sym} 320 -180 0 1 {name=l26 lab=P19}
C {lab_pin.sym} 320 -140 0 1 {name=l27 lab=P20}
C {lab_pin.sym} 320 -100 0 1 {name=l28 lab=P21}
C {lab_pin.sym} 320 -60 0 1 {name=l29 lab=P22}
C {lab_pin.sym} 320 -20 0 1 {name=l30 lab=P23}
C {lab_pin.sym} 320 20 0 1 {name=l31 lab=N0}
C {lab_pin.sym} 320 60 0 1 {name=l32 lab=N1}
C {lab_pin.sym} 320 100 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 320 140 0 1 {name=l34 lab=N3}
C {lab_pin.sym} 320 180 0 1 {name=l35 lab=N4}
C {lab_pin.sym} 320 220 0 1 {name=l36 lab=N5}
C {lab_pin.sym} 320 260 0 1 {name=l37 lab=N6}
C {lab_pin.sym} 320 300 0 1 {name=l38 lab=N7}
C {lab_pin.sym} 320 340 0 1 {name=l39 lab=N8}
C {lab_pin.sym} 320 380 0 1 {name=l40 lab=N9}
C {lab_pin.sym} 320 420 0 1 {name=l41 lab=N10}
C {lab_pin.sym} 320 460 0 1 {name=l42 lab=N11}
C {lab_pin.sym} 320 500 0 1 {name=l43 lab=N12}
C {lab_pin.sym} 320 540 0 1 {name=l44 lab=N13}
C {lab_pin.sym} 320 580 0 1 {name=l45 lab=N14}
C {lab_pin.sym} 320 620 0 1 {name=l46 lab=N15}
C {lab_pin.sym} 320 660 0 1 {name=l47 lab=N16}
C {lab_pin.sym} 320 700 0 1 {name=l48 lab=N17}
C {lab_pin.sym} 320 740 0 1 {name=l49 lab=N18}
C {lab_pin.sym} 320 780 0 1 {name=l50 lab=N19}
C {lab_pin.sym} 320 820 0 1 {name=l51 lab=N20}
C {lab_pin.sym} 320 860 0 1 {name=l52 lab=N21}
C {lab_pin.sym} 320 900 0 1 {name=l53 lab=N22}
C {lab_pin.sym} 320 940 0 1 {name=l54 lab=N23}
T {the ring supply VOSC is the signal input IIN} -300 -420 0 0 0.4 0.4 {}
