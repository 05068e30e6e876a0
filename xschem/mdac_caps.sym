v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 7 -100 -120 -80 -120 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 80 -120 100 -120 {}
L 7 80 -100 100 -100 {}
L 7 80 -80 100 -80 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 120 100 120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=SUMP dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=SUMN dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BFP dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BAP dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BBP dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BCP dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=BDP dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=BFN dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=BAN dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=BBN dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=BCN dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=BDN dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
T {SUMP} -75 -126 0 0 0.2 0.2 {}
T {SUMN} -75 -106 0 0 0.2 0.2 {}
T {BFP} -75 -86 0 0 0.2 0.2 {}
T {BAP} -75 -66 0 0 0.2 0.2 {}
T {BBP} -75 -46 0 0 0.2 0.2 {}
T {BCP} -75 -26 0 0 0.2 0.2 {}
T {BDP} -75 -6 0 0 0.2 0.2 {}
T {BFN} 75 -126 0 1 0.2 0.2 {}
T {BAN} 75 -106 0 1 0.2 0.2 {}
T {BBN} 75 -86 0 1 0.2 0.2 {}
T {BCN} 75 -66 0 1 0.2 0.2 {}
T {BDN} 75 -46 0 1 0.2 0.2 {}
T {VSS} 75 114 0 1 0.2 0.2 {}
T {@symname} -40 60 0 0 0.25 0.25 {}
T {@name} -40 -160 0 0 0.25 0.25 {}
