v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 100 -100 80 -100 {}
L 7 100 -80 80 -80 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 100 -60 80 -60 {}
L 7 100 -40 80 -40 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VDD dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VSS dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VBN dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TH dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SEL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=P1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=P1E dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=SW dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=STROBE dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTB dir=out}
T {VDD} 75 -106 0 1 0.2 0.2 {}
T {VSS} 75 -86 0 1 0.2 0.2 {}
T {VBN} -75 -106 0 0 0.2 0.2 {}
T {INP} -75 -86 0 0 0.2 0.2 {}
T {INN} -75 -66 0 0 0.2 0.2 {}
T {TH} -75 -46 0 0 0.2 0.2 {}
T {TL} -75 -26 0 0 0.2 0.2 {}
T {SEL} -75 -6 0 0 0.2 0.2 {}
T {P1} -75 14 0 0 0.2 0.2 {}
T {P1E} -75 34 0 0 0.2 0.2 {}
T {SW} -75 54 0 0 0.2 0.2 {}
T {STROBE} -75 74 0 0 0.2 0.2 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
T {OUTB} 75 -46 0 1 0.2 0.2 {}
T {@symname} -40 102 0 0 0.25 0.25 {}
T {@name} -40 -140 0 0 0.25 0.25 {}
