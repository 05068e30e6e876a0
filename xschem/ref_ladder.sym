v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 80 -80 100 -80 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=REFP dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=REFN dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=T1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=T2 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=T3 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=T4 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=T5 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=T6 dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=T7 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
T {REFP} -75 -86 0 0 0.2 0.2 {}
T {REFN} -75 54 0 0 0.2 0.2 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
T {T7} 75 -86 0 1 0.2 0.2 {}
T {T6} 75 -66 0 1 0.2 0.2 {}
T {T5} 75 -46 0 1 0.2 0.2 {}
T {T4} 75 -26 0 1 0.2 0.2 {}
T {T3} 75 -6 0 1 0.2 0.2 {}
T {T2} 75 14 0 1 0.2 0.2 {}
T {T1} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 -120 0 0 0.25 0.25 {}
