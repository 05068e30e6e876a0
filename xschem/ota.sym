v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 100 -60 80 -60 {}
L 7 100 -40 80 -40 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 100 -20 80 -20 {}
L 7 100 0 80 0 {}
L 7 100 20 80 20 {}
L 7 100 40 80 40 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VDD dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IBIAS dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=P1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=P2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCM dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=CMFB dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VCMI dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=OUTN dir=out}
T {VDD} 75 -66 0 1 0.2 0.2 {}
T {VSS} 75 -46 0 1 0.2 0.2 {}
T {IBIAS} -75 -66 0 0 0.2 0.2 {}
T {INP} -75 -46 0 0 0.2 0.2 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
T {P1} -75 -6 0 0 0.2 0.2 {}
T {P2} -75 14 0 0 0.2 0.2 {}
T {VCM} -75 34 0 0 0.2 0.2 {}
T {CMFB} 75 -26 0 1 0.2 0.2 {}
T {VCMI} 75 -6 0 1 0.2 0.2 {}
T {OUTP} 75 14 0 1 0.2 0.2 {}
T {OUTN} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 62 0 0 0.25 0.25 {}
T {@name} -40 -100 0 0 0.25 0.25 {}
