v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDDR}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -240 0 0 {name=p3 lab=VBP}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=FREF}
T {replica of the column at zero input, locked to FREF; the master diode drives the array's VBP line} -600 -460 0 0 0.4 0.4 {}
C {cco_column.sym} -200 200 0 0 {name=xcolumn}
C {lab_pin.sym} -200 -800 1 0 {name=l1 lab=VDDR}
C {lab_pin.sym} -200 1200 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} -320 180 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} -320 220 0 0 {name=l4 lab=VOSC}
C {lab_pin.sym} -80 -740 0 1 {name=l5 lab=P0}
C {lab_pin.sym} -80 -700 0 1 {name=l6 lab=P1}
C {lab_pin.sym} -80 -660 0 1 {name=l7 lab=P2}
C {lab_pin.sym} -80 -620 0 1 {name=l8 lab=P3}
C {lab_pin.sym} -80 -580 0 1 {name=l9 lab=P4}
C {lab_pin.sym} -80 -540 0 1 {name=l10 lab=P5}
C {lab_pin.sym} -80 -500 0 1 {name=l11 lab=P6}
C {lab_pin.sym} -80 -460 0 1 {name=l12 lab=P7}
C {lab_pin.sym} -80 -420 0 1 {name=l13 lab=P8}
C {lab_pin.sym} -80 -380 0 1 {name=l14 lab=P9}
C {lab_pin.sym} -80 -340 0 1 {name=l15 lab=P10}
C {lab_pin.sym} -80 -300 0 1 {name=l16 lab=P11}
C {lab_pin.sym} -80 -260 0 1 {name=l17 lab=P12}
C {lab_pin.sym} -80 -220 0 1 {name=l18 lab=P13}
C {lab_pin.sym} -80 -180 0 1 {name=l19 lab=P14}
C {lab_pin.sym} -80 -140 0 1 {name=l20 lab=P15}
C {lab_pin.sym} -80 -100 0 1 {name=l21 lab=P16}
C {lab_pin.sym} -80 -60 0 1 {name=l22 lab=P17}
C {lab_pin.sym} -80 -20 0 1 {name=l23 lab=P18}
C {lab_pin.sym} -80 20 0 1 {name=l24 lab=P19}
C {lab_pin.sym} -80 60 0 1 {name=l25 lab=P20}
C {lab_pin.sym} -80 100 0 1 {name=l26 lab=P21}
C {lab_pin.sym} -80 140 0 1 {name=l27 lab=P22}
C {lab_pin.sym} -80 180 0 1 {name=l28 lab=P23}
C {lab_pin.sym} -80 220 0 1 {name=l29 lab=N0}
C {lab_pin.sym} -80 260 0 1 {name=l30 lab=N1}
C {lab_pin.sym} -80 300 0 1 {name=l31 lab=N2}
C {lab_pin.sym} -80 340 0 1 {name=l32 lab=N3}
C {lab_pin.sym} -80 380 0 1 {name=l33 lab=N4}
C {lab_pin.sym} -80 420 0 1 {name=l34 lab=N5}
C {lab_pin.sym} -80 460 0 1 {name=l35 lab=N6}
C {lab_pin.sym} -80 500 0 1 {name=l36 lab=N7}
C {lab_pin.sym} -80 540 0 1 {name=l37 lab=N8}
C {lab_pin.sym} -80 580 0 1 {name=l38 lab=N9}
C {lab_pin.sym} -80 620 0 1 {name=l39 lab=N10}
C {lab_pin.sym} -80 660 0 1 {name=l40 lab=N11}
C {lab_pin.sym} -80 700 0 1 {name=l41 lab=N12}
C {lab_pin.sym} -80 740 0 1 {name=l42 lab=N13}
C {lab_pin.sym} -80 780 0 1 {name=l43 lab=N14}
C {lab_pin.sym} -80 820 0 1 {name=l44 lab=N15}
C {lab_pin.sym} -80 860 0 1 {name=l45 lab=N16}
C {lab_pin.sym} -80 900 0 1 {name=l46 lab=N17}
C {lab_pin.sym} -80 940 0 1 {name=l47 lab=N18}
C {lab_pin.sym} -80 980 0 1 {name=l48 lab=N19}
C {lab_pin.sym} -80 1020 0 1 {name=l49 lab=N20}
C {lab_pin.sym} -80 1060 0 1 {name=l50 lab=N21}
C {lab_pin.sym} -80 1100 0 1 {name=l51 lab=N22}
C {lab_pin.sym} -80 1140 0 1 {name=l52 lab=N23}
C {level_shifter.sym} 300 -200 0 0 {name=xshift}
C {lab_pin.sym} 180 -220 0 0 {name=l53 lab=P0}
C {lab_pin.sym} 180 -180 0 0 {name=l54 lab=N0}
C {lab_pin.sym} 420 -220 0 1 {name=l55 lab=FB}
C {lab_pin.sym} 420 -180 0 1 {name=l56 lab=FBB}
C {lab_pin.sym} 300 -280 1 0 {name=l57 lab=VDDR}
C {lab_pin.sym} 300 -120 3 0 {name=l58 lab=VSS}
C {pfd.sym} 700 -200 0 0 {name=xpfd}
C {lab_pin.sym} 580 -220 0 0 {name=l59 lab=FREF}
C {lab_pin.sym} 580 -180 0 0 {name=l60 lab=FB}
C {lab_pin.sym} 820 -260 0 1 {name=l61 lab=UP}
C {lab_pin.sym} 820 -220 0 1 {name=l62 lab=UPB}
C {lab_pin.sym} 820 -180 0 1 {name=l63 lab=DN}
C {lab_pin.sym} 820 -140 0 1 {name=l64 lab=DNB}
C {lab_pin.sym} 700 -320 1 0 {name=l65 lab=VDDR}
C {lab_pin.sym} 700 -80 3 0 {name=l66 lab=VSS}
C {charge_pump.sym} 1100 -200 0 0 {name=xpump}
C {lab_pin.sym} 980 -240 0 0 {name=l67 lab=UPB}
C {lab_pin.sym} 980 -200 0 0 {name=l68 lab=DN}
C {lab_pin.sym} 980 -160 0 0 {name=l69 lab=IBN}
C {lab_pin.sym} 1220 -200 0 1 {name=l70 lab=CTRL}
C {lab_pin.sym} 1100 -300 1 0 {name=l71 lab=VDDR}
C {lab_pin.sym} 1100 -100 3 0 {name=l72 lab=VSS}
C {window.sym} 300 -700 0 0 {name=xwindow}
C {lab_pin.sym} 180 -720 0 0 {name=l73 lab=UP}
C {lab_pin.sym} 180 -680 0 0 {name=l74 lab=DN}
C {lab_pin.sym} 420 -720 0 1 {name=l75 lab=UPBF}
C {lab_pin.sym} 420 -680 0 1 {name=l76 lab=DNF}
C {lab_pin.sym} 300 -780 1 0 {name=l77 lab=VDDR}
C {lab_pin.sym} 300 -620 3 0 {name=l78 lab=VSS}
C {fast_pump.sym} 700 -700 0 0 {name=xfast}
C {lab_pin.sym} 580 -740 0 0 {name=l79 lab=UPBF}
C {lab_pin.sym} 580 -700 0 0 {name=l80 lab=DNF}
C {lab_pin.sym} 580 -660 0 0 {name=l81 lab=IBN}
C {lab_pin.sym} 820 -700 0 1 {name=l82 lab=FLT}
C {lab_pin.sym} 700 -800 1 0 {name=l83 lab=VDDR}
C {lab_pin.sym} 700 -600 3 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MM
W=1152
L=1
nf=288
mult=1
model=pfet_01v8
spiceprefix=X
}
N 280 200 240 200 {lab=VBP}
C {lab_pin.sym} 240 200 0 0 {name=l85 lab=VBP}
N 320 170 320 140 {lab=VDDR}
C {lab_pin.sym} 320 140 1 0 {name=l86 lab=VDDR}
N 320 230 320 260 {lab=VBP}
C {lab_pin.sym} 320 260 3 0 {name=l87 lab=VBP}
N 320 200 360 200 {lab=VDDR}
C {lab_pin.sym} 360 200 0 1 {name=l88 lab=VDDR}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MT
W=110.04
L=1
nf=28
mult=1
model=nfet_01v8
spiceprefix=X
}
N 540 200 500 200 {lab=CTRL}
C {lab_pin.sym} 500 200 0 0 {name=l89 lab=CTRL}
N 580 170 580 140 {lab=VBP}
C {lab_pin.sym} 580 140 1 0 {name=l90 lab=VBP}
N 580 230 580 260 {lab=VSS}
C {lab_pin.sym} 580 260 3 0 {name=l91 lab=VSS}
N 580 200 620 200 {lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 700 0 0 {name=RB
W=0.35
L=5.95
model=res_xhigh_po
spiceprefix=X
mult=1
}
N 300 670 300 640 {lab=VDDR}
C {lab_pin.sym} 300 640 1 0 {name=l93 lab=VDDR}
N 300 730 300 760 {lab=IBN}
C {lab_pin.sym} 300 760 3 0 {name=l94 lab=IBN}
N 280 700 240 700 {lab=VSS}
C {lab_pin.sym} 240 700 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 560 700 0 0 {name=RF
W=0.69
L=5.23
model=res_xhigh_po
spiceprefix=X
mult=1
}
N 560 670 560 640 {lab=CTRL}
C {lab_pin.sym} 560 640 1 0 {name=l96 lab=CTRL}
N 560 730 560 760 {lab=FLT}
C {lab_pin.sym} 560 760 3 0 {name=l97 lab=FLT}
N 540 700 500 700 {lab=VSS}
C {lab_pin.sym} 500 700 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 700 0 0 {name=CF
W=16
L=29.81
MF=31
model=cap_mim_m3_1
spiceprefix=X
}
N 820 670 820 640 {lab=FLT}
C {lab_pin.sym} 820 640 1 0 {name=l99 lab=FLT}
N 820 730 820 760 {lab=VSS}
C {lab_pin.sym} 820 760 3 0 {name=l100 lab=VSS}
