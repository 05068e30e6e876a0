v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=C}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=D}
C {devices/opin.sym} -200 -60 0 0 {name=p7 lab=D2}
C {devices/opin.sym} -200 -20 0 0 {name=p8 lab=D1}
C {devices/opin.sym} -200 20 0 0 {name=p9 lab=D0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -200 0 0 {name=MCN1 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=CARRY_B}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=CN1}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MCN2 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=CN1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=MCN3 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l9 sig_type=std_logic lab=CARRY_B}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l11 sig_type=std_logic lab=CN2}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=MCN4 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l13 sig_type=std_logic lab=CN2}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=MCN5 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l17 sig_type=std_logic lab=CN2}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l18 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -200 0 0 {name=MCP1 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l21 sig_type=std_logic lab=CARRY_B}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l23 sig_type=std_logic lab=CP1}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -200 0 0 {name=MCP2 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l25 sig_type=std_logic lab=CP1}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l26 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MCP3 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l29 sig_type=std_logic lab=CARRY_B}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l30 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l31 sig_type=std_logic lab=CP2}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=MCP4 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l33 sig_type=std_logic lab=CP2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l34 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MCP5 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l37 sig_type=std_logic lab=CP2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l38 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MSN1 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l41 sig_type=std_logic lab=SUM_B}
C {devices/lab_pin.sym} 480 0 0 0 {name=l42 sig_type=std_logic lab=CARRY_B}
C {devices/lab_pin.sym} 520 30 0 1 {name=l43 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MSN2 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l45 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MSN3 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l49 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 920 30 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=MSN4 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MSN5 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l57 sig_type=std_logic lab=SUM_B}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l58 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l59 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MSN6 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l61 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l63 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=MSN7 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l65 sig_type=std_logic lab=SN3}
C {devices/lab_pin.sym} 80 200 0 0 {name=l66 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MSP1 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l69 sig_type=std_logic lab=SUM_B}
C {devices/lab_pin.sym} 280 200 0 0 {name=l70 sig_type=std_logic lab=CARRY_B}
C {devices/lab_pin.sym} 320 170 0 1 {name=l71 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 320 200 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 200 0 0 {name=MSP2 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l73 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l74 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 520 170 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 200 0 0 {name=MSP3 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l77 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l78 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 720 170 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 200 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 200 0 0 {name=MSP4 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l81 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l82 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 920 170 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 200 0 0 {name=MSP5 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l85 sig_type=std_logic lab=SUM_B}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l86 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l87 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=MSP6 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l89 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l90 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l91 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MSP7 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l93 sig_type=std_logic lab=SP3}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l94 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 400 0 0 {name=ID1N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l97 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 80 400 0 0 {name=l98 sig_type=std_logic lab=CARRY_B}
C {devices/lab_pin.sym} 120 430 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 400 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=ID1P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 1 {name=l101 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l102 sig_type=std_logic lab=CARRY_B}
C {devices/lab_pin.sym} 320 370 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 400 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 400 0 0 {name=ID0N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l105 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 480 400 0 0 {name=l106 sig_type=std_logic lab=SUM_B}
C {devices/lab_pin.sym} 520 430 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 400 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 400 0 0 {name=ID0P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l109 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 680 400 0 0 {name=l110 sig_type=std_logic lab=SUM_B}
C {devices/lab_pin.sym} 720 370 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 400 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=IAN model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l113 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 880 400 0 0 {name=l114 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 430 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 400 0 0 {name=IAP model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l117 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l118 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=ID2N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l121 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l122 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=ID2P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l125 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l126 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {Generated by xschem/encoder_cell.py with xschem/logic.py; do not edit.} 100 550 0 0 0.3 0.3 {}
