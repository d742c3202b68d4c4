v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 -210 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VOSC}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=VSS}
T {inverter A} -240 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=MPA
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -220 -150 -260 -150 {lab=INP}
C {lab_pin.sym} -260 -150 0 0 {name=l1 lab=INP}
N -180 -180 -180 -210 {lab=VOSC}
C {lab_pin.sym} -180 -210 1 0 {name=l2 lab=VOSC}
N -180 -120 -180 -90 {lab=OUTN}
C {lab_pin.sym} -180 -90 3 0 {name=l3 lab=OUTN}
N -180 -150 -140 -150 {lab=VOSC}
C {lab_pin.sym} -140 -150 0 1 {name=l4 lab=VOSC}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MNA
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -220 100 -260 100 {lab=INP}
C {lab_pin.sym} -260 100 0 0 {name=l5 lab=INP}
N -180 70 -180 40 {lab=OUTN}
C {lab_pin.sym} -180 40 1 0 {name=l6 lab=OUTN}
N -180 130 -180 160 {lab=VSS}
C {lab_pin.sym} -180 160 3 0 {name=l7 lab=VSS}
N -180 100 -140 100 {lab=VSS}
C {lab_pin.sym} -140 100 0 1 {name=l8 lab=VSS}
T {inverter B} 60 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MPB
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -150 40 -150 {lab=INN}
C {lab_pin.sym} 40 -150 0 0 {name=l9 lab=INN}
N 120 -180 120 -210 {lab=VOSC}
C {lab_pin.sym} 120 -210 1 0 {name=l10 lab=VOSC}
N 120 -120 120 -90 {lab=OUTP}
C {lab_pin.sym} 120 -90 3 0 {name=l11 lab=OUTP}
N 120 -150 160 -150 {lab=VOSC}
C {lab_pin.sym} 160 -150 0 1 {name=l12 lab=VOSC}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNB
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 100 40 100 {lab=INN}
C {lab_pin.sym} 40 100 0 0 {name=l13 lab=INN}
N 120 70 120 40 {lab=OUTP}
C {lab_pin.sym} 120 40 1 0 {name=l14 lab=OUTP}
N 120 130 120 160 {lab=VSS}
C {lab_pin.sym} 120 160 3 0 {name=l15 lab=VSS}
N 120 100 160 100 {lab=VSS}
C {lab_pin.sym} 160 100 0 1 {name=l16 lab=VSS}
T {feedforward C} 360 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MPC
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 -150 340 -150 {lab=VSS}
C {lab_pin.sym} 340 -150 0 0 {name=l17 lab=VSS}
N 420 -180 420 -210 {lab=INP}
C {lab_pin.sym} 420 -210 1 0 {name=l18 lab=INP}
N 420 -120 420 -90 {lab=OUTP}
C {lab_pin.sym} 420 -90 3 0 {name=l19 lab=OUTP}
N 420 -150 460 -150 {lab=VOSC}
C {lab_pin.sym} 460 -150 0 1 {name=l20 lab=VOSC}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNC
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 100 340 100 {lab=VOSC}
C {lab_pin.sym} 340 100 0 0 {name=l21 lab=VOSC}
N 420 70 420 40 {lab=OUTP}
C {lab_pin.sym} 420 40 1 0 {name=l22 lab=OUTP}
N 420 130 420 160 {lab=INP}
C {lab_pin.sym} 420 160 3 0 {name=l23 lab=INP}
N 420 100 460 100 {lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=l24 lab=VSS}
T {feedforward D} 660 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MPD
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 680 -150 640 -150 {lab=VSS}
C {lab_pin.sym} 640 -150 0 0 {name=l25 lab=VSS}
N 720 -180 720 -210 {lab=INN}
C {lab_pin.sym} 720 -210 1 0 {name=l26 lab=INN}
N 720 -120 720 -90 {lab=OUTN}
C {lab_pin.sym} 720 -90 3 0 {name=l27 lab=OUTN}
N 720 -150 760 -150 {lab=VOSC}
C {lab_pin.sym} 760 -150 0 1 {name=l28 lab=VOSC}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MND
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 680 100 640 100 {lab=VOSC}
C {lab_pin.sym} 640 100 0 0 {name=l29 lab=VOSC}
N 720 70 720 40 {lab=OUTN}
C {lab_pin.sym} 720 40 1 0 {name=l30 lab=OUTN}
N 720 130 720 160 {lab=INN}
C {lab_pin.sym} 720 160 3 0 {name=l31 lab=INN}
N 720 100 760 100 {lab=VSS}
C {lab_pin.sym} 760 100 0 1 {name=l32 lab=VSS}
