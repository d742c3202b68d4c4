v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
T {INP} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
L 4 -120 20 -100 20 {}
T {INN} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
L 4 100 -20 120 -20 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
L 4 100 20 120 20 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
L 4 0 -80 0 -60 {}
T {VOSC} 0 -55 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -82.5 2.5 -77.5 {name=VOSC dir=inout}
L 4 0 60 0 80 {}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 95 -80 0 1 0.2 0.2 {}
