v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=TH}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=TL}
C {devices/ipin.sym} -200 -20 0 0 {name=p8 lab=SEL}
C {devices/ipin.sym} -200 20 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} -200 60 0 0 {name=p10 lab=P1E}
C {devices/ipin.sym} -200 100 0 0 {name=p11 lab=SW}
C {devices/ipin.sym} -200 140 0 0 {name=p12 lab=STROBE}
C {devices/opin.sym} -200 180 0 0 {name=p13 lab=OUT}
C {devices/opin.sym} -200 220 0 0 {name=p14 lab=OUTB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -200 0 0 {name=SIPN model=nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=SIPP model=pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l5 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=CINP model=cap_mim_m3_1 W=6.17 L=6.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l9 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l10 sig_type=std_logic lab=BP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=SRP model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l11 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l12 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l13 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=SINN model=nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l15 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l16 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -200 0 0 {name=SINP model=pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l19 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l20 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CINN model=cap_mim_m3_1 W=6.17 L=6.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l23 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 100 30 0 0 {name=l24 sig_type=std_logic lab=BN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=SRN model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l25 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l27 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=STPHN model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l29 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 520 30 0 1 {name=l31 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=STPHP model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l33 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l35 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=STPLN model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=STPLP model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l41 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l42 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l43 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=STNHN model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l45 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 80 200 0 0 {name=l46 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 120 230 0 1 {name=l47 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 120 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=STNHP model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l49 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l50 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 320 170 0 1 {name=l51 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 320 200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=STNLN model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l53 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 480 200 0 0 {name=l54 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 520 230 0 1 {name=l55 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 520 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 200 0 0 {name=STNLP model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l57 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 680 200 0 0 {name=l58 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 720 170 0 1 {name=l59 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 720 200 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=I0N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l61 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 880 200 0 0 {name=l62 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} 920 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 200 0 0 {name=I0P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l65 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l66 sig_type=std_logic lab=P1E}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 400 0 0 {name=I1N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l69 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 80 400 0 0 {name=l70 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 120 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=I1P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 1 {name=l73 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 280 400 0 0 {name=l74 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 320 370 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 400 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 400 0 0 {name=I2N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l77 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 480 400 0 0 {name=l78 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 520 430 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 400 0 0 {name=I2P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l81 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 680 400 0 0 {name=l82 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 720 370 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 400 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=G1NA model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l85 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l86 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 920 430 0 1 {name=l87 sig_type=std_logic lab=G1_X}
C {devices/lab_pin.sym} 920 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 400 0 0 {name=G1NB model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l89 sig_type=std_logic lab=G1_X}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l90 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 600 0 0 {name=G1PA model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 630 0 1 {name=l93 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 80 600 0 0 {name=l94 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 120 570 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=G1PB model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l97 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 280 600 0 0 {name=l98 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 320 570 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 600 0 0 {name=I3N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l101 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 480 600 0 0 {name=l102 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 520 630 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 600 0 0 {name=I3P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 1 {name=l105 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 680 600 0 0 {name=l106 sig_type=std_logic lab=SHB}
C {devices/lab_pin.sym} 720 570 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=G2NA model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l109 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l110 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 920 630 0 1 {name=l111 sig_type=std_logic lab=G2_X}
C {devices/lab_pin.sym} 920 600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 600 0 0 {name=G2NB model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l113 sig_type=std_logic lab=G2_X}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l114 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 800 0 0 {name=G2PA model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 830 0 1 {name=l117 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 80 800 0 0 {name=l118 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 120 770 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 800 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=G2PB model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 1 {name=l121 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 280 800 0 0 {name=l122 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 320 770 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 800 0 0 {name=I4N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l125 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 480 800 0 0 {name=l126 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 520 830 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 800 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 800 0 0 {name=I4P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 1 {name=l129 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 680 800 0 0 {name=l130 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 720 770 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 800 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=M1A_1 model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l133 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 880 800 0 0 {name=l134 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 920 830 0 1 {name=l135 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 800 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 800 0 0 {name=M1A_2 model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l137 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l138 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l139 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1000 0 0 {name=M1B_1 model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 1 {name=l141 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l142 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l143 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=M1B_2 model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l145 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l146 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l147 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1000 0 0 {name=M5_1 model=nfet_g5v0d10v5 W=2 L=4 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l149 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1000 0 0 {name=M5_2 model=nfet_g5v0d10v5 W=2 L=4 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l153 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 1000 0 0 {name=RLA1 model=res_xhigh_po_0p69 L=32.5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l157 sig_type=std_logic lab=RA_1}
C {devices/lab_pin.sym} 900 970 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 1000 0 0 {name=RLA2 model=res_xhigh_po_0p69 L=32.5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l160 sig_type=std_logic lab=RA_2}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l161 sig_type=std_logic lab=RA_1}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 1200 0 0 {name=RLA3 model=res_xhigh_po_0p69 L=32.5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l163 sig_type=std_logic lab=RA_3}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l164 sig_type=std_logic lab=RA_2}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 1200 0 0 {name=RLA4 model=res_xhigh_po_0p69 L=32.5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l166 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l167 sig_type=std_logic lab=RA_3}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 1200 0 0 {name=RLB1 model=res_xhigh_po_0p69 L=32.5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l169 sig_type=std_logic lab=RB_1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 700 1200 0 0 {name=RLB2 model=res_xhigh_po_0p69 L=32.5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l172 sig_type=std_logic lab=RB_2}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l173 sig_type=std_logic lab=RB_1}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 1200 0 0 {name=RLB3 model=res_xhigh_po_0p69 L=32.5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l175 sig_type=std_logic lab=RB_3}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l176 sig_type=std_logic lab=RB_2}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 1200 0 0 {name=RLB4 model=res_xhigh_po_0p69 L=32.5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l178 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l179 sig_type=std_logic lab=RB_3}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1400 0 0 {name=I7N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l181 sig_type=std_logic lab=P1ES}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l182 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1400 0 0 {name=I7P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l185 sig_type=std_logic lab=P1ES}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l186 sig_type=std_logic lab=P1EB}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1400 0 0 {name=MSHA model=pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l189 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l190 sig_type=std_logic lab=P1ES}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l191 sig_type=std_logic lab=SHORTA}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1400 0 0 {name=MSHH model=pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l193 sig_type=std_logic lab=SHORTA}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l194 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l195 sig_type=std_logic lab=SHORTM}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1400 0 0 {name=MSHL model=pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l197 sig_type=std_logic lab=SHORTM}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l198 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l199 sig_type=std_logic lab=SHORTB}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1400 0 0 {name=MSHB model=pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l201 sig_type=std_logic lab=SHORTB}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l202 sig_type=std_logic lab=P1ES}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l203 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1600 0 0 {name=ML1A_1 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l205 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l206 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l207 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1600 0 0 {name=ML1A_2 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l209 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l210 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l211 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1600 0 0 {name=ML1B_1 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l213 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l214 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l215 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1600 0 0 {name=ML1B_2 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l217 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l218 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l219 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1600 0 0 {name=ML5_1 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l221 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l222 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1600 0 0 {name=ML5_2 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l225 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l226 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1800 0 0 {name=ML2A_1 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l229 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l230 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l231 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1800 0 0 {name=ML2A_2 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l233 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l234 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l235 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1800 0 0 {name=ML2B_1 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l237 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l238 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l239 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1800 0 0 {name=ML2B_2 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l241 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l242 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l243 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1800 0 0 {name=ML3A_1 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l245 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l246 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1800 0 0 {name=ML3A_2 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l249 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l250 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1800 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 2000 0 0 {name=ML3B_1 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l253 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l254 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2000 0 0 {name=ML3B_2 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l257 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l258 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2000 0 0 {name=MRXA model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l261 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l262 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 2000 0 0 {name=MRXB model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l265 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l266 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2000 0 0 {name=MRDA model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l269 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l270 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2000 0 0 {name=MRDB model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l273 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l274 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 2200 0 0 {name=MEQ model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2230 0 1 {name=l277 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l278 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 120 2170 0 1 {name=l279 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 120 2200 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2200 0 0 {name=I5N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l281 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l282 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2200 0 0 {name=I5P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2230 0 1 {name=l285 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l286 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 520 2170 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 2200 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2200 0 0 {name=I6N model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l289 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l290 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2200 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2200 0 0 {name=I6P model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l293 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l294 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l295 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2200 0 0 {name=G3NA model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2170 0 1 {name=l297 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1080 2200 0 0 {name=l298 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1120 2230 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 2200 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 2400 0 0 {name=G3NB model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l301 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 80 2400 0 0 {name=l302 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 120 2430 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2400 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2400 0 0 {name=G3PA model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l305 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l306 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l307 sig_type=std_logic lab=G3_X}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2400 0 0 {name=G3PB model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l309 sig_type=std_logic lab=G3_X}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l310 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2400 0 0 {name=G4NA model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l313 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l314 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2400 0 0 {name=G4NB model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l317 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l318 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2400 0 0 {name=G4PA model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2430 0 1 {name=l321 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1080 2400 0 0 {name=l322 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1120 2370 0 1 {name=l323 sig_type=std_logic lab=G4_X}
C {devices/lab_pin.sym} 1120 2400 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 2600 0 0 {name=G4PB model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2630 0 1 {name=l325 sig_type=std_logic lab=G4_X}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l326 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 120 2570 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2600 0 0 {name=DM1_1 model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2630 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2600 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 2600 0 0 {name=DM1_2 model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2570 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 2600 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 2630 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 2600 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2600 0 0 {name=DML1_1 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2600 0 0 {name=DML1_2 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2600 0 0 {name=DML2_1 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2570 0 1 {name=l345 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 2600 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 2630 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 2600 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 2800 0 0 {name=DML2_2 model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2770 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2800 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2830 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2800 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2800 0 0 {name=DML3_1 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2830 0 1 {name=l353 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l354 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 2770 0 1 {name=l355 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 2800 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2800 0 0 {name=DML3_2 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2830 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 2800 0 0 {name=l358 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 2770 0 1 {name=l359 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 2800 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {Written by reigm schematic from comparator.json, which reigm size sizing/comparator.toml wrote; do not edit.} 100 2950 0 0 0.3 0.3 {}
